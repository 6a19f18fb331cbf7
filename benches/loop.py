#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Loop gain and phase margin of the PTAT core
# ----------------------------------------------------------------------------
"""Command bench: breaks the core's loop at VBP and measures its return ratio.

The OTA's output devices are moved onto a new node, VBP_OTA, in a copy of
the ptat_core netlist, and a probe between VBP_OTA and VBP injects a voltage
and then a current (Middlebrook's double injection), so both the OTA's output
resistance and the gate load are kept. The operating point is unchanged,
since the probe carries no DC. Prints gain_db, ugf_hz and pm_deg.
"""

import os
import re
import subprocess
import sys

import numpy

from netlist import find_subckt, joined_lines

CELL = "ptat_core"
NODE = "VBP"
OPEN = "VBP_OTA"
MOS = re.compile(r"(?i)^sg13_(lv|hv)_(n|p)mos$")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

DECK = """* loop gain of the PTAT core
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.options method=gear reltol=1e-4
Vsup vdd 0 {{vdd}}
Xcore vdd 0 vbp vbn vbp_ota {cell}_open
* mid-code DAC on VBP and a comparator on VBN, as in the macro
Xdac vdd 0 vbp 0 vdd vdd vdd 0 0 0 0 0 0 0 iout trim_dac
Vout iout 0 0.3
Xcmp vdd 0 vbn inp inn out comparator
Vinp inp 0 0.3
Vinn inn 0 {{vref}}
Vinj vbp_ota vbp dc 0 ac 1
Iinj 0 vbp dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
op
ac dec 40 0.1 1g
wrdata voltage.txt v(vbp) v(vbp_ota)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 40 0.1 1g
wrdata current.txt i(Vinj)
.endc
.end
"""


def open_loop(text, cell=CELL, node=NODE, new=OPEN):
    """The netlist with cell copied as CELL_open, its OTA driving new instead of node."""
    lines = joined_lines(text)
    start, end = find_subckt(lines, cell)
    head = lines[start].split()
    if node.lower() not in (word.lower() for word in head[2:]):
        raise ValueError(f"{node} is not a port of {cell}")
    body, moved = [], 0
    for line in lines[start + 1:end]:
        words = line.split()
        model = [word for word in words[1:] if "=" not in word][-1:] if words else []
        if words and words[0][0] in "XxMm" and model and MOS.match(model[0]) and len(words) > 5:
            # An extracted netlist may list VBP in the source's place.
            ends = [k for k in (1, 3) if words[k].lower() == node.lower()]
            if ends and words[2].lower() != node.lower():
                words[ends[0]] = new
                moved += 1
                line = " ".join(words)
        body.append(line)
    if moved == 0:
        raise ValueError(f"no transistor in {cell} drives {node}")
    copy = [" ".join([head[0], f"{cell}_open", *head[2:], new]), *body, lines[end]]
    return "\n".join(lines + [""] + copy) + "\n", moved


def return_ratio(v_load, v_drive, i_probe):
    """Middlebrook's double injection, from the two runs of the probe.

    v_load and v_drive are the probe's two node voltages with the voltage
    injected, i_probe its current (drive to load) with the current injected.
    """
    voltage_ratio = -v_drive / v_load
    current_ratio = -i_probe / (1 + i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, ratio):
    """DC gain (dB), unity-gain frequency and phase margin of a return ratio."""
    magnitude = numpy.abs(ratio)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {20 * numpy.log10(magnitude[0]):.1f} dB at the lowest frequency")
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop's phase starts at {phase[0]:.0f} degrees: positive feedback at low frequency")
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("the loop gain never falls below 1 in the sweep")
    k = below[0]
    share = numpy.log(magnitude[k - 1]) / (numpy.log(magnitude[k - 1]) - numpy.log(magnitude[k]))
    ugf = numpy.exp(numpy.log(frequency[k - 1]) + share * (numpy.log(frequency[k]) - numpy.log(frequency[k - 1])))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 20 * numpy.log10(magnitude[0]), ugf, 180 + crossing


def read_complex(path, columns):
    """Frequency and complex columns from ngspice wrdata with one shared scale."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + 2 * columns or data.shape[0] < 10:
        raise ValueError(f"{path}: {data.shape} is not {columns} complex columns")
    return data[:, 0], [data[:, 1 + 2 * n] + 1j * data[:, 2 + 2 * n] for n in range(columns)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as source:
        text, moved = open_loop(source.read())
    netlist = os.path.join(folder, "open.spice")
    with open(netlist, "w") as out:
        out.write(text)
    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as out:
        out.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                              stdcells=STDCELLS, cell=CELL))
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loop.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?im)^error", run.stdout + run.stderr):
        raise SystemExit(f"loop: ngspice failed, see {folder}/loop.log")
    frequency, (v_load, v_drive) = read_complex(os.path.join(folder, "voltage.txt"), 2)
    again, (i_probe,) = read_complex(os.path.join(folder, "current.txt"), 1)
    if len(again) != len(frequency) or numpy.any(again != frequency):
        raise SystemExit("loop: the two sweeps have different frequencies")
    gain, ugf, margin = margins(frequency, return_ratio(v_load, v_drive, i_probe))
    print(f"moved_devices = {moved}")
    print(f"gain_db = {gain:.3f}")
    print(f"ugf_hz = {ugf:.5g}")
    print(f"pm_deg = {margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"loop: {error}")
