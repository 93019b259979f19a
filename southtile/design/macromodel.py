"""Section against an ngspice macromodel"""

import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from southtile.design.cascade import ModelError, pair_quality, transfer
from southtile.design.netlist import netlist

START = 1e5
STOP = 1e9
POINTS_PER_DECADE = 100
SECONDS = 60
REFINE_STEPS = 8
DATA = "gain.data"


class MacromodelError(RuntimeError):
    pass


def deck(section, ota):
    """An ngspice deck of the section with one-pole OTAs, driven differentially, that writes its gain."""
    if ota.ideal:
        raise ValueError("ota = Ota(): rule 'ota': the macromodel needs a one-pole OTA, since ngspice has no "
                         "infinite gain")
    return "\n".join([
        f"* {section.topology} section with one-pole OTAs",
        netlist(section, ota),
        "Vinp inp 0 dc 0 ac 0.5",
        "Vinn inn 0 dc 0 ac 0.5 180",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}",
        "let gain = v(outp) - v(outn)",
        f"wrdata {DATA} gain",
        ".endc",
        ".end",
        ""])


def parse_data(text):
    """Frequencies in Hz and the complex gain from the rows that wrdata wrote."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MacromodelError(f"line {number} of the gain data is not three numbers: {line.strip()!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise MacromodelError(f"line {number} of the gain data is not three finite numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MacromodelError(f"the gain data holds {len(rows)} row, where a sweep is expected")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MacromodelError("the frequencies of the gain data do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def simulate(section, ota):
    """Run the deck in ngspice and return its frequencies and gain."""
    if shutil.which("ngspice") is None:
        raise MacromodelError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="macromodel_") as folder:
        path = Path(folder) / "section.sp"
        path.write_text(deck(section, ota))
        try:
            run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=SECONDS,
                                 cwd=folder)
        except subprocess.TimeoutExpired:
            raise MacromodelError(f"ngspice did not finish within {SECONDS} s") from None
        output = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"^\s*Error", output, re.M):
            raise MacromodelError(f"ngspice failed (exit {run.returncode}): {output.strip()[-400:]}")
        data = Path(folder) / DATA
        if not data.exists():
            raise MacromodelError("ngspice wrote no gain data")
        return parse_data(data.read_text())


def fit_poles(frequencies, gain, numerator_degree, denominator_degree, reference):
    """The poles in rad/s of the rational function of the given degrees that fits the gain.

    The fit is linear in the coefficients once the gain multiplies the denominator (Levy's method), and
    each further step weights the rows by the last denominator (Sanathanan and Koerner), which takes
    out the bias that the first step puts on the high frequencies. s is scaled by reference (rad/s).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    unknowns = numerator_degree + 1 + denominator_degree
    if frequencies.shape != gain.shape or len(frequencies) < unknowns:
        raise MacromodelError(f"{len(gain)} points of gain for {unknowns} coefficients")
    variable = 2j * math.pi * frequencies / reference
    weights = np.ones(len(variable))
    for _ in range(REFINE_STEPS):
        columns = [variable ** power for power in range(numerator_degree + 1)]
        columns += [-gain * variable ** power for power in range(1, denominator_degree + 1)]
        matrix = np.array(columns).T * weights[:, None]
        target = gain * weights
        real_matrix = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(real_matrix, axis=0)
        solution, *_ = np.linalg.lstsq(real_matrix / scale, np.concatenate([target.real, target.imag]), rcond=None)
        solution = solution / scale
        denominator = np.concatenate([[1.0], solution[numerator_degree + 1:]])
        weights = 1 / np.abs(np.polynomial.polynomial.polyval(variable, denominator))
    if not np.all(np.isfinite(denominator)):
        raise MacromodelError("the fit of the gain gave no finite denominator")
    return np.sort_complex(np.roots(denominator[::-1]) * reference)


def section_quality(section, ota):
    """Q and pole frequency (Hz) of the section's dominant pair, from ngspice's gain of the macromodel."""
    numerator, denominator = transfer(section, ota)
    frequencies, gain = simulate(section, ota)
    found = fit_poles(frequencies, gain, numerator.degree(), denominator.degree(), 2 * math.pi * section.centre)
    try:
        return pair_quality(found, 2 * math.pi * section.centre)
    except ModelError as error:
        raise MacromodelError(f"the poles fitted to ngspice's gain: {error}") from None
