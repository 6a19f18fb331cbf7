# ----------------------------------------------------------------------------
# test_supply.py    Supply sensitivity of supply.py
# ----------------------------------------------------------------------------

import pytest

import supply
from waves import ramps, write


@pytest.mark.parametrize("low, high, sign", [(25000, 25060, 1), (25060, 25000, -1)])
def test_sensitivity_has_its_size_and_sign(low, high, sign):
    at_corner, signed = supply.sensitivity(low, high, 1.2)
    assert at_corner == pytest.approx(25030)
    assert signed == pytest.approx(sign * 100 * 60 / 25030 / 0.24, rel=1e-6)


def test_the_corner_supply_sets_the_reference():
    assert supply.sensitivity(25000, 25060, 1.08)[0] == pytest.approx(25000)
    assert supply.sensitivity(25000, 25060, 1.32)[0] == pytest.approx(25060)


def test_runs_are_read_and_a_missing_one_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, period in (("supply1.08", 20e-6), ("supply1.32", 19.9e-6)):
        time, trig, osc, _ = ramps([18e-6] + [period] * 6)
        write(tmp_path / f"{name}.txt", time, trig, osc, time * 0 + 1.2)
    supply.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["signed_pct_per_v"]) == pytest.approx(100 * (20 / 19.9 - 1) / 0.24 / (1 + (20 / 19.9 - 1) / 2), rel=1e-3)
    (tmp_path / "supply1.32.txt").unlink()
    with pytest.raises(SystemExit):
        supply.main()
