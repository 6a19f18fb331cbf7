# ----------------------------------------------------------------------------
# netlist.py    Finds one subcircuit in a SPICE netlist
# ----------------------------------------------------------------------------

import re


def joined_lines(text):
    """Lines of a netlist with continuation lines joined."""
    return text.replace("\n+", " ").split("\n")


def find_subckt(lines, cell):
    """Index of the .subckt line of cell and of its .ends."""
    start = [i for i, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of {cell} in the netlist")
    end = next((i for i in range(start[0], len(lines)) if re.match(r"(?i)^\.ends\b", lines[i])), None)
    if end is None:
        raise ValueError(f"{cell} has no .ends")
    return start[0], end
