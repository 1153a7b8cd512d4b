"""Top-level wiring capacitance of the macro against its budget, from the extracted netlists.

Usage: python3 scripts/top_wiring.py [FOLDER]   (default build/extracted, holding pudvane_slicer.spice and the leaves')
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pudvane.wiring import PAIR_BUDGET, TOP_BUDGET, TOP_PAIRS, top_wiring  # noqa: E402

MACRO = "pudvane_slicer"


def femto(value):
    return f"{1e15 * value:.2f}"


def main(argv):
    if len(argv) > 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    folder = Path(argv[1] if len(argv) > 1 else "build/extracted")
    cells = sorted({cell for _, _, ports, _ in TOP_BUDGET for cell, _ in ports})
    macro_text = (folder / f"{MACRO}.spice").read_text()
    leaf_texts = {cell: (folder / f"{cell}.spice").read_text() for cell in cells}
    rows = top_wiring(macro_text, leaf_texts)

    # The budget of gp and gn includes the DAC's own buses, so both shares are shown.
    print(f"{'net':6} {'macro fF':>9} {'leaves fF':>10} {'top fF':>8} {'held fF':>8} {'budget fF':>10}")
    over = []
    for row in rows:
        note = f"  (top level and {row.own}'s own)" if row.own else ""
        print(f"{row.net:6} {femto(row.macro):>9} {femto(sum(row.leaves.values())):>10} {femto(row.top):>8} "
              f"{femto(row.budgeted):>8} {femto(row.budget):>10}{note}")
        if row.budgeted > row.budget:
            over.append(f"{row.net} carries {femto(row.budgeted)} fF against its {femto(row.budget)} fF")
    print()

    held = {row.net: row.budgeted for row in rows}
    print(f"{'pair':10} {'difference fF':>14} {'budget fF':>10}")
    for first, second in TOP_PAIRS:
        difference = abs(held[first] - held[second])
        print(f"{first + '/' + second:10} {femto(difference):>14} {femto(PAIR_BUDGET):>10}")
        if difference > PAIR_BUDGET:
            over.append(f"{first} and {second} differ by {femto(difference)} fF against {femto(PAIR_BUDGET)} fF")
    print()

    for row in rows:
        print(f"{row.net}_top_ff = {1e15 * row.top:.4g}")
        if row.own:
            print(f"{row.net}_with_own_ff = {1e15 * row.budgeted:.4g}")
    print()
    print("\n".join(f"over budget: {line}" for line in over) if over else "every net is within its budget")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as problem:
        sys.exit(f"top_wiring: {problem}")
