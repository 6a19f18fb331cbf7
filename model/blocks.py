# ----------------------------------------------------------------------------
# blocks.py    Block simulations that parametrise the model
# ----------------------------------------------------------------------------
"""ngspice runs of one part, at the corner and sample that signoff sets.

Every deck includes signoff's header and netlist, so the part's process,
passives and mismatch draws are the ones of the run. One ngspice process
keeps its draws across temperature, supply and code changes, so the copy
path at 30, 37 and 45 C sees the same devices.
"""

import os
import pathlib
import re
import subprocess

import numpy

from equations import BANKS, BINARY_BITS, TRIM_TEMP, TRIM_VDD
from periods import rising_edges, settled_start

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TEMPS = (30.0, 37.0, 45.0)
SUPPLIES = (1.08, 1.20, 1.32)
MID = (3, 128)
RAMP_POINTS = (-0.02, 0.09, 0.20)
BIT_NODES = {"range2": "r2", "range1": "r1", "range0": "r0", **{f"code{k}": f"c{k}" for k in range(7, -1, -1)}}
R1_UNITS = 4
R1_REPLICA_V = 0.025

FIGURE = re.compile(r"^@\s*(\w+)\s*=\s*(\S+)\s*$")

# A DC deck starts every operating point from nodesets at its first one, so
# that plain Newton steps take each in about a seventh of the time that gmin
# stepping from zero needs. A seed deck finds that first point by gmin
# stepping alone (noopiter), because plain Newton from zero strands npn13G2
# at the slow corner now and then. A deck that fails runs again cold, and
# then cold with gmin at 1e-14 S, which takes the rare point that strands
# every stepping method at ss along another path and moves no current by
# more than tens of femtoamperes.
WARM_OPTIONS = "method=gear reltol=1e-5 gmin=1e-15"
DC_OPTIONS = ("method=gear reltol=1e-5 gmin=1e-15 noopiter", "method=gear reltol=1e-5 gmin=1e-14 noopiter")
NODE_LINE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$")


class Bench:
    """Header, netlist and run folder of one signoff run."""

    def __init__(self, folder, header, netlist, vref, seed=1):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.vref = float(vref)
        self.seed = int(seed)
        self.retries = []
        for path in (header, netlist, STDCELLS):
            if not pathlib.Path(path).is_file():
                raise ValueError(f"{path} is missing")

    @classmethod
    def from_environment(cls):
        # The nominal part has no mismatch seed; its noise draws use 0.
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["SIGNOFF_VREF"], os.environ["SIGNOFF_SEED"] or 0)

    def preamble(self, title, options):
        return (f"* {title}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                f".include \"{STDCELLS}\"\n.options {options}\n")

    def run(self, name, text):
        """Runs one deck; returns the figures it echoed as '@ name = value'."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|no convergence", log):
            raise RuntimeError(f"{name}: ngspice failed, see {deck.with_suffix('.log')}")
        return parse_figures(log, name)

    def run_dc(self, name, title, body):
        """Runs a DC deck warm from its seed, else cold, else cold with the larger gmin."""
        circuit, control = body.split(".control\n", 1)
        try:
            nodes = self.seed_nodes(name, title, circuit, control)
            return self.run(name, self.preamble(title, WARM_OPTIONS) + nodesets(nodes, circuit) + body)
        except RuntimeError:
            self.retries.append(name)
        try:
            return self.run(f"{name}_cold", self.preamble(title, DC_OPTIONS[0]) + body)
        except RuntimeError:
            self.retries.append(f"{name}_cold")
        return self.run(f"{name}_retry", self.preamble(title, DC_OPTIONS[1]) + body)

    def seed_nodes(self, name, title, circuit, control):
        """Every node's voltage at the deck's first operating point."""
        lines = control.splitlines(keepends=True)
        first = next((n for n, line in enumerate(lines) if line.strip() == "op"), None)
        if first is None:
            raise ValueError(f"{name}: the deck has no operating point")
        out = f"{name}_seed_nodes.txt"
        self.run(f"{name}_seed", self.preamble(title, DC_OPTIONS[0]) + circuit + ".control\n"
                 + "".join(lines[:first + 1]) + f"set width=200\nprint all > {out}\n.endc\n.end\n")
        return read_nodes(self.folder / out)


def read_nodes(path):
    """Node voltages printed by 'print all', branch currents left out."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"{path}: no node voltages ({error})")
    nodes = {}
    for line in text.splitlines():
        match = NODE_LINE.match(line)
        if match:
            try:
                nodes[match[1]] = float(match[2])
            except ValueError:
                raise RuntimeError(f"{path}: {line.strip()!r} is not a voltage")
    if not nodes or not all(numpy.isfinite(list(nodes.values()))):
        raise RuntimeError(f"{path}: no finite node voltages")
    return nodes


def nodesets(nodes, circuit):
    """.nodeset lines for the nodes the circuit does not set itself."""
    own = set(re.findall(r"(?i)v\(([\w.]+)\)", "".join(line for line in circuit.splitlines()
                                                        if line.lower().startswith(".nodeset"))))
    return "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in nodes.items() if node.lower() not in own)


def parse_figures(log, name):
    """Figures echoed by a deck, refusing any that is not a number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RuntimeError(f"{name}: {match[1]} = {match[2]} is not a number")
            if not numpy.isfinite(found[match[1]]):
                raise RuntimeError(f"{name}: {match[1]} is not finite")
    return found


def code_levels(range_, code, vdd):
    """Voltage of each bit's source for one RANGE and CODE."""
    levels = {}
    for k in range(3):
        levels[f"range{k}"] = vdd if range_ >> k & 1 else 0.0
    for k in range(8):
        levels[f"code{k}"] = vdd if code >> k & 1 else 0.0
    return levels


def bit_sources(levels):
    return "".join(f"V{bit} {node} 0 {levels[bit]:g}\n" for bit, node in BIT_NODES.items())


def bit_alters(levels):
    return "".join(f"alter V{bit} dc = {levels[bit]:g}\n" for bit in BIT_NODES)


# ---- Copy path, DC ---------------------------------------------------------

# RAMP is held by Vramp, so its current is the trim mirror's output less the
# reset switch's and the comparator's leakage. The comparator's input has
# its own source for the trip search. relax_osc's TRIG is grounded and its
# reset latch is held in the state of the ramp phase by a bench source on
# RST, because left free an operating point can land on the NOR latch's
# balance point or on its other state, with the reset switch partly or
# fully on. Nodesets put the rest of the latch in that state too, since the
# held RST alone stranded the gmin stepping of one slow operating point in
# about 2,500. RAMP is sampled up to 0.2 V only and extended to the trip
# level in the model, below the reset detector's threshold.
COPY_CIRCUIT = """
Vsup vdd 0 {vdd}
Vref vref 0 {vref}
Xcore vdd 0 vbp vbn ptat_core
Xdac vdd 0 vbp r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 ramp trim_dac
Xcmp vdd 0 vbn cin vref trig comparator
Vcin cin 0 {low}
Xosc vdd 0 vbn ramp 0 osc relax_osc
Vrst xosc.rst 0 0
.nodeset v(xosc.arm)={vdd} v(xosc.det)=0 v(xosc.rstd)=0
Vramp ramp 0 {low}
Vrr rr 0 {replica}
Xrr rr 0 0 rhigh w=0.5e-6 l=72e-6 b=0 m=1
"""


def copy_states():
    """Codes of the bit runs: the base, each binary bit alone, each bank
    count of the thermometer-coded upper bits, and mid code."""
    states = {"base": (0, 0)}
    states.update({f"range{k}": (1 << k, 0) for k in range(3)})
    states.update({f"code{k}": (0, 1 << k) for k in range(BINARY_BITS)})
    states.update({f"bank{k}": (0, k << BINARY_BITS) for k in range(1, BANKS + 1)})
    states["mid"] = MID
    return states


def copy_bits(bench):
    """Current of the base and of each bit and bank, at 37 C and 1.2 V.

    The base is RANGE 0 and CODE 0. A RANGE bit or a lower CODE bit is the
    change in RAMP's current when it alone is set, and bank k the change
    from k - 1 banks to k, all at half of VREF. Also takes the current
    against RAMP's voltage at mid code and each supply, for the whole
    circuit's C_eff.
    """
    low = bench.vref / 2
    states = copy_states()
    lines = [COPY_CIRCUIT.format(vdd=TRIM_VDD, vref=bench.vref, low=low, replica=R1_REPLICA_V),
             bit_sources(code_levels(0, 0, TRIM_VDD)), ".control\nset num_threads=1\n",
             f"option temp={TRIM_TEMP:g}\n"]
    for name, code in states.items():
        lines.append(bit_alters(code_levels(*code, TRIM_VDD)) + f"op\nlet w = i(Vramp)\necho \"@ {name} = $&w\"\n"
                     + latch_echo(name))
    for vdd in SUPPLIES:
        lines.append(f"alter Vsup dc = {vdd:g}\n" + bit_alters(code_levels(*MID, vdd)))
        lines.append(ramp_points(supply_tag(vdd)))
        lines.append(trip_search(f"trip_{supply_tag(vdd)}", bench.vref, vdd))
    lines.append(".endc\n.end\n")
    figures = bench.run_dc("copy_bits", "trim mirror bit currents", "".join(lines))
    for name in states:
        check_latch(figures, name)
    weights = {name: figures[name] - (0 if name in ("base", "mid") else figures["base"]) for name in states}
    for k in range(2, BANKS + 1):
        weights[f"bank{k}"] = figures[f"bank{k}"] - figures[f"bank{k - 1}"]
    if any(value <= 0 for value in weights.values()):
        raise RuntimeError(f"copy_bits: a bit's current is not positive: {weights}")
    shapes = {vdd: read_points(figures, supply_tag(vdd)) for vdd in SUPPLIES}
    trips = {vdd: figures[f"trip_{supply_tag(vdd)}"] for vdd in SUPPLIES}
    for vdd, trip in trips.items():
        if abs(trip - bench.vref) > 0.9 * TRIP_SPAN:
            raise RuntimeError(f"copy_bits: the comparator trips at {trip:.4f} V at {vdd} V, at the search's edge")
    return weights, shapes, trips


def supply_tag(vdd):
    return f"v{vdd:g}".replace(".", "p")


def grid_tag(temp, vdd):
    return f"t{temp:g}_{supply_tag(vdd)}"


# The comparator's DC trip level, from a coarse and then a fine DC sweep of
# its input with the core's bias. A sweep solves its first point by gmin
# stepping and starts each later point from the one before, which follows
# the comparator's steep transfer where a point started from nodesets
# fails its Newton steps. The sweeps run at 37 C, where a first point keeps
# npn13G2; a missed crossing leaves no value and fails the deck.
TRIP_SPAN = 0.10
TRIP_COARSE = 1e-3
TRIP_FINE = 1e-5


def trip_search(tag, vref, vdd):
    half = vdd / 2
    return (f"dc Vcin {vref - TRIP_SPAN:g} {vref + TRIP_SPAN:g} {TRIP_COARSE:g}\n"
            f"meas dc coarse_{tag} when v(trig)={half:g} rise=1\n"
            f"let lo = coarse_{tag} - {TRIP_COARSE:g}\nlet hi = coarse_{tag} + {TRIP_COARSE:g}\n"
            f"dc Vcin $&lo $&hi {TRIP_FINE:g}\n"
            f"meas dc fine_{tag} when v(trig)={half:g} rise=1\n"
            f"echo \"@ {tag} = $&fine_{tag}\"\n"
            f"alter Vcin dc = {vref / 2:g}\n")


def copy_grid(bench, range_, code):
    """RAMP's current against its voltage and I1, at every temperature and supply."""
    low = bench.vref / 2
    levels = code_levels(range_, code, TRIM_VDD)
    lines = [COPY_CIRCUIT.format(vdd=TRIM_VDD, vref=bench.vref, low=low, replica=R1_REPLICA_V),
             bit_sources(levels), ".control\nset num_threads=1\n"]
    for temp in TEMPS:
        lines.append(f"option temp={temp:g}\n")
        for vdd in SUPPLIES:
            tag = grid_tag(temp, vdd)
            lines.append(f"alter Vsup dc = {vdd:g}\n")
            lines.append(bit_alters(code_levels(range_, code, vdd)))
            lines.append(f"op\nlet i1 = (v(xcore.a) - v(xcore.qa)) * (-i(Vrr)) / ({R1_UNITS} * {R1_REPLICA_V})\n"
                         f"echo \"@ i1_{tag} = $&i1\"\n")
            lines.append(ramp_points(tag))
    lines.append(".endc\n.end\n")
    figures = bench.run_dc("copy_grid", "copy path at one code", "".join(lines))
    return {(temp, vdd): (read_points(figures, grid_tag(temp, vdd)), figures[f"i1_{grid_tag(temp, vdd)}"])
            for temp in TEMPS for vdd in SUPPLIES}


# Operating points rather than a DC sweep, because a sweep's first point
# starts without the dynamic gmin stepping and loses npn13G2 at 45 C. Each
# point echoes the reset latch with it.
LATCH = {"arm": "v(xosc.arm)", "det": "v(xosc.det)", "rstd": "v(xosc.rstd)", "hold": "i(Vrst)"}
RSTD_LIMIT = 0.010              # V on the reset switch's gate
HOLD_LIMIT = 10e-9              # A that the latch's hold may carry
STEP_LIMIT = 5e-4               # RAMP current change between points


def latch_echo(tag):
    """Echoes the reset latch's nodes after an operating point."""
    return "".join(f"let latch = {probe}\necho \"@ {tag}_{name} = $&latch\"\n" for name, probe in LATCH.items())


def check_latch(figures, tag):
    """Refuses an operating point whose reset switch is not held off."""
    try:
        gate, current = figures[f"{tag}_rstd"], figures[f"{tag}_hold"]
    except KeyError as missing:
        raise RuntimeError(f"no latch figure {missing}")
    if abs(gate) > RSTD_LIMIT or abs(current) > HOLD_LIMIT:
        raise RuntimeError(f"{tag}: the reset latch left its ramp state "
                           f"(RSTD {1e3 * gate:.1f} mV, hold {1e9 * current:.2f} nA)")


def ramp_points(tag):
    """Operating points at each RAMP voltage, echoed under the tag."""
    return "".join(f"alter Vramp dc = {volts:g}\nop\nlet iramp = i(Vramp)\necho \"@ {tag}_p{n} = $&iramp\"\n"
                   + latch_echo(f"{tag}_p{n}") for n, volts in enumerate(RAMP_POINTS))


def read_points(figures, tag):
    """RAMP voltages and the currents into RAMP at them.

    Refuses a point whose reset switch is not held off, and a current step
    between successive points over STEP_LIMIT, because the model extends
    the last two points to the trip level and so multiplies such a step
    by about four.
    """
    try:
        amperes = numpy.array([figures[f"{tag}_p{n}"] for n in range(len(RAMP_POINTS))])
    except KeyError as missing:
        raise RuntimeError(f"no current at RAMP point {missing}")
    for n in range(len(RAMP_POINTS)):
        check_latch(figures, f"{tag}_p{n}")
    steps = numpy.abs(numpy.diff(amperes) / amperes[:-1])
    if numpy.any(amperes <= 0) or numpy.any(steps > STEP_LIMIT):
        raise RuntimeError(f"{tag}: RAMP's current steps by {100 * numpy.max(steps):.3f} % between points")
    return numpy.array(RAMP_POINTS), amperes


# ---- Whole circuit, transient ----------------------------------------------

# Starts from the operating point rather than a supply ramp: the model needs
# settled ramps, not the start-up. RAMP is held at 0 V for the operating
# point, because left free it finds a DC balance of the reset loop and stays
# there, and RST at 0 V, the reset latch's state in the ramp phase. Each
# supply is its own run, since stepping the supply inside one run left the
# settle loop without TRIG edges at ff and 1.08 V.
WHOLE_CIRCUIT = """.include "{tempsense}"
.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15
Vsup  sup  0 {vdd}
Rsup  sup  vdd 10
Cdec  vdd  0 100p
Vrefs refs 0 {vref}
Rref  refs vref 10k
Cref  vref 0 10p
{sources}{resistors}
Xdut vdd 0 vref r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 osc tempsense
Xload oscq osc vdd 0 sg13g2_buf_1
.ic v(xdut.ramp)=0 v(xdut.xosc.rst)=0
"""

# The loop watches RAMP, not TRIG, because TRIG is a runt pulse of about
# 0.7 V at ff and 1.08 V in some mismatch samples. Three edges are enough
# to judge the first period, since the run starts from a settled bias.
SETTLE = """stop when v(xdut.ramp) gt {high}
tran 200n 1.5m
let count = 0
let left = -1
let edge1 = 0
let edge2 = 0
let edge3 = 0
while count < 40
  let edge1 = edge2
  let edge2 = edge3
  meas tran edgenow when v(xdut.ramp)={mark} rise=last
  let edge3 = edgenow
  let count = count + 1
  if left = 0
    break
  end
  if left > 0
    let left = left - 1
  end
  if left < 0
    if count >= 3
      if abs((edge2 - edge1)/(edge3 - edge2) - 1) < 5e-5
        let left = 2
      end
    end
  end
  delete all
  stop when v(xdut.ramp) lt {low}
  resume
  delete all
  stop when v(xdut.ramp) gt {high}
  resume
end
echo "@ settle_count = $&count"
"""


def whole_ramps(bench, vdd=TRIM_VDD, code=MID, temp=TRIM_TEMP, name="whole"):
    """Settled ramps of the whole circuit at one supply, code and temperature."""
    levels = code_levels(*code, vdd)
    sources = "".join(f"V{bit} {node}s 0 {levels[bit]:g}\n" for bit, node in BIT_NODES.items())
    resistors = "".join(f"R{bit} {node}s {node} 1k\n" for bit, node in BIT_NODES.items())
    text = "".join([bench.preamble("whole circuit ramps", "method=gear"),
                    WHOLE_CIRCUIT.format(tempsense=ROOT / "spice/tempsense.spice", vdd=vdd, vref=bench.vref,
                                         sources=sources, resistors=resistors),
                    ".control\nset num_threads=1\nset wr_singlescale\n", f"option temp={temp:g}\n",
                    "save v(xdut.ramp)\n",
                    SETTLE.format(high=0.7 * bench.vref, mark=bench.vref / 2, low=0.2 * bench.vref),
                    f"wrdata {name}.txt v(xdut.ramp)\n.endc\n.end\n"])
    figures = bench.run(name, text)
    if figures["settle_count"] >= 40:
        raise RuntimeError(f"{name}: the ramp did not settle at {vdd} V")
    return bench.folder / f"{name}.txt"


def ramp_edges(time, ramp):
    """Times at which RAMP rises through half its swing."""
    return rising_edges(time, ramp, 0.5 * (numpy.min(ramp) + numpy.max(ramp)))


def ramp_timing(time, ramp, trip, lift=0.002):
    """Last settled ramp: period, charge time and t_o.

    The period runs between RAMP's last two rising mid-swing crossings. The
    charge runs from the time RAMP left its reset floor (floor plus lift)
    before the second-last crossing to its crossing of the comparator's DC
    trip level after it; t_o is the rest of the period, that is the
    comparator's delay, the reset and the first lift of the ramp.
    """
    edges = ramp_edges(time, ramp)
    settled_start(edges)
    before, first, last = edges[-3], edges[-2], edges[-1]
    reset = (time >= before) & (time <= first)
    rising = (time >= first) & (time <= last)
    floor = float(numpy.min(ramp[reset]))
    leaving = rising_edges(time[reset], ramp[reset], floor + lift)
    crossings = rising_edges(time[rising], ramp[rising], trip)
    if len(crossings) == 0 or len(leaving) == 0:
        raise RuntimeError(f"the last ramp does not rise from its floor through the trip level {trip:.4f} V")
    period = last - first
    charge = crossings[0] - leaving[-1]
    return {"period": period, "charge": charge, "t_o": period - charge, "low": floor + lift, "trip": trip}


# ---- Noise -----------------------------------------------------------------

NOISE_LOW = 0.01                # lowest frequency of every noise run

# The noise deck holds no latch, because RAMP is a bench source and
# relax_osc is left out. The copy path's output current is read as a
# voltage through a unit CCVS, against a dummy input, since ngspice wants
# an AC source as noise input.
# The comparator's DC operating point is held at its trip point by a servo
# from OUT back to INN through an inductor that opens above 10 uHz, so
# the spectra hold from NOISE_LOW up. The gain is read at 1 Hz.
NOISE_CIRCUIT = """
Vsup vdd 0 {vdd}
Xcore vdd 0 vbp vbn ptat_core
Xdac vdd 0 vbp r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 ramp trim_dac
Vramp ramp 0 {low}
Hcopy icopy 0 Vramp 1
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
Vinp inp 0 dc {vref} ac 1
Xcmp vdd 0 vbn inp inn out comparator
Lservo out inn 1e9
Cservo inn 0 1
"""


def noise(bench, range_, code):
    """Spectra of the copy path's current (A2/Hz), each device's share of it,
    and the comparator's output (V2/Hz) with its squared low-frequency gain,
    at 37 C and 1.2 V, from NOISE_LOW up."""
    lines = [bench.preamble("noise of the copy path and comparator", DC_OPTIONS[0]),
             NOISE_CIRCUIT.format(vdd=TRIM_VDD, vref=bench.vref, low=bench.vref / 2),
             bit_sources(code_levels(range_, code, TRIM_VDD)), ".control\nset num_threads=1\nset wr_singlescale\n",
             f"option temp={TRIM_TEMP:g}\n",
             "op\nlet icopy = i(Vramp)\necho \"@ icopy = $&icopy\"\n",
             f"noise v(icopy) Vnin dec 20 {NOISE_LOW:g} 10meg 1\nsetplot noise1\n"
             "wrdata copy_noise.txt onoise_spectrum\nset filetype=ascii\nwrite copy_devices.raw\n",
             f"noise v(out) Vinp dec 20 {NOISE_LOW:g} 1g\nsetplot noise3\n"
             "wrdata comparator_noise.txt onoise_spectrum inoise_spectrum\n",
             ".endc\n.end\n"]
    figures = bench.run("noise", "".join(lines))
    copy = read_spectrum(bench.folder / "copy_noise.txt", 1)
    devices = device_spectra(bench.folder / "copy_devices.raw", copy)
    output, referred = read_spectrum(bench.folder / "comparator_noise.txt", 2)
    at = numpy.searchsorted(output[0], 1.0)
    return {"current": figures["icopy"], "copy": copy, "devices": devices, "comparator": output,
            "gain2": output[1][at] / referred[1][at]}


def read_raw(path):
    """Variable names and a points-by-variables array of an ASCII raw file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = numpy.array(words, float).reshape(points, count + 1)[:, 1:]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise RuntimeError(f"{path}: unreadable raw file ({error})")
    return names, values


def device_spectra(path, total):
    """Each device's noise density (squared) at the copy path's output.

    A device's own vector is one that no other vector's name extends by an
    underscore, since its parts (flicker, channel, resistors) do. The sum
    must give the total spectrum back.
    """
    names, values = read_raw(path)
    noisy = {name[len("onoise_"):]: n for n, name in enumerate(names)
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    parts = {name for name in noisy for cut in range(1, name.count("_") + 1)
             if name.rsplit("_", cut)[0] in noisy}
    devices = {name: values[:, n] ** 2 for name, n in noisy.items() if name not in parts}
    frequency, density = total
    if not devices or len(values) != len(frequency) or not numpy.allclose(values[:, 0], frequency, rtol=1e-6):
        raise RuntimeError(f"{path}: its frequencies are not those of the total spectrum")
    if not numpy.allclose(sum(devices.values()), density, rtol=0.01):
        raise RuntimeError(f"{path}: the devices do not add up to the total noise")
    spectra = {}
    for name, spectrum in devices.items():
        spectra[instance_of(name)] = spectra.get(instance_of(name), 0.0) + spectrum
    return spectra


def instance_of(name):
    """Instance path of a noise source, 'n.xcore.x12.nsg13_lv_pmos' -> 'xcore.x12'."""
    words = name.split(".")
    return ".".join(words[1:-1]) if len(words) > 2 else name


def read_spectrum(path, columns):
    """Frequency and noise density columns (V/sqrt(Hz)) from wrdata, squared."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: unreadable spectrum ({error})")
    if data.shape[1] != 1 + columns or data.shape[0] < 20 or not numpy.all(numpy.isfinite(data)):
        raise RuntimeError(f"{path}: {data.shape} is not a spectrum of {columns} columns")
    if numpy.any(data[:, 1:] <= 0):
        raise RuntimeError(f"{path}: a noise density is not positive")
    spectra = [(data[:, 0], data[:, 1 + n] ** 2) for n in range(columns)]
    return spectra[0] if columns == 1 else spectra
