from dataclasses import dataclass

import numpy as np

from venro.measure import MeasureError
from venro.measure.records import checked

# start-up rules of the bench definitions
FINAL = 100e-9
HALF = 50e-9
AGREE = 0.02
MINIMUM = 0.1
REJECTION = 30.0
FRACTION = 0.9
HALF_CYCLES = 20


@dataclass(frozen=True)
class Settling:
    """Envelope figures of one record: the final value and its two halves in volts, and t90 in seconds after t0."""

    final: float
    earlier: float
    later: float
    t90: float | None
    reason: str | None

    @property
    def spread(self):
        return abs(self.later - self.earlier) / self.final


def envelope(time, volts):
    """Peak of |v| in each whole half cycle between sign changes, as (times, volts).

    Each peak is placed by the parabola through its sample and the two beside it.
    """
    time, volts = checked(time, volts)
    changes = np.flatnonzero(np.signbit(volts[:-1]) != np.signbit(volts[1:])) + 1
    if changes.size < 2:
        raise MeasureError(f"the record holds {changes.size} sign changes, so it has no whole half cycle")
    size = np.abs(volts)
    times, peaks = [], []
    for first, last in zip(changes[:-1], changes[1:]):
        index = first + int(np.argmax(size[first:last]))
        if 0 < index < volts.size - 1:
            fit = np.polyfit(time[index - 1:index + 2] - time[index], size[index - 1:index + 2], 2)
            if fit[0] < 0:
                offset = -fit[1] / (2 * fit[0])
                if abs(offset) <= max(time[index + 1] - time[index], time[index] - time[index - 1]):
                    times.append(time[index] + offset)
                    peaks.append(np.polyval(fit, offset))
                    continue
        times.append(time[index])
        peaks.append(size[index])
    return np.array(times), np.array(peaks)


def mean_over(times, peaks, start, stop):
    """Time average of the envelope, straight between its peaks, from start to stop."""
    inner = (times > start) & (times < stop)
    knots = np.concatenate(([start], times[inner], [stop]))
    values = np.interp(knots, times, peaks)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(knots)) / (stop - start))


def settling(time, volts, t0, final=FINAL, half=HALF):
    """Final envelope, the means of the last two halves of the final span, and t90 after t0.

    The final span must hold HALF_CYCLES half cycles or more, or the record does not oscillate
    there and no figure is given.
    """
    time, volts = checked(time, volts)
    end = time[-1]
    if not time[0] <= t0 < end - final:
        raise MeasureError(f"the record runs from {time[0]:g} to {end:g} s, which does not hold t0 = {t0:g} s "
                           f"and a final span of {final:g} s after it")
    times, peaks = envelope(time[time >= t0], volts[time >= t0])
    count = int(np.count_nonzero(times >= end - final))
    if count < HALF_CYCLES:
        raise MeasureError(f"the last {final * 1e9:g} ns hold {count} half cycles, fewer than {HALF_CYCLES}, "
                           f"so the record does not oscillate there")

    level = mean_over(times, peaks, end - final, end)
    earlier = mean_over(times, peaks, end - final, end - half)
    later = mean_over(times, peaks, end - half, end)
    if level <= 0:
        raise MeasureError("the final envelope is zero")

    below = np.flatnonzero(peaks < FRACTION * level)
    if below.size == 0:
        return Settling(level, earlier, later, 0.0, None)
    last = below[-1]
    if last == peaks.size - 1:
        return Settling(level, earlier, later, None, "the envelope ends below 90 % of its final value")
    share = (FRACTION * level - peaks[last]) / (peaks[last + 1] - peaks[last])
    crossing = times[last] + share * (times[last + 1] - times[last])
    return Settling(level, earlier, later, max(crossing - t0, 0.0), None)


def startup(found, tone, band):
    """t90 in seconds, or None, with every bench condition that the record misses."""
    reasons = []
    if found.spread > AGREE:
        reasons.append(f"the last two {HALF * 1e9:g} ns windows differ by {found.spread:.2%} of the final value, "
                       f"more than {AGREE:.0%}")
    if found.final < MINIMUM:
        reasons.append(f"the final amplitude is {found.final:.3g} V, below {MINIMUM:g} V")
    if tone.asked != band:
        raise MeasureError(f"the tone was measured for the {tone.asked} band, not the {band} band")
    if tone.band != band:
        where = f"the {tone.band} band" if tone.band else "neither band window"
        reasons.append(f"the settled tone at {tone.gigahertz:.4f} GHz lies in {where}")
    if tone.rejection is None:
        reasons.append(tone.reason)
    elif tone.rejection < REJECTION:
        reasons.append(f"the rejection is {tone.rejection:.1f} dB, below {REJECTION:g} dB")
    if found.t90 is None:
        reasons.append(found.reason)
    return (None if reasons else found.t90), tuple(reasons)
