import argparse
import sys

from .magic import GeneratorError
from .views import PORTS, write


def parse_value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venro.layout", description="Write the Magic Tcl and SPICE views of layout cells.")
    parser.add_argument("--out", required=True, help="folder for CELL.tcl and CELL.spice")
    parser.add_argument("--set", action="append", default=[], metavar="SIZE=VALUE", help="override a size of the library table")
    parser.add_argument("cells", nargs="+", metavar="CELL", help=f"one of {', '.join(PORTS)}, or all")
    args = parser.parse_args(argv)

    cells = list(PORTS) if "all" in args.cells else list(dict.fromkeys(args.cells))
    overrides = {}
    for item in args.set:
        key, equals, value = item.partition("=")
        if not equals:
            parser.error(f"--set {item}: expected SIZE=VALUE")
        overrides[key] = parse_value(value)

    try:
        write(args.out, cells, overrides)
    except GeneratorError as error:
        print(f"python -m venro.layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
