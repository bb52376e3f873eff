"""Supply current of a conversion by block"""

import re

import cdc_bank as bank
import cdc_measure as measure

MARKER = "* supply current by block"
CORE = "cdc_core"
SUPPLIES = ("VDDA", "VREF")
PRIMITIVE = re.compile(r"sky130_fd_pr__\w+$", re.IGNORECASE)

# Leaf cells named by their role, the amplifiers by the integrator that holds them
ROLES = {"cdc_bias": "bias", "cdc_phases": "phases", "cdc_comparator": "comparators",
         "cdc_strobe_driver": "strobe", "cdc_plate_driver": "drivers", "cdc_tgate": "switches"}
AMPLIFIERS = {"xint1": "ota1", "xint2": "ota2"}

# Reference charge by the plate it drives
PLATES = {"xdexc": "excitation", "xdoff": "baseline"}


def instance(words):
    """Split an instance line into its nodes and its cell's name, parameters left out."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise measure.MeasureError(f"unreadable instance line: {' '.join(words)}")
    return plain[:-1], plain[-1].lower()


def subcircuits(lines):
    """Map each subcircuit's name to its element lines' words."""
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 3:
                raise measure.MeasureError(f"unexpected subcircuit line: {line}")
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            if name is None:
                raise measure.MeasureError(f"unexpected line: {line}")
            name = None
        elif name is not None:
            found[name].append(words)
    if name is not None:
        raise measure.MeasureError(f"subcircuit {name} has no .ends")
    return found


def role(cell, name, path):
    """Name the block that a leaf instance belongs to, from its cell and where it sits."""
    if cell == "cdc_ota":
        for integrator, amplifier in AMPLIFIERS.items():
            if f".{integrator}." in f"{path}.":
                return amplifier
        raise measure.MeasureError(f"amplifier {path}.{name} is in no known integrator")
    if cell == "cdc_plate_driver":
        return "drivers:" + PLATES.get(name, "units")
    if cell not in ROLES:
        raise measure.MeasureError(f"no block for {path}.{name} of cell {cell}")
    return ROLES[cell]


def split(texts, top="xcore"):
    """Give every leaf instance of the hand-written levels its own zero-volt source on each supply.

    Takes and returns a map of file name to text. Also returns (vector, supply, block) for each
    source, where the vector reads the current that the supply gives that instance.
    """
    lines = {name: bank.joined(text) for name, text in texts.items()}
    cells = subcircuits([line for text in lines.values() for line in text])
    if CORE not in cells:
        raise measure.MeasureError(f"no subcircuit {CORE} in the hand-written levels")

    # Find where each hand-written level sits below the core
    paths = {CORE: [top]}
    pending = [CORE]
    while pending:
        cell = pending.pop()
        for words in cells[cell]:
            if words[0].lower().startswith("x"):
                _, child = instance(words)
                if child in cells:
                    paths.setdefault(child, [])
                    paths[child] += [f"{path}.{words[0].lower()}" for path in paths[cell]]
                    pending.append(child)

    sources, written = [], {}
    for name, text in lines.items():
        out, cell = [], None
        for line in text:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                cell = words[1].lower()
            elif keyword == ".ends":
                cell = None
            if cell is None or not keyword.startswith("x"):
                out.append(line)
                continue
            nodes, child = instance(words)
            if child in cells or PRIMITIVE.match(child) or not set(SUPPLIES) & {node.upper() for node in nodes}:
                out.append(line)
                continue
            label = words[0].lower()
            for supply in SUPPLIES:
                if supply not in {node.upper() for node in nodes}:
                    continue
                source = f"vsplit_{supply.lower()}_{label[1:]}"
                out.append(f"{source} {supply} {supply}_{label} 0")
                words = [f"{supply}_{label}" if word.upper() == supply and 1 <= index <= len(nodes) else word
                         for index, word in enumerate(words)]
                for path in paths.get(cell, []):
                    sources.append((f"i(v.{path}.{source})", supply, role(child, label, path)))
            out.append(" ".join(words))
        written[name] = "\n".join(out) + "\n"
    if not sources:
        raise measure.MeasureError("no leaf instance on a supply in the hand-written levels")
    return written, sources


def deck_lines(sources, start, stop):
    """The .save cards and the measures of every source's mean current."""
    saves = [f".save {vector}" for vector, _, _ in sources]
    measures = [f"meas tran supply{index} avg {vector} from={start} to={stop}"
                for index, (vector, _, _) in enumerate(sources)]
    return saves, measures


def insert(text, sources, start="250u", stop="4250u"):
    """Add the sources' saves before .control and their measures in place of the marker."""
    if MARKER not in text or ".control" not in text:
        raise measure.MeasureError("the deck has no supply marker or no .control")
    saves, measures = deck_lines(sources, start, stop)
    head, tail = text.split(".control", 1)
    tail = tail.replace(MARKER, MARKER + "\n" + "\n".join(measures), 1)
    return head + "\n".join(saves) + "\n.control" + tail


def by_block(sources, values, total_vdda, total_vref):
    """Sum the sources' currents by supply and block, in amperes, with the rest that no block draws."""
    sums = {}
    for index, (_, supply, block) in enumerate(sources):
        (current,) = measure.require(values, f"supply{index}")
        if supply == "VREF":
            key = "vref_" + (block.split(":")[1] if block.startswith("drivers:") else block)
        else:
            key = "vdda_" + block.split(":")[0]
        sums[key] = sums.get(key, 0.0) + current
    sums["vdda_rest"] = -total_vdda - sum(value for key, value in sums.items() if key.startswith("vdda_"))
    sums["vref_rest"] = -total_vref - sum(value for key, value in sums.items() if key.startswith("vref_"))
    return sums
