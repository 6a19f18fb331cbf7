# ----------------------------------------------------------------------------
# test_beta.py    Reductions of beta.py and sweep.py
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

import beta
import sweep

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---- Operating point figures -------------------------------------------------

def probe(temp=27, r1=0.9e6, dvbe=0.09, ica=100e-9, iba=0.2e-9, leak=20e-12, vab=50e-6):
    """A probe set whose currents and voltages agree with the given figures."""
    i_r1 = ica + iba
    vqa = 0.53
    va = vqa + r1 * i_r1
    return {"i1": i_r1 - leak, "ica": ica, "iba": iba, "icb": 400e-9, "ibb": 0.8e-9,
            "va": va, "vb": va - vab, "vqa": vqa, "vbe_b": vqa + dvbe}


def test_ideal_ptat_is_vt_ln32_over_r1_in_kelvin():
    found = beta.point(probe(), 27)
    ideal = 8.617333262e-5 * 300.15 * math.log(32) / 0.9e6
    assert found["r1"] == pytest.approx(0.9e6, rel=1e-9)
    assert found["dev_ideal"] == pytest.approx((100.2e-9 - 20e-12) / ideal - 1, rel=1e-6)
    assert found["dev_ideal"] == pytest.approx(0.005812, abs=1e-5)


def test_dvbe_deviation_leak_and_betas_have_their_signs():
    found = beta.point(probe(leak=20e-12), 27)
    assert found["dev_dvbe"] == pytest.approx((100.2e-9 - 20e-12) * 0.9e6 / 0.09 - 1, rel=1e-9)
    assert found["dev_ica"] == pytest.approx(100e-9 * 0.9e6 / 0.09 - 1, rel=1e-9)
    assert found["leak"] == pytest.approx(20e-12, rel=1e-6)
    assert found["beta_a"] == pytest.approx(500)
    assert found["beta_b"] == pytest.approx(500)
    assert beta.point(probe(leak=-20e-12), 27)["leak"] == pytest.approx(-20e-12, rel=1e-6)


@pytest.mark.parametrize("change", [{"vab": 2e-3}, {"leak": 2e-9}, {"ica": 1e-6}])
def test_an_unbalanced_or_broken_point_fails(change):
    with pytest.raises(ValueError):
        beta.point(probe(**change), 27)


def test_a_nan_point_fails():
    broken = probe()
    broken["i1"] = float("nan")
    with pytest.raises(ValueError):
        beta.point(broken, 27)


# ---- Trim and reading error --------------------------------------------------

def test_trim_removes_the_gain_only():
    assert beta.trimmed(1.03, 1.02) == pytest.approx(1.03 / 1.02 - 1)
    assert beta.trimmed(1.02, 1.02) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_reading_error_is_the_relative_change_over_the_sensitivity(sign):
    # 1 % more change than the reference from the trim point reads 1.7525 C high.
    error = beta.reading_error(1.0 + sign * 0.0101, 1.0, 1.0 + sign * 0.0001, 1.0)
    assert error == pytest.approx(100 * ((1 + sign * 0.0101) / (1 + sign * 0.0001) - 1) / 0.5706)
    assert abs(error) == pytest.approx(1.7524, rel=1e-3)
    assert math.copysign(1, error) == sign


def test_reading_error_swaps_sign_with_its_reference():
    one = beta.reading_error(110, 100, 109, 100)
    other = beta.reading_error(109, 100, 110, 100)
    assert one > 0 > other
    assert one == pytest.approx(-other, rel=2e-2)


def test_reading_error_refuses_a_missing_current():
    with pytest.raises(ValueError):
        beta.reading_error(0, 100, 109, 100)


@pytest.mark.parametrize("errors, expected", [([0.01, -0.03], -0.03), ([-0.03, 0.01], -0.03),
                                               ([0.03, -0.01], 0.03), ([-0.01, 0.03], 0.03)])
def test_worst_keeps_the_sign_in_either_order(errors, expected):
    assert beta.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        beta.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_reads_the_check_temperatures_only(order):
    rows = [{"corner": "tt", "variant": "short", "temp_c": t, "error_c": e, "error_own_c": 0}
            for t, e in ((0, 0.5), (30, -0.02), (37, 0), (45, 0.01), (70, -0.4))][::order]
    assert beta.summary(rows) == {("tt", "short"): -0.02}


# ---- Whole reduction -----------------------------------------------------------

def points(scale=None):
    """Points of every corner, variant and temperature; I1 PTAT, one part off."""
    scale = scale or {}
    found = {}
    for corner in beta.CORNERS:
        for v in beta.VARIANTS:
            for t in beta.TEMPS:
                p = beta.point(probe(temp=t, dvbe=0.09 * (t + 273.15) / 300.15), t)
                p["i1"] *= scale.get((corner, v), lambda t: 1)(t)
                found[(corner, v, t)] = p
    return found


def test_reduction_refers_errors_to_the_typical_parts():
    slope = lambda t: 1 + 0.001 * (t - 37)
    rows = beta.reduce(points({("fast", "short"): slope, ("tt", "short"): slope}))
    assert len(rows) == 3 * 4 * 5
    at = {(r["corner"], r["variant"], r["temp_c"]): r for r in rows}
    assert float(at[("tt", "drawn", 45)]["error_c"]) == 0
    assert float(at[("fast", "short", 45)]["error_c"]) == pytest.approx(100 * 0.008 / 0.5706, rel=1e-4)
    assert float(at[("fast", "short", 30)]["error_c"]) == pytest.approx(-100 * 0.007 / 0.5706, rel=1e-4)
    assert float(at[("fast", "short", 45)]["error_own_c"]) == pytest.approx(0, abs=1e-5)
    assert float(at[("slow", "short", 45)]["error_own_c"]) == pytest.approx(-100 * 0.008 / 1.008 / 0.5706, rel=1e-3)


def test_reduction_with_a_point_missing_fails():
    found = points()
    del found[("fast", "r1_2", 45)]
    with pytest.raises(ValueError, match="r1_2"):
        beta.reduce(found)


# ---- Netlist copy and ngspice log ------------------------------------------------

def test_probes_go_where_the_currents_are_read():
    lines = beta.cell_text((CASES / "ptat_core.spice").read_text())
    text = "\n".join(beta.probed(lines))
    assert text.startswith(".subckt ptat_core_probed ")
    assert "XMP1 AP VBP VDD VDD" in text and "VP1 AP A 0" in text
    assert text.count("QAC QAB VSS VSS npn13G2 Nx=1 selft=0") == 8
    assert "XQB QBC QBX VSS VSS npn13G2 Nx=1 selft=0" in text
    assert "VQBB QBB QBX 0" in text and "XR2 B QBB VSS rhigh" in text
    assert text.rstrip().endswith(".ends")


def test_a_netlist_without_r2_fails():
    text = (CASES / "ptat_core.spice").read_text().replace("XR2 B QBB", "XR2 B QBC")
    with pytest.raises(ValueError, match="XR2"):
        beta.probed(beta.cell_text(text))


def test_the_deck_holds_every_corner_setting():
    deck = beta.deck("slow")
    assert "mos_ss" in deck and "res_bcs" in deck and "hbt_wcs" in deck and "cap_bcs" in deck
    assert "Vsup vdd 0 1.08" in deck and "set num_threads=1" in deck
    assert deck.count("  op\n") == len(beta.VARIANTS) and "foreach tc 0 30 37 45 70" in deck
    assert "@n.xc.xr2.nr1[m] = 0.5" in deck


def log(values=None, skip=None):
    """An ngspice log in the form that print leaves."""
    out = ["Circuit: * beta compensation of the PTAT core"]
    for t in beta.TEMPS:
        for v in beta.VARIANTS:
            if (v, t) == skip:
                continue
            out.append(f"op {v} {t}")
            for name, expression in beta.PROBES.items():
                out.append(f"{expression} = {(values or {}).get(name, '1.000000000000e-07')}")
    return "\n".join(out) + "\n"


def test_log_values_are_read_by_name():
    ops = beta.parse(log({"vb": "6.2e-01"}))
    assert len(ops) == 20
    assert ops[("r1_8", 45)]["vb"] == 0.62
    assert ops[("drawn", 0)]["i1"] == 1e-7


@pytest.mark.parametrize("broken", [
    log(skip=("short", 37)),
    log({"ica": "garbled"}),
    log().replace("i(v.xc.vqab)", "i(v.xc.vqbb)", 1),
    log() + "Note: Transient op started\n",
    log() + "Error: The operating point could not be simulated successfully.\n",
    "",
])
def test_a_missing_or_garbled_log_fails(broken):
    with pytest.raises(ValueError):
        beta.parse(broken)


def test_main_fails_on_a_missing_corner_log(tmp_path, monkeypatch):
    for corner in ("tt", "slow"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "ops.txt").write_text(log())
    monkeypatch.setattr(sys, "argv", ["beta.py", "--reduce", "--out", str(tmp_path),
                                      "--csv", str(tmp_path / "beta.csv")])
    with pytest.raises(SystemExit):
        beta.main()
    assert not (tmp_path / "beta.csv").exists()


# ---- Temperature sweep collection ------------------------------------------------

def sweep_folder(root, corner, temps, current="2.5"):
    """An out folder of signoff sim with post logs and values.csv."""
    rows = ["row,where,value,unit,netlist"]
    for t in temps:
        run = root / corner / f"spec/whole/{corner}_temp_{float(t):.1f}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"f_hz = {20000 + 100 * t}\nidd_ua = 9\n")
        rows.append(f"supply_current,{corner} temp={float(t):.1f},{current},uA,schematic")
    (root / corner / "spec/values.csv").write_text("\n".join(rows) + "\n")


def test_sweep_rows_take_f_from_post_and_idd_from_values(tmp_path):
    sweep_folder(tmp_path, "slow", (0, 10))
    rows = sweep.collect(tmp_path, "slow", (0, 10))
    assert [(r["temp_c"], r["f_hz"], r["idd_ua"], r["status"]) for r in rows] == [
        (0, "20000", "2.5", "ok"), (10, "21000", "2.5", "ok")]


def test_a_missing_run_stays_as_a_failed_row(tmp_path):
    sweep_folder(tmp_path, "tt", (0, 10))
    rows = sweep.collect(tmp_path, "tt", (0, 10, 20))
    assert [r["status"] for r in rows] == ["ok", "ok", "failed"]
    assert "post.log" in rows[2]["note"] and rows[2]["f_hz"] == ""


def test_a_garbled_post_log_or_values_fails_the_row(tmp_path):
    sweep_folder(tmp_path, "fast", (0, 10))
    (tmp_path / "fast/spec/whole/fast_temp_10.0/post.log").write_text("f_hz = 21000\nsegfault\n")
    rows = sweep.collect(tmp_path, "fast", (0, 10))
    assert [r["status"] for r in rows] == ["ok", "failed"]
    (tmp_path / "fast/spec/values.csv").write_text("nothing here\n")
    assert all(r["status"] == "failed" for r in sweep.collect(tmp_path, "fast", (0, 10)))


def test_a_missing_out_folder_fails_every_row(tmp_path):
    rows = sweep.collect(tmp_path, "tt", (0, 10))
    assert all(r["status"] == "failed" and r["note"] for r in rows)
