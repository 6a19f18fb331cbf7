#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py    Time to steady oscillation from edge waveforms
# ----------------------------------------------------------------------------
"""Prints settle_us for each waveform that a start-up deck wrote.

A waveform is steady from the rising edge after which every period lies
within TOLERANCE of the last one, half a trim step. The time is counted
from the start of the run, so it includes the supply ramp.
"""

import os
import sys

import numpy

from periods import mid_swing, read_columns, rising_edges

TOLERANCE = 0.001
LAST_PERIODS = 2


def settle_time(edges, tolerance=TOLERANCE):
    """Start of the first period from which every period is within tolerance of the last."""
    periods = numpy.diff(edges)
    if len(periods) < LAST_PERIODS + 1:
        raise ValueError(f"only {len(edges)} rising edges, too few to call the oscillation steady")
    final = periods[-1]
    if numpy.max(numpy.abs(periods[-LAST_PERIODS:] / final - 1)) > tolerance:
        raise ValueError("the last periods still differ: the run ends before the oscillation is steady")
    outside = numpy.nonzero(numpy.abs(periods / final - 1) > tolerance)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return edges[first]


def main(names):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not names:
        raise SystemExit("usage: settle.py WAVEFORM.txt ...")
    for name in names:
        try:
            time, reset, _ = read_columns(os.path.join(folder, name), 2)
            start = settle_time(rising_edges(time, reset, mid_swing(reset)))
        except ValueError as error:
            raise SystemExit(f"{name}: {error}")
        print(f"settle_us = {start * 1e6:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
