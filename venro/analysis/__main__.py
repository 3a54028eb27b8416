import argparse
import math
import sys

import sympy as sp

from venro.analysis import active, fig3b, tank

EQUATIONS = {1: "Za without Cb", 2: "wx without Cb", 3: "Za with Cb", 4: "wx with Cb", 5: "wp", 6: "Zt"}


def gigahertz(angular):
    return angular / (2 * math.pi) / 1e9


def print_agreement():
    print("Derived minus printed form")
    differences = {**active.agreement(), 6: tank.agreement()}
    for equation, difference in differences.items():
        print(f"  ({equation}) {EQUATIONS[equation]:<14} {difference}")
    return all(difference == 0 for difference in differences.values())


def print_ac_check(folder):
    values = fig3b.VALUES
    edges = active.window(values)
    print(f"\nAC check of (3), gm {values['gm'] * 1e3:g} mS, Cgs {values['Cgs'] * 1e15:g} fF, "
          f"Lg {values['Lg'] * 1e9:g} nH, Cb {values['Cb'] * 1e15:g} fF")
    print(f"  fx {gigahertz(edges['wx']):.4f} GHz, fp {gigahertz(edges['wp']):.4f} GHz")
    rows = fig3b.compare(values, folder=folder)
    print(f"  {'f (GHz)':>8} {'Re sympy':>14} {'Re ngspice':>14} {'error':>9} "
          f"{'Im sympy':>14} {'Im ngspice':>14} {'error':>9}")
    for row in rows:
        print(f"  {row['hertz'] / 1e9:8.2f} {row['sympy'].real:14.8f} {row['ngspice'].real:14.8f} {row['error_re']:9.1e} "
              f"{row['sympy'].imag:14.8f} {row['ngspice'].imag:14.8f} {row['error_im']:9.1e}")
    passed = fig3b.agrees(rows)
    print(f"  AC check {'PASS' if passed else 'FAIL'} against {fig3b.TOLERANCE:.1%}, largest error "
          f"{max(max(row['error_re'], row['error_im']) for row in rows):.1e}")
    return passed


def print_published_tank():
    values = tank.PUBLISHED
    print(f"\nPublished tank, L1 {values['L1'] * 1e9:g} nH, L2 {values['L2'] * 1e9:g} nH, "
          f"C1 {values['C1'] * 1e12:g} pF, C2 {values['C2'] * 1e15:g} fF")
    poles = tank.resonances(values)
    for index, (pole, band) in enumerate(zip(poles, tank.PUBLISHED_BANDS), 1):
        print(f"  pole {index} {pole / 1e9:.4f} GHz against {band / 1e9:g} GHz, error {(pole / band - 1):+.2%}")
    print(f"  C1/C2 {values['C1'] / values['C2']:.4f}, L2/L1 {values['L2'] / values['L1']:.4f}, "
          f"pole ratio {poles[1] / poles[0]:.4f}, band ratio {tank.PUBLISHED_BANDS[1] / tank.PUBLISHED_BANDS[0]:.4f}")
    print(f"  bound at the pole ratio {float(tank.bound(poles[1] / poles[0])):.4f}")


def print_bound():
    derived = tank.derive_bound()
    print(f"\nExistence bound, C1/C2 >= {derived}")
    print(f"  derived minus 4 k^2/(k^2 - 1)^2: {sp.simplify(derived - tank.STATED_BOUND)}")
    for label, ratio in (("3/2", sp.Rational(3, 2)), ("2.6/1.8", sp.Rational(26, 18)), ("5.2/3.6", sp.Rational(52, 36))):
        value = tank.bound(ratio)
        print(f"  k = {label}: C1/C2 >= {value} = {float(value):.4f}")
    roots, positive = tank.length_ratios(5, sp.Rational(3, 2))
    print(f"  C1/C2 = 5, k = 3/2: L2/L1 roots {', '.join(map(str, roots))}, "
          f"{len(positive)} real positive")
    return not positive


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venro.analysis",
                                     description="Prints the figures of the analysis of the band-limited negative-resistance VCO.")
    parser.add_argument("--folder", help="where the temporary ngspice run folder is made")
    arguments = parser.parse_args(argv)

    agreed = print_agreement()
    passed = print_ac_check(arguments.folder)
    print_published_tank()
    empty = print_bound()
    return 0 if agreed and passed and empty else 1


if __name__ == "__main__":
    sys.exit(main())
