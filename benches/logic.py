#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    Trim search bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Command bench: runs the self-checking trim search bench and the reset test.

Each case is one part, written as a table of OSC frequencies for every
RANGE and CODE, with an OSC fault or a sequence and an expected outcome.
tb/trim_search_tb.sv checks the sequence itself and prints one result
line, which is judged here against the part's table. Prints cases,
worst_miss_counts, failures and reset_unknowns.
"""

import concurrent.futures
import os
import pathlib
import re
import sys

import numpy

import search

sys.path.insert(0, str(search.ROOT / "model"))
import equations  # noqa: E402

TARGET      = equations.WINDOW * equations.CLK_REF / equations.F_TARGET
C_EFF       = 15.6e-12
SWING       = 0.5
UNIT_SIGMA  = 0.01      # each unit's current, relative
WAKE_NS     = 100e3
CLOCK_NS    = 1e9 / equations.CLK_REF
WORKERS     = 2
END_CODES   = {"low_end": (0, 0), "high_end": (7, 255)}
MID_CODE    = (equations.RANGE_MID, equations.CODE_MID)
LOADED      = (5, 77)
CODE_TRIAL  = 16
OSC_MODES   = {"normal": 0, "low": 1, "high": 2, "stops": 3, "pulses": 4, "absent": 5}

# Each window's count is within one count of the truth, so a comparison of
# two windows is within two.
NEIGHBOUR_SLACK = 2.0
MISS_SLACK      = 1.0

BENCH = [search.RTL, search.OSC_MODEL, search.ROOT / "tb" / "trim_search_tb.sv"]
RESET = [search.RTL, search.ROOT / "tb" / "trim_search_reset_tb.sv"]


# ---- Parts -----------------------------------------------------------------

def part_weights(seed, unit_sigma=UNIT_SIGMA):
    """Units of each bit with a fixed-seed error of unit_sigma per unit."""
    generator = numpy.random.default_rng(seed)
    weights = equations.nominal_weights()
    return {bit: units + generator.normal(0.0, unit_sigma * numpy.sqrt(units)) for bit, units in weights.items()}


def part_table(need, t_o, seed, unit_sigma=UNIT_SIGMA):
    """OSC frequencies [RANGE][CODE] of a part at F_TARGET for a nominal G of need."""
    unit = C_EFF * SWING / (need * (0.5 / equations.F_TARGET - t_o))
    weights = part_weights(seed, unit_sigma)
    return [[equations.osc_frequency(equations.trim_gain(range_, code, weights), unit, C_EFF, SWING, t_o)
             for code in range(256)] for range_ in range(8)]


# ---- Cases -----------------------------------------------------------------

def case(name, need, kind="nearest", osc="normal", scenario="search", stop_ms=0.0, own=None):
    """One case: a part's nominal G at the target, its OSC and sequence, and the outcome.

    With own, a RANGE and CODE, need is an offset from that code's G in the
    part itself, mismatch included.
    """
    return {"name": name, "need": need, "kind": kind, "osc": osc, "scenario": scenario, "stop_ms": stop_ms,
            "own": own}


def trial(range_):
    """G at which the RANGE trials decide range_, with CODE at its trial value."""
    return equations.G_BASE + equations.G_RANGE * range_ + CODE_TRIAL


def cases():
    """Every case of the bench, with its part and expected outcome."""
    found = [case("nominal", equations.G_NOMINAL)]
    found += [case(f"span_{need}", need) for need in (830, 1100, 1350, 1760, 2100, 2520)]
    found += [case("corner_fast", 940), case("corner_slow", 2290)]
    for range_ in range(8):
        found += [case(f"range{range_}_bottom", equations.trim_gain(range_, 0) + 2.5),
                  case(f"range{range_}_top", equations.trim_gain(range_, 255) - 2.5)]
    for range_ in range(1, 8):
        found += [case(f"trial{range_}_below", trial(range_) - 2), case(f"trial{range_}_above", trial(range_) + 2)]
    found += [case("trial3_on", trial(3) + 0.3), case("trial4_on", trial(4) - 0.2)]
    found += [case("beyond_fast", 740, "low_end"), case("beyond_slow", 2660, "high_end")]
    # Just outside and inside each end code of the part, where a unit is
    # 13 counts at the bottom and 4 at the top
    found += [case("bottom_outside", -1.0, "low_end", own=END_CODES["low_end"]),
              case("bottom_inside", 0.4, own=END_CODES["low_end"]),
              case("top_inside", -0.4, own=END_CODES["high_end"]),
              case("top_outside", 1.0, "high_end", own=END_CODES["high_end"])]
    for osc, stop in (("low", 0.0), ("high", 0.0), ("absent", 0.0), ("stops", 30.0), ("pulses", 0.0)):
        found.append(case(f"osc_{osc}", equations.G_NOMINAL, "error", osc, stop_ms=stop))
    found.append(case("start_while_busy", equations.G_NOMINAL, scenario="busy"))
    found.append(case("power_cycle", equations.G_NOMINAL, "load", scenario="power"))
    # Beyond RANGE 3's reach, so a first window holding start-up periods would lose RANGE 4
    found.append(case("early_reset", equations.trim_gain(3, 255) + 20, scenario="early"))
    for index, item in enumerate(found):
        item["seed"] = 1000 + index
        item["t_o"] = 150e-9 + 10e-9 * ((index * 3) % 7 - 3)
        item["phase_ns"] = 137.3 + 61.7 * index
        if item["own"] is not None:
            item["need"] += equations.trim_gain(*item["own"], part_weights(item["seed"]))
    return found


# ---- Judgement -------------------------------------------------------------

def counts_of(row):
    """Window counts of one RANGE's 256 codes, before quantisation."""
    return [equations.window_count(hertz) for hertz in row]


def miss_of(table, range_, code):
    """Distance of a code's count from the target, in counts."""
    return abs(equations.window_count(table[range_][code]) - TARGET)


def judge_nearest(table, range_, code):
    """Reasons that a searched code is not the nearest, or an empty list."""
    counts = counts_of(table[range_])
    miss = abs(counts[code] - TARGET)
    toward = code + 1 if counts[code] > TARGET else code - 1
    if not 0 <= toward <= 255:
        toward = 2 * code - toward
    step = abs(counts[toward] - counts[code])
    reasons = []
    if miss > step / 2 + MISS_SLACK:
        reasons.append(f"RANGE {range_} CODE {code} misses by {miss:.1f} counts, over half its {step:.1f}-count step")
    for other in (code - 1, code + 1):
        if 0 <= other <= 255 and miss > abs(counts[other] - TARGET) + NEIGHBOUR_SLACK:
            reasons.append(f"CODE {other} misses by {abs(counts[other] - TARGET):.1f} counts, "
                           f"CODE {code} by {miss:.1f}")
    return reasons


def judge(item, table, result):
    """Reasons that a case's result differs from its expected outcome."""
    unknown = [name for name, value in result.items() if value is None]
    if unknown:
        return [f"unknown bits in {', '.join(unknown)}"]
    kind = item["kind"]
    found = (result["range"], result["code"])
    flags = (result["done"], result["error"])
    if kind == "error":
        reasons = [] if flags == (1, 1) else [f"DONE {flags[0]} ERROR {flags[1]}, not an ERROR"]
        if found != MID_CODE:
            reasons.append(f"left RANGE {found[0]} CODE {found[1]}, not the mid code")
        if result["count"] != 0xFFFF:
            reasons.append(f"COUNT {result['count']} after a time-out, not all ones")
        opened = max(result["release_ns"] + WAKE_NS, result["last_change_ns"])
        late = result["done_ns"] - opened - 2 * TARGET * CLOCK_NS
        if late > 2 * CLOCK_NS:
            reasons.append(f"ERROR {late / 1e3:.1f} us after the time-out")
        return reasons
    if kind in END_CODES:
        return judge_end(kind, table, result)
    if flags != (1, 0):
        return [f"DONE {flags[0]} ERROR {flags[1]}, not a clean DONE"]
    if kind == "load":
        return [] if found == LOADED else [f"RANGE {found[0]} CODE {found[1]}, not the loaded {LOADED}"]
    if kind == "nearest":
        return judge_nearest(table, *found) + judge_count(table, found, result["count"])
    raise ValueError(f"unknown outcome {kind!r}")


def judge_count(table, found, count):
    """Reasons that COUNT is not the window of the code found, or an empty list."""
    truth = equations.window_count(table[found[0]][found[1]])
    if abs(count - truth) > MISS_SLACK:
        return [f"COUNT {count}, not the {truth:.1f} counts of RANGE {found[0]} CODE {found[1]}"]
    return []


def judge_end(kind, table, result):
    """Reasons that a part beyond an end of the span did not end there in ERROR."""
    end = END_CODES[kind]
    found = (result["range"], result["code"])
    reasons = [] if (result["done"], result["error"]) == (1, 1) else [
        f"DONE {result['done']} ERROR {result['error']}, not an ERROR at the end of the span"]
    if found != end:
        return reasons + [f"RANGE {found[0]} CODE {found[1]}, not the end code {end}"]
    beyond = result["count"] > TARGET if kind == "high_end" else result["count"] < TARGET
    if not beyond:
        reasons.append(f"COUNT {result['count']} on the near side of the target")
    return reasons + judge_count(table, end, result["count"])


# ---- Bench output ----------------------------------------------------------

TIMES = ("release_ns", "start_ns", "last_change_ns", "done_ns")


def parse_case(output, name):
    """The result of one case's run and the failures that the testbench printed.

    Raises ValueError when the result or end line is missing, repeated or
    garbled, or when the count of failures disagrees with the end line.
    """
    results = re.findall(rf"^result case={re.escape(name)} (.*)$", output, re.M)
    ends = re.findall(rf"^end case={re.escape(name)} failures=(\d+)$", output, re.M)
    if len(results) != 1 or len(ends) != 1:
        raise ValueError(f"{name}: {len(results)} result and {len(ends)} end lines, not one each")
    result = search.parse_fields(results[0])
    for key in TIMES:
        match = re.search(rf"(?<!\S){key}=(-?\d+)(?!\S)", results[0])
        if not match:
            raise ValueError(f"{name}: no {key} in the result line")
        result[key] = int(match.group(1))
    failures = re.findall(rf"^FAIL {re.escape(name)}: (.+)$", output, re.M)
    if len(failures) != int(ends[0]):
        raise ValueError(f"{name}: {len(failures)} failure lines, the testbench counted {ends[0]}")
    return result, failures


def parse_reset(output):
    """Unknown output bits that the reset test saw."""
    match = re.findall(r"^reset samples=(\d+) unknowns=(\d+)$", output, re.M)
    if len(match) != 1 or int(match[0][0]) == 0:
        raise ValueError("no reset test summary, or no samples in it")
    unknowns = int(match[0][1])
    listed = len(re.findall(r"^unknown output bit \d+$", output, re.M))
    if listed != unknowns:
        raise ValueError(f"the reset test lists {listed} unknown bits and counts {unknowns}")
    return unknowns


# ---- Runs ------------------------------------------------------------------

def run_case(item, image, folder):
    """Writes a case's table, runs it and returns its failure lines, miss and summary."""
    folder = pathlib.Path(folder) / item["name"]
    folder.mkdir(parents=True, exist_ok=True)
    table = part_table(item["need"], item["t_o"], item["seed"])
    search.write_table(table, folder / "osc_table.txt")
    arguments = [f"+case={item['name']}", "+table=osc_table.txt", f"+scenario={item['scenario']}",
                 f"+osc={OSC_MODES[item['osc']]}", f"+phase={item['phase_ns']:.3f}", f"+stop={item['stop_ms']:.3f}"]
    output = search.run_vvp(image, arguments, folder)
    (folder / "run.log").write_text(output)
    result, failures = parse_case(output, item["name"])
    failures += judge(item, table, result)
    miss = None
    if item["kind"] == "nearest" and result["range"] is not None and result["code"] is not None:
        miss = miss_of(table, result["range"], result["code"])
    summary = (f"{item['name']:<20} {item['kind']:<8} need {item['need']:7.1f}  RANGE {result['range']} "
               f"CODE {result['code']} DONE {result['done']} ERROR {result['error']} COUNT {result['count']}"
               + (f"  miss {miss:.2f} counts" if miss is not None else ""))
    return [f"FAIL {item['name']}: {reason}" for reason in failures], miss, summary


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", search.ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = search.compile_bench(BENCH, "trim_search_tb", folder / "bench.vvp")
    reset = search.compile_bench(RESET, "trim_search_reset_tb", folder / "reset.vvp")
    items = cases()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda item: run_case(item, bench, folder / "cases"), items))
    unknowns = parse_reset(search.run_vvp(reset, [], folder))
    failures = [line for lines, _, _ in runs for line in lines]
    misses = [miss for _, miss, _ in runs if miss is not None]
    (folder / "summary.txt").write_text("".join(summary + "\n" for _, _, summary in runs))
    for line in failures:
        print(line)
    print(f"cases = {len(items)}")
    print(f"worst_miss_counts = {max(misses):.2f}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"logic: {error}")
