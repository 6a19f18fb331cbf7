#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agreement.py    Model slope against the whole circuit's
# ----------------------------------------------------------------------------
"""Command bench: the model's frequency slope from 30 to 45 C against the transistors'.

The model is built from this corner's block runs at mid code (its C_eff
from the whole circuit's ramp at 37 C) and evaluated at 30 and 45 C at the
corner's supply. The whole circuit is run on transistors at 30 and 45 C, at
mid code and the same supply. Prints both slopes, slope_error_pct, and the
model's absolute frequency error at each temperature.
"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import blocks  # noqa: E402
from characterise import build_part, period_of  # noqa: E402

LOW, HIGH = 30.0, 45.0


def slope_error(model, transistors):
    """Model slope over the transistors' less one, in percent; each is (f_low, f_high)."""
    slope_model = (model[1] - model[0]) / (HIGH - LOW)
    slope_transistors = (transistors[1] - transistors[0]) / (HIGH - LOW)
    if slope_transistors <= 0:
        raise ValueError(f"the transistors' frequency does not rise from {LOW:g} to {HIGH:g} C")
    return slope_model, slope_transistors, 100 * (slope_model / slope_transistors - 1)


def main():
    bench = blocks.Bench.from_environment()
    vdd = round(float(os.environ["SIGNOFF_VDD"]), 3)
    supplies = (blocks.TRIM_VDD,) if vdd == blocks.TRIM_VDD else (blocks.TRIM_VDD, vdd)
    part, _, _ = build_part(bench, supplies)
    part.set_grid(blocks.copy_grid(bench, *blocks.MID))
    model = [part.frequency(temp, vdd) for temp in (LOW, HIGH)]
    transistors = []
    for temp in (LOW, HIGH):
        path = blocks.whole_ramps(bench, vdd=vdd, temp=temp, name=f"whole{temp:g}")
        transistors.append(0.5 / period_of(path))
    slope_model, slope_transistors, error = slope_error(model, transistors)
    for temp, f_model, f_tran in zip((LOW, HIGH), model, transistors):
        print(f"f{temp:g}_model_hz = {f_model:.3f}")
        print(f"f{temp:g}_tran_hz = {f_tran:.3f}")
        print(f"f{temp:g}_error_pct = {100 * (f_model / f_tran - 1):.4f}")
    print(f"slope_model_hz_per_c = {slope_model:.4f}")
    print(f"slope_tran_hz_per_c = {slope_transistors:.4f}")
    print(f"slope_error_pct = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"agreement: {problem}")
