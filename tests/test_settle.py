# ----------------------------------------------------------------------------
# test_settle.py    Start-up time of settle.py
# ----------------------------------------------------------------------------

import numpy
import pytest

import periods
import settle


def square(periods, high=1.2, step=1e-8):
    """A square wave of 50 % duty with the given periods, sampled finely."""
    edges = numpy.concatenate([[1e-6], 1e-6 + numpy.cumsum(periods)])
    time = numpy.arange(0, edges[-1] + 5e-6, step)
    phase = numpy.searchsorted(edges, time, side="right") - 1
    start = edges[numpy.clip(phase, 0, len(periods) - 1)]
    length = numpy.asarray(periods)[numpy.clip(phase, 0, len(periods) - 1)]
    volts = numpy.where((phase >= 0) & (time - start < length / 2), high, 0.0)
    return time, volts, edges


def test_rising_edges_are_found_where_they_are():
    time, volts, edges = square([40e-6] * 4)
    found = periods.rising_edges(time, volts, 0.6)
    assert numpy.allclose(found, edges[:-1], atol=2e-8)


def test_settle_time_is_the_start_of_the_first_steady_period():
    time, volts, edges = square([60e-6, 48e-6, 41e-6, 40e-6, 40e-6, 40e-6])
    start = settle.settle_time(periods.rising_edges(time, volts, 0.6))
    assert start == pytest.approx(edges[3], abs=2e-8)


def test_a_late_disturbance_moves_the_settle_time_after_it():
    early = [44e-6, 40e-6, 40e-6, 40e-6, 40e-6, 40e-6]
    late = [40e-6, 40e-6, 40e-6, 44e-6, 40e-6, 40e-6, 40e-6]
    first = settle.settle_time(periods.rising_edges(*square(early)[:2], 0.6))
    second = settle.settle_time(periods.rising_edges(*square(late)[:2], 0.6))
    assert first == pytest.approx(square(early)[2][1], abs=2e-8)
    assert second == pytest.approx(square(late)[2][4], abs=2e-8)


@pytest.mark.parametrize("lengths", [[40e-6], [60e-6, 40e-6, 50e-6]])
def test_an_oscillation_that_is_not_steady_is_refused(lengths):
    time, volts, _ = square(lengths)
    with pytest.raises(ValueError):
        settle.settle_time(periods.rising_edges(time, volts, 0.6))


def test_a_missing_or_garbled_waveform_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        settle.main(["absent.txt"])
    (tmp_path / "osc.txt").write_text("0 0 0\n1e-6 nan 1\n2e-6 0 0\n")
    with pytest.raises(SystemExit):
        settle.main(["osc.txt"])
