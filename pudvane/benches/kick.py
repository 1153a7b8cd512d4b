"""Ring ratio of the preamp_kick run, printed after the deck."""

import os
import sys
from pathlib import Path

from pudvane import ring, waves

STEP_TIME = 5.0e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = waves.load(folder / "kick.txt", ["kick"])
    print(f"ring_ratio = {ring.ring_ratio(run['time'], run['kick'], STEP_TIME):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as problem:
        sys.exit(f"preamp_kick: {problem}")
