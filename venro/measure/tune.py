import sys
from dataclasses import dataclass

from venro.measure import MeasureError
from venro.measure.envelope import FINAL
from venro.measure.frequency import fine_range
from venro.measure.post import DIFFERENTIAL, amplitude, load, run
from venro.measure.spectrum import Tone, tone

BANDS = ("low", "high")
VTUNES = tuple(round(0.2 * step, 1) for step in range(10))
FIRST = 300e-9
DWELL = 120e-9
STOP = FIRST + (len(VTUNES) - 1) * DWELL


@dataclass(frozen=True)
class Point:
    """One vtune point: its tone or the reason for none, and its amplitude in volts or the reason for none."""

    vtune: float
    tone: Tone | None
    amplitude: float | None
    reason: str | None


def file_name(band):
    return f"tune_{band}.txt"


def windows():
    """(vtune, start, stop) of each point, the last FINAL of its dwell."""
    return [(vtune, FIRST + index * DWELL - FINAL, FIRST + index * DWELL) for index, vtune in enumerate(VTUNES)]


def measure(time, columns, band):
    differential = columns[DIFFERENTIAL]
    points = []
    for vtune, start, stop in windows():
        found, level, reasons = None, None, []
        try:
            found = tone(time, differential, start, stop, band)
        except MeasureError as error:
            reasons.append(str(error))
        try:
            level = amplitude(time, differential, start, stop)
        except MeasureError as error:
            reasons.append(str(error))
        points.append(Point(vtune, found, level, "; ".join(reasons) or None))
    return points


def summary(band, point):
    words = [f"{band} band, vtune {point.vtune:.1f} V:"]
    if point.tone:
        found = point.tone
        words.append(f"peak {found.gigahertz:.4f} GHz in {'the ' + found.band if found.band else 'neither'} window,")
        words.append(f"rejection {found.rejection:.1f} dB," if found.rejection is not None else f"{found.reason},")
    if point.amplitude is not None:
        words.append(f"{point.amplitude:.4f} V")
    if point.reason:
        words.append(point.reason)
    return " ".join(words)


def band_figures(band, points):
    """Comment lines and figures of one band, each figure left out with its reason when a point cannot give it."""
    comments = [summary(band, point) for point in points]
    figures = {}

    levels = [point.amplitude for point in points]
    if None in levels:
        comments.append(f"no {band}_amp_v: a point has no amplitude")
    else:
        figures[f"{band}_amp_v"] = min(levels)

    rejections = [point.tone.rejection if point.tone else None for point in points]
    if None in rejections:
        comments.append(f"no {band}_reject_db: a point has no peak in the {band} window or no spectrum")
    else:
        figures[f"{band}_reject_db"] = min(rejections)

    if any(point.tone is None for point in points):
        comments.append(f"no {band}_range_pct: a point has no spectrum")
        return comments, figures
    percent, reason = fine_range([(point.vtune, point.tone) for point in points], band)
    if percent is None:
        comments.append(f"no {band}_range_pct: {reason}")
        return comments, figures
    inside = [point.tone.gigahertz for point in points if point.tone.band == band]
    figures |= {f"{band}_range_pct": percent, f"{band}_fmin_ghz": min(inside), f"{band}_fmax_ghz": max(inside)}
    return comments, figures


def figures(folder):
    records = {band: load(folder / file_name(band), STOP) for band in BANDS}
    comments, found = [], {}
    for band in BANDS:
        lines, values = band_figures(band, measure(*records[band], band))
        comments += lines
        found |= values
    return comments, found


def main(argv=None):
    return run("venro.measure.tune", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
