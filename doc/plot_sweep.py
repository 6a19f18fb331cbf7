#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_sweep.py    Frequency against temperature at each corner
# ----------------------------------------------------------------------------
"""Writes doc/sweep_temperature.png from doc/sweep_temperature.csv.

Failed rows are left out of the lines and counted in the title, so a gap
in a line is a run that failed, never a missing point.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc/sweep_temperature.csv"
STYLE = {"tt": "o-", "slow": "v--", "fast": "^:"}


def main():
    lines = [line for line in TABLE.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"plot_sweep: {TABLE} holds no rows")
    failed = sum(row["status"] != "ok" for row in rows)
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=110)
    for corner, style in STYLE.items():
        points = [(float(row["temp_c"]), float(row["f_hz"]) / 1e3)
                  for row in rows if row["corner"] == corner and row["status"] == "ok"]
        if points:
            axis.plot(*zip(*points), style, markersize=3, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("OSC frequency (kHz)")
    title = "Whole circuit, mid code, extracted core"
    axis.set_title(title + (f", {failed} runs failed" if failed else ""), fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/sweep_temperature.png")


if __name__ == "__main__":
    main()
