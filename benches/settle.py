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

TOLERANCE = 0.001
LAST_PERIODS = 2


def read_waveform(path):
    """Time and voltage from an ngspice wrdata file of one vector."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: unreadable waveform ({error})")
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SystemExit(f"{path}: no waveform in it")
    time, volts = data[:, 0], data[:, 1]
    if numpy.any(numpy.diff(time) < 0) or not numpy.all(numpy.isfinite(data[:, :2])):
        raise SystemExit(f"{path}: time runs backwards or holds non-numbers")
    return time, volts


def rising_edges(time, volts, threshold):
    """Interpolated times at which volts rises through threshold."""
    below = volts[:-1] < threshold
    above = volts[1:] >= threshold
    index = numpy.nonzero(below & above)[0]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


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
        time, volts = read_waveform(os.path.join(folder, name))
        threshold = 0.5 * (volts.max() + volts.min())
        try:
            start = settle_time(rising_edges(time, volts, threshold))
        except ValueError as error:
            raise SystemExit(f"{name}: {error}")
        print(f"settle_us = {start * 1e6:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
