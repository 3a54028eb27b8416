import math

import numpy as np
import pytest

from venro.measure import MeasureError, envelope, frequency, records, spectrum
from venro.measure.spectrum import Tone

STEP = 5e-12
T0 = 5e-9


def record(duration, step=STEP, jitter=False):
    """Sample times, equal or, with jitter, between 0.5 and 1 step apart as a transient leaves them."""
    if not jitter:
        return np.arange(0, duration, step)
    steps = np.random.default_rng(3).uniform(0.5 * step, step, int(2 * duration / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= duration]


def sine(time, gigahertz, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * math.pi * gigahertz * 1e9 * time + phase)


def hopping(time, first, second, at):
    """A sine whose frequency jumps from first to second GHz at time at, with continuous phase."""
    hertz = np.where(time < at, first, second) * 1e9
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(hertz[1:] * np.diff(time))))
    return np.sin(phase)


def tone_at(gigahertz, band, asked=None):
    return Tone(asked or band, gigahertz, 0.5, band, gigahertz, 1.0, 40.0, None)


def last(time, span=100e-9):
    return time[-1] - span, time[-1]


@pytest.mark.parametrize("jitter", [False, True], ids=["equal steps", "unequal steps"])
def test_frequency_by_zero_crossings(jitter):
    time = record(200e-9, jitter=jitter)
    assert frequency.frequency(time, sine(time, 2.345678, 0.6), *last(time)) == pytest.approx(2.345678, rel=1e-3)


@pytest.mark.parametrize("jitter", [False, True], ids=["equal steps", "unequal steps"])
def test_amplitude_of_a_steady_sine(jitter):
    time = record(300e-9, jitter=jitter)
    volts = sine(time, 1.8731, 0.734)
    assert envelope.settling(time, volts, T0).final == pytest.approx(0.734, rel=1e-2)
    assert spectrum.tone(time, volts, *last(time), "low").amplitude == pytest.approx(0.734, rel=1e-2)


def test_t90_of_an_exponential_rise():
    # A(t) = 0.8 (1 - exp(-(t - t0) / 40 ns)) reaches 0.9 of 0.8 V at t - t0 = 40 ns * ln 10 = 92.103 ns
    time = record(T0 + 1.2e-6)
    level = np.where(time > T0, 0.8 * (1 - np.exp(-(time - T0) / 40e-9)), 0.0)
    found = envelope.settling(time, sine(time, 2.0, 1.0) * level, T0)
    assert found.final == pytest.approx(0.8, rel=1e-3)
    assert found.t90 == pytest.approx(92.103e-9, abs=0.3e-9)


def test_t90_of_a_kicked_start():
    # A(t) = 0.5 / (1 + (0.5 / 40 uV - 1) exp(-40 per us (t - t0))) reaches 0.9 of 0.5 V at
    # t - t0 = ln(9 (12500 - 1)) / 40e6 = ln(112491) / 40e6 = 11.6306 / 40e6 = 290.77 ns
    time = record(T0 + 1.2e-6)
    growth = 40e6 * np.clip(time - T0, 0, None)
    level = np.where(time > T0, 0.5 / (1 + (0.5 / 40e-6 - 1) * np.exp(-growth)), 0.0)
    found = envelope.settling(time, sine(time, 2.6, 1.0) * level, T0)
    assert found.t90 == pytest.approx(290.77e-9, abs=0.3e-9)


@pytest.mark.parametrize("first, second, amplitudes", [
    (1.8, 2.6, (1.0, 0.01)),
    (1.8, 2.6, (0.01, 1.0)),
    (2.6, 2.3, (1.0, 0.1)),
    (2.6, 2.3, (0.1, 1.0)),
], ids=["low over high", "high over low", "second mode weaker", "second mode stronger"])
def test_band_and_rejection_of_two_tones(first, second, amplitudes):
    time = record(200e-9)
    volts = sine(time, first, amplitudes[0]) + sine(time, second, amplitudes[1], phase=1.1)
    ratio = abs(20 * math.log10(amplitudes[0] / amplitudes[1]))
    stronger, weaker = (first, second) if amplitudes[0] > amplitudes[1] else (second, first)
    for asked in ("low", "high"):
        found = spectrum.tone(time, volts, *last(time), asked)
        assert found.gigahertz == pytest.approx(stronger, rel=1e-4)
        assert found.band == spectrum.band_of(stronger)
        if spectrum.band_of(stronger) == asked:
            assert found.selected == pytest.approx(stronger, rel=1e-4)
            assert found.other == pytest.approx(weaker, rel=1e-4)
            assert found.rejection == pytest.approx(ratio, abs=0.1)
        elif spectrum.band_of(weaker) == asked:
            assert found.selected == pytest.approx(weaker, rel=1e-4)
            assert found.rejection == pytest.approx(-ratio, abs=0.1)
        else:
            assert found.rejection < -ratio


def test_a_pure_tone_reads_the_window_floor():
    time = record(200e-9)
    found = spectrum.tone(time, sine(time, 2.6123), *last(time), "high")
    assert found.band == "high" and found.rejection > 50


def test_a_tone_outside_both_windows_beats_its_leakage():
    time = record(200e-9)
    volts = sine(time, 1.37) + sine(time, 1.8, 1e-3)
    found = spectrum.tone(time, volts, *last(time), "low")
    assert found.band is None
    assert found.rejection < -40


def test_an_empty_window_gives_no_rejection():
    time = record(200e-9)
    found = spectrum.tone(time, sine(time, 1.8), *last(time), "high")
    assert found.band == "low"
    assert found.rejection is not None and found.rejection < -30
    silent = spectrum.tone(time, sine(time, 1.1), *last(time), "high")
    assert silent.band is None


@pytest.mark.parametrize("gigahertz, band", [
    (1.4, "low"), (1.3999, None), (2.2, "low"), (2.2001, "high"), (3.2, "high"), (3.2001, None),
])
def test_band_edges(gigahertz, band):
    assert spectrum.band_of(gigahertz) == band


def test_steady_tuning_gives_a_range():
    points = [(0.2 * step, tone_at(2.55 + 0.02 * step, "high")) for step in range(10)]
    # fmin 2.55 GHz, fmax 2.73 GHz: 0.18 / 2.64 = 6.818 %
    percent, reason = frequency.fine_range(points, "high")
    assert reason is None and percent == pytest.approx(6.818, abs=1e-3)


def test_a_mode_hop_inside_the_window_gives_no_range():
    # the recorded case of the second review: the top points jump to a third mode in the low window
    time = record(200e-9)
    gigahertz = [1.90, 1.91, 1.92, 1.93, 1.94, 1.95, 1.96, 1.97, 2.16, 2.17]
    points = [(0.2 * step, spectrum.tone(time, sine(time, value), *last(time), "low"))
              for step, value in enumerate(gigahertz)]
    percent, reason = frequency.fine_range(points, "low")
    assert percent is None and "jumps by" in reason


def test_a_record_that_jumps_frequency_gives_no_range():
    time = record(200e-9)
    start, stop = last(time)
    jumping = hopping(time, 2.62, 2.42, start + 40e-9)
    with pytest.raises(MeasureError, match="not steady"):
        frequency.frequency(time, jumping, start, stop)
    found = spectrum.tone(time, jumping, start, stop, "high")
    assert found.rejection < 10
    points = [(0.2 * step, spectrum.tone(time, sine(time, 2.60 + 0.005 * step), start, stop, "high"))
              for step in range(9)] + [(1.8, found)]
    percent, reason = frequency.fine_range(points, "high")
    assert percent is None and ("jumps by" in reason or "not monotonic" in reason)


def test_points_outside_the_window_do_not_count():
    # the recorded case of the first review: the high band hops into the low window, where zero
    # crossings would read 24 % of range
    gigahertz = [2.69, 2.68, 2.67, 2.16, 2.15]
    points = [(0.2 * step, tone_at(value, spectrum.band_of(value), "high")) for step, value in enumerate(gigahertz)]
    percent, reason = frequency.fine_range(points, "high")
    assert reason is None and percent == pytest.approx(100 * 0.02 / 2.68, abs=1e-6)


def test_a_range_that_turns_back_gives_none():
    points = [(0.2 * step, tone_at(value, "high")) for step, value in enumerate([2.60, 2.62, 2.61])]
    assert frequency.fine_range(points, "high") == (None, "the frequency is not monotonic in vtune")


@pytest.mark.parametrize("jump, passed", [(0.0399, True), (0.0401, False)])
def test_jump_limit(jump, passed):
    for values in ([2.5, 2.5 * (1 + jump)], [2.5 * (1 + jump), 2.5]):
        points = [(0.0, tone_at(values[0], "high")), (0.2, tone_at(values[1], "high"))]
        assert (frequency.fine_range(points, "high")[0] is not None) is passed


@pytest.mark.parametrize("spread, passed", [(0.0199, True), (0.0201, False)])
@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_settling_rule_at_its_limit(spread, passed, direction):
    # over the last 100 ns the envelope runs straight from a to a (1 + k 100 ns), so its halves differ
    # by k 50 ns a and the final value is a (1 + k 50 ns), a spread of k 50 ns / (1 + k 50 ns)
    time = record(T0 + 1e-6)
    end = time[-1]
    slope = direction * spread / (1 - direction * spread) / 50e-9
    level = 0.5 * (1 + slope * np.clip(time - (end - 100e-9), 0, None))
    found = envelope.settling(time, sine(time, 2.0) * level, T0)
    assert found.spread == pytest.approx(spread, abs=2e-5)
    t90, reasons = envelope.startup(found, tone_at(2.0, "low"), "low")
    assert (t90 is not None) is passed
    assert any("windows differ" in reason for reason in reasons) is not passed


@pytest.mark.parametrize("amplitude, passed", [(0.1001, True), (0.0999, False)])
def test_amplitude_limit(amplitude, passed):
    time = record(T0 + 400e-9)
    found = envelope.settling(time, sine(time, 2.0, amplitude), T0)
    assert (envelope.startup(found, tone_at(2.0, "low"), "low")[0] is not None) is passed


@pytest.mark.parametrize("rejection, passed", [(30.0, True), (29.99, False)])
def test_rejection_limit(rejection, passed):
    time = record(T0 + 400e-9)
    found = envelope.settling(time, sine(time, 2.0, 0.5), T0)
    settled = Tone("low", 2.0, 0.5, "low", 2.0, 2.6, rejection, None)
    assert (envelope.startup(found, settled, "low")[0] is not None) is passed


def test_a_tone_in_the_other_band_prints_no_t90():
    time = record(T0 + 400e-9)
    found = envelope.settling(time, sine(time, 2.6, 0.5), T0)
    t90, reasons = envelope.startup(found, tone_at(2.6, "high", "low"), "low")
    assert t90 is None and "lies in the high band" in reasons[0]


def test_a_record_that_does_not_oscillate_gives_no_settling():
    time = record(T0 + 400e-9)
    volts = np.where(time < T0 + 20e-9, sine(time, 2.0, 1e-3), 0.0) * np.exp(-time / 5e-9)
    with pytest.raises(MeasureError, match="does not oscillate"):
        envelope.settling(time, volts + 1e-12, T0)


@pytest.mark.parametrize("time, volts, message", [
    ([], [], "is empty"),
    ([0.0, 1e-12, 2e-12], [0.0, float("nan"), 0.0], "value that is not finite"),
    ([0.0, 1e-12, float("inf")], [0.0, 0.1, 0.0], "time that is not finite"),
    ([0.0, 2e-12, 1e-12, 3e-12], [0.0, 0.1, 0.2, 0.3], "does not increase"),
    ([0.0, 1e-12, 2e-12], [0.0, 0.1], "3 times and 2 values"),
    (["a", "b", "c"], [0.0, 0.1, 0.2], "does not hold numbers"),
])
def test_garbled_arrays_fail(time, volts, message):
    with pytest.raises(MeasureError, match=message):
        frequency.frequency(time, volts, 0.0, 1e-12)
    with pytest.raises(MeasureError, match=message):
        spectrum.tone(time, volts, 0.0, 1e-12, "low")
    with pytest.raises(MeasureError, match=message):
        envelope.settling(time, volts, 0.0)


def test_windows_outside_the_record_fail():
    time = record(200e-9)
    volts = sine(time, 2.0)
    with pytest.raises(MeasureError, match="does not lie inside"):
        spectrum.tone(time, volts, 150e-9, 250e-9, "low")
    with pytest.raises(MeasureError, match="does not lie inside"):
        frequency.frequency(time, volts, float("nan"), 100e-9)
    with pytest.raises(MeasureError, match="does not hold t0"):
        envelope.settling(time, volts, 150e-9)
    with pytest.raises(MeasureError, match="asked band must be one of low, high"):
        spectrum.tone(time, volts, 0.0, 100e-9, "middle")


def test_a_short_window_fails():
    time = record(200e-9)
    with pytest.raises(MeasureError, match="fewer than 20"):
        frequency.frequency(time, sine(time, 2.0), 100e-9, 105e-9)


HEADER = " time              v(outp,outn)      i(vdd)           \n"


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("garbage line\n", "does not begin with a header"),
    (HEADER, "holds no data rows"),
    (HEADER + " 0.0e+00 1.0e-01\n", "line 2 holds 2 fields, expected 3"),
    (HEADER + " 0.0e+00 1.0e-01 2.0e-03\n 1.0e-12 nan_value 2.0e-03\n", "line 3 does not parse"),
    (HEADER + " 0.0e+00 1.0e-01 2.0e-03\n 1.0e-12 nan 2.0e-03\n 2.0e-12 0.0 2.0e-03\n", "not finite"),
    (" time v(outp) i(vdd)\n 0.0 0.0 0.0\n", "holds vector v\\(outp,outn\\) 0 times"),
])
def test_garbled_raw_files_fail(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        records.read(path, ("v(outp,outn)", "i(vdd)"))


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        records.read(tmp_path / "absent.txt", ("v(outp,outn)",))


def test_a_raw_file_reads_back(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(HEADER + " 0.0e+00 1.0e-01 2.0e-03\n 1.0e-12 -1.0e-01 3.0e-03\n 2.0e-12 0.0e+00 4.0e-03\n")
    time, columns = records.read(path, ("v(outp,outn)", "i(vdd)"))
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(columns["i(vdd)"]) == [2e-3, 3e-3, 4e-3]
