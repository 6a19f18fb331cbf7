#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# whole.py    Frequency, trim reach and current of the whole circuit
# ----------------------------------------------------------------------------
"""Post script of the whole bench.

Reads whole.txt (time, RSTD, OSC, VDD, supply current, phase, TRIG). Phase
0 is mid code, judged on settled periods. Phases 1 and 2 are the top and
bottom codes. Each starts at a reset edge, and its first whole period is
discarded, since the gate line still glides to the new code. Prints
the untrimmed frequency against nominal, the supply current and duty over
the measured period, how far the trim span reaches past the nominal
frequency on either side, and the least TRIG peak at the measured resets.
"""

import os
import sys

import numpy

from periods import mid_swing, read_columns, rising_edges, settled_frequency, window_mean

NOMINAL_HZ = 25.0e3
REACH_AGREE = 1e-3
# TRIG leads RSTD by the latch's delay, a few ns
TRIG_SPAN = 200e-9


def phase_part(time, phase, number):
    """Index range of the samples in one phase."""
    inside = numpy.nonzero(numpy.abs(phase - number) < 0.5)[0]
    if len(inside) < 3:
        raise ValueError(f"phase {number} holds {len(inside)} samples")
    return slice(inside[0], inside[-1] + 1)


def reach_frequency(time, reset, threshold):
    """OSC frequency of a code phase from its last two ramp periods."""
    periods = numpy.diff(rising_edges(time, reset, threshold))[1:]
    if len(periods) < 2:
        raise ValueError(f"{len(periods)} whole ramps after the code change, 2 needed")
    last = periods[-2:]
    if abs(last[0] / last[1] - 1) > REACH_AGREE:
        raise ValueError(f"the ramps after the code change differ by {100 * abs(last[0] / last[1] - 1):.3f} %")
    return 1 / (2 * numpy.mean(last))


def trig_peak(time, reset, trig, window, threshold):
    """Least TRIG peak near the reset edges inside the window."""
    edges = rising_edges(time, reset, threshold)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} reset edges in the measured window, 2 needed")
    peaks = []
    for edge in edges:
        near = trig[(time > edge - TRIG_SPAN) & (time < edge + TRIG_SPAN)]
        if len(near) == 0:
            raise ValueError(f"no TRIG sample within {TRIG_SPAN * 1e9:.0f} ns of the reset at {edge * 1e6:.3f} us")
        peaks.append(numpy.max(near))
    return min(peaks)


def figures(time, reset, osc, vdd, current, phase, trig):
    """Every figure of the bench, by name."""
    threshold = mid_swing(reset)
    mid = phase_part(time, phase, 0)
    frequency, window = settled_frequency(time[mid], reset[mid], osc[mid])
    top, bottom = (phase_part(time, phase, number) for number in (1, 2))
    highest = reach_frequency(time[top], reset[top], threshold)
    lowest = reach_frequency(time[bottom], reset[bottom], threshold)
    if not lowest < frequency < highest:
        raise ValueError(f"the codes do not order the frequency: {lowest:.1f}, {frequency:.1f}, {highest:.1f} Hz")
    return {
        "f_hz": frequency,
        "freq_dev_pct": 100 * (frequency / NOMINAL_HZ - 1),
        "idd_ua": -1e6 * window_mean(time, current, window),
        "duty_pct": 100 * window_mean(time, osc, window) / window_mean(time, vdd, window),
        "f_top_hz": highest,
        "f_bottom_hz": lowest,
        "reach_margin_pct": 100 * min(highest / NOMINAL_HZ - 1, 1 - lowest / NOMINAL_HZ),
        "trig_peak_mv": 1e3 * trig_peak(time, reset, trig, window, threshold),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(*read_columns(os.path.join(folder, "whole.txt"), 6))
    except ValueError as error:
        sys.exit(f"whole: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
