"""SKY130 technology table"""

import functools
import math
import os
import re
from collections import namedtuple
from pathlib import Path

KIT = "sky130"
VARIANT = "sky130A"
GRID_NM = 5

DEVICES = {
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n", "min_w": 0.42, "min_l": 0.35,
                      "magic_types": ("nfetlvt", "ndiff", "ndc")},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "min_w": 0.42, "min_l": 0.35,
                      "magic_types": ("pfetlvt", "pdiff", "pdc")},
}

# Rules the primitives draw to, by the kit's own names
USED_RULES = (
    "poly.1a", "poly.2", "poly.7", "poly.8",
    "difftap.1_a", "difftap.3",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.11", "licon.14", "licon.9 + psdm.5a", "licon.4",
    "li.1", "li.3", "li.5", "li.6",
    "mcon.1", "mcon.2", "met1.4", "met1.5", "met1.1", "met1.2", "met1.6",
    "via.1a_a", "via.2", "via.4a", "via.5a",
    "m2.1", "m2.2", "m2.4", "m2.5", "m2.6",
    "diff/tap.8", "diff/tap.9", "diff/tap.10", "diff/tap.11",
    "nwell.1", "nwell.2a", "nsdm.1", "nsdm.2", "psdm.1", "psdm.2",
    "psd.5a", "nsd.5a", "lvtn.1a", "lvtn.2", "npc.1", "npc.2",
    "licon.1c + li.5", "urpm.1a", "urpm.2", "P+ poly.1a",
    "capm.3", "capm.4", "capm.8 - via2.4", "capm.11",
    "via2.1a_a", "via2.2", "via2.4", "via2.5", "m3.6",
    "via3.1_a", "via3.2", "via3.5", "m4.1", "m4.3",
)

# Enclosures that the kit states only as Magic's GDS output rules
OUTPUT_GROWS = {"lvtn.4b": ("LVTN", 0.18), "npc.5": ("NPC", 0.1)}


class TechError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / VARIANT


def klayout_deck():
    return pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc"


def magic_tech():
    return pdk_root() / "libs.tech/magic/sky130A.tech"


def magic_cells():
    return pdk_root() / "libs.tech/magic/sky130A.tcl"


def combined_models():
    return pdk_root() / "libs.tech/combined"


def model_file(device, corner):
    return pdk_root() / "libs.ref/sky130_fd_pr/spice" / f"{DEVICES[device]['model']}__{corner}.pm3.spice"


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TechError(f"cannot read the kit file {path}: {error}") from error


def parse_klayout_layers(text):
    """Layer numbers from the deck's input definitions."""
    wildcards = {m.group(1): (int(m.group(2)), int(m.group(3)))
                 for m in re.finditer(r'^(\w+)_wildcard\s*=\s*"(\d+)/(\d+)"', text, re.M)}
    layers = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(?:polygons|input)\(([^)]*)\)", text, re.M):
        name, argument = match.group(1), match.group(2).strip()
        numbers = re.fullmatch(r"(\d+)\s*,\s*(\d+)", argument)
        if numbers:
            layers[name] = (int(numbers.group(1)), int(numbers.group(2)))
        elif argument.endswith("_wildcard") and argument[:-9] in wildcards:
            layers[name] = wildcards[argument[:-9]]
    return layers


def parse_klayout_rules(text):
    """Rule values in um from the deck's messages, 'name : words : 0.15um'."""
    rules = {}
    pattern = r'output\("[^"]*",\s*"\s*([\w./]+)\s*:[^"]*:\s*([0-9.]+)\s*um²?\s*"\)'
    for match in re.finditer(pattern, text):
        name, value = match.group(1), float(match.group(2))
        rules[name] = max(value, rules.get(name, 0.0))
    return rules


RULE_KEYWORDS = ("width", "spacing", "surround", "overhang", "extend", "area", "edge4way")


def parse_magic_aliases(text):
    """Alias names of Magic's tech file, each expanded to plain layer types."""
    start = text.find("\naliases\n")
    if start < 0:
        return {}
    end = text.find("\nend\n", start)
    raw = {}
    for line in text[start + 9:end].splitlines():
        words = line.split()
        if len(words) == 2:
            raw[words[0]] = words[1].split(",")

    def expand(name, seen):
        name = name.lstrip("*")
        if name not in raw or name in seen:
            return {name}
        types = set()
        for part in raw[name]:
            types |= expand(part, seen | {name})
        return types

    return {name: frozenset(expand(name, frozenset())) for name in raw}


def parse_magic_rule_lines(text):
    """Each rule line of Magic's full DRC style as (name, value in um, layer types)."""
    start = text.find("\ndrc\n")
    if start < 0:
        raise TechError("Magic's tech file has no drc section")
    end = text.find("\nend\n", start)
    body = text[start:end].replace("\\\n", " ")
    aliases = parse_magic_aliases(text)
    lines = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0] not in RULE_KEYWORDS:
            continue
        names = re.findall(r"\(([\w./+ *-]+)\)\s*\"?\s*$", line)
        if not names:
            continue
        numbers = [index for index, word in enumerate(words) if re.fullmatch(r"\d+", word)]
        if not numbers:
            continue
        value = int(words[numbers[0]]) / (1e6 if words[0] == "area" else 1000.0)
        groups = []
        for word in words[1:numbers[0]]:
            types = set()
            for part in word.split(","):
                part = part.split("/")[0].lstrip("*")
                types |= aliases.get(part, {part})
            groups.append(frozenset(types))
        lines.append((names[0], value, tuple(groups)))
    return lines


def parse_magic_rules(text):
    """Rule values in um from the full DRC style of Magic's tech file, the largest of each name."""
    rules = {}
    for name, value, _ in parse_magic_rule_lines(text):
        rules[name] = max(value, rules.get(name, 0.0))
    return rules


def parse_magic_grows(text):
    """Growth of each GDS output layer in um, from its first grow line."""
    start = text.find("\nstyle gdsii")
    if start < 0:
        raise TechError("Magic's tech file has no gdsii output style")
    grows = {}
    for block in re.split(r"\n\s*\n", text[start:text.find("\nstyle ", start + 1)]):
        header = re.match(r"\s*layer\s+(\w+)\s", block)
        grow = re.search(r"^\s*grow\s+(\d+)", block, re.M)
        if header and grow and header.group(1) not in grows:
            grows[header.group(1)] = int(grow.group(1)) / 1000.0
    return grows


def load():
    """Read layers and rules from the kit, and fail on any rule it lacks."""
    deck = _read(klayout_deck())
    tech = _read(magic_tech())
    layers = parse_klayout_layers(deck)
    rules = parse_klayout_rules(deck)
    lines = parse_magic_rule_lines(tech)
    for name, value, _ in lines:
        rules[name] = max(value, rules.get(name, 0.0))
    grows = parse_magic_grows(tech)
    for rule, (layer, _) in OUTPUT_GROWS.items():
        if layer in grows:
            rules[rule] = grows[layer]
    missing = [name for name in USED_RULES + tuple(OUTPUT_GROWS) if name not in rules]
    if missing:
        raise TechError(f"the kit's decks lack the rules {', '.join(missing)}")
    return layers, rules, lines


LAYERS_FROM_DECK, RULES, MAGIC_LINES = load()

# Drawing, pin and label purposes of the layers the primitives use
LAYERS = {
    "nwell": LAYERS_FROM_DECK["nwell"], "diff": LAYERS_FROM_DECK["diff"], "tap": LAYERS_FROM_DECK["tap"],
    "poly": LAYERS_FROM_DECK["poly"], "licon": LAYERS_FROM_DECK["licon"], "npc": LAYERS_FROM_DECK["npc"],
    "nsdm": LAYERS_FROM_DECK["nsdm"], "psdm": LAYERS_FROM_DECK["psdm"], "lvtn": LAYERS_FROM_DECK["lvtn"],
    "li": LAYERS_FROM_DECK["li"], "mcon": LAYERS_FROM_DECK["mcon"], "met1": LAYERS_FROM_DECK["m1"],
    "via": LAYERS_FROM_DECK["via"], "met2": LAYERS_FROM_DECK["m2"], "via2": LAYERS_FROM_DECK["via2"],
    "met3": LAYERS_FROM_DECK["m3"], "polyres": LAYERS_FROM_DECK["poly_rs"], "urpm": LAYERS_FROM_DECK["urpm"],
    "capm": LAYERS_FROM_DECK["capm"], "via3": LAYERS_FROM_DECK["via3"], "met4": LAYERS_FROM_DECK["m4"],
}
PIN_PURPOSE = 16
LABEL_PURPOSE = 5
LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
METALS = ("li", "met1", "met2", "met3", "met4")


def snap(nm):
    """Round a length in nm down to the grid."""
    return nm // GRID_NM * GRID_NM


def up_to_grid(um):
    """A length in um as nm, rounded up to the grid."""
    return int(math.ceil(round(um * 1000) / GRID_NM) * GRID_NM)


def rule_nm(name):
    """A rule in nm, rounded up to the grid."""
    return up_to_grid(RULES[name])


# Layer types that every device row draws besides its own
SHARED_TYPES = frozenset({"poly", "pc"})


def device_rule(name, device, lines=None):
    """A front-end rule in um as it applies to one device, or None where no line of it does.

    Magic states some rules once for each kind of device, such as licon.11 for
    logic, SRAM and SONOS gates. A line applies where each of its layer lists
    names a type that the device's row draws, and the largest such value is taken.
    """
    lines = MAGIC_LINES if lines is None else lines
    own = set(DEVICES[device]["magic_types"]) | SHARED_TYPES
    values = [value for rule, value, groups in lines
              if rule == name and all(group & own for group in groups)]
    if not any(rule == name for rule, _, _ in lines):
        raise TechError(f"Magic's tech file has no rule {name}")
    return max(values) if values else None


def device_rule_nm(name, device, absent=None):
    """A device's rule in nm, rounded up to the grid.

    Where no line of the rule applies to the device, absent is returned, and
    with no absent given that is an error of the kit's tech file.
    """
    value = device_rule(name, device)
    if value is None:
        if absent is None:
            raise TechError(f"no line of the rule {name} applies to {device}")
        return absent
    return up_to_grid(value)


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit = {kit!r}: rule 'kit': only {KIT!r} is supported")


# Process corners whose model files bound the sizes a primitive may take
MODEL_CORNERS = ("tt", "ss", "ff", "sf", "fs")
BIN_KEYS = ("lmin", "lmax", "wmin", "wmax")

Bin = namedtuple("Bin", "l_min l_max w_min w_max")


def parse_model_bins(text):
    """The length and width range in nm of each .model card of a binned model file."""
    cards = re.split(r"^\s*\.model\s+", text, flags=re.M | re.I)[1:]
    if not cards:
        raise TechError("the model file has no .model card")
    bins = []
    for card in cards:
        name = card.split(None, 1)[0]

        # end the card at the next dot command
        card = re.split(r"^\s*\.", card, maxsplit=1, flags=re.M)[0]
        found = {}
        for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", card, re.I):
            key = key.lower()
            if key in found:
                raise TechError(f"the model card {name} gives {key} twice")
            try:
                found[key] = round(float(value) * 1e9)
            except ValueError:
                raise TechError(f"the model card {name} gives {key} = {value}, which is not a number") from None
        missing = [key for key in BIN_KEYS if key not in found]
        if missing:
            raise TechError(f"the model card {name} lacks {', '.join(missing)}")
        bins.append(Bin(*(found[key] for key in BIN_KEYS)))
    return bins


def read_model_bins(path):
    try:
        return parse_model_bins(_read(path))
    except TechError as error:
        raise TechError(f"{path}: {error}") from error


@functools.lru_cache(maxsize=None)
def model_bins(device):
    """The bins of a device's model at each process corner."""
    return {corner: read_model_bins(model_file(device, corner)) for corner in MODEL_CORNERS}


# Precision resistor
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"

# Magic reads a head's contact region 80 nm into the marked body, and
# extracts the length of the marker
RESISTOR_MARKER_OVERLAP = 80
PASSIVES = ("typical", "high", "low")

ResistorCell = namedtuple("ResistorCell", "model l_min rho term")


def resistor_model_file():
    return combined_models() / "rescap/sky130_fd_pr__model__res.model.spice"


def parse_resistor_widths(text):
    """The width in nm of each fixed-width res_xhigh_po subcircuit of the kit's model file."""
    widths = {}
    pattern = rf"^\.subckt\s+({RESISTOR_MODEL}_(\d+)p(\d+))\b(.*?)^\.ends"
    for match in re.finditer(pattern, text, re.M | re.S):
        name, whole, fraction, body = match.groups()
        found = re.search(r"\bw\s*=\s*([0-9.]+)", body)
        if not found:
            raise TechError(f"the subcircuit {name} gives no width")
        width = round(float(found.group(1)) * 1000)
        if width != int(whole) * 1000 + int(fraction.ljust(3, "0")[:3]):
            raise TechError(f"the subcircuit {name} gives w = {found.group(1)}, which its name does not")
        widths[width] = name
    if not widths:
        raise TechError(f"the model file has no {RESISTOR_MODEL} subcircuit of fixed width")
    return widths


def device_defaults(text, name, keys, error=TechError):
    """The numbers that Magic's device script gives for keys in the defaults of one device."""
    match = re.search(rf"proc sky130::{name}_defaults \{{\}} \{{\s*return \{{(.*?)\}}\s*\}}", text, re.S)
    if not match:
        raise error(f"Magic's device script has no defaults for {name}")
    words = match.group(1).replace("\\\n", " ").split()
    values = {}
    for key in keys:
        if key not in words:
            raise error(f"the defaults of {name} give no {key}")
        try:
            values[key] = float(words[words.index(key) + 1])
        except (IndexError, ValueError):
            raise error(f"the defaults of {name} give {key} with no number") from None
    return values


def parse_resistor_defaults(text, models):
    """Each width's shortest length in nm, sheet resistance and head term from Magic's device defaults."""
    cells = {}
    for width, name in models.items():
        values = device_defaults(text, name, ("lmin", "rho", "term"))
        cells[width] = ResistorCell(name, up_to_grid(values["lmin"]), values["rho"], values["term"])
    return cells


@functools.lru_cache(maxsize=None)
def resistor_cells():
    """The kit's res_xhigh_po widths in nm, each with its model and Magic's defaults."""
    models = parse_resistor_widths(_read(resistor_model_file()))
    return parse_resistor_defaults(_read(magic_cells()), models)


def passive_level(passives):
    """The word that the kit's model files use for a passive corner."""
    if passives not in PASSIVES:
        raise ValueError(f"passives = {passives!r}: rule 'corner': the passive corner must be one of "
                         f"{', '.join(PASSIVES)}")
    return {"typical": "nom", "high": "high", "low": "low"}[passives]


def model_header(process, passives):
    """The model lines of an ngspice deck at a process corner and a passive corner.

    The list is the kit's combined model library, as the sign-off simulations load it.
    """
    if process not in MODEL_CORNERS:
        raise ValueError(f"process = {process!r}: rule 'corner': the process corner must be one of "
                         f"{', '.join(MODEL_CORNERS)}")
    folder = combined_models()
    level = passive_level(passives)
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    for name in files:
        path = folder / name
        if not path.exists():
            raise TechError(f"the kit has no model file {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"
