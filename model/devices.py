# ----------------------------------------------------------------------------
# devices.py    Schematic names for devices of an extracted netlist
# ----------------------------------------------------------------------------
"""Names noise sources by their schematic devices.

An extracted core numbers its devices X0, X1 and so on. Each one is found
in the schematic by its model and its nets, with drain and source taken
as a pair. Nets that extraction names itself (net_*, a_*) match any net.
Several schematic devices with one signature (the P2 units, the halves of
the OTA pair) share the name they have in common.
"""

import os
import pathlib
import re

THREE_TERMINAL = ("rhigh", "rppd", "rsil")
INTERNAL = re.compile(r"^(net_|a_|w_)", re.I)


def read_subckt(path, name):
    """Devices of one subcircuit: {instance: (model, nets)} with nets upper case."""
    devices, inside = {}, False
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RuntimeError(f"{path}: {error}")
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            model = next((word for word in words[1:] if "=" not in word and not word[0].isdigit()
                          and word.lower().startswith(("sg13", "rhigh", "rppd", "rsil", "npn", "cap_"))), None)
            if model is None:
                continue
            nets = words[1:words.index(model)]
            devices[words[0]] = (model.lower(), [net.upper() for net in nets])
    if not devices:
        raise RuntimeError(f"{path}: no subcircuit {name}")
    return devices


def signature(model, nets):
    """Model, gate and the drain-source pair; a resistor's two ends."""
    if model in THREE_TERMINAL:
        return model, None, frozenset(nets[:2])
    if model.startswith("sg13"):
        return model, nets[1], frozenset((nets[0], nets[2]))
    return model, None, frozenset(nets)


def matches(extracted, drawn):
    model, gate, pair = extracted
    if model != drawn[0]:
        return False
    named = {net for net in pair if not INTERNAL.match(net)}
    if gate is not None and not INTERNAL.match(gate) and gate != drawn[1]:
        return False
    return named <= drawn[2] and (named or pair == drawn[2])


def common_name(names):
    """The name several devices share: MP2a and MP2b give MP2."""
    names = sorted(names)
    if len(names) == 1:
        return names[0][1:] if names[0].startswith("X") else names[0]
    prefix = os.path.commonprefix(names)
    return (prefix[1:] if prefix.startswith("X") else prefix) or "+".join(names)


def schematic_names(extracted_path, schematic_path, cell):
    """{extracted instance: schematic name} for one cell."""
    drawn = {name: signature(*device) for name, device in read_subckt(schematic_path, cell).items()}
    names = {}
    for instance, device in read_subckt(extracted_path, cell).items():
        found = [name for name, sign in drawn.items() if matches(signature(*device), sign)]
        names[instance.upper()] = common_name(found) if found else instance
    return names


def label(instance, core_names):
    """Readable name of a noise source's instance path, 'xcore.x12' -> 'ptat_core MP1'."""
    cells = {"xcore": "ptat_core", "xdac": "trim_dac", "xcmp": "comparator", "xosc": "relax_osc"}
    words = instance.split(".")
    if len(words) < 2 or words[0] not in cells:
        return f"bench {instance}"
    device = words[1].upper()
    if words[0] == "xcore":
        device = core_names.get(device, device[1:])
    elif device.startswith("X"):
        device = device[1:]
    return f"{cells[words[0]]} {device}"
