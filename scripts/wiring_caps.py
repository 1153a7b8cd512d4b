"""Wiring capacitance of each named net in an extracted netlist.

Sums every capacitor with the net on either side, so a coupling capacitor counts on both of its nets.
Usage: python3 scripts/wiring_caps.py NETLIST NET [NET ...]
"""

import re
import sys

VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?\d+)?)([fpnu]?)F?$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def capacitance(word):
    match = VALUE.match(word)
    if not match:
        raise ValueError(f"cannot read capacitance {word!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring(lines, nets):
    """Capacitance on each net in farads, from the capacitor cards among lines."""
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


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as netlist:
        totals = wiring(netlist, argv[2:])
    for net, value in totals.items():
        print(f"{net}_ff = {1e15 * value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as problem:
        sys.exit(f"wiring_caps: {problem}")
