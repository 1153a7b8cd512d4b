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
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor card with too few fields: {line.strip()}")
        found.append((words[1], words[2], capacitance(words[3])))
    if not found:
        raise ValueError("the netlist holds no capacitor")
    return net_totals(found, nets)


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


# Top level's wiring budget: (net, budget in farads, leaf ports that it joins, leaf whose own
# capacitance the budget includes). Each leaf port is (cell, port).
TOP_BUDGET = [
    ("inp", 20e-15, [("pudvane_preamp", "inp"), ("pudvane_rxterm", "inp")], None),
    ("inn", 20e-15, [("pudvane_preamp", "inn"), ("pudvane_rxterm", "inn")], None),
    ("gp", 10e-15, [("pudvane_preamp", "gp"), ("pudvane_trimdac", "gp")], "pudvane_trimdac"),
    ("gn", 10e-15, [("pudvane_preamp", "gn"), ("pudvane_trimdac", "gn")], "pudvane_trimdac"),
    ("outp", 5e-15, [("pudvane_preamp", "outp"), ("pudvane_latch", "inp")], None),
    ("outn", 5e-15, [("pudvane_preamp", "outn"), ("pudvane_latch", "inn")], None),
    ("clk", 20e-15, [("pudvane_latch", "clk")], None),
]
TOP_PAIRS = [("inp", "inn"), ("gp", "gn"), ("outp", "outn")]
PAIR_BUDGET = 1e-15


def net_totals(found, nets):
    """Capacitance on each net from (net, net, farads) cards; a coupling capacitor counts on both."""
    totals = {net: 0.0 for net in nets}
    for first, second, value in found:
        for net in {first, second}:
            if net in totals:
                totals[net] += value
    return totals


def nets_of(text, cell):
    """Every net named in one subcircuit's ports and cards, in lower case."""
    names, inside = set(), False
    for line in devices.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            names.update(words[2:])
        elif inside and words[0] == ".ends":
            break
        elif inside:
            names.update(word for word in words[1:] if "=" not in word)
    return names


class TopWiring:
    """One net of the top level: the macro's capacitance on it, and the leaves' own on its ports.

    The macro's figure holds every card with the net on either side, so the top level's share takes
    in the top wire's coupling to the leaves' inner nets and to other top nets. A coupling capacitor
    inside one leaf, even between two of its ports, is in that leaf's own figure too and cancels out.
    One between inner nets of two leaves lies on no top net and counts nowhere. The leaves are
    extracted alone, so their own fringe to the substrate near a boundary is taken out whole even
    where a top wire now covers part of it.
    """

    def __init__(self, net, budget, macro, leaves, own):
        self.net, self.budget, self.macro, self.leaves, self.own = net, budget, macro, leaves, own

    @property
    def top(self):
        return self.macro - sum(self.leaves.values())

    @property
    def budgeted(self):
        """The figure held to the budget: the top level's share plus the own leaf's, if any."""
        return self.top + self.leaves.get(self.own, 0.0)


def top_wiring(macro_text, leaf_texts, budget=TOP_BUDGET, macro_cell="pudvane_slicer"):
    """TopWiring of every budgeted net, from the macro's extracted netlist and each leaf's.

    leaf_texts maps each leaf cell to its netlist. A net missing from the macro or a port missing
    from its leaf is an error.
    """
    macro_nets = nets_of(macro_text, macro_cell)
    macro_totals = net_totals(capacitors(macro_text, macro_cell), [row[0] for row in budget])
    leaf_totals = {}
    rows = []
    for net, limit, ports, own in budget:
        if net not in macro_nets:
            raise ValueError(f"net {net} is not in {macro_cell}")
        leaves = {}
        for cell, port in ports:
            if cell not in leaf_texts:
                raise ValueError(f"no netlist of {cell}")
            if cell not in leaf_totals:
                cards = capacitors(leaf_texts[cell], cell)
                leaf_totals[cell] = (nets_of(leaf_texts[cell], cell), cards)
            names, cards = leaf_totals[cell]
            if port not in names:
                raise ValueError(f"port {port} is not in {cell}")
            leaves[cell] = net_totals(cards, [port])[port]
        rows.append(TopWiring(net, limit, macro_totals[net], leaves, own))
    return rows
