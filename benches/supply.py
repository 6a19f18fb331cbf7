#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py    Frequency sensitivity to supply from two settled runs
# ----------------------------------------------------------------------------
"""Post script of the supply bench.

Reads supply1.08.txt and supply1.32.txt (time, RSTD, OSC, corner supply)
and prints the change of settled frequency per volt against the frequency
at the corner's own supply.
"""

import os
import sys

from periods import read_columns, settled_frequency

LOW_V, HIGH_V = 1.08, 1.32


def sensitivity(low, high, corner_v):
    """Signed %/V from the two frequencies, referred to the corner supply."""
    if not (low > 0 and high > 0):
        raise ValueError(f"frequencies {low} and {high} Hz")
    at_corner = low + (high - low) * (corner_v - LOW_V) / (HIGH_V - LOW_V)
    return at_corner, 100 * (high - low) / at_corner / (HIGH_V - LOW_V)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = {}
        for level, volts in (("low", LOW_V), ("high", HIGH_V)):
            time, reset, osc, corner = read_columns(os.path.join(folder, f"supply{volts:.2f}.txt"), 3)
            found[level], _ = settled_frequency(time, reset, osc)
        at_corner, signed = sensitivity(found["low"], found["high"], corner[0])
    except ValueError as error:
        sys.exit(f"supply: {error}")
    print(f"f_lo_hz = {found['low']:.7g}")
    print(f"f_hi_hz = {found['high']:.7g}")
    print(f"f_corner_hz = {at_corner:.7g}")
    print(f"signed_pct_per_v = {signed:.5g}")
    print(f"sens_pct_per_v = {abs(signed):.5g}")


if __name__ == "__main__":
    main()
