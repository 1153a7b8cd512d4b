"""Capacitor cards of a netlist: wiring totals per net, and the cards of one subcircuit."""

import re

from pudvane import devices

VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?\d+)?)([fpnu]?)F?$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def capacitance(word):
    match = VALUE.match(word)
    if not match:
        raise ValueError(f"cannot read capacitance {word!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring(lines, nets):
    """Capacitance on each net in farads, from the capacitor cards among lines.

    A coupling capacitor counts on both of its nets.
    """
    totals = {net: 0.0 for net in nets}
    count = 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor card with too few fields: {line.strip()}")
        count += 1
        value = capacitance(words[3])
        for net in {words[1], words[2]}:
            if net in totals:
                totals[net] += value
    if not count:
        raise ValueError("the netlist holds no capacitor")
    return totals


def capacitors(text, cell):
    """(net, net, farads) of every capacitor card inside one subcircuit, nets in lower case."""
    found, inside, ended = [], False, False
    for line in devices.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif inside and keyword == ".ends":
            ended = True
            break
        elif inside and keyword[0] == "c":
            if len(words) < 4:
                raise ValueError(f"{cell}: capacitor card with too few fields: {line}")
            found.append((words[1].lower(), words[2].lower(), capacitance(words[3])))
    if not inside:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if not ended:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return found
