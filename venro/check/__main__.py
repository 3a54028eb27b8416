import argparse
import sys
import traceback
from pathlib import Path

from venro.check.check import check_file
from venro.check.findings import failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venro.check",
                                     description="Structure check of guard rings, dummy rows and deep n-well rings.")
    parser.add_argument("gds", nargs="+", help="built GDS, top cell named after the cell")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.gds:
        try:
            cell, findings = check_file(path)
        except Exception as error:
            traceback.print_exc()
            cell, findings = Path(path).stem, [failed("check", f"crashed: {error}")]

        for finding in findings:
            print(finding.line(cell))
        verdict = "PASS" if findings and all(finding.passed for finding in findings) else "FAIL"
        print(f"STRUCTURE {verdict} {cell}")
        if verdict == "FAIL":
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
