# ----------------------------------------------------------------------------
# test_search.py    Table, result parsing and Icarus run of search.py
# ----------------------------------------------------------------------------

import shutil

import pytest

import logic
import search

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def flat_table(hertz=25e3):
    return [[hertz] * 256 for _ in range(8)]


# ---- Table -----------------------------------------------------------------

def test_a_table_round_trips_in_order(tmp_path):
    table = [[1e3 * range_ + code + 0.25 for code in range(256)] for range_ in range(8)]
    path = search.write_table(table, tmp_path / "table.txt")
    lines = path.read_text().splitlines()
    assert lines[0] == "0 0 0.250000"
    assert lines[256 * 3 + 7] == "3 7 3007.250000"
    assert search.read_table(path) == table


@pytest.mark.parametrize("table", [
    flat_table()[:7],
    [row[:255] for row in flat_table()],
    [[25e3] * 256 for _ in range(7)] + [[25e3] * 255 + [0.0]],
    [[25e3] * 256 for _ in range(7)] + [[25e3] * 255 + [float("nan")]],
    [[25e3] * 256 for _ in range(7)] + [[-25e3] * 256],
])
def test_a_table_of_the_wrong_shape_or_values_is_refused(table, tmp_path):
    with pytest.raises(ValueError):
        search.write_table(table, tmp_path / "table.txt")


def test_a_missing_short_or_shuffled_table_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        search.read_table(tmp_path / "absent.txt")
    path = search.write_table(flat_table(), tmp_path / "table.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="settings"):
        search.read_table(path)
    path.write_text("\n".join([lines[1], lines[0]] + lines[2:]) + "\n")
    with pytest.raises(ValueError, match="order"):
        search.read_table(path)
    path.write_text("\n".join(["0 0 fast"] + lines[1:]) + "\n")
    with pytest.raises(ValueError, match="unreadable"):
        search.read_table(path)


# ---- Result ----------------------------------------------------------------

LINE = "result range=110 code=00110011 done=1 error=0 count=0010100000000001\n"


def test_a_result_line_parses_msb_first():
    assert search.parse_result(LINE) == {"range": 6, "code": 51, "done": 1, "error": 0, "count": 10241}


@pytest.mark.parametrize("text", [
    "",
    LINE + LINE,
    LINE.replace("code=00110011", "code=0011001"),
    LINE.replace("code=00110011", "code=00110x11"),
    LINE.replace("count=0010100000000001", "count=10241"),
    LINE.replace(" done=1", ""),
])
def test_a_missing_garbled_or_unknown_result_is_refused(text):
    with pytest.raises(ValueError):
        search.parse_result(text)


def test_missing_tools_are_named(monkeypatch):
    monkeypatch.setenv("PATH", "/nowhere")
    with pytest.raises(RuntimeError, match="iverilog and vvp"):
        search.tools()


def test_a_failed_compile_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire; endmodule\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        search.compile_bench([source], "broken", tmp_path / "broken.vvp")


# ---- Icarus ------------------------------------------------------------------

@needs_icarus
@pytest.mark.parametrize("need, found", [(1504, (3, 56)), (1955, (5, 59)), (1099, (1, 99))])
def test_exact_parts_trim_to_their_own_gain(need, found, tmp_path):
    # G = 776 + 224 RANGE + CODE
    table = logic.part_table(need, 150e-9, seed=1, unit_sigma=0.0)
    trimmed = search.run_search(table, tmp_path)
    assert (trimmed["range"], trimmed["code"]) == found
    assert (trimmed["done"], trimmed["error"]) == (1, 0)
    assert abs(trimmed["count"] - 10240) <= 1


@needs_icarus
def test_a_part_too_slow_for_the_time_out_raises_unless_allowed(tmp_path):
    # 10 kHz gives 25,600 counts, over the 20,480 of the time-out
    with pytest.raises(RuntimeError, match="ERROR"):
        search.run_search(flat_table(10e3), tmp_path)
    trimmed = search.run_search(flat_table(10e3), tmp_path, allow_error=True)
    assert (trimmed["done"], trimmed["error"], trimmed["count"]) == (1, 1, 0xFFFF)
    assert (trimmed["range"], trimmed["code"]) == (3, 128)


@needs_icarus
@pytest.mark.parametrize("need, end, beyond", [(2640, (7, 255), 1), (760, (0, 0), -1)])
def test_a_part_beyond_an_end_raises_unless_allowed_and_ends_there(need, end, beyond, tmp_path):
    table = logic.part_table(need, 150e-9, seed=1, unit_sigma=0.0)
    with pytest.raises(RuntimeError, match="ERROR"):
        search.run_search(table, tmp_path)
    trimmed = search.run_search(table, tmp_path, allow_error=True)
    assert (trimmed["range"], trimmed["code"], trimmed["done"], trimmed["error"]) == (*end, 1, 1)
    assert beyond * (trimmed["count"] - 10240) > 0
