import sys
from dataclasses import dataclass

from venro.measure import MeasureError
from venro.measure.envelope import FINAL, settling, startup
from venro.measure.post import DIFFERENTIAL, SUPPLY, load, run, supply_ma
from venro.measure.spectrum import tone

BANDS = ("low", "high")
VTUNES = (0.0, 0.9, 1.8)
T0 = 5e-9
STOP = T0 + 1e-6


@dataclass(frozen=True)
class Start:
    """Figures of one run: t90 in seconds or None with the reasons, the settled amplitude and tone, and the supply."""

    band: str
    vtune: float
    t90: float | None
    reasons: tuple
    final: float | None
    gigahertz: float | None
    rejection: float | None
    idd_ma: float


def file_name(band, vtune):
    return f"osc_{band}_{vtune:.1f}.txt"


def measure(time, columns, band, vtune):
    differential = columns[DIFFERENTIAL]
    end = time[-1]
    idd_ma = supply_ma(time, columns[SUPPLY], end - FINAL, end)
    try:
        found = settling(time, differential, T0)
        settled = tone(time, differential, end - FINAL, end, band)
    except MeasureError as error:
        return Start(band, vtune, None, (str(error),), None, None, None, idd_ma)
    t90, reasons = startup(found, settled, band)
    return Start(band, vtune, t90, reasons, found.final, settled.gigahertz, settled.rejection, idd_ma)


def summary(start):
    words = [f"{start.band} band, vtune {start.vtune:g} V:"]
    if start.t90 is not None:
        words.append(f"t90 {start.t90 * 1e9:.2f} ns,")
    if start.final is not None:
        words.append(f"{start.final:.4f} V at {start.gigahertz:.4f} GHz,")
    if start.rejection is not None:
        words.append(f"rejection {start.rejection:.1f} dB,")
    words.append(f"supply {start.idd_ma:.4f} mA")
    return " ".join(words)


def report(starts):
    """Comment lines and the figures of each band: the largest t90 and supply over its runs.

    t90 is given only when every run of the band gives one, and otherwise its reasons are comments.
    """
    comments, figures = [], {}
    for band in BANDS:
        runs = [start for start in starts if start.band == band]
        if not runs:
            raise MeasureError(f"no run of the {band} band")
        comments += [summary(start) for start in runs]
        missed = [start for start in runs if start.t90 is None]
        if missed:
            comments += [f"no {band}_t90_ns, vtune {start.vtune:g} V: {reason}" for start in missed
                         for reason in start.reasons]
        else:
            figures[f"{band}_t90_ns"] = max(start.t90 for start in runs) * 1e9
        figures[f"{band}_idd_ma"] = max(start.idd_ma for start in runs)
    return comments, figures


def figures(folder):
    records = {(band, vtune): load(folder / file_name(band, vtune), STOP) for band in BANDS for vtune in VTUNES}
    return report([measure(*records[band, vtune], band, vtune) for band, vtune in records])


def main(argv=None):
    return run("venro.measure.osc", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
