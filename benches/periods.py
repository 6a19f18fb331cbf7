#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# periods.py    Settled OSC frequency from edge waveforms
# ----------------------------------------------------------------------------
"""Edges, settled periods and frequencies of the oscillator's waveforms.

A frequency bench writes its waveforms with wrdata and one shared time
scale. The ramp is settled once two successive RSTD periods agree within
SETTLED, and the frequency is taken over the last whole OSC period of the
settled stretch. A waveform that never settles raises ValueError.
"""

import numpy

SETTLED = 1e-4
OSC_PERIODS = 1


def read_columns(path, columns):
    """Time and the given number of vectors from a wr_singlescale wrdata file."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable waveform ({error})")
    if data.shape[1] != 1 + columns or data.shape[0] < 3:
        raise ValueError(f"{path}: {data.shape[1] - 1} vectors in {data.shape[0]} rows, not {columns}")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards or holds non-numbers")
    return data.T


def rising_edges(time, volts, threshold):
    """Interpolated times at which volts rises through threshold."""
    below = volts[:-1] < threshold
    above = volts[1:] >= threshold
    index = numpy.nonzero(below & above)[0]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mid_swing(volts):
    """Threshold halfway between a waveform's rails."""
    low, high = numpy.min(volts), numpy.max(volts)
    if high - low < 0.2:
        raise ValueError(f"a swing of {1e3 * (high - low):.0f} mV is no logic waveform")
    return 0.5 * (low + high)


def settled_start(edges, tolerance=SETTLED):
    """Edge from which every period agrees with the next within tolerance."""
    periods = numpy.diff(edges)
    if len(periods) < 2:
        raise ValueError(f"{len(edges)} ramp edges, too few to judge settling")
    agree = numpy.abs(periods[:-1] / periods[1:] - 1) <= tolerance
    if not agree[-1]:
        raise ValueError(f"the last two ramp periods differ by {100 * abs(periods[-2] / periods[-1] - 1):.4f} %")
    first = len(agree) - 1
    while first > 0 and agree[first - 1]:
        first -= 1
    return edges[first]


def settled_frequency(time, reset, osc, periods=OSC_PERIODS, tolerance=SETTLED):
    """OSC frequency over the last whole periods after the ramp has settled.

    Returns the frequency and the window (first and last OSC edge) used.
    """
    start = settled_start(rising_edges(time, reset, mid_swing(reset)), tolerance)
    edges = rising_edges(time, osc, mid_swing(osc))
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise ValueError(f"{len(edges)} OSC edges after settling, {periods + 1} needed")
    window = edges[-1 - periods], edges[-1]
    return periods / (window[1] - window[0]), window


def window_mean(time, values, window):
    """Time average of values between the window's two instants."""
    inside = (time > window[0]) & (time < window[1])
    times = numpy.concatenate(([window[0]], time[inside], [window[1]]))
    points = numpy.interp(times, time, values)
    return numpy.trapezoid(points, times) / (window[1] - window[0])
