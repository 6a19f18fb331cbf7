#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the curve and a sign-off run
# ----------------------------------------------------------------------------
"""Writes doc/nominal_curve.png and doc/startup.png.

The first comes from model/nominal_curve.csv. The second reads the start-up
waveforms that `signoff run` leaves in build/signoff/tempsense, so run that
first. Both PNGs are committed with this generator.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/tempsense/spec/startup/tt"


def curve():
    text = (ROOT / "model/nominal_curve.csv").read_text()
    reference = float(text.split("f(37 C) = ")[1].split()[0])
    rows = [line.split(",") for line in text.splitlines() if line and line[0].isdigit()]
    temps, ratios = numpy.array(rows, dtype=float).T
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=110)
    axis.plot(temps, ratios * reference / 1e3, "o-", markersize=3)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("OSC frequency (kHz)")
    axis.set_title("Typical schematic, mid code, 1.2 V", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/nominal_curve.png")


def startup():
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=110)
    for name, label, shift in (("ramp_low.txt", "RAMP empty", 0.0), ("ramp_high.txt", "RAMP full", 1.5)):
        data = numpy.loadtxt(RUN / name)
        axis.plot(data[:, 0] * 1e6, data[:, 2] + shift, linewidth=0.8, label=label)
    axis.axvline(100, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlim(0, 120)
    axis.set_xlabel("time from start of 10 us supply ramp (us)")
    axis.set_ylabel("OSC (V, offset)")
    axis.set_title("Start-up at tt, extracted core", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/startup.png")


if __name__ == "__main__":
    curve()
    if not (RUN / "ramp_low.txt").exists():
        sys.exit("plots: run signoff first for the start-up waveforms")
    startup()
