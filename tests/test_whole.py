# ----------------------------------------------------------------------------
# test_whole.py    Figures of whole.py from synthetic phases
# ----------------------------------------------------------------------------

import numpy
import pytest

import whole
from waves import ramps


def bench(mid, top, bottom, current=-2e-6, runts=(), glide=1.0):
    """Waveforms of the three code phases, joined in time.

    TRIG is a runt of 0.75 of RSTD, lower still at the given (edge, peak)s.
    The first whole top-code period is glide times the second.
    """
    time, reset, osc, edges = ramps([18e-6] + [mid] * 7 + [mid * 0.6 + top * 0.4] + [top * 1.01] + [top * glide, top]
                                    + [top * 0.5 + bottom * 0.5] + [bottom * 0.99] + [bottom] * 2)
    phase = numpy.zeros_like(time)
    phase[time > edges[8] + 1e-9] = 1
    phase[time > edges[12] + 1e-9] = 2
    vdd = numpy.full_like(time, 1.2)
    trig = 0.75 * reset
    for edge, peak in runts:
        near = numpy.abs(time - edges[edge]) < 1e-6
        trig[near] = reset[near] * peak / 1.2
    return time, reset, osc, vdd, numpy.full_like(time, current), phase, trig


@pytest.mark.parametrize("top, bottom, margin", [(15e-6, 32e-6, 33.333), (13e-6, 40e-6, 50.0)])
def test_reach_margin_is_the_nearer_end_in_either_order(top, bottom, margin):
    found = whole.figures(*bench(20e-6, top, bottom))
    assert found["reach_margin_pct"] == pytest.approx(margin, rel=1e-3)


def test_mid_code_frequency_current_and_duty():
    found = whole.figures(*bench(19e-6, 14e-6, 30e-6, current=-1.9e-6))
    assert found["f_hz"] == pytest.approx(1 / 38e-6, rel=1e-5)
    assert found["freq_dev_pct"] == pytest.approx(100 * (1 / 38e-6 / 25e3 - 1), rel=1e-4)
    assert found["idd_ua"] == pytest.approx(1.9, rel=1e-6)
    assert found["duty_pct"] == pytest.approx(50, abs=0.2)


def test_codes_that_do_not_order_the_frequency_are_refused():
    with pytest.raises(ValueError, match="order"):
        whole.figures(*bench(20e-6, 30e-6, 14e-6))


def test_a_missing_phase_is_refused():
    time, reset, osc, vdd, current, phase, trig = bench(20e-6, 14e-6, 30e-6)
    phase[phase == 2] = 1
    with pytest.raises(ValueError, match="phase 2"):
        whole.figures(time, reset, osc, vdd, current, phase, trig)


@pytest.mark.parametrize("runts", [((6, 0.70), (7, 0.82)), ((6, 0.82), (7, 0.70))])
def test_trig_peak_is_the_least_in_the_window_in_either_order(runts):
    found = whole.figures(*bench(20e-6, 14e-6, 30e-6, runts=runts))
    assert found["trig_peak_mv"] == pytest.approx(700, abs=1)


def test_a_runt_outside_the_window_is_not_read():
    found = whole.figures(*bench(20e-6, 14e-6, 30e-6, runts=((2, 0.5),)))
    assert found["trig_peak_mv"] == pytest.approx(900, abs=1)


def test_a_code_phase_still_gliding_is_refused():
    with pytest.raises(ValueError, match="differ"):
        whole.figures(*bench(20e-6, 14e-6, 30e-6, glide=1.002))
