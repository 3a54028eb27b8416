import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
from scipy.signal.windows import hann

from venro.analysis import devices, roots, sizing
from venro.layout import library
from venro.measure import MeasureError
from venro.measure.envelope import AGREE, FINAL, HALF_CYCLES, MINIMUM, envelope, mean_over, settling, startup
from venro.measure.frequency import frequency
from venro.measure.records import read, uniform, window
from venro.measure.spectrum import peaks, spectrum, tone

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "vco_core.sp"
CELL = ROOT / "cells" / "pair_nr.spice"
TEMPLATES = ROOT / "venro" / "layout" / "templates"
SIZING = ROOT / "venro" / "analysis" / "data" / "sizing.toml"
SPICEINIT = devices.SPICEINIT + "set rndseed=1\n"
JOBS = 4

# sizing of the switched variant, per side in SI units
VARIANT = "switched"
ELEMENTS = ("L1", "C1_mim", "L2", "C2", "Lg", "Cn", "Cdc", "Cband", "width", "current", "switch_width")
FINGERS = ("Cb_fingers", "Cv_fingers")
WIRING = ("cv_fixed", "cv_per_finger", "cb_gate", "cb_mid", "cn_fixed", "band_top", "band_terminal")

# bench settings
VDD = 1.8
MID = 0.9
VTUNE = 0.9
VTUNES = (0.0, 0.9, 1.8)
BAND_VOLTS = {"low": 0.0, "high": 1.8}
RG = 10e3
RBIAS = 100e3
TAIL_KNEE = 0.1
RETURN = 20e3
SWITCH_FINGER = devices.FINGER_UM * 1e-6
T0 = 5e-9
RAMP = 1e-9
STEP = 10e-12
SETTLE = 1e-6
OBSERVE = 300e-9
SPAN = 100e-9
MARGIN = 10e-9
BOLTZMANN = 1.380649e-23
KICK_CHARGE_TIME = 15e-12

# the outputs of a linear run are clamped together until the common mode has settled after the
# tail step, since numerical noise would otherwise start a fast mode before the kick, and its small
# kick leaves a long envelope to fit below LINEAR_CEILING. The clamp is held for LINEAR_DELAY or
# RETURN_CONSTANTS time constants of the switch terminals' return through RETURN into Cband,
# whichever is longer, since the terminals set the switch's on-resistance and junctions.
LINEAR_DELAY = 60e-9
RETURN_CONSTANTS = 5
LINEAR_KICK = 1e-11
LINEAR_SKIP = 2e-9
LINEAR_SPAN = 40e-9
LINEAR_CEILING = 10e-3

# modulation and switch-terminal figures
SIDEBAND_MHZ = (50.0, 400.0)
LEVEL_SPAN = 2e-9
LEVEL_STEP = 10e-12
AFTER_STEP = 100e-9
REVERSE = 0.0

MIM = "sky130_fd_pr__cap_mim_m3_1"
VARACTOR = "sky130_fd_pr__cap_var_lvt"
TERMINALS = ("v(termp)", "v(termn)")
VECTORS = ("v(outp,outn)", "v(outp)", "v(outn)", "v(ct)") + TERMINALS + ("i(vdd)",)
STARTS = ("rest", "switch", "linear", "codestep")


@dataclass(frozen=True)
class Run:
    corner: str
    band: str
    start: str
    vtune: float = VTUNE
    temp: float | None = None

    @property
    def name(self):
        where = self.corner if self.temp is None else f"{self.corner}_{self.temp:g}c"
        return f"{where}_{self.band}_{self.start}_{self.vtune:g}v"

    @property
    def other(self):
        return "high" if self.band == "low" else "low"


@dataclass
class Result:
    run: Run
    figures: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)
    seconds: float = 0.0
    simulated: float = 0.0

    @property
    def per_ns(self):
        return self.seconds / (self.simulated * 1e9)


@dataclass(frozen=True)
class Sideband:
    """The strongest peak beside the tone, its offset in MHz (signed) and its level below the tone in dB."""

    tone: float
    offset: float
    below: float


@dataclass(frozen=True)
class StepLevels:
    """Levels of one switch terminal around the tail step, in volts, with the time of the lowest DC level after t0."""

    before: float
    lowest_dc: float
    lowest_dc_after: float
    settled: float
    lowest: float


def read_sizing(path=SIZING):
    """Element values of a sizing file of the switched variant, with their source.

    A file of another variant, one without a variant, one that misses an entry or holds an unknown one,
    and one whose Cb bias is not the deck's are refused.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no sizing file at {path}")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} does not parse: {error}") from error
    entries = dict(found.get("sizing", {}))
    variant = found.get("variant", entries.pop("variant", None))
    if variant != VARIANT:
        held = f"a sizing of the {variant} variant" if variant else "no variant"
        raise ValueError(f"{path} holds {held}, and the bench deck holds the {VARIANT} one")
    bias = found.get("bias", {})
    for band, key in (("low", "cb_low_band_volts"), ("high", "cb_high_band_volts")):
        if key in bias and not math.isclose(bias[key], MID - BAND_VOLTS[band], abs_tol=1e-9):
            raise ValueError(f"{path} biases the Cb varactor at {bias[key]:g} V in the {band} band, "
                             f"and the deck at {MID - BAND_VOLTS[band]:g} V")
    label = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return checked_sizing(entries), f"{label}, status {found.get('status', 'not given')}"


def checked_sizing(values):
    missing = [name for name in ELEMENTS + FINGERS if name not in values]
    if missing:
        raise ValueError(f"the sizing misses {', '.join(missing)}, which the {VARIANT} variant needs")
    unknown = sorted(set(values) - set(ELEMENTS + FINGERS))
    if unknown:
        raise ValueError(f"the sizing holds {', '.join(unknown)}, which the {VARIANT} variant does not have")
    for name in ELEMENTS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"sizing {name} must be a positive number in SI units, got {value!r}")
    for name in FINGERS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"sizing {name} must be a whole number of fingers, 1 or more, got {value!r}")
    switch_fingers(values["switch_width"])
    return {name: values[name] for name in ELEMENTS + FINGERS}


def switch_fingers(width):
    count = width / SWITCH_FINGER
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"a {width * 1e6:g} um band switch is not a whole number of "
                         f"{SWITCH_FINGER * 1e6:g} um fingers")
    return round(count)


def checked_wiring(wiring):
    """The extracted wiring as floats in farads, refused when an entry is missing, negative or not a number."""
    if not isinstance(wiring, dict):
        raise ValueError(f"the wiring must be a dict of {', '.join(WIRING)}, got {wiring!r}")
    missing = [name for name in WIRING if name not in wiring]
    if missing:
        raise ValueError(f"the wiring misses {', '.join(missing)}")
    for name in WIRING:
        value = wiring[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"wiring {name} must be a capacitance of 0 F or more, got {value!r}")
    return {name: float(wiring[name]) for name in WIRING}


def load_wiring():
    """The extracted wiring of the drawn cells from venro.analysis.parasitics."""
    try:
        from venro.analysis import parasitics
    except ImportError as error:
        raise ValueError(f"the extracted wiring cannot be read, since venro.analysis.parasitics does not "
                         f"import: {error}") from None
    try:
        found = parasitics.load()
    except (OSError, ValueError) as error:
        raise ValueError(f"the extracted wiring cannot be read: {error}") from None
    return checked_wiring(found)


def pair_width(text):
    """Width of each device of a pair_nr view in metres, from its gate-connected instances."""
    widths = {"gp": 0.0, "gn": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[1] == "d" and fields[2] in widths:
            width = re.search(r"\bw=([0-9.]+)", line)
            if not width:
                raise ValueError(f"pair_nr has a device without w: {line}")
            widths[fields[2]] += float(width.group(1)) * 1e-6
    if widths["gp"] <= 0 or not math.isclose(widths["gp"], widths["gn"], rel_tol=1e-9):
        raise ValueError(f"pair_nr holds devices of {widths['gp']:g} m and {widths['gn']:g} m")
    return widths["gp"]


def pair_view(width):
    """The SPICE view of pair_nr with devices of the given width in metres, and where it comes from.

    The committed view is used when it holds that width. Otherwise the cell's own schematic template is
    rendered with the fingers per island that give it, since the committed view is drawn at one width.
    """
    committed = CELL.read_text()
    if math.isclose(pair_width(committed), width, rel_tol=1e-9):
        return committed, "cells/pair_nr.spice"
    sizes = library.sizes("pair_nr")
    fingers = width * 1e6 / (sizes["islands"] // 2 * sizes["width"])
    if abs(fingers - round(fingers)) > 1e-6 or round(fingers) % 2 or round(fingers) < 2:
        raise ValueError(f"a {width * 1e6:g} um device is not an even number of {sizes['width']:g} um fingers in "
                         f"each of the {sizes['islands'] // 2} islands of pair_nr")
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True).get_template("pair_nr.spice.j2")
    text = template.render(**library.sizes("pair_nr", {"fingers": round(fingers)}))
    if not math.isclose(pair_width(text), width, rel_tol=1e-9):
        raise ValueError(f"the rendered pair_nr holds {pair_width(text) * 1e6:g} um, not {width * 1e6:g} um")
    return text, f"the pair_nr template at {round(fingers)} fingers an island"


def device(table, corner, values):
    """gm, gds, Cgs, Cgd, Cdb and Vgs of one device in SI units, bilinear in the table's width and current."""
    width_um, current_ma = values["width"] * 1e6, values["current"] * 1e3
    widths, currents = devices.WIDTHS_UM, devices.CURRENTS_MA
    if not (widths[0] <= width_um <= widths[-1] and currents[0] <= current_ma <= currents[-1]):
        raise ValueError(f"{width_um:g} um at {current_ma:g} mA lies outside the device table")
    columns = {"gm": ("gm_ms", 1e-3), "gds": ("gds_ms", 1e-3), "Cgs": ("cgs_ff", 1e-15), "Cgd": ("cgd_ff", 1e-15),
               "Cdb": ("cdb_ff", 1e-15), "vgs": ("vgs_v", 1.0)}
    found = {}
    for name, (column, scale) in columns.items():
        along = [np.interp(current_ma, currents, [devices.nfet(table, corner, width, current)[column]
                                                  for current in currents]) for width in widths]
        found[name] = float(np.interp(width_um, widths, along)) * scale
    return found


def finger_capacitance(table, corner, volts):
    """Capacitance of one varactor finger at V(c0) - V(c1), interpolated in the C-V rows of the table."""
    points = sorted((row["volts"], row["cap_ff"]) for row in table["varactor"]["rows"] if row["corner"] == corner)
    if not points:
        raise ValueError(f"the device table has no C-V rows for {corner}")
    steps, caps = zip(*points)
    if not steps[0] <= volts <= steps[-1]:
        raise ValueError(f"{volts:g} V lies outside the C-V rows, {steps[0]:g} to {steps[-1]:g} V")
    return float(np.interp(volts, steps, caps)) * 1e-15


def mim_unit(table, corner):
    for row in table["mim"]["rows"]:
        if (row["corner"], row["cap"]) == (corner, "typ"):
            return row
    raise ValueError(f"the device table has no typical MIM row for {corner}")


def mim_parts(table, corner, farads):
    """Whole table units and one square remainder sized from the capacitance per area, as (count, side in um)."""
    unit = mim_unit(table, corner)
    count = int(farads // (unit["unit_ff"] * 1e-15))
    rest = farads - count * unit["unit_ff"] * 1e-15
    side = math.sqrt(rest * 1e15 / unit["per_area_ff_um2"]) if rest > 1e-18 else 0.0
    return count, side


def mim_capacitance(table, corner, farads):
    """The capacitance that mim_parts builds, by the table's own figures."""
    unit = mim_unit(table, corner)
    count, side = mim_parts(table, corner, farads)
    return (count * unit["unit_ff"] + side * side * unit["per_area_ff_um2"]) * 1e-15


def series(first, second):
    total = first + second
    return first * second / total if total > 0 else 0.0


def elements(values, table, corner, band, vtune, wiring):
    """Per-side capacitances that size the kick, at a corner, band state and vtune.

    The varactors are taken at their DC bias with the output at vdd - Vgs, and Cdb is lumped at the
    output. The on switch puts Cband at the output. The off switch is taken as Cband in series with
    the terminal's wiring alone, since the kick needs its level only to within tens of percent.
    """
    found = device(table, corner, values)
    output = table["corners"][corner]["vdd"] - found["vgs"]
    tuning = values["Cv_fingers"] * finger_capacitance(table, corner, output - vtune)
    varactor = values["Cb_fingers"] * finger_capacitance(table, corner, MID - BAND_VOLTS[band])
    block = mim_capacitance(table, corner, values["Cdc"])
    cband = mim_capacitance(table, corner, values["Cband"])
    switched = cband if band == "low" else series(cband, wiring["band_terminal"])
    tank = (mim_capacitance(table, corner, values["C1_mim"]) + tuning + found["Cdb"] + wiring["cv_fixed"]
            + wiring["cv_per_finger"] * values["Cv_fingers"] + wiring["band_top"] + switched)
    return {"C1": tank, "Cgs": found["Cgs"], "Cn": mim_capacitance(table, corner, values["Cn"]) + wiring["cn_fixed"],
            "Cgd": found["Cgd"] + wiring["cb_gate"], "Cb": series(block, varactor + wiring["cb_mid"])}


def kick_volts(per_side, temp):
    """kT/C of one side's tank capacitance at the run's temperature."""
    return math.sqrt(BOLTZMANN * (temp + 273.15) / per_side["C1"])


def kick_current(per_side, volts):
    """Pulse height that steps the differential voltage by volts, the two outputs in series."""
    prime, gate = per_side["Cgs"] + per_side["Cn"], per_side["Cb"] + per_side["Cgd"]
    node = per_side["C1"] + prime * gate / (prime + gate)
    return volts * node / 2 / KICK_CHARGE_TIME


def temperature(table, run):
    return table["corners"][run.corner]["temp"] if run.temp is None else run.temp


def model_root(values, table, wiring, run):
    """Roots of the sizing study's lossy model at a run's corner, band, vtune and flat Cb bias, nominal MIM."""
    return sizing.solve_condition(values, VARIANT, "lossy", run.corner, "typ", 0, run.band,
                                  sizing.FLAT[run.band][0], run.vtune, parts=sizing.Library(table, wiring))


def linear_delay(values):
    return max(LINEAR_DELAY, RETURN_CONSTANTS * RETURN * values["Cband"])


def timing(run, values):
    """Kick time, band change and stop time of a run."""
    if run.start in ("rest", "codestep"):
        return T0, math.inf, T0 + SETTLE
    if run.start == "switch":
        change = T0 + SETTLE
        return T0, change, change + OBSERVE + SPAN / 2 + MARGIN
    kick = T0 + linear_delay(values)
    return kick, math.inf, kick + LINEAR_SKIP + LINEAR_SPAN + MARGIN


def final_window(run, when, end):
    """The window of a run's closing figures, the one that its tone or linear fit is taken over."""
    kick_at, change, stop = when
    if run.start == "switch":
        return change + OBSERVE - SPAN / 2, change + OBSERVE + SPAN / 2
    if run.start == "linear":
        return kick_at + LINEAR_SKIP, stop - MARGIN
    return end - FINAL, end


def mim_subckt(name, table, corner, farads):
    count, side = mim_parts(table, corner, farads)
    lines = [f".subckt {name} a b"]
    lines += [f"xunit{index} a b {MIM} w={table['mim']['width_um']:g} l={table['mim']['length_um']:g}"
              for index in range(count)]
    if side:
        lines.append(f"xrest a b {MIM} w={side:.4f} l={side:.4f}")
    return lines + [f".ends {name}"]


def varactor_subckt(name, table, count):
    """count fingers as one kit instance with m = count, which the device table found equal to count instances.

    One instance runs many times faster than repeated ones.
    """
    return [f".subckt {name} c0 c1 b",
            f"xfingers c0 c1 b {VARACTOR} w={table['varactor']['width_um']:g} l={table['varactor']['length_um']:g} "
            f"m={count}", f".ends {name}"]


def include(values, table, run, wiring, stop=None, step=STEP):
    """run.inc for the bench deck: models and temperature, element values, capacitor arrays and the run."""
    corner = table["corners"][run.corner]
    start_band = run.other if run.start == "switch" else run.band
    per_side = elements(values, table, run.corner, start_band, run.vtune, wiring)
    kick_at, change, end = timing(run, values)
    end = stop or end
    kick = LINEAR_KICK if run.start == "linear" else kick_volts(per_side, temperature(table, run))
    parameters = {"vdd": VDD, "vmid": MID, "vtune": run.vtune, "band_from": BAND_VOLTS[start_band],
                  "band_to": BAND_VOLTS[run.band], "tchange": change if math.isfinite(change) else 2 * end,
                  "itail": 2 * values["current"], "vknee": TAIL_KNEE, "t0": T0, "tkick": kick_at, "rg": RG,
                  "rbias": RBIAS, "rreturn": RETURN, "wswitch": round(values["switch_width"] * 1e6, 6),
                  "nfswitch": switch_fingers(values["switch_width"]), "ikick": kick_current(per_side, kick),
                  "tstep": step, "tstop": end}
    diffusion = devices.switch_diffusion(round(values["switch_width"] * 1e6, 6))
    parameters |= {f"{key}switch": value for key, value in diffusion.items()}
    for name, inductance in (("l1", values["L1"]), ("l2", values["L2"]), ("lg", values["Lg"])):
        parameters |= {name: inductance, f"r{name}s": roots.INDUCTOR.series * inductance,
                       f"r{name}p": inductance / roots.INDUCTOR.shunt}
    parameters |= {"cwv": wiring["cv_fixed"] + wiring["cv_per_finger"] * values["Cv_fingers"],
                   "cwt": wiring["band_top"], "cwg": wiring["cb_gate"], "cwm": wiring["cb_mid"],
                   "cwn": wiring["cn_fixed"], "cws": wiring["band_terminal"]}

    lines = [f"* {run.name}", f".lib {devices.library()} {corner['process']}", f".temp {temperature(table, run):g}"]
    lines += [f".param {name}={value!r}" for name, value in parameters.items()]
    for name, key in (("c1_side", "C1_mim"), ("c2_side", "C2"), ("cn_side", "Cn"), ("cdc_side", "Cdc"),
                      ("cband_side", "Cband")):
        lines += mim_subckt(name, table, run.corner, values[key])
    lines += varactor_subckt("cv_side", table, values["Cv_fingers"])
    lines += varactor_subckt("cb_side", table, values["Cb_fingers"])
    if run.start == "linear":
        lines += ["vhold hold 0 pwl(0 1 {tkick - 20p} 1 {tkick - 10p} 0)", "sclamp outp outn hold 0 clamp",
                  ".model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    return "\n".join(lines) + "\n"


def simulate(values, table, run, folder, wiring, deck=BENCH, stop=None, step=STEP):
    """Runs one deck in its own folder and returns time, the saved vectors and the wall time."""
    program = shutil.which("ngspice")
    if not program:
        raise RuntimeError("ngspice is not on PATH, so the transient cannot run")
    if not Path(deck).is_file():
        raise RuntimeError(f"no bench deck at {deck}")
    pair, _ = pair_view(values["width"])

    place = Path(folder) / run.name
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    (place / ".spiceinit").write_text(SPICEINIT)
    (place / "run.inc").write_text(include(values, table, run, wiring, stop, step))
    shutil.copy(deck, place / "vco_core.sp")
    (place / "pair_nr.spice").write_text(pair)
    started = clock.monotonic()
    done = subprocess.run([program, "-b", "vco_core.sp"], cwd=place, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(place)})
    seconds = clock.monotonic() - started
    text = done.stdout + done.stderr
    (place / "ngspice.log").write_text(text)
    errors = [match.group(0).strip() for match in devices.ERROR.finditer(text)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {run.name} (exit {done.returncode}): {errors[:3]}")
    time, columns = read(place / "wave.txt", VECTORS)
    return time, columns, seconds


def attempt(figures, reasons, name, action):
    try:
        figures[name] = action()
    except MeasureError as error:
        reasons[name] = str(error)


def supply_ma(time, columns, start, stop):
    """Mean current drawn from vdd between start and stop, in mA."""
    found, current = window(time, -columns["i(vdd)"], start, stop)
    return float(np.trapezoid(current, found) / (found[-1] - found[0])) * 1e3


def level(time, volts, start, stop):
    """Time average of a record from start to stop."""
    found, values = window(time, volts, start, stop)
    return float(np.trapezoid(values, found) / (found[-1] - found[0]))


def dc_track(time, volts, start, stop, span=LEVEL_SPAN, step=LEVEL_STEP):
    """Hann-weighted means over span, centred on a grid of the given step, for every span inside start to stop.

    The taper keeps the ripple of a tone of a few cycles in the span far below that of a plain mean.
    """
    grid, values = uniform(time, volts, start, stop, step)
    count = int(round(span / step)) | 1
    if count > grid.size:
        raise MeasureError(f"the window {start:g} to {stop:g} s is shorter than one span of {span:g} s")
    weights = hann(count + 2)[1:-1]
    means = np.convolve(values, weights / weights.sum(), mode="valid")
    return grid[count // 2:count // 2 + means.size], means


def step_levels(time, volts, t0, end, final=FINAL):
    """DC levels of a switch terminal before the tail step at t0, lowest within AFTER_STEP after it and settled.

    The lowest instantaneous value from t0 on is given beside them.
    """
    before = level(time, volts, t0 - RAMP - LEVEL_SPAN, t0 - RAMP)
    centres, means = dc_track(time, volts, t0 - LEVEL_SPAN / 2, t0 + AFTER_STEP + LEVEL_SPAN / 2)
    inside = np.flatnonzero(centres <= t0 + AFTER_STEP + LEVEL_STEP / 2)
    lowest = inside[np.argmin(means[inside])]
    return StepLevels(before, float(means[lowest]), float(centres[lowest] - t0), level(time, volts, end - final, end),
                      float(np.min(window(time, volts, t0, end)[1])))


def reverse_biased(levels):
    """Whether every terminal stays above REVERSE, by its lowest instantaneous value."""
    return all(found.lowest > REVERSE for found in levels)


def sideband(time, volts, start, stop):
    """The strongest spectral peak SIDEBAND_MHZ from the strongest one, the tone, from start to stop."""
    found = spectrum(time, volts, start, stop)
    gigahertz, amplitude = peaks(found)
    if gigahertz.size == 0 or not np.any(amplitude > 0):
        raise MeasureError(f"the spectrum from {start:g} to {stop:g} s holds no peak")
    strongest = int(np.argmax(amplitude))
    if amplitude[strongest] < MINIMUM:
        raise MeasureError(f"the tone is {amplitude[strongest]:.3g} V, below {MINIMUM:g} V, so the record does not "
                           f"oscillate from {start:g} to {stop:g} s")
    offsets = (gigahertz - gigahertz[strongest]) * 1e3
    low, high = SIDEBAND_MHZ
    inside = np.flatnonzero((np.abs(offsets) >= low) & (np.abs(offsets) <= high) & (amplitude > 0))
    if inside.size == 0:
        raise MeasureError(f"the spectrum holds no peak {low:g} to {high:g} MHz from the tone at "
                           f"{gigahertz[strongest]:.4f} GHz")
    picked = inside[np.argmax(amplitude[inside])]
    return Sideband(float(gigahertz[strongest]), float(offsets[picked]),
                    20 * math.log10(amplitude[strongest] / amplitude[picked]))


def ripple(time, volts, start, stop):
    """Peak-to-peak of the half-cycle envelope over its mean, from start to stop."""
    times, heights = envelope(*window(time, volts, start, stop))
    if heights.size < HALF_CYCLES:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds {heights.size} half cycles, "
                           f"fewer than {HALF_CYCLES}")
    mean = float(np.mean(heights))
    if mean < MINIMUM:
        raise MeasureError(f"the envelope is {mean:.3g} V, below {MINIMUM:g} V, so the record does not oscillate "
                           f"from {start:g} to {stop:g} s")
    return float(np.ptp(heights)) / mean


def measure_rest(time, columns, run, when, figures, reasons):
    differential = columns["v(outp,outn)"]
    end = time[-1]
    kick_at = when[0]
    attempt(figures, reasons, "kick_v", lambda: float(np.max(np.abs(window(time, differential, kick_at,
                                                                                kick_at + 0.1e-9)[1]))))
    attempt(figures, reasons, "gigahertz", lambda: frequency(time, differential, end - FINAL, end))
    attempt(figures, reasons, "tone", lambda: tone(time, differential, end - FINAL, end, run.band))
    attempt(figures, reasons, "settling", lambda: settling(time, differential, T0))
    figures["idd_ma"] = supply_ma(time, columns, end - FINAL, end)

    if "settling" in figures:
        figures["amplitude"] = figures["settling"].final
    else:
        peak = float(np.max(np.abs(window(time, differential, end - FINAL, end)[1])))
        reasons["amplitude"] = f"{reasons['settling']} (largest |v| {peak:.3g} V)"
    if "settling" in figures and "tone" in figures:
        t90, why = startup(figures["settling"], figures["tone"], run.band)
        if t90 is None:
            reasons["t90"] = "; ".join(why)
        else:
            figures["t90_ns"] = t90 * 1e9
    else:
        reasons["t90"] = reasons.get("settling") or reasons.get("tone")


def measure_codestep(time, columns, run, when, figures, reasons):
    measure_rest(time, columns, run, when, figures, reasons)
    try:
        figures["step"] = {name: step_levels(time, columns[name], T0, time[-1]) for name in TERMINALS}
    except MeasureError as error:
        reasons["step"] = str(error)
        return
    if run.band == "high":
        figures["reverse"] = reverse_biased(figures["step"].values())


def measure_switch(time, columns, run, when, figures, reasons):
    differential = columns["v(outp,outn)"]
    change = when[1]
    start, stop = change + OBSERVE - SPAN / 2, change + OBSERVE + SPAN / 2

    # state before the change
    before = time <= change - 1e-9
    attempt(figures, reasons, "before", lambda: settling(time[before], differential[before], T0))
    attempt(figures, reasons, "before_tone", lambda: tone(time, differential, change - FINAL - 1e-9, change - 1e-9,
                                                          run.other))

    attempt(figures, reasons, "gigahertz", lambda: frequency(time, differential, start, stop))
    attempt(figures, reasons, "tone", lambda: tone(time, differential, start, stop, run.band))
    inside = (time >= start) & (time <= stop)
    try:
        times, heights = envelope(time[inside], differential[inside])
        figures["amplitude"] = mean_over(times, heights, start, stop)
    except MeasureError as error:
        reasons["amplitude"] = str(error)
    figures["idd_ma"] = supply_ma(time, columns, start, stop)


def linear_fit(time, volts, start, stop):
    """Frequency in GHz and growth in per us of the envelope from start until it reaches LINEAR_CEILING."""
    times, heights = envelope(*window(time, volts, start, stop))
    over = np.flatnonzero(heights > LINEAR_CEILING)
    end = times[over[0]] if over.size else stop
    keep = times < end
    if np.count_nonzero(keep) < 20:
        raise MeasureError(f"the linear window holds {np.count_nonzero(keep)} half cycles below "
                           f"{LINEAR_CEILING * 1e3:g} mV, fewer than 20")
    growth = np.polyfit(times[keep], np.log(heights[keep]), 1)[0] * 1e-6
    return frequency(time, volts, start, end), growth


def measure_linear(time, columns, run, when, figures, reasons):
    kick_at, _, stop = when
    try:
        figures["gigahertz"], figures["growth"] = linear_fit(time, columns["v(outp,outn)"], kick_at + LINEAR_SKIP,
                                                             stop - MARGIN)
    except MeasureError as error:
        reasons["gigahertz"] = reasons["growth"] = str(error)


def measure_common(time, columns, run, when, figures, reasons):
    """Switch-terminal levels of every run, and the sideband and envelope ripple of the oscillating ones."""
    start, stop = final_window(run, when, time[-1])
    for name in TERMINALS:
        attempt(figures, reasons, name, lambda: level(time, columns[name], start, stop))
    if run.start != "linear":
        attempt(figures, reasons, "sideband", lambda: sideband(time, columns["v(outp,outn)"], start, stop))
        attempt(figures, reasons, "ripple", lambda: ripple(time, columns["v(outp,outn)"], start, stop))


MEASURES = {"rest": measure_rest, "switch": measure_switch, "linear": measure_linear, "codestep": measure_codestep}


def execute(values, table, run, folder, wiring, deck=BENCH, stop=None, step=STEP):
    when = timing(run, values)
    if stop:
        when = (when[0], when[1], stop)
    time, columns, seconds = simulate(values, table, run, folder, wiring, deck, stop, step)
    result = Result(run, seconds=seconds, simulated=float(time[-1]))
    MEASURES[run.start](time, columns, run, when, result.figures, result.reasons)
    measure_common(time, columns, run, when, result.figures, result.reasons)
    try:
        solution = model_root(values, table, wiring, run)
        result.figures["root"] = roots.fastest(solution.roots)
        result.figures["verdict"] = roots.judge(solution, run.band)
    except ValueError as error:
        result.reasons["root"] = f"the model root cannot be found: {error}"
    return result


def plan(corners, bands, starts, vtunes=VTUNES, temp=None):
    """Runs of each start, corner and band: rest and linear at every vtune, switch and codestep at VTUNE.

    A temperature is given to codestep runs alone.
    """
    for start in starts:
        if start not in STARTS:
            raise ValueError(f"a start must be one of {', '.join(STARTS)}, got {start!r}")
    for band in bands:
        if band not in BAND_VOLTS:
            raise ValueError(f"a band must be one of {', '.join(BAND_VOLTS)}, got {band!r}")
    for vtune in vtunes:
        if not 0 <= vtune <= VDD:
            raise ValueError(f"vtune must lie from 0 to {VDD:g} V, got {vtune!r}")
    if temp is not None and set(starts) != {"codestep"}:
        raise ValueError("a temperature is given to codestep runs alone, and other starts were asked")
    runs = []
    for start in starts:
        for corner in corners:
            for band in bands:
                if start in ("rest", "linear"):
                    runs += [Run(corner, band, start, vtune) for vtune in vtunes]
                else:
                    runs.append(Run(corner, band, start, VTUNE, temp if start == "codestep" else None))
    return runs


def cell(figures, name, form):
    value = figures.get(name)
    return "-" if value is None else form.format(value)


def root_cells(figures):
    root = figures.get("root")
    return (f"{'-':>8} {'-':>7}" if root is None else f"{root.gigahertz:>8.4f} {root.growth:>+7.1f}")


def row(result):
    figures, run = result.figures, result.run
    found = figures.get("tone")
    tone_band = (found.band or "none") if found else "-"
    rejection = f"{found.rejection:.1f}" if found and found.rejection is not None else "-"
    t90 = "n/a" if run.start == "switch" else cell(figures, "t90_ns", "{:.1f}")
    side = figures.get("sideband")
    offset, below = (f"{side.offset:+.0f}", f"{side.below:.1f}") if side else ("-", "-")
    ripple_cell = cell(figures, "ripple", "{:.2%}")
    return (f"{run.corner:<6} {run.band:<5} {run.start:<8} {run.vtune:>5.1f} {cell(figures, 'gigahertz', '{:.4f}'):>8} "
            f"{tone_band:>5} {rejection:>6} {cell(figures, 'amplitude', '{:.3f}'):>6} {t90:>6} "
            f"{cell(figures, 'idd_ma', '{:.3f}'):>6} {root_cells(figures)} {cell(figures, 'v(termp)', '{:.3f}'):>6} "
            f"{cell(figures, 'v(termn)', '{:.3f}'):>6} {offset:>7} {below:>6} {ripple_cell:>7} {result.per_ns:>6.2f}")


def linear_row(result):
    figures, run = result.figures, result.run
    root = figures.get("root")
    found = (f"{'-':>8} {'-':>7}" if "growth" not in figures
             else f"{figures['gigahertz']:>8.4f} {figures['growth']:>+7.1f}")
    error = (f"{figures['gigahertz'] / root.gigahertz - 1:>+7.2%}" if root and "growth" in figures else f"{'-':>7}")
    return (f"{run.corner:<6} {run.band:<5} {run.vtune:>5.1f} {found} {root_cells(figures)} {error} "
            f"{cell(figures, 'v(termp)', '{:.3f}'):>6} {cell(figures, 'v(termn)', '{:.3f}'):>6} {result.per_ns:>6.2f}")


def step_rows(result, table):
    figures, run = result.figures, result.run
    degrees = f"{temperature(table, run):g}"
    found = figures.get("tone")
    if "amplitude" not in figures or not found:
        settled = "none, " + (result.reasons.get("amplitude") or result.reasons.get("tone", ""))
    elif figures["amplitude"] < MINIMUM:
        settled = f"none, the amplitude is {figures['amplitude']:.3g} V, below {MINIMUM:g} V"
    else:
        settled = (f"{cell(figures, 'gigahertz', '{:.4f}')} GHz, {figures['amplitude']:.3f} V, tone "
                   f"{found.gigahertz:.4f} GHz in the {found.band or 'no'} band")
    if "step" not in figures:
        return [f"{run.corner:<6} {degrees:>5} {run.band:<5} -: {result.reasons.get('step')}"]
    lines = []
    for name, levels in figures["step"].items():
        verdict = ("n/a, on" if "reverse" not in figures else "yes" if levels.lowest > REVERSE else "NO")
        lines.append(f"{run.corner:<6} {degrees:>5} {run.band:<5} {name:<8} {levels.before:>8.3f} "
                     f"{levels.lowest_dc:>8.3f} {levels.lowest_dc_after * 1e9:>6.1f} {levels.settled:>8.3f} "
                     f"{levels.lowest:>8.3f} {verdict:>8}   {settled}")
    return lines


def notes(result, table):
    figures, run = result.figures, result.run
    found = [f"{name}: {reason}" for name, reason in result.reasons.items()]
    if "kick_v" in figures:
        found.append(f"kick {figures['kick_v'] * 1e6:.1f} uV")
    if "tone" in figures and figures["tone"].other is not None:
        found.append(f"largest other peak at {figures['tone'].other:.4f} GHz")
    if "before_tone" in figures:
        before = figures["before_tone"]
        found.append(f"before the change {before.gigahertz:.4f} GHz, {before.band or 'neither'} band, "
                     + (f"rejection {before.rejection:.1f} dB" if before.rejection is not None else before.reason))
    if "before" in figures:
        found.append(f"envelope before the change {figures['before'].final:.3f} V, last windows "
                     f"{figures['before'].spread:.2%} apart")
    if "sideband" in figures:
        side = figures["sideband"]
        found.append(f"strongest sideband {side.tone + side.offset / 1e3:.4f} GHz, {side.offset:+.1f} MHz from "
                     f"{side.tone:.4f} GHz, {side.below:.1f} dB below")
    if "verdict" in figures and not figures["verdict"].passed:
        found.append("roots: " + "; ".join(figures["verdict"].problems))
    if run.temp is not None and "root" in figures:
        found.append(f"model root at the table's {table['corners'][run.corner]['temp']:g} C, "
                     f"the run at {run.temp:g} C")
    found.append(f"{result.seconds:.0f} s for {result.simulated * 1e9:.0f} ns, {result.per_ns:.2f} s per ns")
    return "; ".join(found)


def print_results(results, table, source, wiring_source):
    print(f"Sizing: {source}")
    print(f"Wiring: {wiring_source}")
    print("Frequency by zero crossings, tone, rejection and sideband by the Hann FFT, amplitude as the differential "
          "peak, ripple as the envelope's peak-to-peak over its mean, terminals as the mean of v(termp) and v(termn), "
          "all over the last 100 ns (rest, codestep) or the 100 ns window centred 300 ns after the band change "
          "(switch). The root is the lossy model's fastest, at the run's vtune.")
    benches = [result for result in results if result.run.start != "linear"]
    if benches:
        print(f"\n{'corner':<6} {'band':<5} {'start':<8} {'vtune':>5} {'GHz':>8} {'tone':>5} {'rej dB':>6} "
              f"{'amp V':>6} {'t90 ns':>6} {'idd mA':>6} {'root GHz':>8} {'per us':>7} {'tp V':>6} {'tn V':>6} "
              f"{'sb MHz':>7} {'sb dB':>6} {'ripple':>7} {'s/ns':>6}")
        for result in benches:
            print(row(result))
    linear = [result for result in results if result.run.start == "linear"]
    if linear:
        print(f"\nLinear check, kicked after the bias has settled\n{'corner':<6} {'band':<5} {'vtune':>5} {'GHz':>8} "
              f"{'per us':>7} {'root GHz':>8} {'per us':>7} {'error':>7} {'tp V':>6} {'tn V':>6} {'s/ns':>6}")
        for result in linear:
            print(linear_row(result))
    steps = [result for result in results if result.run.start == "codestep"]
    if steps:
        print(f"\nCode step, the tail from 0 to full current at t0; DC levels as {LEVEL_SPAN * 1e9:g} ns Hann-weighted "
              f"means, the lowest within {AFTER_STEP * 1e9:g} ns after t0, settled over the last 100 ns; lowest "
              f"instantaneous from t0 on, reverse-biased above {REVERSE:g} V\n"
              f"{'corner':<6} {'temp':>5} {'band':<5} {'node':<8} {'before':>8} {'low DC':>8} {'at ns':>6} "
              f"{'settled':>8} {'lowest':>8} {'reverse':>8}   settled oscillation")
        for result in steps:
            for line in step_rows(result, table):
                print(line)
    print()
    for result in results:
        print(f"{result.run.name}: {notes(result, table)}")


def failures(results):
    """Runs without a model root, and codestep runs whose terminals are not shown to stay reverse-biased."""
    found = [f"{result.run.name} has no model root" for result in results if "root" not in result.figures]
    for result in results:
        if result.run.start == "codestep" and result.run.band == "high" and not result.figures.get("reverse"):
            found.append(f"{result.run.name} does not show its switch terminals above {REVERSE:g} V")
    return found


def write_records(results, sizing_path, path):
    """Settled frequency and amplitude of each run from rest that settled in a tone, one CSV row each.

    A run is left out when its last two envelope windows differ by more than AGREE or its envelope
    ripples by more than AGREE, since it then has no settled frequency.

    The sizing is named relative to the records file, as venro.analysis.settled reads it.
    """
    path = Path(path)
    named = os.path.relpath(Path(sizing_path).resolve(), path.resolve().parent)
    lines = ["sizing,corner,band,vtune,settled_ghz,amplitude_v"]
    for result in results:
        run, figures = result.run, result.figures
        if run.start != "rest" or run.temp is not None or "gigahertz" not in figures or "settling" not in figures:
            continue
        if figures["settling"].spread > AGREE or figures.get("ripple", math.inf) > AGREE:
            continue
        lines.append(f"{named},{run.corner},{run.band},{run.vtune:g},{figures['gigahertz']:.6f},"
                     f"{figures['amplitude']:.5f}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venro.analysis.transient",
                                     description="Kicked transistor-level transients of the VCO core for a sizing "
                                                 "of the switched variant.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "transient"), help="where the run folders are made")
    parser.add_argument("--sizing", default=str(SIZING), help="sizing file of the switched variant")
    parser.add_argument("--corners", nargs="+", help="corners, all of the device table by default")
    parser.add_argument("--bands", nargs="+", default=list(BAND_VOLTS), help="band states")
    parser.add_argument("--starts", nargs="+", default=["rest", "switch"], help=f"starts, of {', '.join(STARTS)}")
    parser.add_argument("--vtunes", nargs="+", type=float, default=list(VTUNES),
                        help="vtune of the rest and linear runs in V; switch and codestep runs take 0.9 V")
    parser.add_argument("--temp", type=float, help="temperature in C of codestep runs, asked alone")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, 1 to {JOBS}")
    parser.add_argument("--step", type=float, default=STEP, help="maximum step in seconds, for the check at 2 ps")
    parser.add_argument("--records", help="CSV file of the settled runs from rest, for venro.analysis.settled")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")

    try:
        table = devices.load()
        values, source = read_sizing(arguments.sizing)
        wiring = load_wiring()
        corners = arguments.corners or list(table["corners"])
        unknown = sorted(set(corners) - set(table["corners"]))
        if unknown:
            raise ValueError(f"unknown corner {', '.join(unknown)}")
        runs = plan(corners, arguments.bands, arguments.starts, arguments.vtunes, arguments.temp)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda run: execute(values, table, run, arguments.folder, wiring,
                                                    step=arguments.step), runs))
    print_results(results, table, source, "the extracted wiring of venro.analysis.parasitics")
    if arguments.records:
        write_records(results, arguments.sizing, arguments.records)
    missed = failures(results)
    for line in missed:
        print(f"FAIL {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
