import numpy as np

from venro.measure import MeasureError
from venro.measure.records import window

CROSSINGS = 20

# the two halves of a window must give the same frequency within this fraction
STEADY = 0.01

# fine-tune range rules of the bench definitions
JUMP = 0.04


def crossings(time, volts):
    """Rising zero crossings, each placed by linear interpolation between its two samples."""
    rising = np.flatnonzero((volts[:-1] < 0) & (volts[1:] >= 0))
    fraction = -volts[rising] / (volts[rising + 1] - volts[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def frequency(time, volts, start, stop, steady=STEADY):
    """Frequency in GHz from the rising zero crossings between start and stop.

    The window must hold CROSSINGS or more, and its two halves must agree within steady, so that
    a record that jumps to another mode gives no figure.
    """
    time, volts = window(time, volts, start, stop)
    edges = crossings(time, volts)
    if edges.size < CROSSINGS:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds {edges.size} rising zero crossings, "
                           f"fewer than {CROSSINGS}")
    middle = edges.size // 2
    halves = [(middle - 1) / (edges[middle - 1] - edges[0]), (edges.size - middle - 1) / (edges[-1] - edges[middle])]
    whole = (edges.size - 1) / (edges[-1] - edges[0])
    if abs(halves[1] - halves[0]) > steady * whole:
        raise MeasureError(f"the frequency is not steady from {start:g} to {stop:g} s: {halves[0] / 1e9:.4f} GHz "
                           f"and {halves[1] / 1e9:.4f} GHz in its halves")
    return whole / 1e9


def fine_range(points, band):
    """Fine-tune range in percent, (fmax - fmin) over their mean, or None with the reason.

    points are (vtune, Tone) in rising vtune. Only points whose strongest peak lies in the band's
    window count, and no range is given unless their frequency is monotonic in vtune and
    neighbouring points differ by JUMP or less of the lower one.
    """
    points = list(points)
    if len(points) < 2:
        raise MeasureError(f"a fine-tune range needs two or more points, got {len(points)}")
    volts = [point[0] for point in points]
    if not all(np.isfinite(volts)) or any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise MeasureError(f"the vtune points must be finite and rising, got {volts}")
    if any(found.asked != band for _, found in points):
        raise MeasureError(f"every point must be measured for the {band} band")

    counted = [(vtune, found.gigahertz) for vtune, found in points if found.band == band]
    if len(counted) < 2:
        return None, f"{len(counted)} of {len(points)} points lie in the {band} window, fewer than 2"
    steps = [later[1] - earlier[1] for earlier, later in zip(counted, counted[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        return None, "the frequency is not monotonic in vtune"
    for (first, low), (second, high) in zip(counted, counted[1:]):
        jump = abs(high - low) / min(high, low)
        if jump > JUMP:
            return None, (f"the frequency jumps by {jump:.1%} between vtune {first:g} V and {second:g} V, "
                          f"more than {JUMP:.0%}")
    frequencies = [gigahertz for _, gigahertz in counted]
    top, bottom = max(frequencies), min(frequencies)
    return 100 * (top - bottom) / ((top + bottom) / 2), None
