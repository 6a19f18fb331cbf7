# ----------------------------------------------------------------------------
# characterise.py    One part's model from its block runs
# ----------------------------------------------------------------------------
"""Builds a Part from the copy path's bit currents and the whole circuit's ramps."""

import blocks
from periods import read_columns, settled_start
from sensor import Part


def timing_of(path, trip):
    """Ramp timing of a whole-circuit run's last settled ramp."""
    time, ramp = read_columns(path, 1)
    return blocks.ramp_timing(time, ramp, trip)


def period_of(path):
    """Last settled ramp period of a whole-circuit run."""
    time, ramp = read_columns(path, 1)
    edges = blocks.ramp_edges(time, ramp)
    settled_start(edges)
    return edges[-1] - edges[-2]


def build_part(bench, supplies=blocks.SUPPLIES):
    """The part at 37 C before its trim, with its ramp at each supply given."""
    weights, shapes, trips = blocks.copy_bits(bench)
    timing = {}
    for vdd in supplies:
        path = blocks.whole_ramps(bench, vdd=vdd, name=f"whole_{blocks.supply_tag(vdd)}")
        timing[vdd] = timing_of(path, trips[vdd])
    return Part(weights, shapes, timing), timing, weights
