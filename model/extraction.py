# ==============================================================================
# extraction.py : wire capacitance of a net in the extracted core
# ==============================================================================

from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    text = text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def wire_capacitance(netlist, subckt, net):
    """Every capacitor of the subcircuit with one end on the net, in farads.

    Coupling capacitors count as if their other end were still, which is what
    the neighbours of a read bitline mostly are while it moves.
    """
    total = 0.0
    found = inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == subckt
            found = found or inside
            continue
        if key == ".ends":
            inside = False
            continue
        if inside and key.startswith("c") and len(words) >= 4 and net in words[1:3]:
            total += value(words[3])
    if not found:
        raise ValueError(f"{netlist}: no subcircuit {subckt}")
    if total <= 0:
        raise ValueError(f"{netlist}: no capacitor on {subckt}.{net}")
    return total
