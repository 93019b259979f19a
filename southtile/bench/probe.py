"""Loop-break copies of a cell for its benches"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

SECONDS = 1200
MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$")

# Place of each terminal that a break moves, on a kit MOSFET line
TERMINALS = {"gate": 1, "drain": 0}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    rest: tuple


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple


@dataclass(frozen=True)
class Break:
    """Move one terminal of every device of a polarity on a net to a net of its own.

    A drain break moves only devices whose source sits on their body net (see terminal_index).

    The new net is net__terminal, and the copy brings out both nets as ports,
    so a deck closes the break with a source of its own.
    """

    net: str
    terminal: str
    polarity: str

    def __post_init__(self):
        if self.terminal not in TERMINALS:
            raise NetlistError(f"terminal = {self.terminal!r}: a break moves a gate or a drain")
        if self.polarity not in ("n", "p", "np"):
            raise NetlistError(f"polarity = {self.polarity!r}: a break moves nfet, pfet or both (n, p, np)")

    @property
    def moved(self):
        return f"{self.net}__{self.terminal}"


def logical_lines(text):
    """The lines of a netlist with continuations joined and comments left out."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$ ")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """The subcircuits of a netlist, by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("an .ends closes no subcircuit")
            name, ports, elements = current
            subcircuits[name] = Subcircuit(name, ports, tuple(elements))
            current = None
        elif keyword.startswith("."):
            if current is not None:
                raise NetlistError(f"unparsed line inside {current[0]}: {line}")
        elif current is not None:
            current[2].append(element(words, line))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def element(words, line):
    """One element line as its name, nodes and the rest."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if len(plain) < 3:
            raise NetlistError(f"unparsed instance: {line}")
        last = plain[-1]
        return Element(words[0], tuple(words[1:last]), tuple(words[last:]))
    if kind in "rcl":
        if len(words) < 4:
            raise NetlistError(f"unparsed element: {line}")
        return Element(words[0], tuple(words[1:3]), tuple(words[3:]))
    raise NetlistError(f"element kind {words[0][0]!r} is not one a cell holds: {line}")


def flatten(subcircuits, top):
    """The leaf elements of a subcircuit, inner nets named by their instance path."""
    if top.lower() not in subcircuits:
        raise NetlistError(f"the netlist holds no subcircuit {top}")
    leaves = []

    def walk(name, mapping, prefix, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests more than 20 deep")
        for item in subcircuits[name].elements:
            nodes = tuple(net(node, mapping, prefix) for node in item.nodes)
            inner = item.rest[0].lower() if item.name[0].lower() == "x" else None
            if inner in subcircuits:
                ports = subcircuits[inner].ports
                if len(ports) != len(nodes):
                    raise NetlistError(f"instance {prefix}{item.name} gives {len(nodes)} nodes to {inner}, "
                                       f"which has {len(ports)} ports")
                walk(inner, dict(zip(ports, nodes)), f"{prefix}{item.name}_", depth + 1)
            else:
                leaves.append(Element(f"{prefix}{item.name}", nodes, item.rest))

    top_ports = subcircuits[top.lower()].ports
    walk(top.lower(), {port: port for port in top_ports}, "", 0)
    return top_ports, leaves


def net(node, mapping, prefix):
    if node == "0":
        return node
    return mapping.get(node, f"{prefix}{node}")


def polarity(leaf):
    """n or p for a kit MOSFET, or None."""
    if leaf.name[0].lower() != "x":
        return None
    match = MOS.match(leaf.rest[0].lower())
    return match.group(1) if match else None


def terminal_index(leaf, item):
    """Where a break moves a terminal of a kit MOSFET line, or None if it moves none there.

    A gate break moves the gate on the net. A drain break moves the channel
    terminal on the net of a device whose other channel terminal is its body
    net, in either order, since Magic lists a device's source or drain first
    as it finds them.
    """
    if item.terminal == "gate":
        return TERMINALS["gate"] if leaf.nodes[TERMINALS["gate"]] == item.net else None
    drain, source, body = leaf.nodes[0], leaf.nodes[2], leaf.nodes[3]
    if drain == item.net and source == body:
        return 0
    if source == item.net and drain == body:
        return 2
    return None


def broken(leaves, breaks):
    """The leaves with each break's terminals moved, or a NetlistError where a break moves nothing."""
    result = list(leaves)
    for item in breaks:
        moved = 0
        for number, leaf in enumerate(result):
            kind = polarity(leaf)
            if kind is None or kind not in item.polarity:
                continue
            index = terminal_index(leaf, item)
            if index is None:
                continue
            nodes = list(leaf.nodes)
            nodes[index] = item.moved
            result[number] = Element(leaf.name, tuple(nodes), leaf.rest)
            moved += 1
        if not moved:
            raise NetlistError(f"no {item.polarity}fet {item.terminal} lies on net {item.net}")
    return result


def probe_copy(text, top, breaks, name, exposed=()):
    """A flat copy of subcircuit top named name, with the breaks made and both nets of each brought out.

    The inner nets in exposed are brought out too, after those of the breaks.
    """
    ports, leaves = flatten(parse(text), top)
    extra = []
    for item in breaks:
        for node in (item.net, item.moved):
            if node not in ports and node not in extra:
                extra.append(node)
    for node in exposed:
        if node in ports or node in extra:
            raise NetlistError(f"net {node} is brought out twice")
        if not any(node in leaf.nodes for leaf in leaves):
            raise NetlistError(f"no element of {top} lies on net {node}")
        extra.append(node)
    lines = [f".subckt {name} {' '.join(ports + tuple(extra))}"]
    lines += [" ".join((leaf.name,) + leaf.nodes + leaf.rest) for leaf in broken(leaves, breaks)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# Inner nets of the OTA that the balance bench drives
OTA_NODES = ("first_p", "first_n", "first_cm", "sense")

# Breaks of the OTA: both common-mode loops at the gates they drive, the second stage's drains and the tail
OTA_BREAKS = (
    Break("sense", "gate", "n"),
    Break("first_cm", "gate", "p"),
    Break("outp", "drain", "p"),
    Break("outn", "drain", "p"),
    Break("tail", "drain", "n"),
)


def deck_parts(deck_path, root):
    """The title line and the rest of a deck, with $ROOT in its includes put as the project's root."""
    title, _, body = Path(deck_path).read_text().replace("$ROOT", str(root)).partition("\n")
    return title, body


def run_deck(deck_path, environment=os.environ):
    """Write the run deck from the header, the cells, the probe copy and the deck, run ngspice, echo its output."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(key):
            raise NetlistError(f"{key} is not set, so this runs only as a signoff command bench")
    folder = Path(environment["SIGNOFF_DIR"])
    cells = Path(environment["SIGNOFF_NETLIST"]).read_text()
    # signoff starts a command bench in the project's root
    title, body = deck_parts(deck_path, Path.cwd())
    print(f"building ota_probe and ota_nodes from {environment['SIGNOFF_NETLIST']}", file=sys.stderr, flush=True)
    probe = probe_copy(cells, "ota", OTA_BREAKS, "ota_probe")
    nodes = probe_copy(cells, "ota", (), "ota_nodes", OTA_NODES)
    run = folder / "run.sp"
    run.write_text(f"{title}\n.include {environment['SIGNOFF_HEADER']}\n{cells}\n{probe}\n{nodes}\n{body}")
    print(f"running ngspice on {run}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True,
                                timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"ngspice did not finish within {SECONDS} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
        raise NetlistError(f"ngspice failed (exit {result.returncode}), see {folder / 'run.log'}")


def main(argv):
    if len(argv) != 2:
        print("usage: python -m southtile.bench.probe DECK", file=sys.stderr)
        return 2
    try:
        run_deck(argv[1])
    except (NetlistError, OSError) as error:
        print(f"probe bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
