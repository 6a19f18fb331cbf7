#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reading.py    Temperature readings through the nominal curve
# ----------------------------------------------------------------------------
"""Post script of the reading bench.

The part is trimmed by an exact gain so that its frequency at 37 C and 1.2 V
lands on the nominal curve, then read at 30, 37 and 45 C at the corner's
supply. Prints each reading's error and the largest of them as error_c.
"""

import os
import re
import sys

import numpy

CURVE = "model/nominal_curve.csv"
TRIM_C = 37.0
POINTS = {"f30_hz": 30.0, "f37_hz": 37.0, "f45_hz": 45.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def load_curve(path):
    """Temperature and frequency ratio f(T)/f(37 C) of the nominal part."""
    rows = []
    with open(path) as text:
        for line in text:
            line = line.strip()
            if not line or line.startswith("#") or line.startswith("temp_c"):
                continue
            try:
                temp, ratio = (float(word) for word in line.split(","))
            except ValueError:
                raise ValueError(f"{path}: unreadable row {line!r}")
            rows.append((temp, ratio))
    if len(rows) < 4:
        raise ValueError(f"{path}: {len(rows)} rows, too few for a curve")
    temps, ratios = numpy.array(rows).T
    if numpy.any(numpy.diff(ratios) <= 0) or numpy.any(numpy.diff(temps) <= 0):
        raise ValueError(f"{path}: the curve must rise with temperature")
    return temps, ratios


def inverse(temps, ratios):
    """Temperature as a quadratic of the ratio, fitted to the curve."""
    coefficients = numpy.polyfit(ratios, temps, 2)
    residual = numpy.max(numpy.abs(numpy.polyval(coefficients, ratios) - temps))
    if residual > 0.01:
        raise ValueError(f"the quadratic misses the curve by {residual:.3f} C")
    return lambda ratio: float(numpy.polyval(coefficients, ratio))


def read_values(log_text):
    """The frequencies that the deck printed, by name."""
    found = {}
    for name in ["f_trim_hz", *POINTS]:
        match = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log_text)
        if len(match) != 1:
            raise ValueError(f"{name} printed {len(match)} times, not once")
        value = float(match[0])
        if not value > 0:
            raise ValueError(f"{name} = {value} is no frequency")
        found[name] = value
    return found


def errors(values, temperature_of):
    """Reading error at each point, after the gain trim at 37 C."""
    return {point: temperature_of(values[name] / values["f_trim_hz"]) - temp for name, temp in POINTS.items()
            for point in [f"err{temp:.0f}_c"]}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as log:
            values = read_values(log.read())
        temperature_of = inverse(*load_curve(CURVE))
    except (OSError, ValueError) as error:
        raise SystemExit(f"reading: {error}")
    found = errors(values, temperature_of)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"error_c = {max(abs(value) for value in found.values()):.4f}")


if __name__ == "__main__":
    main()
