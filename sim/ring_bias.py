"""The bias generator held at its operating point, for ring transients that only need its VBP output."""

import re
from pathlib import Path

from sim import spice

CELL = "errant_bias"
FULL = f"Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 {CELL}\n"

# the diode copy is held, and VBP keeps its real 100k and 20 pF, its bypass switch and that switch's
# enable inverter. a ring transient of a few ns leaves VBP where its operating point put it, because
# the filter's pole sits near 80 kHz, so nothing behind the diode node can act on the ring
HELD_NODE = "vbp_copy"
KEPT = ("rvbp", "cvbp", "nvbp_bypass", "nenb_n", "nenb_p")

DRAW = re.compile(r"agauss\s*\([^()]*\)", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)


def cell_lines(text, cell=CELL):
    """Ports and element lines of one subcircuit in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    ports, lines = None, []
    for line in joined:
        found = SUBCKT.match(line)
        if found and found.group(1).lower() == cell:
            ports = found.group(2).split()
            continue
        if ports is None or not line or line.startswith("*"):
            continue
        if line.lower().startswith(".ends"):
            return ports, lines
        lines.append(line)
    raise ValueError(f"no complete subcircuit {cell} in the netlist")


def _terminals(fields):
    count = 4 if fields[0].lower().startswith(("n", "m")) else 2
    return [field.lower() for field in fields[1:1 + count]]


def held(text, copy, cell=CELL):
    """Deck text that replaces the bias generator by its VBP output network, with the diode copy held at
    copy volts.

    Every mismatch draw of the cell is made again in its place, by the kept device or by a dummy resistor,
    so the seeded draws of every later instance stay as they were."""
    ports, lines = cell_lines(text, cell)
    ground = ports[-1]
    name = f"{cell}_held"
    body = [f"Vheld {HELD_NODE} {ground} {copy:.9g}"]
    nodes = held_nodes(text, cell) | {port.lower() for port in ports}
    draws = 0
    for line in lines:
        fields = line.split()
        if fields[0].lower() in KEPT:
            body.append(line)
        elif fields[0].lower().startswith("cw_") and _terminals(fields)[0] in nodes - {HELD_NODE}:
            body.append(line)
        else:
            for call in DRAW.findall(line):
                body.append(f"Rdraw{draws} draws {ground} {{1e12+mismatch*{call}}}")
                draws += 1

    # ports that nothing kept reaches get a 1 Gohm tie, so the operating point is not singular
    used = {node for line in body for node in _terminals(line.split())}
    for port in ports[:-2]:
        if port.lower() not in used:
            body.append(f"Rtie_{port} {port} {ground} 1e9")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}",
                      FULL.replace(f" {cell}\n", f" {name}")]) + "\n"


def held_nodes(text, cell=CELL):
    """Internal nodes of the held cell, lower case, which a nodeset may name."""
    ports, lines = cell_lines(text, cell)
    kept = {}
    for line in lines:
        fields = line.split()
        if fields[0].lower() in KEPT:
            kept[fields[0].lower()] = _terminals(fields)
    missing = sorted(set(KEPT) - set(kept))
    if missing:
        raise ValueError(f"{cell} has no {', '.join(missing)}")
    nodes = {HELD_NODE}.union(*kept.values())
    return nodes - {port.lower() for port in ports}


def netlist_text(found):
    return Path(found["netlist"]).read_text(errors="replace")


def copy_voltage(values):
    """The diode copy's voltage that a deck printed as held_copy; missing or not a voltage raises."""
    copy = values.get("held_copy")
    if copy is None or not 0.0 < copy < 1.5:
        raise spice.SimulationError(f"the bias generator's diode copy reads {copy}")
    return copy
