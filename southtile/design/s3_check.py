"""Extracted S3 against the design code"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from southtile.cells.filter import S3_DAMPING
from southtile.design.cascade import Ota, Section, pair_quality, section_quality
from southtile.design.elements import FREQUENCY, OTA_INPUT, UNITS_PER_RESISTOR
from southtile.design.macromodel import fit_poles, parse_data
from southtile.tech import sky130

CONFIG = "signoff/if_filter.toml"
SECTION = Path("build/spice/if_filter_s3.spice")
EXTRACTED = Path("build/extracted")
FOLDER = Path("build/design_check")
POSITIONS = ("ota_ac_s3_damped", "ota_ac_s3_lossless")
STRING = "resstring_w1p41_l1p66_u8_g1_d1"
FIT_START = 1e5
FIT_STOP = 2e8
TOLERANCE = 0.02
SECONDS = 300
DATA = "gain.data"


class S3CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """The corner and code of the comparison."""

    corner: str = "ss_low_rc"
    process: str = "ss"
    passives: str = "low"
    temp: float = 85.0
    vdd: float = 1.62
    code: int = 21


def run_command(command, what, allowed=(0,), folder=None):
    """Run a command in folder, or the project's root, and return its output, or fail naming what it was for.

    signoff sim exits 1 when a row of the bench fails at the point, which leaves its figures standing, so
    allowed lists the exit codes that still hand over the output. A line that starts with Error fails too.
    """
    if shutil.which(command[0]) is None:
        raise S3CheckError(f"{command[0]} is not on PATH, which {what} needs")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise S3CheckError(f"{what} did not finish within {SECONDS} s") from None
    output = done.stdout + done.stderr
    if done.returncode not in allowed or re.search(r"^\s*Error", output, re.M):
        raise S3CheckError(f"{what} failed (exit {done.returncode}): {output.strip()[-400:]}")
    return output


def subckt(text, name):
    """The lines of one subcircuit, from .subckt to .ends."""
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not match:
        raise S3CheckError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def compose(section, ota, bank):
    """S3's netlist with the extracted OTA and the extracted gallery bank in place of its own."""
    for name in ("ota", "if_filter_bank", "if_filter_s3"):
        subckt(section, name)
    extracted_ota = subckt(ota, "ota")
    extracted_bank = subckt(bank, "gallery_cap_bank")
    kept = section.replace(subckt(section, "ota"), "").replace(subckt(section, "if_filter_bank"), "")
    renamed = re.sub(r"^\.subckt gallery_cap_bank ", ".subckt if_filter_bank ", extracted_bank, count=1, flags=re.M)
    return kept + extracted_ota + renamed


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def deck(point):
    """S3 driven differentially at the point, with a copy of its bank at the code and at code 0 and one
    8-unit string, which give the elements that the design code takes."""
    trims = "".join(f"Vtrim{bit} trim{bit} 0 {{vdd * {value}}}\n" for bit, value in enumerate(bits(point.code)))
    return f"""* S3 with the extracted OTA and trim bank at {point.corner}, code {point.code}
{sky130.model_header(point.process, point.passives)}.temp {point.temp}
.param vdd = {point.vdd}
.param vcm = {{vdd / 2}}
.include cells.spice

Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Ibias_damped vdd ibias_damped 10u
Ibias_lossless vdd ibias_lossless 10u
Vinp inp 0 dc {{vcm}} ac 0.5
Vinn inn 0 dc {{vcm}} ac 0.5 180
{trims}Xs3 vdd 0 inp inn outp outn vcm ibias_damped ibias_lossless trim0 trim1 trim2 trim3 trim4 if_filter_s3
.nodeset v(xs3.x0.first_p)={{vdd - 0.75}} v(xs3.x0.first_n)={{vdd - 0.75}}
.nodeset v(xs3.x8.first_p)={{vdd - 0.75}} v(xs3.x8.first_n)={{vdd - 0.75}}

* the bank at the code and at code 0, top_p driven and every bottom at the common mode
Vtop top 0 dc {{vcm}} ac 1
Vtop0 top0 0 dc {{vcm}} ac 1
Vbottom bottom 0 dc {{vcm}} ac 0
Vbottom0 bottom0 0 dc {{vcm}} ac 0
Vsides sides 0 dc {{vcm}} ac 0
Xbank top bottom sides sides 0 trim0 trim1 trim2 trim3 trim4 if_filter_bank
Xbank0 top0 bottom0 sides sides 0 0 0 0 0 0 if_filter_bank

* one string of the design's R with 1 mV across it
Vstring string_a 0 1m
Xstring string_a 0 0 {STRING}

.control
set num_threads=1
set wr_singlescale
op
let r8 = -1m / i(vstring)
print r8
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let omega = 2 * pi * {FREQUENCY:g}
let c_side = imag(i(vbottom)) / omega
let c_total = -imag(i(vtop)) / omega
let c_side0 = imag(i(vbottom0)) / omega
let series = real(1 / i(vbottom))
let series0 = real(1 / i(vbottom0))
print c_side c_total c_side0 series series0
ac dec 100 {FIT_START:g} {FIT_STOP:g}
let gain = v(outp) - v(outn)
wrdata {DATA} gain
.endc
.end
"""


FIGURES = ("r8", "c_side", "c_total", "c_side0", "series", "series0")


def parse_figures(text, names=FIGURES, error=S3CheckError):
    """The figures that ngspice printed as name = number, each once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"^(?:\S+\.)?{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise error(f"ngspice printed {name} {len(values)} times, where once is expected")
        try:
            value = float(values[0])
        except ValueError:
            raise error(f"ngspice printed {name} as {values[0]!r}, which is not a number") from None
        if not math.isfinite(value):
            raise error(f"ngspice printed {name} as {value}, which is not finite")
        found[name] = value
    return found


def parse_ota(text, bench):
    """gbw (MHz), delay (ns), gain (dB) and c_in (fF) from the output of signoff sim of one loop bench."""
    found = {}
    for name in ("gbw", "delay", "gain", "c_in"):
        values = re.findall(rf"\b{name}=([-+0-9.eE]+)", text)
        if len(values) != 1:
            raise S3CheckError(f"signoff sim of {bench} printed {name} {len(values)} times, where once is expected")
        value = float(values[0])
        if not math.isfinite(value):
            raise S3CheckError(f"signoff sim of {bench} printed {name} as {value}, which is not finite")
        found[name] = value
    if not (found["gbw"] > 0 and found["gain"] > 0 and found["c_in"] > 0):
        raise S3CheckError(f"signoff sim of {bench} printed gbw {found['gbw']}, gain {found['gain']} and c_in "
                           f"{found['c_in']}, where all are positive")
    return found


def model_ota(figures):
    """The design code's OTA for both integrators, the mean of the two positions' figures."""
    count = len(figures)
    return Ota(sum(item["gbw"] for item in figures) * 1e6 / count, sum(item["gain"] for item in figures) / count,
               sum(item["delay"] for item in figures) * 1e-9 / count)


def input_capacitance(figures):
    """The OTA's input capacitance in farads, the mean of the two positions' c_in."""
    return sum(item["c_in"] for item in figures) * 1e-15 / len(figures)


def model_section(elements, ota_input=OTA_INPUT):
    """S3 with the deck's string, bank and load and the OTA's input, as the design code draws it."""
    resistance = elements["r8"]
    capacitance = elements["c_side"]
    switched = (capacitance - elements["c_side0"]) / capacitance
    if not (resistance > 0 and capacitance > 0 and 0 < switched < 1):
        raise S3CheckError(f"the deck gave R {resistance!r}, C {capacitance!r} and a switched part of {switched!r}")

    # The series resistance of the switched units is the rise over code 0, seen through their share of C
    rise = elements["series"] - elements["series0"]
    switch_time = rise * capacitance / switched
    if not (switch_time > 0):
        raise S3CheckError(f"the bank's series resistance falls from code 0 to the code ({rise!r} ohm)")
    summing = elements["c_total"] - capacitance + ota_input
    return Section("tow_thomas", resistance, S3_DAMPING * resistance / UNITS_PER_RESISTOR, capacitance, 0.0,
                   summing, switched, switch_time)


def bench_quality(frequencies, gain):
    """Q and pole frequency (Hz) of the dominant pair of the deck's gain."""
    poles = fit_poles(frequencies, gain, 1, 4, 2 * math.pi * FREQUENCY)
    return pair_quality(poles, 2 * math.pi * FREQUENCY)


def compare(model, bench):
    """The relative distance of the bench's Q from the design code's, and whether it is within 2 %."""
    error = bench / model - 1
    return error, abs(error) < TOLERANCE


def run(point=Point()):
    """Extract the OTA and the bank, run S3 and the two loop benches, and return the design code's and the
    bench's Q and pole frequency."""
    print(f"extracting ota and gallery_cap_bank for S3 at {point.corner}, code {point.code}", flush=True)
    run_command(["signoff", "extract", CONFIG, "ota", "gallery_cap_bank"], "signoff extract")
    texts = {}
    for path in (SECTION, EXTRACTED / "ota.spice", EXTRACTED / "gallery_cap_bank.spice"):
        if not path.exists():
            raise S3CheckError(f"{path} is missing")
        texts[path] = path.read_text()
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "cells.spice").write_text(compose(*texts.values()))
    (FOLDER / "s3.sp").write_text(deck(point))
    data = FOLDER / DATA
    if data.exists():
        data.unlink()

    # loop benches at the point for the OTA's figures
    otas = []
    for bench in POSITIONS:
        print(f"running {bench} at {point.corner}, code {point.code}", flush=True)
        output = run_command(["signoff", "sim", CONFIG, bench, "--corner", point.corner, "--at",
                              f"code={point.code}", "--out", str(FOLDER / bench)], f"signoff sim {bench}", (0, 1))
        otas.append(parse_ota(output, bench))

    print("running S3 in ngspice", flush=True)
    output = run_command(["ngspice", "-b", "s3.sp"], "ngspice on S3", folder=FOLDER)
    if not data.exists():
        raise S3CheckError("ngspice wrote no gain data for S3")
    elements = parse_figures(output)
    section = model_section(elements, input_capacitance(otas))
    ota = model_ota(otas)
    frequencies, gain = parse_data(data.read_text())
    bench = bench_quality(frequencies, gain)
    model = section_quality(section, ota)
    ideal = section_quality(Section(section.topology, section.resistance, section.damping, section.capacitance,
                                    0.0, section.summing), ota)
    return {"section": section, "ota": ota, "model": model, "bench": bench, "without_switches": ideal,
            "data_points": int(np.size(frequencies))}
