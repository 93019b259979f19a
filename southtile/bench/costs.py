"""Cost of a sign-off run"""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff writes one of these logs in each run folder, a deck's or a command bench's, and the deck
# that ngspice runs as run.sp
LOGS = ("run.log", "command.log")
DECK = "run.sp"


class CostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    """The runs of one bench and the seconds each took."""

    name: str
    seconds: tuple

    @property
    def total(self):
        return sum(self.seconds)

    @property
    def mean(self):
        return self.total / len(self.seconds)


def run_seconds(folder):
    """Seconds from the writing of a run folder's deck to the last write of its log.

    signoff writes the other files of a folder when it lays out the runs, which can be long before
    the run starts, and a command bench writes its deck just before it starts ngspice.
    """
    deck = folder / DECK
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise CostError(f"{folder} holds no {' or '.join(LOGS)}, so the run did not finish")
    if not deck.is_file():
        raise CostError(f"{folder} holds no {DECK}, so the start of the run is not known")
    return max(path.stat().st_mtime for path in logs) - deck.stat().st_mtime


def benches(folder):
    """Each bench of the spec check in a signoff build folder, greatest total first."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing, so there is no spec run to read")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise CostError(f"{bench} holds no run folder")
        found.append(Bench(bench.name, tuple(run_seconds(point) for point in points)))
    if not found:
        raise CostError(f"{spec} holds no bench")
    return sorted(found, key=lambda item: (-item.total, item.name))


def checks(folder):
    """The seconds of each check in the run's report.json, in the report's order."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CostError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise CostError(f"{path} is not JSON: {error}") from None
    try:
        return {name: float(check["seconds"]) for name, check in report["checks"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise CostError(f"{path} has no seconds for each of its checks") from None


def table(folder):
    """The lines of a Markdown table of the checks and of the spec check's benches."""
    lines = ["| Check | Seconds |", "|---|---|"]
    lines += [f"| {name} | {seconds:.0f} |" for name, seconds in checks(folder).items()]
    found = benches(folder)
    lines += ["", "| Bench | Runs | Core-seconds | Core-seconds a run |", "|---|---|---|---|"]
    lines += [f"| {bench.name} | {len(bench.seconds)} | {bench.total:.0f} | {bench.mean:.1f} |" for bench in found]
    lines.append(f"| all benches | {sum(len(bench.seconds) for bench in found)} | "
                 f"{sum(bench.total for bench in found):.0f} | |")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python -m southtile.bench.costs BUILD/signoff/NAME", file=sys.stderr)
        return 2
    print(f"reading {argv[1]}", file=sys.stderr, flush=True)
    try:
        lines = table(argv[1])
    except (CostError, OSError) as error:
        print(f"costs failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
