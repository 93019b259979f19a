"""Command line over every built cell"""

import sys
import traceback
from pathlib import Path


def run_cells(argv, name, cells, skip, check, what, nothing):
    """Run one check over the GDS of each cell and print a verdict.

    skip gives the words for a cell with nothing to check, or None, and check
    gives a cell's summary and failures from its GDS path. what and nothing
    name what a cell needs to be checked, and its absence. A crash, a cell
    that fails or no checked cell at all makes the run fail.
    """
    if len(argv) != 2:
        print(f"usage: python -m southtile.checks.{name} BUILD_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    checked, failed, without = 0, 0, []
    for cell in cells:
        reason = skip(cell)
        if reason is not None:
            without.append(cell.name)
            print(f"{cell.name}: {reason}", flush=True)
            continue
        try:
            summary, failures = check(folder / "gds" / f"{cell.name}.gds", cell)
        except Exception as error:
            traceback.print_exc()
            summary, failures = "not checked", [f"the check crashed with {type(error).__name__}: {error}"]
        checked += 1
        failed += bool(failures)
        print(f"{cell.name}: {summary}, {'FAIL' if failures else 'pass'}", flush=True)
        for failure in failures:
            print(f"    {failure}", flush=True)

    # verdict over all cells
    if without:
        print(f"{nothing} in {', '.join(without)}")
    if not checked:
        print(f"{name} FAIL, no cell had {what}")
        return 1
    print(f"{name} {'FAIL' if failed else 'pass'}, {checked} cells checked, {failed} failed")
    return 1 if failed else 0
