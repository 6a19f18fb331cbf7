# ----------------------------------------------------------------------------
# test_periods.py    Edges and settled frequency of periods.py
# ----------------------------------------------------------------------------

import numpy
import pytest

import periods
from waves import ramps, write


def test_settled_frequency_is_that_of_osc_not_of_the_ramp():
    time, trig, osc, _ = ramps([19.0e-6, 19.8e-6] + [20e-6] * 6)
    frequency, _ = periods.settled_frequency(time, trig, osc)
    assert frequency == pytest.approx(25e3, rel=1e-5)


def test_the_window_holds_only_settled_periods():
    time, trig, osc, edges = ramps([18e-6, 19.5e-6, 19.9e-6] + [20e-6] * 6)
    start = periods.settled_start(periods.rising_edges(time, trig, 0.6))
    assert start == pytest.approx(edges[3], abs=1e-8)
    _, window = periods.settled_frequency(time, trig, osc)
    assert window[0] >= start


def test_rising_edges_are_rising_not_falling():
    time, trig, _, edges = ramps([20e-6] * 3)
    found = periods.rising_edges(time, trig, 0.6)
    assert numpy.allclose(found, edges, atol=2e-8)


@pytest.mark.parametrize("tail", [[20e-6, 20.01e-6], [20.01e-6, 20e-6]])
def test_periods_that_still_move_are_refused(tail):
    time, trig, osc, _ = ramps([20e-6] * 4 + tail)
    with pytest.raises(ValueError, match="differ"):
        periods.settled_frequency(time, trig, osc)


def test_too_few_osc_periods_are_refused():
    time, trig, osc, _ = ramps([15e-6, 20e-6, 20e-6])
    with pytest.raises(ValueError, match="OSC edges"):
        periods.settled_frequency(time, trig, osc)


def test_window_mean_of_a_line():
    time = numpy.linspace(0, 1, 101)
    assert periods.window_mean(time, 2 * time, (0.25, 0.75)) == pytest.approx(1.0)


def test_a_flat_waveform_is_no_logic():
    with pytest.raises(ValueError, match="swing"):
        periods.mid_swing(numpy.full(10, 0.6))


def test_missing_or_garbled_files_are_refused(tmp_path):
    with pytest.raises(ValueError):
        periods.read_columns(tmp_path / "absent.txt", 2)
    write(tmp_path / "short.txt", numpy.arange(5.0), numpy.zeros(5))
    with pytest.raises(ValueError, match="vectors"):
        periods.read_columns(tmp_path / "short.txt", 2)
    (tmp_path / "text.txt").write_text("0 1 2\n1 x 3\n2 1 1\n")
    with pytest.raises(ValueError):
        periods.read_columns(tmp_path / "text.txt", 2)
    write(tmp_path / "nan.txt", numpy.arange(5.0), numpy.full(5, numpy.nan), numpy.zeros(5))
    with pytest.raises(ValueError, match="non-numbers"):
        periods.read_columns(tmp_path / "nan.txt", 2)
