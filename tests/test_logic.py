# ----------------------------------------------------------------------------
# test_logic.py    Parts, judgement and output parsing of logic.py
# ----------------------------------------------------------------------------

import shutil

import numpy
import pytest

import logic
import search
from logic import equations

TARGET = 10240.0


def table_of_counts(counts, range_=3):
    """A table whose RANGE range_ has the given window counts, the rest at 25 kHz."""
    table = [[equations.F_TARGET] * 256 for _ in range(8)]
    table[range_] = [equations.WINDOW * equations.CLK_REF / count for count in counts]
    return table


def falling_counts(at_100):
    """Counts that fall 10 a code, with code 100 at at_100."""
    return [at_100 + 10.0 * (100 - code) for code in range(256)]


def result(**values):
    base = {"range": 3, "code": 128, "done": 1, "error": 0, "count": 10240,
            "release_ns": 120000, "start_ns": 121500, "last_change_ns": 121500, "done_ns": 30e6}
    base.update(values)
    return base


# ---- Parts -----------------------------------------------------------------

def test_the_target_is_10240_counts():
    assert logic.TARGET == pytest.approx(10240.0)


def test_an_exact_part_is_on_target_at_its_need_and_faster_above():
    # G = 776 + 224 RANGE + CODE
    table = logic.part_table(1504, 150e-9, seed=1, unit_sigma=0.0)
    assert table[3][56] == pytest.approx(25e3, rel=1e-9)
    assert table[3][57] > table[3][56] > table[3][55]
    assert table[4][128] > table[3][255]


def test_twice_the_gain_nearly_doubles_the_frequency():
    table = logic.part_table(1000, 0.0, seed=1, unit_sigma=0.0)
    # G = 1000 at RANGE 1 CODE 0, G = 2000 at RANGE 5 CODE 104
    assert table[5][104] / table[1][0] == pytest.approx(2.0, rel=1e-9)


def test_weight_errors_are_fixed_by_seed_and_scale_with_the_root_of_units():
    assert logic.part_weights(7) == logic.part_weights(7)
    assert logic.part_weights(7) != logic.part_weights(8)
    draws = numpy.array([[logic.part_weights(seed)[bit] for bit in ("range2", "bank7", "code0")]
                         for seed in range(2000)])
    assert numpy.std(draws[:, 0]) == pytest.approx(0.01 * numpy.sqrt(896), rel=0.1)
    assert numpy.std(draws[:, 1]) == pytest.approx(0.01 * numpy.sqrt(32), rel=0.1)
    assert numpy.std(draws[:, 2]) == pytest.approx(0.01, rel=0.1)
    assert numpy.mean(draws[:, 1]) == pytest.approx(32, abs=0.02)


def test_cases_have_unique_names_and_known_outcomes():
    items = logic.cases()
    assert len({item["name"] for item in items}) == len(items)
    assert {item["kind"] for item in items} <= {"nearest", "low_end", "high_end", "error", "load"}
    assert all(item["osc"] in logic.OSC_MODES for item in items)


def test_trial_cases_sit_two_codes_from_the_trial_point():
    needs = {item["name"]: item["need"] for item in logic.cases()}
    assert logic.trial(4) == 1688
    assert needs["trial4_below"] == 1686 and needs["trial4_above"] == 1690


def test_the_span_is_776_to_2599_and_the_mid_code_1576():
    assert equations.trim_gain(0, 0) == 776 and equations.trim_gain(7, 255) == 2599
    assert equations.trim_gain(*logic.MID_CODE) == equations.G_MID == 1576
    assert equations.G_NOMINAL == 1504


@pytest.mark.parametrize("name, end, side", [
    ("bottom_outside", (0, 0), -1), ("bottom_inside", (0, 0), 1),
    ("top_inside", (7, 255), -1), ("top_outside", (7, 255), 1),
])
def test_the_edge_cases_sit_on_their_side_of_their_own_end_code(name, end, side):
    # over a window's one count of error, so a measured count keeps its side
    item = next(item for item in logic.cases() if item["name"] == name)
    table = logic.part_table(item["need"], item["t_o"], item["seed"])
    assert side * (equations.window_count(table[end[0]][end[1]]) - TARGET) > 1.5


# ---- Judgement -------------------------------------------------------------

@pytest.mark.parametrize("at_100", [TARGET + 3, TARGET - 3])
def test_the_nearest_code_passes_and_its_neighbours_fail(at_100):
    table = table_of_counts(falling_counts(at_100))
    assert logic.judge_nearest(table, 3, 100) == []
    assert logic.judge_nearest(table, 3, 99) != []
    assert logic.judge_nearest(table, 3, 101) != []


def test_half_a_step_and_one_count_is_the_limit():
    # code 100 misses by 6 of a 10-count step, code 101 by 4
    table = table_of_counts(falling_counts(TARGET + 6))
    assert logic.judge_nearest(table, 3, 100) == []
    table = table_of_counts(falling_counts(TARGET + 6.2))
    assert any("half" in reason for reason in logic.judge_nearest(table, 3, 100))


def test_a_nearer_neighbour_past_the_slack_fails_on_either_side():
    counts = falling_counts(TARGET + 4)
    counts[99] = TARGET + 1.5
    assert any("CODE 99" in reason for reason in logic.judge_nearest(table_of_counts(counts), 3, 100))
    counts = falling_counts(TARGET - 4)
    counts[101] = TARGET - 1.5
    assert any("CODE 101" in reason for reason in logic.judge_nearest(table_of_counts(counts), 3, 100))


def test_the_range_ends_have_one_neighbour():
    counts = [TARGET + 10.0 * (0 - code) for code in range(256)]
    assert logic.judge_nearest(table_of_counts(counts), 3, 0) == []
    counts = [TARGET + 10.0 * (255 - code) for code in range(256)]
    assert logic.judge_nearest(table_of_counts(counts), 3, 255) == []


def end_table(at_end):
    """A table whose RANGE 0 CODE 0 and RANGE 7 CODE 255 read at_end counts."""
    table = [[equations.F_TARGET] * 256 for _ in range(8)]
    table[0][0] = table[7][255] = equations.WINDOW * equations.CLK_REF / at_end
    return table


def test_end_codes_need_error_and_the_end_window_on_the_far_side():
    high, low = {"kind": "high_end"}, {"kind": "low_end"}
    slow, fast = end_table(TARGET + 30.4), end_table(TARGET - 30.4)
    assert logic.judge(high, slow, result(range=7, code=255, error=1, count=10270)) == []
    assert logic.judge(high, slow, result(range=7, code=254, error=1, count=10270)) != []
    assert logic.judge(high, slow, result(range=7, code=255, error=0, count=10270)) != []
    assert logic.judge(high, slow, result(range=7, code=255, error=1, count=10268)) != []
    assert logic.judge(high, fast, result(range=7, code=255, error=1, count=10210)) != []
    assert logic.judge(low, fast, result(range=0, code=0, error=1, count=10210)) == []
    assert logic.judge(low, fast, result(range=7, code=255, error=1, count=10210)) != []
    assert logic.judge(low, fast, result(range=0, code=0, done=0, error=1, count=10210)) != []
    assert logic.judge(low, slow, result(range=0, code=0, error=1, count=10270)) != []


def test_loads_are_exact():
    assert logic.judge({"kind": "load"}, None, result(range=5, code=77)) == []
    assert logic.judge({"kind": "load"}, None, result(range=77, code=5)) != []


def test_an_error_where_a_clean_done_is_expected_fails():
    table = table_of_counts(falling_counts(TARGET))
    assert logic.judge({"kind": "nearest"}, table, result(code=100, error=1)) != []
    assert logic.judge({"kind": "load"}, None, result(range=5, code=77, done=0)) != []


def test_count_must_be_the_found_codes_window():
    table = table_of_counts(falling_counts(TARGET + 0.4))
    assert logic.judge({"kind": "nearest"}, table, result(code=100, count=10240)) == []
    assert any("COUNT" in reason for reason in logic.judge({"kind": "nearest"}, table, result(code=100, count=10242)))


def test_an_error_must_come_within_the_time_out():
    opened = 120000 + 100e3
    timely = result(error=1, count=0xFFFF, done_ns=opened + 2 * 10240 * 500 + 500)
    assert logic.judge({"kind": "error"}, None, timely) == []
    late = result(error=1, count=0xFFFF, done_ns=opened + 2 * 10240 * 500 + 1500)
    assert any("time-out" in reason for reason in logic.judge({"kind": "error"}, None, late))


def test_the_time_out_runs_from_the_last_code_change():
    change = 40e6
    timely = result(error=1, count=0xFFFF, last_change_ns=change, done_ns=change + 2 * 10240 * 500)
    assert logic.judge({"kind": "error"}, None, timely) == []
    late = result(error=1, count=0xFFFF, last_change_ns=change - 2e6, done_ns=change + 2 * 10240 * 500)
    assert logic.judge({"kind": "error"}, None, late) != []


def test_an_error_must_leave_the_mid_code_and_a_full_count():
    assert logic.judge({"kind": "error"}, None, result(error=1, count=0xFFFF, done_ns=1e6)) == []
    assert logic.judge({"kind": "error"}, None, result(error=1, count=0xFFFE, done_ns=1e6)) != []
    assert logic.judge({"kind": "error"}, None, result(error=1, count=0xFFFF, code=127, done_ns=1e6)) != []
    assert logic.judge({"kind": "error"}, None, result(error=0, count=0xFFFF, done_ns=1e6)) != []


def test_unknown_bits_fail_every_kind():
    for kind in ("nearest", "error", "load", "low_end"):
        assert logic.judge({"kind": kind}, None, result(code=None)) == ["unknown bits in code"]


def test_an_unknown_outcome_is_refused():
    with pytest.raises(ValueError, match="outcome"):
        logic.judge({"kind": "nowhere"}, None, result())


# ---- Bench output ----------------------------------------------------------

GOOD = """FAIL alpha: outputs moved after LOAD
result case=alpha range=101 code=01001101 done=1 error=0 count=0000000000000000 release_ns=72500 start_ns=75000 last_change_ns=20199750 done_ns=75000
end case=alpha failures=1
"""


def test_a_case_output_parses_to_its_values_and_failures():
    values, failures = logic.parse_case(GOOD, "alpha")
    assert (values["range"], values["code"], values["done"], values["count"]) == (5, 77, 1, 0)
    assert (values["release_ns"], values["last_change_ns"]) == (72500, 20199750)
    assert failures == ["outputs moved after LOAD"]


def test_unknown_bits_parse_as_none():
    values, _ = logic.parse_case(GOOD.replace("code=01001101", "code=0100x101"), "alpha")
    assert values["code"] is None and values["range"] == 5


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("result case=alpha", "result case=beta"),
    lambda text: text.replace("end case=alpha failures=1\n", ""),
    lambda text: text.replace("failures=1", "failures=2"),
    lambda text: text.replace("count=0000000000000000", "count=00000"),
    lambda text: text.replace("done_ns=75000", "done_ns=soon"),
    lambda text: text.replace(" error=0", ""),
    lambda text: text + text,
    lambda text: "",
])
def test_missing_or_garbled_case_output_is_refused(garble):
    with pytest.raises(ValueError):
        logic.parse_case(garble(GOOD), "alpha")


def test_the_reset_summary_parses_and_must_agree_with_its_list():
    assert logic.parse_reset("reset samples=900 unknowns=0\n") == 0
    assert logic.parse_reset("unknown output bit 3\nunknown output bit 29\nreset samples=900 unknowns=2\n") == 2
    for text in ("", "reset samples=0 unknowns=0\n", "unknown output bit 3\nreset samples=900 unknowns=0\n",
                 "reset samples=900 unknowns=two\n"):
        with pytest.raises(ValueError):
            logic.parse_reset(text)


# ---- Icarus ------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_a_nominal_case_passes_and_a_wrong_expectation_fails(tmp_path):
    image = search.compile_bench(logic.BENCH, "trim_search_tb", tmp_path / "bench.vvp")
    nominal = next(item for item in logic.cases() if item["name"] == "nominal")
    assert logic.run_case(nominal, image, tmp_path)[0] == []
    wrong = dict(nominal, kind="high_end")
    failures, _, _ = logic.run_case(wrong, image, tmp_path)
    assert failures == ["FAIL nominal: DONE 1 ERROR 0, not an ERROR at the end of the span",
                        "FAIL nominal: RANGE 3 CODE 56, not the end code (7, 255)"]
