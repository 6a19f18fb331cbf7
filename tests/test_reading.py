# ----------------------------------------------------------------------------
# test_reading.py    Readings through the nominal curve in reading.py
# ----------------------------------------------------------------------------

import numpy
import pytest

import reading
from waves import ramps, write


def nominal(temp):
    return 1 + 0.0055 * (temp - 37) + 2e-6 * (temp - 37) ** 2


@pytest.fixture
def curve(tmp_path):
    path = tmp_path / "curve.csv"
    rows = "\n".join(f"{temp},{nominal(temp):.9f}" for temp in numpy.arange(25, 52.5, 2.5))
    path.write_text("# made for a test\ntemp_c,ratio\n" + rows + "\n")
    return path


def runs(folder, f_trim, read30, read37, read45):
    """Waveform files of a part whose readings are the given temperatures."""
    for name, frequency in (("reading0", f_trim), ("reading30", f_trim * nominal(read30)),
                            ("reading37", f_trim * nominal(read37)), ("reading45", f_trim * nominal(read45))):
        time, trig, osc, _ = ramps([15e-6] + [0.5 / frequency] * 6)
        write(folder / f"{name}.txt", time, trig, osc)
    return folder


def test_each_reading_error_is_found(curve, tmp_path):
    temperature_of = reading.inverse(*reading.load_curve(curve))
    found = reading.errors(reading.read_values(runs(tmp_path, 25e3, 30.5, 37.0, 44.0)), temperature_of)
    assert found["err30_c"] == pytest.approx(0.5, abs=0.01)
    assert found["err37_c"] == pytest.approx(0.0, abs=0.01)
    assert found["err45_c"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("reads, worst", [((30.3, 37.0, 45.9), 0.9), ((29.1, 37.0, 45.2), 0.9)])
def test_the_worst_reading_is_picked_in_either_order(curve, reads, worst, capsys, tmp_path, monkeypatch):
    runs(tmp_path, 25.5e3, *reads)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reading, "CURVE", str(curve))
    reading.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["error_c"]) == pytest.approx(worst, abs=0.01)


def test_a_fast_part_reads_warm_and_a_slow_one_cold(curve):
    temperature_of = reading.inverse(*reading.load_curve(curve))
    assert temperature_of(nominal(40.0)) == pytest.approx(40.0, abs=0.01)
    assert temperature_of(nominal(34.0)) == pytest.approx(34.0, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "unsettled"])
def test_a_missing_garbled_or_unsettled_run_is_refused(tmp_path, damage):
    runs(tmp_path, 25e3, 30.0, 37.0, 45.0)
    if damage == "missing":
        (tmp_path / "reading45.txt").unlink()
    if damage == "garbled":
        (tmp_path / "reading30.txt").write_text("0 0.0 0.0\n1e-6 x 1.2\n")
    if damage == "unsettled":
        time, trig, osc, _ = ramps([20e-6] * 5 + [20.01e-6])
        write(tmp_path / "reading37.txt", time, trig, osc)
    with pytest.raises(ValueError):
        reading.read_values(tmp_path)


def test_a_garbled_curve_is_refused(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("temp_c,ratio\n30,1.0\n35,0.99\n40,1.02\n45,1.05\n")
    with pytest.raises(ValueError, match="rise"):
        reading.load_curve(path)
    path.write_text("temp_c,ratio\n30,1.0\n35,x\n")
    with pytest.raises(ValueError):
        reading.load_curve(path)
    with pytest.raises(OSError):
        reading.load_curve(tmp_path / "absent.csv")
