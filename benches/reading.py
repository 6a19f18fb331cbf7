#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reading.py    Temperature readings through the nominal curve
# ----------------------------------------------------------------------------
"""Post script of the reading bench.

The part is trimmed by an exact gain so that its frequency at 37 C and 1.2 V
lands on the nominal curve, then read at 30, 37 and 45 C at the corner's
supply. Each frequency comes from settled periods of the waveform that the
deck wrote. Prints each reading's error and the largest of them as error_c.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from equations import inverse, load_curve  # noqa: E402
from periods import read_columns, settled_frequency  # noqa: E402

CURVE = "model/nominal_curve.csv"
TRIM_C = 37.0
POINTS = {"f30_hz": 30.0, "f37_hz": 37.0, "f45_hz": 45.0}
FILES = {"f_trim_hz": "reading0.txt", "f30_hz": "reading30.txt", "f37_hz": "reading37.txt", "f45_hz": "reading45.txt"}


def read_values(folder):
    """Settled OSC frequency of each run, by name."""
    found = {}
    for name, path in FILES.items():
        time, reset, osc = read_columns(os.path.join(folder, path), 2)
        found[name], _ = settled_frequency(time, reset, osc)
    return found


def errors(values, temperature_of):
    """Reading error at each point, after the gain trim at 37 C."""
    return {point: temperature_of(values[name] / values["f_trim_hz"]) - temp for name, temp in POINTS.items()
            for point in [f"err{temp:.0f}_c"]}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = read_values(folder)
        temperature_of = inverse(*load_curve(CURVE))
    except (OSError, ValueError) as error:
        raise SystemExit(f"reading: {error}")
    found = errors(values, temperature_of)
    for name, value in values.items():
        print(f"{name} = {value:.7g}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"error_c = {max(abs(value) for value in found.values()):.4f}")


if __name__ == "__main__":
    main()
