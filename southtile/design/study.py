"""Cascade study over the OTA's spread"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from southtile.design.butterworth import checked_positive, checked_real
from southtile.design.cascade import ModelError, Ota, figures
from southtile.design.elements import OtaSpread, calibrate, design, report

LIMITS = Path("signoff/if_filter.limits.toml")
ROWS = ("f3db", "atten_13m2", "droop_4m7")
SCALES = {"f3db": 1e6, "atten_13m2": 1.0, "droop_4m7": 1.0}
MARGIN = 0.2
LOWEST = 30


class StudyError(RuntimeError):
    pass


def read_table(path, error=None, what="limits file"):
    """A TOML file as a table, or an error (StudyError unless given) that says what is wrong with it."""
    error = StudyError if error is None else error
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: the {what} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as found:
        raise error(f"{path}: not a TOML table ({found})") from None


def read_limits(path=LIMITS):
    """The min and max of each binding ac row of the locked table, f3db in Hz and the rest in dB."""
    path = Path(path)
    table = read_table(path)
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for name in ROWS:
        if name not in rows:
            raise StudyError(f"{path}: the row {name} is missing")
        row = rows[name]
        scale = SCALES[name]
        bounds = []
        for side in ("min", "max"):
            value = row.get(side)
            if value is None:
                bounds.append(None)
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{path}: the {side} of row {name} is {value!r}, not a number")
            bounds.append(value * scale)
        if bounds == [None, None]:
            raise StudyError(f"{path}: the row {name} has neither a min nor a max")
        limits[name] = tuple(bounds)
    return limits


def margined(limits, ideal, margin=MARGIN):
    """Each limit moved `margin` of the way towards the ideal figure.

    Droop's lower limit of 0 dB stays, because a droop of 0 only means that the passband peaks at 4.7 MHz.
    """
    if not (0 <= checked_real("margin", margin, "times the room") < 1):
        raise ValueError(f"margin = {margin!r}: rule 'margin': the margin lies from 0 to below 1")
    moved = {}
    for name, (low, high) in limits.items():
        value = getattr(ideal, name)
        if low is not None and not (name == "droop_4m7" and low == 0):
            low = low + margin * (value - low)
        if high is not None:
            high = high - margin * (high - value)
        moved[name] = (low, high)
    return moved


@dataclass(frozen=True)
class Point:
    """One trimmed point of the study and its figures."""

    unity_gain: float
    gain_db: float
    rc_factor: float
    unit_factor: float
    code: int
    figures: object
    delay: float = 0.0

    def label(self):
        return (f"{self.unity_gain / 1e6:.1f} MHz, {self.gain_db:g} dB, {self.delay * 1e9:.3f} ns, RC "
                f"{self.rc_factor:g}, units {self.unit_factor:g}, code {self.code}")


def points(filter_design, slowest):
    """Trim the cascade at every point of the grid for an OTA whose slowest corner is `slowest` Hz."""
    slowest = checked_positive("slowest", slowest, "Hz")
    spread = filter_design.ota
    low_rc, high_rc = filter_design.rc_range
    found = []
    delays = tuple(dict.fromkeys((spread.delay_least, spread.delay_greatest)))
    for unity_gain in (slowest, slowest * math.sqrt(spread.spread), slowest * spread.spread):
        for gain in (spread.gain_db, spread.gain_db + spread.gain_spread_db):
            for delay in delays:
                for rc_factor in (low_rc, 1.0, high_rc):
                    for unit_factor in (1 - filter_design.unit_spread, 1.0, 1 + filter_design.unit_spread):
                        trim = calibrate(filter_design, Ota(unity_gain, gain, delay), rc_factor, unit_factor)
                        found.append(Point(unity_gain, gain, rc_factor, unit_factor, trim.code, trim.figures, delay))
    return found


def worst(found):
    """The point of the lowest and highest f3db, the lowest atten_13m2 and the highest droop_4m7."""
    if not found:
        raise StudyError("no points to judge")
    return {"f3db low": min(found, key=lambda point: point.figures.f3db),
            "f3db high": max(found, key=lambda point: point.figures.f3db),
            "atten_13m2 low": min(found, key=lambda point: point.figures.atten_13m2),
            "droop_4m7 low": min(found, key=lambda point: point.figures.droop_4m7),
            "droop_4m7 high": max(found, key=lambda point: point.figures.droop_4m7)}


def shown(name, value):
    """A figure in its unit as text, f3db in MHz."""
    return "-" if value is None else f"{value / SCALES[name]:.3f}"


def misses(extremes, limits):
    """The rows whose worst figure lies outside its limits, as text."""
    failed = []
    for key, point in extremes.items():
        name, _, side = key.partition(" ")
        low, high = limits[name]
        value = getattr(point.figures, name)
        if side == "low" and low is not None and not (value >= low):
            failed.append(f"{name} {shown(name, value)} below {shown(name, low)}")
        if side == "high" and high is not None and not (value <= high):
            failed.append(f"{name} {shown(name, value)} above {shown(name, high)}")
    return failed


def smallest_passing(results):
    """The smallest slowest frequency of a run of passing frequencies from the top of the scan down."""
    passing = None
    for slowest, failed in sorted(results, key=lambda item: -item[0]):
        if failed:
            break
        passing = slowest
    return passing


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trimmed cascade with one-pole OTAs over the OTA's spread")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits table")
    parser.add_argument("--unit-ohms", type=float, default=None,
                        help="resistance of one unit (default: an ngspice operating point of the kit model at tt)")
    parser.add_argument("--slowest", type=float, nargs="*", default=None,
                        help="slowest-corner unity-gain frequencies to study in MHz (default from the design's "
                             f"slowest down to {LOWEST} in steps of 1)")
    parser.add_argument("--ota", type=float, nargs=4, default=None,
                        metavar=("SLOWEST", "SPREAD", "GAIN", "GAIN_SPREAD"),
                        help="design for this OTA spread, in MHz, times and dB (default the measured one)")
    options = parser.parse_args(arguments)

    try:
        limits = read_limits(options.limits)
        if options.ota is None:
            spread = OtaSpread()
        else:
            slowest, ratio, gain, gain_spread = options.ota
            spread = OtaSpread(slowest * 1e6, ratio, gain, gain_spread)
        print(f"designing the filter for an OTA of {spread.slowest / 1e6:g} MHz at its slowest corner", flush=True)
        filter_design = design(ota=spread, unit_ohms=options.unit_ohms)
        for line in report(filter_design):
            print(f"  {line}")
        ideal = figures(filter_design.sections("ideal"), Ota())
        moved = margined(limits, ideal)
        print(f"ideal OTAs, Butterworth damping: f3db {ideal.f3db / 1e6:.3f} MHz, atten_13m2 "
              f"{ideal.atten_13m2:.2f} dB, droop_4m7 {ideal.droop_4m7:.3f} dB")
        print("limits with 20 % margin: " + ", ".join(
            f"{name} {shown(name, low)} to {shown(name, high)}" for name, (low, high) in moved.items()))
        top = math.floor(spread.slowest / 1e6)
        scan = tuple(range(top, LOWEST - 1, -1)) if options.slowest is None else tuple(options.slowest)
        print("slowest  f3db low   f3db high  atten   droop   codes  margin", flush=True)
        results = []
        for slowest in scan:
            found = points(filter_design, slowest * 1e6)
            extremes = worst(found)
            failed = misses(extremes, moved)
            codes = sorted({point.code for point in found})
            print(f"{slowest:5.1f}  {extremes['f3db low'].figures.f3db / 1e6:8.3f}  "
                  f"{extremes['f3db high'].figures.f3db / 1e6:9.3f}  "
                  f"{extremes['atten_13m2 low'].figures.atten_13m2:6.2f}  "
                  f"{extremes['droop_4m7 high'].figures.droop_4m7:6.3f}  {codes[0]:2d}-{codes[-1]:2d}  "
                  f"{'kept' if not failed else 'lost: ' + '; '.join(failed)}", flush=True)
            if failed:
                for key, point in extremes.items():
                    print(f"         {key} at {point.label()}")
            results.append((slowest, failed))
        passing = smallest_passing(results)
        if passing is None:
            print("no slowest frequency of the scan keeps every row with 20 % margin")
        else:
            print(f"smallest slowest-corner unity-gain frequency keeping every row with 20 % margin: {passing:g} MHz")
    except (StudyError, ModelError, ValueError, RuntimeError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
