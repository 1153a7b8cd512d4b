"""Wiring capacitance of each named net in an extracted netlist.

Sums every capacitor with the net on either side, so a coupling capacitor counts on both of its nets.
Usage: python3 scripts/wiring_caps.py NETLIST NET [NET ...]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pudvane.wiring import capacitance, wiring  # noqa: E402,F401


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
