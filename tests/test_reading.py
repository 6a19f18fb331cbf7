# ----------------------------------------------------------------------------
# test_reading.py    Readings through the nominal curve in reading.py
# ----------------------------------------------------------------------------

import numpy
import pytest

import reading


def nominal(temp):
    return 1 + 0.0055 * (temp - 37) + 2e-6 * (temp - 37) ** 2


@pytest.fixture
def curve(tmp_path):
    path = tmp_path / "curve.csv"
    rows = "\n".join(f"{temp},{nominal(temp):.9f}" for temp in numpy.arange(25, 52.5, 2.5))
    path.write_text("# made for a test\ntemp_c,ratio\n" + rows + "\n")
    return path


def log(f_trim, read30, read37, read45):
    return (f"f_trim_hz = {f_trim}\nf30_hz = {f_trim * nominal(read30)}\n"
            f"f37_hz = {f_trim * nominal(read37)}\nf45_hz = {f_trim * nominal(read45)}\n")


def test_each_reading_error_is_found(curve):
    temperature_of = reading.inverse(*reading.load_curve(curve))
    found = reading.errors(reading.read_values(log(49e3, 30.5, 37.0, 44.0)), temperature_of)
    assert found["err30_c"] == pytest.approx(0.5, abs=0.01)
    assert found["err37_c"] == pytest.approx(0.0, abs=0.01)
    assert found["err45_c"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("reads, worst", [((30.3, 37.0, 45.9), 0.9), ((29.1, 37.0, 45.2), 0.9)])
def test_the_worst_reading_is_picked_in_either_order(curve, reads, worst, capsys, tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(log(51e3, *reads))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reading, "CURVE", str(curve))
    reading.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["error_c"]) == pytest.approx(worst, abs=0.01)


def test_a_fast_part_reads_warm_and_a_slow_one_cold(curve):
    temperature_of = reading.inverse(*reading.load_curve(curve))
    assert temperature_of(nominal(40.0)) == pytest.approx(40.0, abs=0.01)
    assert temperature_of(nominal(34.0)) == pytest.approx(34.0, abs=0.01)


@pytest.mark.parametrize("text", [
    "f_trim_hz = 50000\nf30_hz = 49000\nf37_hz = 50000\n",
    "f_trim_hz = 50000\nf30_hz = 49000\nf37_hz = 50000\nf45_hz = failed\n",
    "f_trim_hz = 50000\nf30_hz = 49000\nf30_hz = 49000\nf37_hz = 50000\nf45_hz = 51000\n",
    "f_trim_hz = -5\nf30_hz = 49000\nf37_hz = 50000\nf45_hz = 51000\n",
])
def test_a_missing_or_garbled_log_is_refused(text):
    with pytest.raises(ValueError):
        reading.read_values(text)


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
