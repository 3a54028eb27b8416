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

from venro.analysis import devices, roots
from venro.layout import library
from venro.measure import MeasureError
from venro.measure.envelope import FINAL, envelope, mean_over, settling, startup
from venro.measure.frequency import frequency
from venro.measure.records import read, window
from venro.measure.spectrum import tone

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "vco_core.sp"
CELL = ROOT / "cells" / "pair_nr.spice"
TEMPLATES = ROOT / "venro" / "layout" / "templates"
SIZING = ROOT / "venro" / "analysis" / "data" / "sizing.toml"
SPICEINIT = devices.SPICEINIT + "set rndseed=1\n"
JOBS = 4

# per side in SI units, used until the sizing study writes its file
PROVISIONAL = {"L1": 2e-9, "C1_mim": 3.2e-12, "L2": 4e-9, "C2": 0.5e-12, "Lg": 8e-9, "Cn": 0.4e-12, "Cdc": 0.7e-12,
               "Cb_fingers": 40, "Cv_fingers": 16, "Cstep": 0.1e-12, "width": 160e-6, "current": 2.35e-3}
ELEMENTS = ("L1", "C1_mim", "L2", "C2", "Lg", "Cn", "Cdc", "Cstep", "width", "current")
FINGERS = ("Cb_fingers", "Cv_fingers")

# bench settings
VDD = 1.8
MID = 0.9
VTUNE = 0.9
CODE = 0
BAND_VOLTS = {"low": 0.0, "high": 1.8}
RG = 10e3
RBIAS = 100e3
T0 = 5e-9
STEP = 10e-12
SETTLE = 1e-6
OBSERVE = 300e-9
SPAN = 100e-9
MARGIN = 10e-9
BOLTZMANN = 1.380649e-23
KICK_CHARGE_TIME = 15e-12

# the outputs of a linear run are clamped together until the common mode has settled after the
# code step, since numerical noise would otherwise start a fast mode before the kick, and its small
# kick leaves a long envelope to fit below LINEAR_CEILING
LINEAR_DELAY = 60e-9
LINEAR_KICK = 1e-11
LINEAR_SKIP = 2e-9
LINEAR_SPAN = 40e-9
LINEAR_CEILING = 10e-3

MIM = "sky130_fd_pr__cap_mim_m3_1"
VARACTOR = "sky130_fd_pr__cap_var_lvt"
VECTORS = ("v(outp,outn)", "v(outp)", "v(outn)", "v(ct)", "i(vdd)")
STARTS = ("rest", "switch", "linear")


@dataclass(frozen=True)
class Run:
    corner: str
    band: str
    start: str

    @property
    def name(self):
        return f"{self.corner}_{self.band}_{self.start}"

    @property
    def other(self):
        return "high" if self.band == "low" else "low"


@dataclass
class Result:
    run: Run
    figures: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)
    seconds: float = 0.0


def read_sizing(path=SIZING):
    """Element values of the sizing file, or the provisional sizing when there is no file, with their source.

    The file must be of the plain variant, which the bench deck holds, and its Cb bias must be the deck's.
    """
    if path is None or not Path(path).is_file():
        return checked_sizing(dict(PROVISIONAL)), "the provisional sizing of venro.analysis.transient"
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} does not parse: {error}") from error
    variant = found.get("variant", "plain")
    if variant != "plain":
        raise ValueError(f"{path} holds a sizing of the {variant} variant, and the bench deck holds the plain one")
    bias = found.get("bias", {})
    for band, key in (("low", "cb_low_band_volts"), ("high", "cb_high_band_volts")):
        if key in bias and not math.isclose(bias[key], MID - BAND_VOLTS[band], abs_tol=1e-9):
            raise ValueError(f"{path} biases the Cb varactor at {bias[key]:g} V in the {band} band, "
                             f"and the deck at {MID - BAND_VOLTS[band]:g} V")
    label = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return checked_sizing(found.get("sizing", found)), f"{label}, status {found.get('status', 'not given')}"


def checked_sizing(values):
    missing = [name for name in ELEMENTS + FINGERS if name not in values]
    if missing:
        raise ValueError(f"the sizing misses {', '.join(missing)}")
    for name in ELEMENTS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"sizing {name} must be a positive number in SI units, got {value!r}")
    for name in FINGERS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"sizing {name} must be a whole number of fingers, 1 or more, got {value!r}")
    return {name: values[name] for name in ELEMENTS + FINGERS}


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


def elements(values, table, corner, band, vtune=VTUNE, code=CODE):
    """Per-side values of the root solver for a sizing at a corner, band state, vtune and coarse code.

    The varactors are taken at their DC bias with the output at vdd - Vgs. The drain junction lies
    between vdd and the body, which is tied to the source, so Cdb is lumped at the output.
    """
    found = device(table, corner, values)
    output = table["corners"][corner]["vdd"] - found["vgs"]
    tuning = values["Cv_fingers"] * finger_capacitance(table, corner, output - vtune)
    varactor = values["Cb_fingers"] * finger_capacitance(table, corner, MID - BAND_VOLTS[band])
    block = mim_capacitance(table, corner, values["Cdc"])
    tank = mim_capacitance(table, corner, values["C1_mim"]) + tuning + code * values["Cstep"] + found["Cdb"]
    return {"L1": values["L1"], "C1": tank, "L2": values["L2"], "C2": mim_capacitance(table, corner, values["C2"]),
            "Lg": values["Lg"], "Cgs": found["Cgs"], "Cn": mim_capacitance(table, corner, values["Cn"]),
            "Cgd": found["Cgd"], "Cb": block * varactor / (block + varactor), "gm": found["gm"], "gds": found["gds"]}


def kick_volts(per_side, temp):
    """kT/C of one side's tank capacitance at the corner's temperature."""
    return math.sqrt(BOLTZMANN * (temp + 273.15) / per_side["C1"])


def kick_current(per_side, volts):
    """Pulse height that steps the differential voltage by volts, the two outputs in series."""
    prime, gate = per_side["Cgs"] + per_side["Cn"], per_side["Cb"] + per_side["Cgd"]
    node = per_side["C1"] + prime * gate / (prime + gate)
    return volts * node / 2 / KICK_CHARGE_TIME


def timing(run):
    """Kick time, band change and stop time of a run."""
    if run.start == "rest":
        return T0, math.inf, T0 + SETTLE
    if run.start == "switch":
        change = T0 + SETTLE
        return T0, change, change + OBSERVE + SPAN / 2 + MARGIN
    return T0 + LINEAR_DELAY, math.inf, T0 + LINEAR_DELAY + LINEAR_SKIP + LINEAR_SPAN + MARGIN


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


def include(values, table, run, stop=None, step=STEP):
    """run.inc for the bench deck: models and corner, element values, capacitor arrays and the run."""
    corner = table["corners"][run.corner]
    per_side = elements(values, table, run.corner, run.band if run.start != "switch" else run.other)
    kick_at, change, end = timing(run)
    end = stop or end
    start_band = run.other if run.start == "switch" else run.band
    kick = LINEAR_KICK if run.start == "linear" else kick_volts(per_side, corner["temp"])
    parameters = {"vdd": VDD, "vmid": MID, "vtune": VTUNE, "band_from": BAND_VOLTS[start_band],
                  "band_to": BAND_VOLTS[run.band], "tchange": change if math.isfinite(change) else 2 * end,
                  "itail": 2 * values["current"], "t0": T0, "tkick": kick_at, "coarse": CODE * values["Cstep"],
                  "rg": RG, "rbias": RBIAS, "ikick": kick_current(per_side, kick),
                  "tstep": step, "tstop": end}
    for name, inductance in (("l1", values["L1"]), ("l2", values["L2"]), ("lg", values["Lg"])):
        parameters |= {name: inductance, f"r{name}s": roots.INDUCTOR.series * inductance,
                       f"r{name}p": inductance / roots.INDUCTOR.shunt}

    lines = [f"* {run.name}", f".lib {devices.library()} {corner['process']}", f".temp {corner['temp']:g}"]
    lines += [f".param {name}={value!r}" for name, value in parameters.items()]
    for name, key in (("c1_side", "C1_mim"), ("c2_side", "C2"), ("cn_side", "Cn"), ("cdc_side", "Cdc")):
        lines += mim_subckt(name, table, run.corner, values[key])
    lines += varactor_subckt("cv_side", table, values["Cv_fingers"])
    lines += varactor_subckt("cb_side", table, values["Cb_fingers"])
    if run.start == "linear":
        lines += ["vhold hold 0 pwl(0 1 {tkick - 20p} 1 {tkick - 10p} 0)", "sclamp outp outn hold 0 clamp",
                  ".model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    return "\n".join(lines) + "\n"


def simulate(values, table, run, folder, deck=BENCH, stop=None, step=STEP):
    """Runs one deck in its own folder and returns time and the saved vectors."""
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
    (place / "run.inc").write_text(include(values, table, run, stop, step))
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


def measure_rest(time, columns, run, figures, reasons):
    differential = columns["v(outp,outn)"]
    end = time[-1]
    kick_at, _, _ = timing(run)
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


def measure_switch(time, columns, run, figures, reasons):
    differential = columns["v(outp,outn)"]
    _, change, _ = timing(run)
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
        times, peaks = envelope(time[inside], differential[inside])
        figures["amplitude"] = mean_over(times, peaks, start, stop)
    except MeasureError as error:
        reasons["amplitude"] = str(error)
    figures["idd_ma"] = supply_ma(time, columns, start, stop)


def linear_fit(time, volts, start, stop):
    """Frequency in GHz and growth in per us of the envelope from start until it reaches LINEAR_CEILING."""
    times, peaks = envelope(*window(time, volts, start, stop))
    over = np.flatnonzero(peaks > LINEAR_CEILING)
    end = times[over[0]] if over.size else stop
    keep = times < end
    if np.count_nonzero(keep) < 20:
        raise MeasureError(f"the linear window holds {np.count_nonzero(keep)} half cycles below "
                           f"{LINEAR_CEILING * 1e3:g} mV, fewer than 20")
    growth = np.polyfit(times[keep], np.log(peaks[keep]), 1)[0] * 1e-6
    return frequency(time, volts, start, end), growth


def measure_linear(time, columns, run, figures, reasons):
    kick_at, _, stop = timing(run)
    try:
        figures["gigahertz"], figures["growth"] = linear_fit(time, columns["v(outp,outn)"], kick_at + LINEAR_SKIP,
                                                             stop - MARGIN)
    except MeasureError as error:
        reasons["gigahertz"] = reasons["growth"] = str(error)


def execute(values, table, run, folder, deck=BENCH, stop=None, step=STEP):
    time, columns, seconds = simulate(values, table, run, folder, deck, stop, step)
    result = Result(run, seconds=seconds)
    {"rest": measure_rest, "switch": measure_switch, "linear": measure_linear}[run.start](
        time, columns, run, result.figures, result.reasons)
    solution = roots.solve(elements(values, table, run.corner, run.band))
    result.figures["root"] = roots.fastest(solution.roots)
    result.figures["verdict"] = roots.judge(solution, run.band)
    return result


def plan(corners, bands, starts):
    for start in starts:
        if start not in STARTS:
            raise ValueError(f"a start must be one of {', '.join(STARTS)}, got {start!r}")
    for band in bands:
        if band not in BAND_VOLTS:
            raise ValueError(f"a band must be one of {', '.join(BAND_VOLTS)}, got {band!r}")
    return [Run(corner, band, start) for start in starts for corner in corners for band in bands]


def cell(result, name, form):
    value = result.figures.get(name)
    return "-" if value is None else form.format(value)


def row(result):
    figures, run = result.figures, result.run
    found = figures.get("tone")
    tone_band = (found.band or "none") if found else "-"
    rejection = f"{found.rejection:.1f}" if found and found.rejection is not None else "-"
    t90 = "n/a" if run.start == "switch" else cell(result, "t90_ns", "{:.1f}")
    return (f"{run.corner:<6} {run.band:<5} {run.start:<7} {cell(result, 'gigahertz', '{:.4f}'):>8} {tone_band:>5} "
            f"{rejection:>6} {cell(result, 'amplitude', '{:.3f}'):>6} {t90:>6} {cell(result, 'idd_ma', '{:.3f}'):>6} "
            f"{figures['root'].gigahertz:>8.4f} {figures['root'].growth:>+7.1f}")


def linear_row(result):
    figures, run = result.figures, result.run
    root = figures["root"]
    if "growth" not in figures:
        return f"{run.corner:<6} {run.band:<5} {'-':>8} {'-':>7} {root.gigahertz:>8.4f} {root.growth:>+7.1f} {'-':>7}"
    return (f"{run.corner:<6} {run.band:<5} {figures['gigahertz']:>8.4f} {figures['growth']:>+7.1f} "
            f"{root.gigahertz:>8.4f} {root.growth:>+7.1f} {figures['gigahertz'] / root.gigahertz - 1:>+7.2%}")


def notes(result):
    figures = result.figures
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
    if not figures["verdict"].passed:
        found.append("roots: " + "; ".join(figures["verdict"].problems))
    found.append(f"{result.seconds:.0f} s")
    return "; ".join(found)


def print_results(results, source):
    print(f"Sizing: {source}")
    print("Frequency by zero crossings, tone and rejection by the Hann FFT, amplitude as the differential peak, "
          "all over the last 100 ns (from rest) or the 100 ns window centred 300 ns after the band change (switch).")
    benches = [result for result in results if result.run.start != "linear"]
    if benches:
        print(f"\n{'corner':<6} {'band':<5} {'start':<7} {'GHz':>8} {'tone':>5} {'rej dB':>6} {'amp V':>6} "
              f"{'t90 ns':>6} {'idd mA':>6} {'root GHz':>8} {'per us':>7}")
        for result in benches:
            print(row(result))
    linear = [result for result in results if result.run.start == "linear"]
    if linear:
        print(f"\nLinear check, kicked after the bias has settled\n{'corner':<6} {'band':<5} {'GHz':>8} {'per us':>7} "
              f"{'root GHz':>8} {'per us':>7} {'error':>7}")
        for result in linear:
            print(linear_row(result))
    print()
    for result in results:
        print(f"{result.run.name}: {notes(result)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venro.analysis.transient",
                                     description="Kicked transistor-level transients of the VCO core for a sizing.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "transient"), help="where the run folders are made")
    parser.add_argument("--sizing", default=str(SIZING), help="sizing file; the provisional sizing when it is absent")
    parser.add_argument("--provisional", action="store_true", help="run the provisional sizing even if the file exists")
    parser.add_argument("--corners", nargs="+", help="corners, all of the device table by default")
    parser.add_argument("--bands", nargs="+", default=list(BAND_VOLTS), help="band states")
    parser.add_argument("--starts", nargs="+", default=["rest", "switch"], help=f"starts, of {', '.join(STARTS)}")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, 1 to {JOBS}")
    parser.add_argument("--step", type=float, default=STEP, help="maximum step in seconds, for the check at 2 ps")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")

    table = devices.load()
    values, source = read_sizing(None if arguments.provisional else arguments.sizing)
    corners = arguments.corners or list(table["corners"])
    unknown = sorted(set(corners) - set(table["corners"]))
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    runs = plan(corners, arguments.bands, arguments.starts)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda run: execute(values, table, run, arguments.folder, step=arguments.step), runs))
    print_results(results, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
