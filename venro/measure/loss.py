import argparse
import math
import os
import re
import sys
from pathlib import Path

from venro.analysis.devices import SETTLE_TOLERANCE
from venro.measure import MeasureError

SIDES = ("p", "n")
WINDOWS = (0, 1)
FIGURE = "loss_off_uw"


def printed(text, name):
    """The one value that ngspice printed as 'name = number', refused when missing, repeated or not finite."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(values) != 1:
        raise MeasureError(f"{name} is printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{name} is printed as {values[0]!r}, which is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is printed as {values[0]}")
    return value


def settled(earlier, last, side):
    """The last window's mean power of one side, refused when it is no loss or differs from the window before it."""
    if last <= 0:
        raise MeasureError(f"side {side} takes {last * 1e6:.4g} uW in its last window, which is no loss")
    if abs(last - earlier) > SETTLE_TOLERANCE * last:
        raise MeasureError(f"side {side} has not settled: {earlier * 1e6:.4g} uW and then {last * 1e6:.4g} uW")
    return last


def losses(text):
    """Watts into each side from the printed powers of the two last windows, power_SIDE_WINDOW."""
    found = {}
    for side in SIDES:
        earlier, last = (printed(text, f"power_{side}_{window}") for window in WINDOWS)
        found[side] = settled(earlier, last, side)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venro.measure.loss",
                                     description="Prints the settled loss of each side of the band switch bench in uW.")
    parser.add_argument("log", nargs="?", help="the bench's ngspice output, by default run.log in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    if arguments.log:
        path = Path(arguments.log)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = losses(path.read_text())
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    for side in SIDES:
        print(f"{FIGURE} = {found[side] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
