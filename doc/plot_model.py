#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_model.py    Datasheet plots of the model's runs
# ----------------------------------------------------------------------------
"""Plots from the model bench's run folders or the population table.

    plot_model.py errors FOLDER OUT       reading error against temperature, every run
    plot_model.py transfer TABLE OUT      OSC against G at 37 C, one part
    plot_model.py population FOLDER OUT   histograms of the trimmed error, every corner
"""

import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from equations import G_BASE, G_RANGE, trim_gain  # noqa: E402

CORNERS = ("tt", "slow", "fast")
ERROR = re.compile(r"^err_([\d.]+)c_(\d+)mv_c$")


def figures_of(run):
    figures = {}
    for line in (run / "figures.csv").read_text().splitlines():
        name, _, value = line.partition(",")
        figures[name] = float(value)
    return figures


def errors(folder, out):
    runs = sorted(path for path in pathlib.Path(folder).iterdir() if (path / "figures.csv").is_file())
    if not runs:
        sys.exit(f"plot_model: no model runs under {folder}")
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 2.8), dpi=90, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        mine = [run for run in runs if run.name.split("_")[0] == corner]
        for run in mine:
            points = {}
            for name, value in figures_of(run).items():
                match = ERROR.match(name)
                if match:
                    points.setdefault(int(match[2]), []).append((float(match[1]), value))
            nominal = "_sample_" not in run.name
            for millivolts, style in ((1080, ":"), (1200, "-"), (1320, "--")):
                line = sorted(points[millivolts])
                axis.plot(*zip(*line), style, color="black" if nominal else "tab:blue",
                          linewidth=1.2 if nominal else 0.6, alpha=1 if nominal else 0.5)
        axis.axhline(1.0, color="tab:red", linewidth=0.8)
        axis.axhline(-1.0, color="tab:red", linewidth=0.8)
        axis.set_title(f"{corner}, {len(mine) - 1} samples", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("reading error (C)")
    figure.suptitle("Model after the 37 C trim: 1.08 V dotted, 1.2 V solid, 1.32 V dashed", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def transfer(table, out):
    rows = list(csv.DictReader(pathlib.Path(table).read_text().splitlines()))
    if len(rows) != 8 * 256:
        sys.exit(f"plot_model: {table} holds {len(rows)} codes, not 2048")
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=110)
    for range_ in range(8):
        points = [(trim_gain(range_, int(row["code"])), float(row["f_osc_hz"]) / 1e3)
                  for row in rows if int(row["range"]) == range_]
        axis.plot(*zip(*points), linewidth=1, label=f"RANGE {range_}")
    axis.axhline(25.0, color="black", linewidth=0.6)
    axis.set_xlabel(f"nominal G, {G_BASE} + {G_RANGE} RANGE + CODE")
    axis.set_ylabel("OSC at 37 C, 1.2 V (kHz)")
    axis.set_title("Trim transfer of the typical part (model)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def population(folder, out):
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 2.6), dpi=90, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = pathlib.Path(folder) / f"population_{corner}.csv"
        lines = [line for line in table.read_text().splitlines() if not line.startswith("#")]
        rows = list(csv.DictReader(lines))
        values = [float(row["error_c"]) for row in rows if row["status"] == "ok"]
        if not values:
            sys.exit(f"plot_model: {table} holds no finished sample")
        failed = len(rows) - len(values)
        axis.hist(values, bins=20, range=(0, max(1.0, max(values))), color="tab:blue")
        axis.axvline(0.5, color="tab:orange", linewidth=0.8)
        axis.set_xlabel("largest error (C)")
        axis.set_title(f"{corner}, {len(values)} samples" + (f", {failed} failed" if failed else ""), fontsize=9)
    axes[0].set_ylabel("samples")
    figure.suptitle("Model after the 37 C trim, 30 to 45 C, 1.08 to 1.32 V", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    actions = {"errors": errors, "transfer": transfer, "population": population}
    if len(sys.argv) != 4 or sys.argv[1] not in actions:
        sys.exit(__doc__)
    actions[sys.argv[1]](sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    main()
