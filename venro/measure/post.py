import os
import sys
from pathlib import Path

import numpy as np

from venro.measure import MeasureError
from venro.measure.envelope import envelope, mean_over
from venro.measure.records import read, window

DIFFERENTIAL = "v(outp,outn)"
SUPPLY = "i(vdd)"
VECTORS = (DIFFERENTIAL, SUPPLY)

# the deck's transient ends on its stop time, and a record that stops earlier than this was cut
END_TOLERANCE = 1e-12


def folder(given):
    """The folder of the bench's waveform files: the one given, or $SIGNOFF_DIR."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("no folder given and SIGNOFF_DIR is not set")


def load(path, stop, names=VECTORS):
    """Time and columns of a waveform file, refused unless it runs from 0 to the deck's stop time."""
    time, columns = read(path, names)
    if time[0] != 0:
        raise MeasureError(f"{Path(path).name} begins at {time[0]:g} s, not at 0")
    if time[-1] < stop - END_TOLERANCE:
        raise MeasureError(f"{Path(path).name} ends at {time[-1]:g} s, before the run's stop at {stop:g} s, "
                           f"so it is cut short")
    return time, columns


def amplitude(time, volts, start, stop):
    """Mean differential peak amplitude from start to stop, the envelope taken over that window alone."""
    times, peaks = envelope(*window(time, volts, start, stop))
    return mean_over(times, peaks, start, stop)


def supply_ma(time, current, start, stop):
    """Mean current drawn from the supply source from start to stop, in mA."""
    found, values = window(time, -current, start, stop)
    return float(np.trapezoid(values, found) / (found[-1] - found[0])) * 1e3


def run(program, figures, argv):
    """Prints the comment lines and figures that figures(folder) gives, or the error and no figure.

    Returns the exit status: 1 when a file is missing or garbled or a record is too short.
    """
    arguments = argv if argv is not None else sys.argv[1:]
    if len(arguments) > 1 or any(argument.startswith("-") for argument in arguments):
        print(f"usage: python -m {program} [FOLDER], by default $SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        comments, found = figures(folder(arguments[0] if arguments else None))
    except MeasureError as error:
        print(f"python -m {program}: {error}", file=sys.stderr)
        return 1
    for line in comments:
        print(f"# {line}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
