import math
import re
import tomllib
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from venro.measure import frequency, osc, spectrum, switch, tune
from venro.measure.post import DIFFERENTIAL, SUPPLY

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
HOP = Path(__file__).parent / "cases" / "mode_hop" / "high_c1_sweep.toml"
STEP = 20e-12
IDD = 4.9e-3
GIGAHERTZ = {"low": 1.9, "high": 2.6}


def record_text(time, volts, current=None, extra=None):
    current = np.full(time.size, -IDD) if current is None else current
    columns = [time, volts, current] + list((extra or {}).values())
    rows = "\n".join(" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    names = " ".join([DIFFERENTIAL, SUPPLY] + list((extra or {}).keys()))
    return f" time              {names}           \n{rows}\n"


def write_record(path, time, volts, current=None, extra=None):
    Path(path).write_text(record_text(time, volts, current, extra))


def grid(stop):
    return np.linspace(0.0, stop, int(round(stop / STEP)) + 1)


def tones(time, parts):
    """A sum of sines, each (GHz, volts) or (GHz, volts, phase)."""
    total = np.zeros_like(time)
    for number, part in enumerate(parts):
        gigahertz, volts = part[:2]
        phase = part[2] if len(part) > 2 else 0.3 + number
        total += volts * np.sin(2 * math.pi * gigahertz * 1e9 * time + phase)
    return total


def logistic(time, final=0.5, start=40e-6, growth=40e6, t0=osc.T0):
    """An envelope grown from start at t0 to final at growth per second, which reaches 0.9 of final at
    t0 + ln(9 (final / start - 1)) / growth."""
    rise = growth * np.clip(time - t0, 0, None)
    return np.where(time > t0, final / (1 + (final / start - 1) * np.exp(-rise)), 0.0)


def logistic_t90(final=0.5, start=40e-6, growth=40e6):
    return math.log(9 * (final / start - 1)) / growth


@cache
def plain_start(band):
    """The text of a start-up record grown at 40 per us to 0.5 V."""
    time = grid(osc.STOP)
    return record_text(time, tones(time, [(GIGAHERTZ[band], 1.0)]) * logistic(time))


def osc_folder(folder, changed=None):
    """Six plain start-up records, with changed[(band, vtune)](time) in place of one."""
    for band in osc.BANDS:
        for vtune in osc.VTUNES:
            make = (changed or {}).get((band, vtune))
            path = folder / osc.file_name(band, vtune)
            if make:
                time = grid(osc.STOP)
                write_record(path, time, make(time))
            else:
                path.write_text(plain_start(band))
    return folder


def printed(capsys):
    """Figures and comment lines of a post's output."""
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    comments = [line for line in text.splitlines() if line.startswith("# ")]
    return figures, comments


# start-up

def test_osc_prints_t90_of_a_known_growth(tmp_path, capsys):
    # ln(9 (0.5 / 40 uV - 1)) / 40 per us = 290.77 ns
    assert logistic_t90() == pytest.approx(290.77e-9, abs=0.01e-9)
    assert osc.main([str(osc_folder(tmp_path))]) == 0
    figures, _ = printed(capsys)
    assert figures["low_t90_ns"] == pytest.approx(logistic_t90() * 1e9, abs=0.3)
    assert figures["high_t90_ns"] == pytest.approx(logistic_t90() * 1e9, abs=0.3)
    assert figures["low_idd_ma"] == pytest.approx(4.9, abs=1e-9)


def settling_ramp(spread):
    # over the last 100 ns the envelope runs straight from a to a (1 + k 100 ns), so its halves differ by
    # k 50 ns a and the final value is a (1 + k 50 ns), a spread of k 50 ns / (1 + k 50 ns)
    def make(time):
        slope = spread / (1 - spread) / 50e-9
        level = 0.5 * (1 + slope * np.clip(time - (time[-1] - 100e-9), 0, None))
        return tones(time, [(GIGAHERTZ["low"], 1.0)]) * level * (time > osc.T0)
    return make


@pytest.mark.parametrize("spread, passed", [(0.0199, True), (0.0201, False)])
def test_osc_settling_limit(tmp_path, capsys, spread, passed):
    assert osc.main([str(osc_folder(tmp_path, {("low", 0.9): settling_ramp(spread)}))]) == 0
    figures, comments = printed(capsys)
    assert ("low_t90_ns" in figures) is passed
    assert "high_t90_ns" in figures
    assert any("windows differ" in line for line in comments) is not passed


@pytest.mark.parametrize("final, passed", [(0.1001, True), (0.0999, False)])
def test_osc_amplitude_limit(tmp_path, capsys, final, passed):
    def make(time):
        return tones(time, [(GIGAHERTZ["high"], 1.0)]) * logistic(time, final=final, start=1e-3, growth=80e6)
    assert osc.main([str(osc_folder(tmp_path, {("high", 1.8): make}))]) == 0
    figures, comments = printed(capsys)
    assert ("high_t90_ns" in figures) is passed
    assert any("below 0.1 V" in line for line in comments) is not passed


@pytest.mark.parametrize("decibels, passed", [(30.2, True), (29.8, False)])
def test_osc_rejection_limit(tmp_path, capsys, decibels, passed):
    def make(time):
        second = 10 ** (-decibels / 20)
        return tones(time, [(GIGAHERTZ["low"], 1.0), (2.7, second, 1.1)]) * logistic(time)
    assert osc.main([str(osc_folder(tmp_path, {("low", 0.0): make}))]) == 0
    figures, comments = printed(capsys)
    assert ("low_t90_ns" in figures) is passed
    assert any("below 30 dB" in line for line in comments) is not passed


def test_osc_tone_in_the_other_band_prints_no_t90(tmp_path, capsys):
    def make(time):
        return tones(time, [(GIGAHERTZ["low"], 1.0)]) * logistic(time)
    assert osc.main([str(osc_folder(tmp_path, {("high", 0.9): make}))]) == 0
    figures, comments = printed(capsys)
    assert "high_t90_ns" not in figures and "high_idd_ma" in figures
    assert any("lies in the low band" in line for line in comments)


def test_osc_record_that_does_not_oscillate_prints_no_t90(tmp_path, capsys):
    def make(time):
        return 1e-4 * np.exp(-time / 5e-9) * tones(time, [(GIGAHERTZ["low"], 1.0)]) + 1e-12
    assert osc.main([str(osc_folder(tmp_path, {("low", 1.8): make}))]) == 0
    figures, comments = printed(capsys)
    assert "low_t90_ns" not in figures and "low_idd_ma" in figures
    assert any("does not oscillate" in line for line in comments)


def start(band, vtune, t90, idd_ma=4.9):
    return osc.Start(band, vtune, t90, (), 0.5, GIGAHERTZ[band], 50.0, idd_ma)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_osc_takes_the_largest_t90_and_supply(order):
    values = [(100e-9, 4.8), (250e-9, 4.95), (180e-9, 4.9)][::order]
    starts = [start(band, vtune, t90, idd) for band in osc.BANDS for vtune, (t90, idd) in zip(osc.VTUNES, values)]
    _, figures = osc.report(starts)
    assert figures["low_t90_ns"] == pytest.approx(250) and figures["high_t90_ns"] == pytest.approx(250)
    assert figures["low_idd_ma"] == pytest.approx(4.95) and figures["high_idd_ma"] == pytest.approx(4.95)


# tuning

def staircase(time, points, spans):
    """A phase-continuous record holding points[k] = [(GHz, volts), ...] from spans[k] to spans[k + 1]."""
    index = np.clip(np.searchsorted(spans, time, side="right") - 1, 0, len(points) - 1)
    total = np.zeros_like(time)
    for part in range(max(len(point) for point in points)):
        hertz = np.array([point[part][0] if part < len(point) else 0.0 for point in points])[index] * 1e9
        volts = np.array([point[part][1] if part < len(point) else 0.0 for point in points])[index]
        phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(hertz[1:] * np.diff(time)))) + 0.3 + part
        total += volts * np.sin(phase)
    return total


def tune_folder(folder, points):
    """Both tune records, points[band] holding the [(GHz, volts), ...] of each vtune point."""
    time = grid(tune.STOP)
    spans = [0.0] + [stop for _, _, stop in tune.windows()[:-1]]
    for band in tune.BANDS:
        write_record(folder / tune.file_name(band), time, staircase(time, points[band], spans))
    return folder


def steady(band, start, step=0.01):
    return [[(start * (1 + step) ** index, 0.6), (GIGAHERTZ["high" if band == "low" else "low"], 0.006)]
            for index in range(len(tune.VTUNES))]


def test_tune_prints_a_steady_sweep(tmp_path, capsys):
    assert tune.main([str(tune_folder(tmp_path, {"low": steady("low", 1.8), "high": steady("high", 2.5)}))]) == 0
    figures, _ = printed(capsys)
    # 1.8 (1.01^9 - 1) / (1.8 (1.01^9 + 1) / 2) = 8.96 %, and the other tone 40 dB down
    assert figures["low_range_pct"] == pytest.approx(200 * (1.01 ** 9 - 1) / (1.01 ** 9 + 1), abs=0.01)
    assert figures["low_fmin_ghz"] == pytest.approx(1.8, abs=1e-3)
    assert figures["high_fmax_ghz"] == pytest.approx(2.5 * 1.01 ** 9, abs=1e-3)
    assert figures["low_reject_db"] == pytest.approx(40, abs=0.2)
    assert figures["high_amp_v"] == pytest.approx(0.6, rel=0.01)


@pytest.mark.parametrize("jump, passed", [(0.039, True), (0.041, False)])
def test_tune_jump_limit(tmp_path, capsys, jump, passed):
    high = steady("high", 2.5)
    for index in range(5, len(high)):
        high[index][0] = (high[index - 1][0][0] * (1 + jump if index == 5 else 1.005), 0.6)
    assert tune.main([str(tune_folder(tmp_path, {"low": steady("low", 1.8), "high": high}))]) == 0
    figures, comments = printed(capsys)
    assert ("high_range_pct" in figures) is passed
    assert ("high_fmin_ghz" in figures) is passed
    assert "low_range_pct" in figures
    assert any("jumps by" in line for line in comments) is not passed


def test_tune_point_in_the_other_window_fails_the_rejection(tmp_path, capsys):
    # the high window then holds only the far skirts of the 1.95 GHz tone, so its peak there lies far below it
    high = steady("high", 2.5)
    high[4] = [(1.95, 0.6)]
    assert tune.main([str(tune_folder(tmp_path, {"low": steady("low", 1.8), "high": high}))]) == 0
    figures, comments = printed(capsys)
    assert figures["low_reject_db"] > 30
    assert figures["high_reject_db"] < -30
    assert figures["high_amp_v"] == pytest.approx(0.6, rel=0.01)
    assert any("vtune 0.8 V: peak 1.9500 GHz in the low window" in line for line in comments)


def point(vtune, gigahertz, amplitude, rejection, band="high"):
    found = spectrum.Tone(band, gigahertz, amplitude, band, gigahertz, 1.9, rejection, None)
    return tune.Point(vtune, found, amplitude, None)


@pytest.mark.parametrize("order", [1, -1], ids=["least first", "least last"])
def test_tune_takes_the_least_amplitude_and_rejection(order):
    amplitudes = [0.41, 0.62, 0.55, 0.73][::order]
    rejections = [35.0, 48.0, 31.5, 52.0][::-order]
    points = [point(0.2 * index, 2.5 + 0.02 * index, amplitude, rejection)
              for index, (amplitude, rejection) in enumerate(zip(amplitudes, rejections))]
    _, figures = tune.band_figures("high", points)
    assert figures["high_amp_v"] == pytest.approx(0.41)
    assert figures["high_reject_db"] == pytest.approx(31.5)


def test_tune_amplitude_and_rejection_against_a_hand_calculation(tmp_path, capsys):
    # 0.25 V at 2.6 GHz beside 2.5 mV at 1.9 GHz: 20 log10(100) = 40 dB
    high = [[(2.6, 0.25), (1.9, 0.0025)] for _ in tune.VTUNES]
    for index in range(1, len(high)):
        high[index][0] = (2.6 * (1 + 0.005 * index), 0.25 + 0.05 * index)
    assert tune.main([str(tune_folder(tmp_path, {"low": steady("low", 1.8), "high": high}))]) == 0
    figures, _ = printed(capsys)
    assert figures["high_amp_v"] == pytest.approx(0.25, rel=0.01)
    assert figures["high_reject_db"] == pytest.approx(40.0, abs=0.2)


# band change

def switch_terminals(time, level=1.0, swing=0.3, gate=0.0):
    """The switch's drain and source in antiphase about level at the high band's tone, and its gate held."""
    sine = tones(time, [(GIGAHERTZ["high"], 1.0)])
    return {switch.SWITCH["ta"]: level + swing * sine, switch.SWITCH["gate"]: np.full(time.size, gate),
            switch.SWITCH["tb"]: level - swing * sine}


def switch_folder(folder, rejections, before_volts=0.5, before_ghz=None, terminals=None):
    for band, decibels in rejections.items():
        time = grid(switch.STOPS[band])
        before = before_ghz or GIGAHERTZ[switch.CHANGES[band]]
        fading = np.where(time < switch.CHANGE, 1.0, 10 ** (-decibels / 20))
        volts = (tones(time, [(before, before_volts)]) * fading
                 + tones(time, [(GIGAHERTZ[band], 0.5)]) * (time >= switch.CHANGE))
        make = (terminals or {}).get(band, switch_terminals)
        write_record(folder / switch.file_name(band), time, volts, extra=make(time))
    return folder


def test_switch_prints_the_rejection_of_the_new_band(tmp_path, capsys):
    assert switch.main([str(switch_folder(tmp_path, {"low": 45.0, "high": 33.0}))]) == 0
    figures, _ = printed(capsys)
    assert figures["to_low_reject_db"] == pytest.approx(45.0, abs=0.2)
    assert figures["to_high_reject_db"] == pytest.approx(33.0, abs=0.2)


@pytest.mark.parametrize("volts, passed", [(0.098, False), (0.102, True)])
def test_switch_needs_the_old_band_oscillating_before_the_change(tmp_path, capsys, volts, passed):
    # the old band's amplitude just below and just above 0.1 V
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, before_volts=volts))]) == 0
    figures, comments = printed(capsys)
    assert ("to_low_reject_db" in figures) is passed
    assert ("to_high_reject_db" in figures) is passed
    if not passed:
        assert any("the amplitude before the change is below 0.1 V" in line for line in comments)


def test_switch_that_starts_in_the_wrong_band_gives_no_figure(tmp_path, capsys):
    # both runs begin on a tone in the low window, so the run that should start in the high band gives no figure
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, before_ghz=GIGAHERTZ["low"]))]) == 0
    figures, comments = printed(capsys)
    assert "to_low_reject_db" not in figures and "to_high_reject_db" in figures
    assert any("does not lie in the high window" in line for line in comments)


def test_switch_that_stays_in_the_old_band_gives_a_negative_rejection(tmp_path, capsys):
    assert switch.main([str(switch_folder(tmp_path, {"low": -20.0, "high": 40.0}))]) == 0
    figures, _ = printed(capsys)
    assert figures["to_low_reject_db"] < -19


def test_switch_device_voltage_against_a_hand_calculation(tmp_path, capsys):
    # terminals at 1.0 V +- 0.6 V with the gate at 0.05 V: 1.6 V from either terminal to the body, 1.55 V to the
    # gate and 1.2 V between them
    terminals = {"high": lambda time: switch_terminals(time, 1.0, 0.6, 0.05),
                 "low": lambda time: switch_terminals(time, 1.0, 0.2, 0.05)}
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, terminals=terminals))]) == 0
    figures, comments = printed(capsys)
    assert figures["device_v"] == pytest.approx(1.6, abs=1e-4)
    assert any("to high, switch: largest 1.6000 V from ta to vss" in line or
               "to high, switch: largest 1.6000 V from tb to vss" in line for line in comments)
    assert any("terminals down to 0.4000 V" in line for line in comments)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_switch_device_voltage_takes_the_larger_run(tmp_path, capsys, order):
    larger, smaller = order
    terminals = {larger: lambda time: switch_terminals(time, 1.0, 0.8), smaller: lambda time: switch_terminals(time, 1.0, 0.5)}
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, terminals=terminals))]) == 0
    assert printed(capsys)[0]["device_v"] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("case, volts, pairs", [
    ("gate high, terminals just below ground", (-0.1, 0.05, 1.8), {"ta to gate", "gate to tb"}),
    ("terminals apart about ground", (0.0, 0.95, 0.0), {"ta to tb"}),
    ("terminals high, gate near ground", (1.2, 0.3, 0.05), {"ta to vss", "tb to vss"})])
def test_switch_device_voltage_takes_the_larger_pair(tmp_path, capsys, case, volts, pairs):
    level, swing, gate = volts
    terminals = {band: lambda time: switch_terminals(time, level, swing, gate) for band in switch.CHANGES}
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, terminals=terminals))]) == 0
    figures, comments = printed(capsys)
    expected = max(abs(gate - level) + swing, 2 * swing, abs(level) + swing)
    assert figures["device_v"] == pytest.approx(expected, abs=2e-3), case
    line = next(line for line in comments if line.startswith("# to high, switch:"))
    assert re.search(r"from (\w+ to \w+) at", line)[1] in pairs, case


def test_switch_device_voltage_leaves_out_gate_to_body(tmp_path, capsys):
    # the gate at 1.9 V over terminals at 0.2 V +- 0.05 V: 1.75 V from gate to drain or source, 1.9 V to the body
    terminals = {band: lambda time: switch_terminals(time, 0.2, 0.05, 1.9) for band in switch.CHANGES}
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, terminals=terminals))]) == 0
    assert printed(capsys)[0]["device_v"] == pytest.approx(1.75, abs=2e-3)


@pytest.mark.parametrize("swing", [0.949, 0.951])
def test_switch_device_voltage_either_side_of_the_limit(tmp_path, capsys, swing):
    # 1.949 V and 1.951 V against the row's 1.95 V, printed without rounding across it
    terminals = {"high": lambda time: switch_terminals(time, 1.0, swing)}
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, terminals=terminals))]) == 0
    assert (printed(capsys)[0]["device_v"] > 1.95) is (swing > 0.95)


def test_switch_without_a_device_voltage_fails(tmp_path, capsys):
    terminals = {"low": lambda time: {name: volts for name, volts in switch_terminals(time).items()
                                      if name != switch.SWITCH["gate"]}}
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}, terminals=terminals))]) == 1
    output = capsys.readouterr()
    assert not re.search(r"(?m)^\w+ = ", output.out)
    assert "v(xdut.xswitch.gate) 0 times" in output.err


def test_switch_comments_on_each_hold(tmp_path, capsys):
    assert switch.main([str(switch_folder(tmp_path, {"low": 40.0, "high": 40.0}))]) == 0
    _, comments = printed(capsys)
    assert [line.split(":")[0] for line in comments if line.startswith("# high band held")] == \
        ["# high band held at vtune 0 V", "# high band held at vtune 1.8 V"]


# broken inputs

POSTS = {"osc": (osc, lambda folder: osc_folder(folder), osc.file_name("high", 0.9)),
         "tune": (tune, lambda folder: tune_folder(folder, {"low": steady("low", 1.8), "high": steady("high", 2.5)}),
                  tune.file_name("high")),
         "switch": (switch, lambda folder: switch_folder(folder, {"low": 40.0, "high": 40.0}),
                    switch.file_name("low"))}


def cut(path):
    # the file ends inside a row, as a run that was stopped while writing leaves it
    text = Path(path).read_text()
    Path(path).write_text(text[:len(text) // 2])


def garble(path):
    lines = Path(path).read_text().splitlines()
    lines[len(lines) // 3] = lines[len(lines) // 3].replace("e-", "x-", 1)
    Path(path).write_text("\n".join(lines) + "\n")


def shorten(path):
    # whole rows that end 40 ns before the run's stop, as a shorter run writes them
    lines = Path(path).read_text().splitlines()
    Path(path).write_text("\n".join(lines[:-int(40e-9 / STEP)]) + "\n")


DAMAGES = {"missing": lambda path: path.unlink(), "empty": lambda path: path.write_text(""), "cut": cut,
           "garbled": garble, "short": shorten}


@pytest.mark.parametrize("damage", list(DAMAGES))
@pytest.mark.parametrize("name", list(POSTS))
def test_posts_fail_on_a_broken_record(tmp_path, capsys, name, damage):
    module, make, victim = POSTS[name]
    make(tmp_path)
    DAMAGES[damage](tmp_path / victim)
    assert module.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert not re.search(r"(?m)^\w+ = ", output.out)
    assert output.err.strip()


@pytest.mark.parametrize("name", list(POSTS))
def test_posts_without_a_folder_fail(monkeypatch, capsys, name):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert POSTS[name][0].main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_posts_read_signoff_dir(tmp_path, monkeypatch, capsys):
    switch_folder(tmp_path, {"low": 40.0, "high": 40.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch.main([]) == 0
    assert "to_low_reject_db" in printed(capsys)[0]


# decks and posts agree

def deck(name):
    return (BENCHES / name).read_text()


def seconds(text):
    units = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "": 1.0}
    number, unit = re.fullmatch(r"([0-9.]+)([npu]?)", text).groups()
    return float(number) * units[unit]


def transients(text):
    return re.findall(r"(?m)^tran 10p (\S+) 0 10p$", text)


def test_osc_deck_matches_its_post():
    text = deck("osc.sp")
    assert [seconds(stop) for stop in transients(text)] == [pytest.approx(osc.STOP)] * 6
    assert re.search(r"(?m)^\.param t0=5n$", text) and osc.T0 == 5e-9
    written = re.findall(r"(?m)^wrdata (\S+) v\(outp,outn\) i\(vdd\)$", text)
    assert written == [osc.file_name(band, vtune) for band in osc.BANDS for vtune in osc.VTUNES]
    # each high-band run measures how far its code step takes both switch terminals
    measured = re.findall(r"(?m)^wrdata (\S+) .*\n((?:meas tran switch_low_v min v\(xdut\.xswitch\.t[ab]\)\n)*)", text)
    assert [(name, body.count("meas")) for name, body in measured] == \
        [(osc.file_name(band, vtune), 2 * (band == "high")) for band in osc.BANDS for vtune in osc.VTUNES]
    assert re.search(r"(?m)^\.save .*v\(xdut\.xswitch\.ta\) v\(xdut\.xswitch\.tb\)$", text)


def deck_runs(text):
    """The parameters of each transient of a deck: its .param defaults, changed by the alterparams before it."""
    values = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"(?m)^\.param (.*)$", text))))
    runs = []
    for line in re.search(r"(?ms)^\.control$(.*)^\.endc$", text)[1].splitlines():
        if line.startswith("alterparam "):
            name, value = line.split()[1].split("=")
            values[name] = value
        elif line.startswith("tran "):
            runs.append(dict(values))
    return runs


def farads(text):
    return float(text.rstrip("p")) * 1e-12


def test_osc_kicks_at_the_kt_over_c_of_each_run():
    from venro.analysis import devices, transient
    table, wiring = devices.load(), transient.load_wiring()
    values, _ = transient.read_sizing()
    runs = deck_runs(deck("osc.sp"))
    assert [(osc.BANDS[int(run["band"])], float(run["vtune"])) for run in runs] == \
        [(band, vtune) for band in osc.BANDS for vtune in osc.VTUNES]
    for run, (band, vtune) in zip(runs, [(band, vtune) for band in osc.BANDS for vtune in osc.VTUNES]):
        side = transient.elements(values, table, "tt", band, vtune, wiring)
        # a 1 V differential step moves cnode / 2 of charge, the two outputs in series
        charge = transient.kick_current(side, 1.0) * transient.KICK_CHARGE_TIME
        assert farads(run["ctank"]) == pytest.approx(side["C1"], abs=0.6e-15)
        assert farads(run["cnode"]) == pytest.approx(2 * charge, abs=0.6e-15)


@pytest.mark.parametrize("name", ["osc.sp", "tune.sp", "switch.sp"])
def test_decks_attach_the_inductors(name):
    found = re.findall(r"(?m)^x\w+ (\w+) (\w+) inductor l=(\S+)$", deck(name))
    assert sorted(found) == sorted([("outp", "ct", "4.138n"), ("outn", "ct", "4.138n"), ("outp", "l2p", "14.83n"),
                                    ("outn", "l2n", "14.83n"), ("gp", "gc", "15.13n"), ("gn", "gc", "15.13n")])
    assert re.search(r"(?m)^\.include inductor\.spice$", deck(name))
    assert not re.search(r"(?im)^\.(lib|temp)\b", deck(name))


def test_tune_deck_matches_its_post():
    text = deck("tune.sp")
    assert [seconds(stop) for stop in transients(text)] == [pytest.approx(tune.STOP)] * 2
    source = re.search(r"(?ms)^vvtune vtune 0 pwl\((.*?)\)$", text)[1].replace("\n+", " ").split()
    corners = [(seconds(source[index]), float(source[index + 1])) for index in range(0, len(source), 2)]
    # each point's window ends where the next step begins, and holds its vtune throughout
    for (vtune, start, stop), (begins, level) in zip(tune.windows()[:-1], corners[1::2]):
        assert begins == pytest.approx(stop) and level == pytest.approx(vtune)
    assert corners[-1][1] == pytest.approx(1.8) and corners[-1][0] < tune.windows()[-1][1]
    written = re.findall(r"(?m)^wrdata (\S+) v\(outp,outn\) i\(vdd\)$", text)
    assert written == [tune.file_name(band) for band in tune.BANDS]


def test_switch_deck_matches_its_post():
    text = deck("switch.sp")
    assert [seconds(stop) for stop in transients(text)] == [pytest.approx(switch.STOPS["high"]), pytest.approx(switch.STOPS["low"])]
    assert re.search(r"(?m)^\.param t0=5n change=300n$", text) and switch.CHANGE == 300e-9
    probes = " ".join(switch.SWITCH.values())
    written = re.findall(rf"(?m)^wrdata (\S+) v\(outp,outn\) i\(vdd\) {re.escape(probes)}$", text)
    assert written == [switch.file_name("high"), switch.file_name("low")]
    assert re.search(rf"(?m)^\.save v\(outp\) v\(outn\) i\(vdd\) {re.escape(probes)}$", text)

    # vtune stays at 0.9 V to the end of the run into the low band, then steps to each hold at its start
    source = re.search(r"(?m)^vvtune vtune 0 pwl\((.*)\)$", text)[1].split()
    corners = [(seconds(source[index]), float(source[index + 1])) for index in range(0, len(source), 2)]
    assert all(level == 0.9 for time, level in corners if time <= switch.STOPS["low"])
    for vtune, start, stop in switch.holds():
        inside = [level for time, level in corners if start + 1e-9 <= time <= stop]
        assert inside and all(level == pytest.approx(vtune) for level in inside)
    assert switch.holds()[-1][2] == pytest.approx(switch.STOPS["high"])


def test_inductor_model_gives_q_of_10():
    # Q of (Rs + j w L) parallel Rp, with Rs = 0.668e9 L and Rp = L / 3.62e-12
    text = (BENCHES / "inductor.spice").read_text()
    series = float(re.search(r"(?m)^rseries coil b \{([0-9.e]+) \* l\}$", text)[1])
    shunt = float(re.search(r"(?m)^rshunt a b \{l / ([0-9.e-]+)\}$", text)[1])
    for inductance in (4.138e-9, 14.83e-9, 15.13e-9):
        for hertz in (1.8e9, 2.6e9):
            omega = 2 * math.pi * hertz
            impedance = 1 / (1 / complex(series * inductance, omega * inductance) + shunt / inductance)
            assert impedance.imag / impedance.real == pytest.approx(10.0, abs=0.05)
        assert f"{inductance * 1e9:.4g} nH" in text


# the recorded case of design review finding 7

def hop_case():
    return tomllib.loads(HOP.read_text())


def rebuilt_tone(step, band):
    """The tone of a recorded step, from a record rebuilt as the sum of its recorded peaks."""
    time = np.linspace(0, 200e-9, 40001)
    volts = tones(time, [(gigahertz, volts) for gigahertz, volts in step["peaks"]])
    return spectrum.tone(time, volts, 100e-9, 200e-9, band)


def crossing_range(steps):
    found = [step["zero_crossing_ghz"] for step in steps]
    return 100 * (max(found) - min(found)) / ((max(found) + min(found)) / 2)


def test_recorded_hop_case_is_the_one_of_the_review():
    steps = hop_case()["step"]
    assert hop_case()["band"] == "high"
    assert steps[0]["zero_crossing_ghz"] == pytest.approx(2.69, abs=0.005)
    assert steps[-1]["zero_crossing_ghz"] == pytest.approx(2.16, abs=0.005)
    assert [step["c1_added_ff"] for step in steps] == sorted(step["c1_added_ff"] for step in steps)


def test_fft_and_zero_crossings_agree_on_a_simulated_waveform():
    # both figures of the first step come from the same ngspice record of the core
    step = hop_case()["step"][0]
    strongest = max(step["peaks"], key=lambda peak: peak[1])
    assert strongest[0] == pytest.approx(step["zero_crossing_ghz"], rel=1e-4)


def test_recorded_hop_reads_as_range_by_zero_crossings_and_gives_no_fine_range():
    # C1 raised 300 fF a point: 2.69, 2.44, 2.27 and 2.16 GHz
    steps = [step for step in hop_case()["step"] if round(step["c1_added_ff"]) % 300 == 0]
    assert len(steps) == 4
    assert crossing_range(steps) > 20
    points = [(step["c1_added_ff"] * 1e-3, rebuilt_tone(step, "high")) for step in steps]
    assert [found.band for _, found in points] == ["high", "high", "high", "low"]
    percent, reason = frequency.fine_range(points, "high")
    assert percent is None and "jumps by" in reason


def test_recorded_slide_at_fine_steps_fails_the_rejection_row():
    # at 100 fF a point no step exceeds 4 %, so the in-window points give a range, and the points
    # that left the high window carry their rejection against them
    steps = hop_case()["step"]
    assert crossing_range(steps) > 20
    points = [tune.Point(step["c1_added_ff"] * 1e-3, rebuilt_tone(step, "high"), 0.5, None) for step in steps]
    comments, figures = tune.band_figures("high", points)
    outside = [found.tone for found in points if found.tone.band != "high"]
    assert outside
    assert "high_reject_db" not in figures or figures["high_reject_db"] < 0


def test_hop_recorder_keeps_tones_and_drops_their_leakage():
    from venro.analysis import mode_hop
    time = np.linspace(0, 200e-9, 80001)
    volts = tones(time, [(2.6, 1.0), (2.2001 * 1.01, 0.01), (2.61, 0.03)])
    kept = mode_hop.kept_peaks(time, volts, 100e-9, 200e-9)
    assert kept[0][0] == pytest.approx(2.6, abs=1e-4) and kept[0][1] == pytest.approx(1.0, rel=1e-2)
    assert any(abs(gigahertz - 2.222101) < 1e-3 for gigahertz, _ in kept)
    # 10 MHz from the strongest lies within its guard of 50 MHz, so it reads as its leakage
    assert not any(abs(gigahertz - 2.61) < 5e-3 for gigahertz, _ in kept)
    assert all(abs(first - second) > 0.05 for index, (first, _) in enumerate(kept) for second, _ in kept[index + 1:])


def test_hop_recorder_writes_a_case_that_reads_back(tmp_path):
    from venro.analysis import mode_hop
    steps = [{"c1_added_ff": 0.0, "zero_crossing_ghz": 2.69, "peaks": [[2.69, 1.3], [8.07, 0.02]], "seconds": 1.0},
             {"c1_added_ff": 100.0, "zero_crossing_ghz": 2.59, "peaks": [[2.59, 1.35]], "seconds": 1.0}]
    path = tmp_path / "case.toml"
    mode_hop.write(steps, path)
    assert path.read_text().splitlines()[0] == mode_hop.FIRST_LINE
    found = tomllib.loads(path.read_text())
    assert [step["peaks"] for step in found["step"]] == [[[2.69, 1.3], [8.07, 0.02]], [[2.59, 1.35]]]
    assert hop_case()["stop_ns"] == found["stop_ns"] and hop_case()["span_ns"] == found["span_ns"]
