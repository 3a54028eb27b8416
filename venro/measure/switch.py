import sys

from venro.measure import MeasureError
from venro.measure.envelope import FINAL, MINIMUM
from venro.measure.post import DIFFERENTIAL, amplitude, load, run
from venro.measure.spectrum import tone

# the band that each run ends in, and the one it starts in
CHANGES = {"low": "high", "high": "low"}
CHANGE = 300e-9
OBSERVE = 300e-9
SPAN = 100e-9
STOP = CHANGE + OBSERVE + SPAN / 2


def file_name(band):
    return f"switch_to_{band}.txt"


def state(time, volts, band, start, stop):
    """The tone for the asked band from start to stop and the amplitude, each None when it cannot be read, and a
    comment on both."""
    words, found, level = [], None, None
    try:
        found = tone(time, volts, start, stop, band)
    except MeasureError as error:
        words.append(str(error))
    else:
        where = f"the {found.band}" if found.band else "neither"
        words.append(f"peak {found.gigahertz:.4f} GHz in {where} window")
        words.append(f"rejection {found.rejection:.1f} dB" if found.rejection is not None else found.reason)
    try:
        level = amplitude(time, volts, start, stop)
        words.append(f"{level:.4f} V")
    except MeasureError as error:
        words.append(str(error))
    return found, level, ", ".join(words)


def oscillating(found, level, band):
    """Why the record does not oscillate in band before the change, or None when it does."""
    if found is None or found.band != band:
        return f"the tone before the change does not lie in the {band} window"
    if level is None or level < MINIMUM:
        return f"the amplitude before the change is below {MINIMUM:g} V"
    return None


def figures(folder):
    records = {band: load(folder / file_name(band), STOP) for band in CHANGES}
    comments, found = [], {}
    for band, before in CHANGES.items():
        time, columns = records[band]
        differential = columns[DIFFERENTIAL]
        earlier, level, comment = state(time, differential, before, CHANGE - FINAL, CHANGE - 1e-9)
        comments.append(f"to {band}, before the change: {comment}")
        settled, _, comment = state(time, differential, band, CHANGE + OBSERVE - SPAN / 2, CHANGE + OBSERVE + SPAN / 2)
        comments.append(f"to {band}, {OBSERVE * 1e9:g} ns after it: {comment}")
        missing = oscillating(earlier, level, before)
        if missing:
            comments.append(f"no to_{band}_reject_db: {missing}")
        elif settled is None or settled.rejection is None:
            comments.append(f"no to_{band}_reject_db: " + (settled.reason if settled else "the window has no spectrum"))
        else:
            found[f"to_{band}_reject_db"] = settled.rejection
    return comments, found


def main(argv=None):
    return run("venro.measure.switch", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
