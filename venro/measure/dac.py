import argparse
import math
import os
import re
import sys
from pathlib import Path

from venro.measure import MeasureError

BITS = 5
CODES = 2 ** BITS
LINE = re.compile(r"^\s*(?:(\w+?)_)?code_(\S+)\s*=\s*(\S+)\s*$")


def table(currents):
    """The code currents as a list indexed by code, refused unless every code is there once with a finite value."""
    found = {}
    for code, value in currents:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"code {code!r} is not one of 0 to {CODES - 1}")
        if code in found:
            raise MeasureError(f"code {code} is given twice")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"code {code} has no finite current: {value!r}")
        found[code] = float(value)
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise MeasureError(f"no current for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def parse(text):
    """(level, code, amperes) from each '[LEVEL_]code_N = value' line, level '' without a prefix; any other line
    naming a code is garbled."""
    currents = []
    for line in text.splitlines():
        if "code_" not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"garbled code line: {line.strip()!r}")
        try:
            code, value = int(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"garbled code line: {line.strip()!r}") from None
        currents.append((match[1] or "", code, value))
    return currents


def levels(currents):
    """The (code, amperes) pairs of each level, in the order the levels first appear."""
    found = {}
    for level, code, value in currents:
        found.setdefault(level, []).append((code, value))
    if not found:
        raise MeasureError("no code line")
    if "" in found and len(found) > 1:
        raise MeasureError(f"code lines with and without a level prefix ({', '.join(sorted(found)[1:])})")
    return found


def figures(currents):
    """DNL, INL and the least step in LSB of the end-point line, from the current at each code."""
    values = table(currents)
    lsb = (values[-1] - values[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"code {CODES - 1} gives {values[-1]:g} A and code 0 {values[0]:g} A, so there is no LSB")
    steps = [(values[code] - values[code - 1]) / lsb for code in range(1, CODES)]
    inl = [(values[code] - values[0]) / lsb - code for code in range(CODES)]
    worst_step = max(range(1, CODES), key=lambda code: abs(steps[code - 1] - 1))
    worst_inl = max(range(CODES), key=lambda code: abs(inl[code]))
    return {"lsb_ua": lsb * 1e6, "full_scale_ma": values[-1] * 1e3,
            "dnl_abs_lsb": abs(steps[worst_step - 1] - 1), "dnl_code": worst_step,
            "step_min_lsb": min(steps), "inl_abs_lsb": abs(inl[worst_inl]), "inl_code": worst_inl}


def worst(found):
    """The worst DNL, INL and least step over the levels, each with its code."""
    dnl = max(found.values(), key=lambda level: level["dnl_abs_lsb"])
    inl = max(found.values(), key=lambda level: level["inl_abs_lsb"])
    step = min(found.values(), key=lambda level: level["step_min_lsb"])
    return {"dnl_abs_lsb": dnl["dnl_abs_lsb"], "dnl_code": dnl["dnl_code"], "step_min_lsb": step["step_min_lsb"],
            "inl_abs_lsb": inl["inl_abs_lsb"], "inl_code": inl["inl_code"]}


def report(text):
    """The printed figures of a log: those of a single level as they are, or each level's under its prefix and the
    worst over the levels without one."""
    found = {level: figures(currents) for level, currents in levels(parse(text)).items()}
    if list(found) == [""]:
        return found[""]
    printed = {f"{level}_{name}": value for level, figures_of in found.items() for name, value in figures_of.items()}
    return printed | worst(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venro.measure.dac",
                                     description="DNL, INL and the least step of the 32 code currents in a run log.")
    parser.add_argument("log", nargs="?", help="a log with one '[LEVEL_]code_N = amperes' line a code and level, "
                                               "by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.log:
            path = Path(args.log)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise MeasureError("no log given and SIGNOFF_DIR is not set")
        if not path.is_file():
            raise MeasureError(f"no run log at {path}")
        found = report(path.read_text(errors="replace"))
    except MeasureError as error:
        print(f"python -m venro.measure.dac: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
