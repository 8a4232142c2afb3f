import math
import pathlib
import re
import sys

from scipy.optimize import brentq

MU0 = 4e-7 * math.pi
WIDTH = 6e-6
KEEP_OUT = 10e-6


# The coils are lumped models and not drawn. Each is taken as one square turn of 6 um
# TopMetal2, by the current-sheet expression of "Simple Accurate Expressions for Planar
# Spiral Inductances" (IEEE JSSC, 1999), Section III, with a 10 um keep-out on every side.
def square_turn(outer):
    """Inductance of one square turn of the given outer side."""
    inner = outer - 2 * WIDTH
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * mean * 1.27 / 2 * (math.log(2.07 / fill) + 0.18 * fill + 0.13 * fill**2)


def outer_side(inductance):
    return brentq(lambda side: square_turn(side) - inductance, 2.5 * WIDTH, 1e-3)


def footprint(inductance):
    outer = outer_side(inductance)
    return outer, (outer + 2 * KEEP_OUT) ** 2


def named_coils(wrappers):
    """Coil values of each bit's wrapper, by bit and by instance name without its X."""
    found = {}
    bit = None
    for line in pathlib.Path(wrappers).read_text().splitlines():
        start = re.match(r"\.subckt (\w+)_wired", line)
        if start:
            bit = start.group(1)
        coil = re.match(r"X(\w+) .* coil l=([\d.]+)p q=15", line)
        if bit and coil:
            found.setdefault(bit, {})[coil.group(1)] = float(coil.group(2)) * 1e-12
    return found


def main():
    total = 0.0
    print("bit        coils (pH)                 footprint (um2)")
    for bit, named in named_coils(sys.argv[1]).items():
        values = list(named.values())
        area = sum(footprint(value)[1] for value in values) * 1e12
        total += area
        listed = ", ".join(f"{value * 1e12:.0f}" for value in values)
        print(f"{bit:<10} {listed:<26} {area:.0f}")
    print(f"{'total':<10} {'':<26} {total:.0f}")


if __name__ == "__main__":
    main()
