#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Trimmed error and resolution of one part
# ----------------------------------------------------------------------------
"""Command bench: builds one part's model from its block runs and trims it.

The copy path's bit currents and the whole circuit's ramps at mid code give
the frequency of every code at 37 C and 1.2 V. The trim search (RTL, in
Icarus) picks RANGE and CODE against those frequencies. The copy path is
then run at the found code at 30, 37 and 45 C and 1.08, 1.2 and 1.32 V, and
each condition is read through the nominal curve. Prints error_c, the code,
each source's share of the error, and the resolution of a 10 ms reading.
"""

import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import blocks  # noqa: E402
from characterise import build_part  # noqa: E402
from equations import CLK_REF, TRIM_TEMP, TRIM_VDD, inverse, load_curve, trim_gain  # noqa: E402
from search import run_search  # noqa: E402
from sensor import budget, resolution  # noqa: E402

CURVE = ROOT / "model/nominal_curve.csv"


def main():
    bench = blocks.Bench.from_environment()
    temperature_of = inverse(*load_curve(CURVE))
    part, timing, weights = build_part(bench)
    found = run_search(part.table(), bench.folder)
    part.set_grid(blocks.copy_grid(bench, found["range"], found["code"]))
    error, full, shares = budget(part, temperature_of)
    noise, noise_shares = resolution(part, blocks.noise(bench, found["range"], found["code"]),
                                     temperature_of, CLK_REF)

    figures = {"superposition_pct": f"{100 * (trim_gain(3, 128, weights) / weights['mid'] - 1):.4f}"}
    for vdd, value in timing.items():
        figures[f"c_eff_{1000 * vdd:.0f}mv_pf"] = f"{1e12 * part.c_eff[vdd]:.4f}"
        figures[f"t_o_{1000 * vdd:.0f}mv_ns"] = f"{1e9 * value['t_o']:.2f}"
        figures[f"trip_{1000 * vdd:.0f}mv_mv"] = f"{1e3 * value['trip']:.3f}"
    figures.update(trim_range=found["range"], trim_code=found["code"], trim_count=found["count"],
                   f_trim_hz=f"{part.frequency(TRIM_TEMP, TRIM_VDD):.3f}")
    for (temp, vdd), value in sorted(full.items()):
        figures[f"err_{temp:g}c_{1000 * vdd:.0f}mv_c"] = f"{value:.4f}"
    for name, value in shares.items():
        figures[f"share_{name}_c"] = f"{value:.4f}"
    figures["copy_drift_c"] = f"{abs(shares['copy_drift']):.4f}"
    for name, value in noise_shares.items():
        figures[f"noise_{name}_c"] = f"{value:.5f}"
    figures["resolution_c"] = f"{noise:.5f}"
    figures["error_c"] = f"{abs(error):.4f}"

    # Kept in the run folder for the datasheet's plots.
    (bench.folder / "figures.csv").write_text("".join(f"{name},{value}\n" for name, value in figures.items()))
    (bench.folder / "table.csv").write_text("range,code,f_osc_hz\n" + "".join(
        f"{r},{c},{f:.4f}\n" for (r, c), f in numpy.ndenumerate(part.table())))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"model: {problem}")
