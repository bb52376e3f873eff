"""Capacitor bank unit and baseline from the simulated netlist"""

import re

import cdc_measure as measure

CELL = "cdc_capbank"
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.IGNORECASE)
UNITS = [f"B{index}" for index in range(16)]
BASELINE = "BOFF"
MARKER = "* bank unit and baseline from the netlist"


def joined(netlist):
    """The lines of a netlist with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(netlist):
    """Return the bank's port list and element lines, continuation lines joined."""
    body, ports = None, None
    for line in joined(netlist):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            ports, body = [word.upper() for word in words[2:]], []
        elif body is not None and keyword == ".ends":
            return ports, body
        elif body is not None and not keyword.startswith("*"):
            body.append(words)
    raise measure.MeasureError(f"no complete .subckt {CELL} in the netlist")


def plate_terms(netlist, path):
    """Map each bottom-plate net to the ngspice expressions of its capacitance to TOP.

    A MIM unit is read from its inner capacitor, so that its own mismatch draw counts, and a
    plain capacitor between TOP and the net (wiring, after extraction) is read as it stands.
    """
    ports, body = subcircuit(netlist)
    top = ports[0] if ports else None
    if top != "TOP":
        raise measure.MeasureError(f"{CELL} has {top} as its first port, not TOP")

    terms = {net: [] for net in UNITS + [BASELINE]}
    mims = {net: 0 for net in terms}
    for words in body:
        name = words[0].lower()
        if name.startswith("x") and len(words) >= 4 and MIM.match(words[3]):
            nodes, probe = words[1:3], f"@c.{path}.{name}.c1[capacitance]"
        elif name.startswith("c") and len(words) >= 4:
            nodes, probe = words[1:3], f"@c.{path}.{name}[capacitance]"
        else:
            continue

        nodes = [node.upper() for node in nodes]
        if top not in nodes or nodes[0] == nodes[1]:
            continue
        other = nodes[1] if nodes[0] == top else nodes[0]
        if other in terms:
            terms[other].append(probe)
            if name.startswith("x"):
                mims[other] += 1

    empty = [net for net, count in mims.items() if count == 0]
    if empty:
        raise measure.MeasureError(f"no MIM unit between TOP and {', '.join(empty)} in {CELL}")
    return terms


def control_lines(netlist, path="xcore.xfront.xbank"):
    """Write the .control lines that set cu_f (mean unit) and coff_f (baseline) and print them."""
    terms = plate_terms(netlist, path)
    lines = [f"let bank_{net.lower()} = {' + '.join(terms[net])}" for net in UNITS + [BASELINE]]
    lines.append(f"let cu_f = ({' + '.join(f'bank_{net.lower()}' for net in UNITS)}) / {len(UNITS)}")
    lines.append(f"let coff_f = bank_{BASELINE.lower()}")
    lines.append("print cu_f coff_f")
    return "\n".join(lines) + "\n"


def insert(deck, netlist, path="xcore.xfront.xbank"):
    """Put the bank's lines in place of the marker line of a deck body."""
    if MARKER not in deck:
        raise measure.MeasureError(f"the deck has no line '{MARKER}'")
    return deck.replace(MARKER + "\n", MARKER + "\n" + control_lines(netlist, path), 1)
