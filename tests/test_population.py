# ----------------------------------------------------------------------------
# test_population.py    Collection of the model's sample runs
# ----------------------------------------------------------------------------

import pytest

import population

FIGURES = {"trim_range": 3, "trim_code": 127, "g_needed": 1504.0, "error_c": 0.25, "share_quantisation_c": -0.01,
           "share_trim_noise_c": 0.05, "share_supply_c": 0.07, "share_copy_drift_c": 0.12, "share_core_c": -0.03,
           "window_noise_pct": 0.06, "resolution_c": 0.072, "resolution_0p01hz_c": 0.11}


def sample(folder, corner, number, figures=FIGURES, text=None):
    run = folder / "spec" / "model" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    body = text if text is not None else "".join(f"{name},{value}\n" for name, value in figures.items())
    (run / "figures.csv").write_text(body)


def test_rows_come_in_sample_order_with_their_figures(tmp_path):
    sample(tmp_path, "tt", 10, dict(FIGURES, error_c=0.4))
    sample(tmp_path, "tt", 2)
    sample(tmp_path, "slow", 1, dict(FIGURES, error_c=0.9))
    rows = population.collect(tmp_path, "tt")
    assert [row["sample"] for row in rows] == [2, 10]
    assert [row["error_c"] for row in rows] == [0.25, 0.4]
    assert all(row["status"] == "ok" for row in rows)


def test_a_run_without_figures_is_a_failed_row(tmp_path):
    sample(tmp_path, "tt", 1)
    (tmp_path / "spec" / "model" / "tt_sample_2").mkdir()
    sample(tmp_path, "tt", 3, text="error_c,0.3\n")
    sample(tmp_path, "tt", 4, text="error_c,zero\n")
    rows = population.collect(tmp_path, "tt")
    assert [row["status"] for row in rows] == ["ok", "failed", "failed", "failed"]


def test_no_samples_at_all_fails(tmp_path):
    sample(tmp_path, "slow", 1)
    with pytest.raises(ValueError):
        population.collect(tmp_path, "tt")


def test_table_keeps_failed_rows(tmp_path):
    sample(tmp_path, "tt", 1)
    (tmp_path / "spec" / "model" / "tt_sample_2").mkdir()
    path = tmp_path / "table.csv"
    population.write_table(population.collect(tmp_path, "tt"), path, "a test")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines[0].startswith("corner,sample,status,source")
    assert lines[1].startswith("tt,1,ok,held_banked,3.0,127.0,1504.0,0.25")
    assert lines[2].startswith("tt,2,failed,held_banked")
    assert lines[0].endswith(",reason")
    assert "#   held_banked: model bench with the reset latch held" in path.read_text()
    assert len(population.read_table(path)) == 2


def test_a_failed_row_keeps_the_bench_s_reason(tmp_path):
    run = tmp_path / "spec" / "model" / "tt_sample_7"
    run.mkdir(parents=True)
    (run / "command.log").write_text("model: copy_bits: the comparator trips at 0.53 V, at the search's edge\n")
    row = population.collect(tmp_path, "tt")[0]
    assert row["status"] == "failed"
    assert "comparator trips at 0.53 V" in row["reason"]


def rows_of(errors, drifts, source="held_banked"):
    return [dict({name: str(value) for name, value in FIGURES.items()}, corner="fast", status="ok", source=source,
                 error_c=str(error), share_copy_drift_c=str(drift)) for error, drift in zip(errors, drifts)]


def test_statistics_of_a_known_spread():
    rows = rows_of([0.1, 0.3, 0.5], [-0.2, 0.1, 0.1]) + [{"corner": "fast", "status": "failed",
                                                         "source": "free_binary"}]
    found = population.statistics(rows)
    assert (found["samples"], found["failed"]) == (4, 1)
    assert (found["rows_free_binary"], found["rows_held_banked"]) == (1, 3)
    assert found["error_c_mean"] == pytest.approx(0.3)
    assert found["error_c_sigma"] == pytest.approx(0.2)
    assert found["error_c_mean3sigma"] == pytest.approx(0.9)
    assert found["error_c_worst"] == pytest.approx(0.5)


def test_worst_keeps_the_sign_in_either_order():
    assert population.statistics(rows_of([0.1, 0.2], [-0.3, 0.2]))["share_copy_drift_c_worst"] == -0.3
    assert population.statistics(rows_of([0.1, 0.2], [0.2, -0.3]))["share_copy_drift_c_worst"] == -0.3
    assert population.statistics(rows_of([0.1, 0.2], [0.3, -0.2]))["share_copy_drift_c_worst"] == 0.3


def test_a_garbled_or_thin_table_fails(tmp_path):
    with pytest.raises(ValueError):
        population.statistics(rows_of([0.1], [0.1]))
    rows = rows_of([0.1, 0.2], [0.1, 0.1])
    rows[1]["error_c"] = "zero"
    with pytest.raises(ValueError):
        population.statistics(rows)
    with pytest.raises(ValueError):
        population.read_table(tmp_path / "missing.csv")
    (tmp_path / "empty.csv").write_text("# only a comment\n")
    with pytest.raises(ValueError):
        population.read_table(tmp_path / "empty.csv")


# ---- Chosen samples again --------------------------------------------------

HEADER = """* fast sample 1
.lib /kit/cornerMOSlv.lib mos_ff_mismatch
.option seed=1 method=gear
.temp 70
.param vdd=1.32
.param vref=0.5
"""


def test_a_sample_header_takes_the_new_seed_and_title():
    text = population.sample_header(HEADER, 182)
    assert text.splitlines()[0] == "* fast sample 182"
    assert ".option seed=182 method=gear\n" in text
    assert text.replace("182", "1") == HEADER
    assert population.header_parameter(text, "vdd") == "1.32"


@pytest.mark.parametrize("garbled", [HEADER.replace("seed=1 ", "seed=2 "), HEADER.replace("sample 1", "sample 2"),
                                     HEADER + ".option seed=1 reltol=1e-4\n", ""])
def test_a_header_without_one_title_and_one_seed_fails(garbled):
    with pytest.raises(ValueError):
        population.sample_header(garbled, 182)


def test_a_missing_or_doubled_parameter_fails():
    with pytest.raises(ValueError):
        population.header_parameter(HEADER, "temp")
    with pytest.raises(ValueError):
        population.header_parameter(HEADER + ".param vref=0.505\n", "vref")


def test_rerun_rows_take_the_place_of_their_samples():
    old = [dict(row, sample=str(number)) for number, row in zip((1, 2, 3), rows_of([0.1, 2.0, 0.3], [0.1] * 3,
                                                                                    "free_binary"))]
    new = [dict(rows_of([0.2], [0.1])[0], sample=2)]
    rows = population.replace_rows(old, new)
    assert [(int(row["sample"]), row["source"], float(row["error_c"])) for row in rows] == \
        [(1, "free_binary", 0.1), (2, "held_banked", 0.2), (3, "free_binary", 0.3)]
    with pytest.raises(ValueError):
        population.replace_rows(old, [dict(new[0], sample=4)])
    with pytest.raises(ValueError):
        population.replace_rows(old, new + new)


def test_a_table_of_unknown_source_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("corner,sample,status,source,error_c\nfast,1,ok,nokit,0.2\n")
    with pytest.raises(ValueError):
        population.read_table(path)
