#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trimmed.py    Trimmed part read on transistors
# ----------------------------------------------------------------------------
"""Command bench: the search trims the model, and the transistors read with its code.

The part's model is built from its block runs at 37 C and 1.2 V, the trim
search (RTL, in Icarus) finds RANGE and CODE against it, and the whole
circuit runs on transistors with that code at 30, 37 and 45 C and 1.2 V.
Each settled frequency is read through the nominal curve. Prints each
reading's error, the model's own error at the same points, and error_c.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import blocks  # noqa: E402
from characterise import build_part, period_of  # noqa: E402
from equations import F_TARGET, inverse, load_curve  # noqa: E402
from search import run_search  # noqa: E402

CURVE = ROOT / "model/nominal_curve.csv"
TEMPS = (30.0, 37.0, 45.0)


def main():
    bench = blocks.Bench.from_environment()
    temperature_of = inverse(*load_curve(CURVE))
    part, _, _ = build_part(bench, (blocks.TRIM_VDD,))
    found = run_search(part.table(), bench.folder)
    code = found["range"], found["code"]
    part.set_grid(blocks.copy_grid(bench, *code))
    print(f"trim_range = {code[0]}")
    print(f"trim_code = {code[1]}")
    errors = []
    for temp in TEMPS:
        path = blocks.whole_ramps(bench, code=code, temp=temp, name=f"trimmed{temp:g}")
        frequency = 0.5 / period_of(path)
        error = temperature_of(frequency / F_TARGET) - temp
        model = temperature_of(part.frequency(temp, blocks.TRIM_VDD) / F_TARGET) - temp
        errors.append(error)
        print(f"f{temp:g}_hz = {frequency:.3f}")
        print(f"err{temp:g}_c = {error:.4f}")
        print(f"model_err{temp:g}_c = {model:.4f}")
    print(f"error_c = {max(abs(value) for value in errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"trimmed: {problem}")
