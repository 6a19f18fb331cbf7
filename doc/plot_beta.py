#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_beta.py    Reading error of each R2 variant and corner
# ----------------------------------------------------------------------------
"""Writes doc/beta_study.png from doc/beta_study.csv.

Each bar is the worst reading error at 30 and 45 C after the 37 C trim.
The left panel refers every part to the typical drawn part, the right one
to the typical part of the same variant.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc/beta_study.csv"
CHECK_C = (30, 45)
CORNERS = ("tt", "slow", "fast")
VARIANTS = {"drawn": "R1/4\n(drawn)", "short": "shorted", "r1_8": "R1/8", "r1_2": "R1/2"}
PANELS = {"error_c": "against typical drawn", "error_own_c": "against typical of variant"}


def worst(rows, corner, variant, column):
    """Largest error at the check temperatures, sign kept."""
    errors = [float(row[column]) for row in rows
              if row["corner"] == corner and row["variant"] == variant and int(row["temp_c"]) in CHECK_C]
    if len(errors) != len(CHECK_C):
        sys.exit(f"plot_beta: {TABLE} has {len(errors)} rows for {corner} {variant}")
    return max(errors, key=abs)


def main():
    lines = [line for line in TABLE.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.9), dpi=110, sharey=True)
    width = 0.26
    for axis, (column, title) in zip(axes, PANELS.items()):
        for k, corner in enumerate(CORNERS):
            values = [worst(rows, corner, v, column) for v in VARIANTS]
            axis.bar([i + (k - 1) * width for i in range(len(VARIANTS))], values, width, label=corner)
        axis.set_xticks(range(len(VARIANTS)), list(VARIANTS.values()), fontsize=8)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.set_title(title, fontsize=9)
        axis.grid(axis="y", alpha=0.3)
    axes[0].set_ylabel("worst error, 30 and 45 C (C)")
    axes[0].legend(fontsize=7)
    figure.suptitle("R2 of the PTAT core, after the 37 C trim", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/beta_study.png")


if __name__ == "__main__":
    main()
