"""Write every view"""

import sys
import time
from pathlib import Path

from southtile.cells.library import CELLS, NETLISTS


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build")
    start = time.monotonic()
    for cell in CELLS:
        print(f"writing {cell.name} into {folder}", flush=True)
        cell.write(folder)
    for cell in NETLISTS:
        print(f"writing the netlist of {cell.name} into {folder}", flush=True)
        cell.write(folder)
    print(f"wrote {len(CELLS)} cells and {len(NETLISTS)} netlists in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
