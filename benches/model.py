#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Trimmed error and resolution of one part
# ----------------------------------------------------------------------------
"""Command bench: builds one part's model from its block runs and trims it.

The copy path's bit currents and the whole circuit's ramps at mid code give
the frequency of every code at 37 C and 1.2 V. The trim search (RTL, in
Icarus) picks RANGE and CODE against those frequencies, once without noise
and once with the part's own frequency noise played onto OSC; the part
keeps the noisy result. The copy path is then run at that code at 30, 37
and 45 C and 1.08, 1.2 and 1.32 V, and each condition is read through the
nominal curve. Prints error_c, the code, each source's share of the error,
the resolution of a 10 ms reading and each device's share of its noise.

A search that ends in ERROR leaves the part at an end of the span, where
no trimmed reading exists. The bench then prints the figures of the part
at that code and leaves out error_c, the readings and the trim's own
shares, so that every row of the trimmed error fails for want of a value.
"""

import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import blocks  # noqa: E402
import devices  # noqa: E402
import trim_noise  # noqa: E402
from characterise import build_part  # noqa: E402
from equations import CLK_REF, F_TARGET, TRIM_TEMP, TRIM_VDD, WINDOW, inverse, load_curve, trim_gain  # noqa: E402
from search import run_search  # noqa: E402
from sensor import averaged, budget, device_shares, resolution  # noqa: E402

CURVE = ROOT / "model/nominal_curve.csv"
SCHEMATIC = ROOT / "build/netlist/ptat_core.spice"
LISTED_DEVICES = 8
TRIM_ONLY = ("error_c", "share_quantisation_c", "share_trim_noise_c")


def rejected(*results):
    """Why a part has no trimmed reading, or None when every search ended clean."""
    for result in results:
        if result["error"]:
            return f"the search ended in ERROR at RANGE {result['range']} CODE {result['code']}"
    return None


def kept(figures, reason):
    """The figures a part can print: all of them, or those that need no trim."""
    if reason is None:
        return figures
    return {name: value for name, value in figures.items()
            if name not in TRIM_ONLY and not name.startswith("err_")}


def trim(bench, part, spectra):
    """Noiseless and noisy searches, with the window noise the part carries."""
    swing = part.trip[TRIM_VDD] - part.low[TRIM_VDD]
    frequency, density = trim_noise.fractional_spectrum(spectra, swing)
    jitter = trim_noise.jitter_variance(spectra, swing, F_TARGET)
    _, drift = trim_noise.series(frequency, density, bench.seed, jitter)
    table = part.table()
    clean = run_search(table, bench.folder / "noiseless", allow_error=True)
    found = run_search(table, bench.folder, allow_error=True, noise=(trim_noise.STEP, drift))
    window = WINDOW / F_TARGET
    spread = {lowest: numpy.sqrt(averaged(frequency, density, window, lowest)) for lowest in (trim_noise.F_LOW, 1.0)}
    return table, clean, found, spread


def main():
    bench = blocks.Bench.from_environment()
    temperature_of = inverse(*load_curve(CURVE))
    part, timing, weights = build_part(bench)
    spectra = blocks.noise(bench, *blocks.MID)
    table, clean, found, spread = trim(bench, part, spectra)
    part.set_grid(blocks.copy_grid(bench, found["range"], found["code"]))
    error, full, shares = budget(part, temperature_of)
    reads = {name: temperature_of(table[result["range"], result["code"]] / F_TARGET) for name, result
             in (("clean", clean), ("noisy", found))}
    shares["trim_noise"] = reads["noisy"] - reads["clean"]
    shares["quantisation"] -= shares["trim_noise"]
    noise, noise_shares = resolution(part, spectra, temperature_of, CLK_REF)
    slow_noise, _ = resolution(part, spectra, temperature_of, CLK_REF, lowest=blocks.NOISE_LOW)
    names = devices.schematic_names(bench.netlist, SCHEMATIC, "ptat_core")
    by_device = {devices.label(instance, names): value
                 for instance, value in device_shares(spectra, temperature_of).items()}

    figures = {"superposition_pct": f"{100 * (trim_gain(3, 128, weights) / weights['mid'] - 1):.4f}"}
    for vdd, value in timing.items():
        figures[f"c_eff_{1000 * vdd:.0f}mv_pf"] = f"{1e12 * part.c_eff[vdd]:.4f}"
        figures[f"t_o_{1000 * vdd:.0f}mv_ns"] = f"{1e9 * value['t_o']:.2f}"
        figures[f"trip_{1000 * vdd:.0f}mv_mv"] = f"{1e3 * value['trip']:.3f}"
    figures.update(trim_range=found["range"], trim_code=found["code"], trim_count=found["count"],
                   noiseless_range=clean["range"], noiseless_code=clean["code"],
                   trim_shift_units=f"{trim_gain(found['range'], found['code']) - trim_gain(clean['range'], clean['code']):.0f}",
                   window_noise_pct=f"{100 * spread[trim_noise.F_LOW]:.4f}",
                   window_noise_1hz_pct=f"{100 * spread[1.0]:.4f}",
                   f_trim_hz=f"{part.frequency(TRIM_TEMP, TRIM_VDD):.3f}",
                   g_needed=f"{part.gain_needed():.1f}", dc_retries=len(bench.retries))
    for (temp, vdd), value in sorted(full.items()):
        figures[f"err_{temp:g}c_{1000 * vdd:.0f}mv_c"] = f"{value:.4f}"
    for name, value in shares.items():
        figures[f"share_{name}_c"] = f"{value:.4f}"
    figures["copy_drift_c"] = f"{abs(shares['copy_drift']):.4f}"
    for name, value in noise_shares.items():
        figures[f"noise_{name}_c"] = f"{value:.5f}"
    for name, value in sorted(by_device.items(), key=lambda item: -item[1])[:LISTED_DEVICES]:
        figures["noise_device_" + name.replace(" ", "_").lower() + "_c"] = f"{value:.5f}"
    figures["resolution_0p01hz_c"] = f"{slow_noise:.5f}"
    figures["resolution_c"] = f"{noise:.5f}"
    figures["error_c"] = f"{abs(error):.4f}"
    reason = rejected(clean, found)
    figures = kept(figures, reason)

    # Kept in the run folder for the datasheet's plots and tables.
    (bench.folder / "figures.csv").write_text("".join(f"{name},{value}\n" for name, value in figures.items()))
    (bench.folder / "table.csv").write_text("range,code,f_osc_hz\n" + "".join(
        f"{r},{c},{f:.4f}\n" for (r, c), f in numpy.ndenumerate(table)))
    (bench.folder / "copy_noise_devices.csv").write_text("device,noise_c\n" + "".join(
        f"{name},{value:.6f}\n" for name, value in sorted(by_device.items(), key=lambda item: -item[1])))
    for name, value in figures.items():
        print(f"{name} = {value}")
    if reason is not None:
        print(f"model: {reason}; the trimmed error is left out", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"model: {problem}")
