# ----------------------------------------------------------------------------
# waves.py    Synthetic TRIG and OSC waveforms for the tests
# ----------------------------------------------------------------------------

import numpy

PULSE = 100e-9
EDGE = 1e-9


def ramps(periods, start=5e-6, high=1.2):
    """Time, TRIG and OSC for ramps of the given periods, OSC dividing by two.

    Every edge is a straight line of EDGE centred on its instant, so an
    interpolated mid-swing crossing is exact.
    """
    edges = start + numpy.concatenate([[0], numpy.cumsum(periods)])
    trig_t, trig_v, osc_t, osc_v = [0.0], [0.0], [0.0], [0.0]
    for index, edge in enumerate(edges):
        trig_t += [edge - EDGE / 2, edge + EDGE / 2, edge + PULSE, edge + PULSE + EDGE]
        trig_v += [0.0, high, high, 0.0]
        level = high if index % 2 == 0 else 0.0
        osc_t += [edge - EDGE / 2, edge + EDGE / 2]
        osc_v += [high - level, level]
    end = edges[-1] + 2e-6
    time = numpy.union1d(numpy.linspace(0, end, 4001), numpy.concatenate([trig_t, osc_t]))
    return time, numpy.interp(time, trig_t, trig_v), numpy.interp(time, osc_t, osc_v), edges


def write(path, *columns):
    """A wr_singlescale wrdata file of the given columns."""
    numpy.savetxt(path, numpy.column_stack(columns))
