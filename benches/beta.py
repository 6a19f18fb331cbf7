#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# beta.py    Beta compensation of the PTAT core over temperature
# ----------------------------------------------------------------------------
"""Operating points of the core with four values of R2, at three corners.

A copy of the schematic's netlist gets zero-volt sources at P1's drain and
at QA's and QB's collectors and bases, and the macro's loads, a mid-code DAC
on VBP and a comparator on VBN. One ngspice process a corner alters the
multiplier of R2's rhigh unit between operating points: 1 as drawn (R1/4),
2 for R1/8, 0.5 for R1/2 and 10000 for shorted (23 Ohm, which leaves
IB R2 below 0.1 uV). Each temperature of 0, 30, 37, 45 and 70 C gets one
DC operating point a variant.

I1 is compared with an ideal PTAT current with the same R1, VT ln(32)/R1
with R1 taken in the circuit, first as it stands and then with its 37 C
ratio divided out (the gain a one-point trim removes). I1 and QA's
collector current are also compared with the simulated dVBE over R1. The
reading error is the change of I1 from 37 C against that of a typical part,
over the sensor's 0.57 %/C. error_c takes the typical drawn part for all,
error_own_c the typical part of the same variant, as a nominal curve made
from that variant would.

`beta.py` runs and writes doc/beta_study.csv. `beta.py --reduce` reads the
ops.txt logs that an earlier run left in the --out folder.
"""

import argparse
import concurrent.futures
import csv
import io
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from netlist import find_subckt, joined_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "ptat_core"
TEMPS = (0, 30, 37, 45, 70)
TRIM_C = 37
CHECK_C = (30, 45)
REFERENCE = ("tt", "drawn")
K_Q = 1.380649e-23 / 1.602176634e-19
DENSITY = 32.0
# Nominal curve from 30 to 45 C, (1.0463080 - 0.9607251) / 15 per C.
SENSITIVITY_PCT = 0.5706
CORNERS = {
    "tt":   {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 1.20},
    "slow": {"mos": "ss", "res": "bcs", "cap": "bcs", "hbt": "wcs", "vdd": 1.08},
    "fast": {"mos": "ff", "res": "wcs", "cap": "wcs", "hbt": "bcs", "vdd": 1.32},
}
VARIANTS = ("drawn", "short", "r1_8", "r1_2")
MULTIPLIER = {"drawn": 1, "short": 10000, "r1_8": 2, "r1_2": 0.5}
PROBES = {"i1": "i(v.xc.vp1)", "ica": "i(v.xc.vqac)", "iba": "i(v.xc.vqab)",
          "icb": "i(v.xc.vqbc)", "ibb": "i(v.xc.vqbb)", "va": "v(xc.a)", "vb": "v(xc.b)",
          "vqa": "v(xc.qa)", "vbe_b": "v(xc.qbx)"}
FIELDS = ("corner", "variant", "temp_c", "i1_na", "ic_a_na", "ib_a_pa", "ic_b_na",
          "ib_b_pa", "beta_a", "beta_b", "leak_a_pa", "va_vb_uv", "r1_mohm", "dvbe_mv",
          "dev_ideal_pct", "dev_dvbe_pct", "dev_ica_pct", "dev_trim_pct", "error_c", "error_own_c")
# A solved core holds its balance; a zero-current or railed op does not.
# P1's current and R1's differ by gate leakage into A, up to 0.2 % at ff.
BALANCE_V = 0.5e-3
I1_RANGE = (20e-9, 400e-9)
KCL_REL = 5e-3

DECK = """* beta compensation of the PTAT core at {corner}
.lib cornerMOSlv.lib mos_{mos}
.lib cornerMOShv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.lib cornerHBT.lib hbt_{hbt}
.include "probed.spice"
.include "{root}/build/netlist/trim_dac.spice"
.include "sg13g2_stdcell.spice"
.include "{root}/build/netlist/comparator.spice"
.param vdd={vdd} vref=0.5
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15

Vsup vdd 0 {vdd}
* Start every op near the running state, since several land elsewhere
* (a transient op, or a point off balance) from ngspice's own start.
.nodeset v(vbp)={vbp} v(xc.d1)={d1} v(vbn)=0.251 v(xc.tail)=0.352 v(xc.su)=0.002
.nodeset v(xc.a)=0.627 v(xc.b)=0.627 v(xc.qa)=0.532 v(xc.qbb)=0.627
Vinp inp 0 0.3
Vinn inn 0 0.5
Xc vdd 0 vbp vbn {cell}_probed
Xdac vdd 0 vbp 0 vdd vdd vdd 0 0 0 0 0 0 0 iout trim_dac
Vout iout 0 0.3
Xcmp vdd 0 vbn inp inn out comparator

.control
set num_threads=1
set numdgt=12
* Name the loop variable tc, because option temp=$temp is refused.
foreach tc {temps}
  option temp=$tc
{ops}
end
.endc
.end
"""

PRINT = """  alter @n.xc.xr2.nr1[m] = {m}
  op
  echo "op {v} $tc"
  print """ + " ".join(PROBES.values())


def cell_text(text, cell=CELL):
    """Lines of one subcircuit, continuations joined."""
    lines = joined_lines(text)
    start, end = find_subckt(lines, cell)
    return lines[start:end + 1]


def substitute(lines, pattern, make, count):
    """Replace the lines that match pattern, which must number count."""
    found, out = 0, []
    for line in lines:
        match = re.match(pattern, line, re.I)
        if match:
            found += 1
            out.extend(make(match))
        else:
            out.append(line)
    if found != count:
        raise ValueError(f"{found} lines match '{pattern}', {count} expected")
    return out


def probed(lines, cell=CELL):
    """The cell as CELL_probed, with zero-volt sources on the currents read."""
    out = [re.sub(rf"(?i)^\.subckt\s+{cell}\s", f".subckt {cell}_probed ", lines[0])] + lines[1:]
    out = substitute(out, r"^(XMP1)\s+A\s+(.*)$",
                     lambda m: [f"{m.group(1)} AP {m.group(2)}", "VP1 AP A 0"], 1)
    # Turn self-heating off, because its thermal node stops the ff op; it
    # moves I1 by 0.005 %, the same from 0 to 70 C (tt and ss runs with it on).
    out = substitute(out, r"^(XQA\d)\s+QA\s+QA\s+(.*npn13G2.*)$",
                     lambda m: [f"{m.group(1)} QAC QAB {m.group(2)} selft=0"], 8)
    out = substitute(out, r"^(XQB)\s+B\s+QBB\s+(.*npn13G2.*)$",
                     lambda m: [f"{m.group(1)} QBC QBX {m.group(2)} selft=0"], 1)
    substitute(out, r"^XR2\s+B\s+QBB\s+VSS\s+rhigh\s+.*\bm=1\b.*$", lambda m: [m.group(0)], 1)
    return out[:-1] + ["VQAC QA QAC 0", "VQAB QA QAB 0", "VQBC B QBC 0", "VQBB QBB QBX 0", out[-1]]


def deck(corner, root=ROOT):
    """The deck of one corner."""
    setting = CORNERS[corner]
    ops = "\n".join(PRINT.format(v=v, m=MULTIPLIER[v]) for v in VARIANTS)
    return DECK.format(corner=corner, root=root, cell=CELL, ops=ops, temps=" ".join(map(str, TEMPS)),
                       vbp=f"{setting['vdd'] - 0.475:.3f}", d1=f"{setting['vdd'] - 0.479:.3f}", **setting)


def simulate(corner, out):
    """One ngspice run in its own folder; returns its log."""
    folder = pathlib.Path(out) / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    lines = cell_text((ROOT / f"build/netlist/{CELL}.spice").read_text())
    (folder / "probed.spice").write_text("\n".join(probed(lines)) + "\n")
    (folder / "beta.sp").write_text(deck(corner))
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(pdk, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run = subprocess.run(["ngspice", "-b", "beta.sp"], cwd=folder, env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ops.txt").write_text(run.stdout)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice at {corner} exited {run.returncode}, log in {folder}/ops.txt")
    return run.stdout


def parse(log, variants=VARIANTS, temps=TEMPS):
    """Probe values by (variant, temp) from an ngspice log; all must be there."""
    # A failed op falls back to a transient one, which is no operating point here.
    trouble = re.search(r"(?im)^\s*error\b.*$|^.*(transient op|could not be simulated|dc solution failed|timestep too small).*$", log)
    if trouble:
        raise ValueError(f"ngspice: {trouble.group(0).strip()}")
    names = list(PROBES.values())
    found, key = {}, None
    for line in log.splitlines():
        head = re.match(r"^op\s+(\w+)\s+([-\d.]+)\s*$", line.strip())
        if head:
            key = (head.group(1), float(head.group(2)))
            if key in found:
                raise ValueError(f"op {key} printed twice")
            found[key] = []
            continue
        value = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if key and value:
            if len(found[key]) >= len(names) or value.group(1) != names[len(found[key])]:
                raise ValueError(f"op {key}: unexpected '{line.strip()}'")
            found[key].append(float(value.group(2)))
    ops = {}
    for v in variants:
        for t in temps:
            values = found.get((v, float(t)))
            if values is None or len(values) != len(PROBES):
                raise ValueError(f"op of {v} at {t} C has {0 if values is None else len(values)} of {len(PROBES)} values")
            ops[(v, t)] = dict(zip(PROBES, values))
    return ops


def point(probe, temp):
    """Figures of one operating point."""
    i_r1 = probe["ica"] + probe["iba"]
    r1 = (probe["va"] - probe["vqa"]) / i_r1
    dvbe = probe["vbe_b"] - probe["vqa"]
    ideal = K_Q * (temp + 273.15) * math.log(DENSITY) / r1
    vab = probe["va"] - probe["vb"]
    if abs(vab) > BALANCE_V or not I1_RANGE[0] < probe["i1"] < I1_RANGE[1]:
        raise ValueError(f"no balanced core at {temp} C: I1 {probe['i1']:.4g} A, V(A) - V(B) {vab:.4g} V")
    if abs(probe["i1"] / i_r1 - 1) > KCL_REL:
        raise ValueError(f"no operating point at {temp} C: I1 {probe['i1']:.6g} A, R1 carries {i_r1:.6g} A")
    return {
        "i1": probe["i1"], "ica": probe["ica"], "iba": probe["iba"], "icb": probe["icb"],
        "ibb": probe["ibb"], "beta_a": probe["ica"] / probe["iba"], "beta_b": probe["icb"] / probe["ibb"],
        "leak": i_r1 - probe["i1"], "vab": vab, "r1": r1, "dvbe": dvbe,
        "dev_ideal": probe["i1"] / ideal - 1,
        "dev_dvbe": probe["i1"] * r1 / dvbe - 1,
        "dev_ica": probe["ica"] * r1 / dvbe - 1,
    }


def trimmed(ratio, ratio_trim):
    """Relative deviation left after a gain trim at TRIM_C."""
    return ratio / ratio_trim - 1


def reading_error(current, current_trim, reference, reference_trim, sensitivity_pct=SENSITIVITY_PCT):
    """Reading error in C: relative change from the trim point against the reference's."""
    for value in (current, current_trim, reference, reference_trim):
        if not value > 0:
            raise ValueError(f"current {value} is not positive")
    return 100 * ((current / current_trim) / (reference / reference_trim) - 1) / sensitivity_pct


def worst(errors):
    """The error of largest magnitude, sign kept."""
    if not errors:
        raise ValueError("no errors to judge")
    return max(errors, key=abs)


def reduce(points, corners=tuple(CORNERS)):
    """Table rows from points keyed by (corner, variant, temp); all must be there."""
    missing = [(c, v, t) for c in corners for v in VARIANTS for t in TEMPS if (c, v, t) not in points]
    if missing or REFERENCE[0] not in corners:
        raise ValueError(f"no operating point for {missing[0] if missing else REFERENCE}")
    rows = []
    for corner in corners:
        for v in VARIANTS:
            rows.extend(variant_rows(points, corner, v))
    return rows


def variant_rows(points, corner, v):
    """Rows of one variant at one corner."""
    rows = []
    for t in TEMPS:
        p, trim = points[(corner, v, t)], points[(corner, v, TRIM_C)]
        drawn = [points[(REFERENCE[0], REFERENCE[1], temp)]["i1"] for temp in (t, TRIM_C)]
        own = [points[(REFERENCE[0], v, temp)]["i1"] for temp in (t, TRIM_C)]
        rows.append({
            "corner": corner, "variant": v, "temp_c": t,
            "i1_na": f"{1e9 * p['i1']:.7f}", "ic_a_na": f"{1e9 * p['ica']:.7f}",
            "ib_a_pa": f"{1e12 * p['iba']:.5f}", "ic_b_na": f"{1e9 * p['icb']:.7f}",
            "ib_b_pa": f"{1e12 * p['ibb']:.5f}", "beta_a": f"{p['beta_a']:.2f}",
            "beta_b": f"{p['beta_b']:.2f}", "leak_a_pa": f"{1e12 * p['leak']:.3f}",
            "va_vb_uv": f"{1e6 * p['vab']:.3f}",
            "r1_mohm": f"{1e-6 * p['r1']:.6f}", "dvbe_mv": f"{1e3 * p['dvbe']:.5f}",
            "dev_ideal_pct": f"{100 * p['dev_ideal']:.5f}",
            "dev_dvbe_pct": f"{100 * p['dev_dvbe']:.5f}",
            "dev_ica_pct": f"{100 * p['dev_ica']:.5f}",
            "dev_trim_pct": f"{100 * trimmed(1 + p['dev_ideal'], 1 + trim['dev_ideal']):.5f}",
            "error_c": f"{reading_error(p['i1'], trim['i1'], *drawn):.5f}",
            "error_own_c": f"{reading_error(p['i1'], trim['i1'], *own):.5f}",
        })
    return rows


def summary(rows, column="error_c"):
    """Worst reading error at the check temperatures by (corner, variant)."""
    table = {}
    for row in rows:
        if int(row["temp_c"]) in CHECK_C:
            table.setdefault((row["corner"], row["variant"]), []).append(float(row[column]))
    return {key: worst(errors) for key, errors in table.items()}


def write_table(rows, path):
    """The CSV with its generator named in a comment."""
    text = io.StringIO()
    text.write("# Generated by make beta (benches/beta.py): PTAT core with its loads, DC\n")
    text.write("# operating points, no mismatch. dev_ideal_pct is I1 against VT ln(32)/R1,\n")
    text.write("# dev_dvbe_pct I1 and dev_ica_pct QA's collector current against the\n")
    text.write(f"# simulated dVBE/R1, dev_trim_pct the first with its {TRIM_C} C value divided out.\n")
    text.write("# leak_a_pa is R1's current less I1. error_c and error_own_c are reading\n")
    text.write(f"# errors after a {TRIM_C} C trim against the tt drawn part and the tt part of the\n")
    text.write(f"# same variant, at {SENSITIVITY_PCT} %/C. Do not edit.\n")
    writer = csv.DictWriter(text, FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    pathlib.Path(path).write_text(text.getvalue())


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/beta")
    parser.add_argument("--csv", default="doc/beta_study.csv")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--reduce", action="store_true", help="read the logs of an earlier run")
    args = parser.parse_args()
    out = ROOT / args.out
    try:
        if args.reduce:
            logs = {c: (out / c / "ops.txt").read_text() for c in CORNERS}
        else:
            with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
                logs = dict(zip(CORNERS, pool.map(lambda c: simulate(c, out), CORNERS)))
        points = {}
        for corner, log in logs.items():
            for (v, t), probe in parse(log).items():
                points[(corner, v, t)] = point(probe, t)
        rows = reduce(points)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"beta: {error}")
    write_table(rows, ROOT / args.csv)
    own = summary(rows, "error_own_c")
    print("worst reading error at 30 and 45 C, against the tt drawn part and the tt part of the variant")
    for (corner, v), error in summary(rows).items():
        print(f"{corner:5} {v:6} {error:+.4f} C  {own[(corner, v)]:+.4f} C")


if __name__ == "__main__":
    main()
