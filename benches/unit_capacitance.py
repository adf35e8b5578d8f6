#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# unit_capacitance.py    MIM unit capacitance of an extracted array
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import BenchFailure, execute, figure, library_lines  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
PDK       = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FREQUENCY = 1e6

# ============================================================================
# Kits
# ============================================================================

# sky130A device lines carry bare microns, ihp-sg13g2 lines carry metres with
# a unit suffix.
KITS = {
    "sky130": {
        "device":   "sky130_fd_pr__cap_mim_m3_1",
        "sections": {"nominal": "tt", "low": "ll", "high": "hh"},
        "microns":  1.0,
    },
    "sg13g2": {
        "device":   "cap_cmim",
        "library":  PDK / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib",
        "sections": {"nominal": "cap_typ", "low": "cap_bcs", "high": "cap_wcs"},
        "microns":  1e6,
    },
}
ALIASES = {"sky130": "sky130", "sky130A": "sky130", "sg13g2": "sg13g2", "ihp-sg13g2": "sg13g2"}

# Area density (fF/um2), perimeter density (fF/um) and bias (um) of
# MimModel, as mim_model of each kit gives them.
MODELS = {
    "sky130": {"nominal": (2.00, 0.0, 0.150), "low": (1.78, 0.0, 0.055), "high": (2.23, 0.0, 0.245)},
    "sg13g2": {"nominal": (1.50, 0.04, 0.0), "low": (0.9 * 1.50, 0.04, 0.0), "high": (1.1 * 1.50, 0.04, 0.0)},
}


def kit_name(name):
    if name not in ALIASES:
        raise BenchFailure(f"unknown kit '{name}'; accepted kits are {', '.join(ALIASES)}")
    return ALIASES[name]


def check_corner(corner):
    if corner not in MODELS["sky130"]:
        raise BenchFailure(f"unknown capacitor corner '{corner}'; accepted corners are nominal, low, high")


def model_ff(kit, corner, width_um, length_um):
    area, perimeter, bias = MODELS[kit][corner]
    return area * (width_um + bias) * (length_um + bias) + perimeter * 2.0 * (width_um + length_um)


def density_ff(kit, corner, width_um, length_um):
    return MODELS[kit][corner][0] * width_um * length_um


def model_lines(kit, corner):
    section = KITS[kit]["sections"][corner]
    if kit == "sky130":
        return library_lines(section)
    library = KITS[kit]["library"]
    if not library.is_file():
        raise BenchFailure(f"no model library at {library}")
    return [f".lib {library} {section}"]


# ============================================================================
# Netlist
# ============================================================================

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

SUBSTRATE = re.compile(r"substrate|^sub!?$", re.I)
DIRECTIVES = (".end", ".global", ".option", ".options", ".param", ".include", ".lib")


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


class Subcircuit:
    def __init__(self, name, ports, parameters):
        self.name = name
        self.ports = ports
        self.parameters = parameters
        self.elements = []


def statements(path):
    """(line number, words) of every statement, with continuations joined and
    comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"no netlist at {path}")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise BenchFailure(f"{path} is not a text file") from None
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise BenchFailure(f"{path}, line {number} continues no statement")
            found[-1][1].extend(line[1:].split())
            continue
        found.append((number, line.split()))
    return found


def parse(path):
    """{name: Subcircuit} of a netlist. Every line inside a subcircuit must be
    an instance, a capacitor, a resistor or a source with a readable value."""
    cells = {}
    current = None
    for number, words in statements(path):
        keyword = words[0].lower()
        where = f"{path}, line {number}"
        if keyword == ".subckt":
            if current:
                raise BenchFailure(f"{where} opens a subcircuit inside {current.name}")
            nodes = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if len(words) < 2 or words[2:2 + len(nodes)] != nodes:
                raise BenchFailure(f"{where} is a garbled .subckt line")
            if words[1] in cells:
                raise BenchFailure(f"{where} defines {words[1]} a second time")
            current = Subcircuit(words[1], nodes, words[2 + len(nodes):])
        elif keyword == ".ends":
            if not current:
                raise BenchFailure(f"{where} closes no subcircuit")
            cells[current.name] = current
            current = None
        elif current is None:
            if keyword not in DIRECTIVES:
                raise BenchFailure(f"{where} is not understood outside a subcircuit")
        elif keyword != ".param":
            current.elements.append(element(words, where))
    if current:
        raise BenchFailure(f"{path} ends inside subcircuit {current.name}")
    return cells


def element(words, where):
    """(kind, name, nodes, model, parameters) of one line of a subcircuit."""
    kind = words[0][0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if kind == "x":
        if len(positional) < 2:
            raise BenchFailure(f"{where} is an instance without nodes or a cell")
        return ("x", words[0], positional[:-1], positional[-1], parameters)
    if kind in "crv":
        if len(positional) < 2:
            raise BenchFailure(f"{where} is a two-terminal element without its nodes")
        value = positional[2:3]
        if kind in "cr" and (len(positional) != 3 or spice_number(value[0]) is None):
            raise BenchFailure(f"{where} has no readable value")
        return (kind, words[0], positional[:2], None, parameters)
    raise BenchFailure(f"{where} is not understood")


def find_cell(path, cell):
    cells = parse(path)
    if cell not in cells:
        raise BenchFailure(f"{path} defines no subcircuit {cell}")
    return cells[cell]


# ============================================================================
# Units
# ============================================================================

def mims(subcircuit, kit, top):
    """(bottom net, width um, length um, count) of every MIM whose top plate is
    the top net."""
    device = KITS[kit]["device"]
    found = []
    for kind, name, nodes, model, parameters in subcircuit.elements:
        if kind != "x" or model.lower() != device or len(nodes) != 2 or nodes[0] != top or nodes[1] == top:
            continue
        sides = [spice_number(parameters.get(key, "")) for key in ("w", "l")]
        if None in sides:
            raise BenchFailure(f"{name} of {subcircuit.name} has no readable W and L")
        count = spice_number(parameters.get("m", parameters.get("mult", "1")))
        if count is None or count != int(count) or count < 1:
            raise BenchFailure(f"{name} of {subcircuit.name} has a multiplier that is not a whole number")
        width, length = (side * KITS[kit]["microns"] for side in sides)
        found.append((nodes[1], width, length, int(count)))
    return found


def units(schematic, kit, top):
    """{net: units} and the drawn (width, length) in um of the unit."""
    found = mims(schematic, kit, top)
    if not found:
        raise BenchFailure(f"{schematic.name} holds no {KITS[kit]['device']} on {top}")
    sizes = {(round(width, 6), round(length, 6)) for _, width, length, _ in found}
    if len(sizes) != 1:
        raise BenchFailure(f"the units of {schematic.name} come in {len(sizes)} sizes")
    counts = Counter()
    for net, _, _, count in found:
        counts[net] += count
    return dict(counts), sizes.pop()


def bottom_ports(netlist, schematic_units, kit, top):
    """Ports of the netlist under test that hold a bottom plate, in port order."""
    if top not in netlist.ports:
        raise BenchFailure(f"{top} is not a port of {netlist.name}")
    plates = set(schematic_units) | {net for net, _, _, _ in mims(netlist, kit, top)}
    if missing := [net for net in sorted(plates) if net not in netlist.ports]:
        raise BenchFailure(f"net {missing[0]} is not a port of {netlist.name} in the netlist under test")
    if empty := [net for net in sorted(plates) if schematic_units.get(net, 0) == 0]:
        raise BenchFailure(f"net {empty[0]} has no unit in the schematic netlist")
    return [port for port in netlist.ports if port in plates]


# ============================================================================
# Deck
# ============================================================================

# An internal substrate node (untied_substrate of an extracted netlist) is held
# at 0 V like a port, so that no wiring capacitor through it couples the top
# plate into a group.
def internal_substrates(subcircuit):
    nodes = []
    for _, _, element_nodes, _, _ in subcircuit.elements:
        for node in element_nodes:
            if SUBSTRATE.search(node) and node not in subcircuit.ports and node not in nodes:
                nodes.append(node)
    return nodes


def deck(kit, corner, path, subcircuit, top, plates):
    """The deck text. Internal substrate nodes are brought out as extra ports,
    so that the deck can hold them at 0 V."""
    substrates = internal_substrates(subcircuit)
    text = "\n".join(line for line in Path(path).read_text().split("\n") if line.strip().lower() != ".end")
    if substrates:
        header = re.compile(rf"(?im)^\s*(\.subckt\s+{re.escape(subcircuit.name)}(?=\s)[^\n]*(?:\n\+[^\n]*)*)")
        line = " ".join([".subckt", subcircuit.name, *subcircuit.ports, *substrates, *subcircuit.parameters])
        text, count = header.subn(lambda match: line, text, count=1)
        if count != 1:
            raise BenchFailure(f"the .subckt line of {subcircuit.name} was not found again")

    ports = subcircuit.ports + substrates
    nodes = [f"n{index}" for index in range(len(ports))]
    lines = [f"* unit capacitance of {subcircuit.name} on {kit} at {corner}",
             *model_lines(kit, corner),
             text,
             f"xcell {' '.join(nodes)} {subcircuit.name}"]
    sources = {}
    for index, (port, node) in enumerate(zip(ports, nodes)):
        if port == top:
            lines.append(f"vtop {node} 0 dc 0 ac 1")
        else:
            lines.append(f"v{index} {node} 0 dc 0")
            if port in plates:
                sources[port] = f"v{index}"
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, port in enumerate(plates):
        lines.append(f"let cap{index} = imag(i({sources[port]}))/(2*pi*{FREQUENCY:g})*1e15")
        lines.append(f"print cap{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(log, plates):
    """{port: fF} from the log of the deck."""
    return {port: figure(log, f"cap{index}") for index, port in enumerate(plates)}


# ============================================================================
# Measurement
# ============================================================================

def measure(kit, netlist, cell, corner="nominal", schematic=None, top="top", folder=None):
    """Printed lines of name and value, in order."""
    kit = kit_name(kit)
    check_corner(corner)
    schematic = Path(schematic) if schematic else ROOT / "build" / kit / "spice" / f"{cell}.spice"
    counts, (width, length) = units(find_cell(schematic, cell), kit, top)
    subcircuit = find_cell(netlist, cell)
    plates = bottom_ports(subcircuit, counts, kit, top)
    text = deck(kit, corner, netlist, subcircuit, top, plates)

    with tempfile.TemporaryDirectory(prefix="unitcap_") as scratch:
        log = execute(text, folder or scratch)
        values = read_capacitances(log, plates)

    printed = []
    for port in plates:
        printed += [(f"{cell}.{port}_ff", values[port]),
                    (f"{cell}.{port}_units", counts[port]),
                    (f"{cell}.{port}_unit_ff", values[port] / counts[port])]
    printed += [(f"{cell}.density_unit_ff", density_ff(kit, corner, width, length)),
                (f"{cell}.model_unit_ff", model_ff(kit, corner, width, length))]
    return printed


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="MIM unit capacitance of an extracted array")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--netlist", required=True, help="netlist under test")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="nominal", help="nominal, low or high")
    parser.add_argument("--schematic", help="netlist whose device lines give the units (default build/KIT/spice/CELL.spice)")
    parser.add_argument("--top", default="top", help="net of the top plate")
    parser.add_argument("--folder", help="keep the deck and log here")
    arguments = parser.parse_args()
    try:
        printed = measure(arguments.kit, arguments.netlist, arguments.cell, arguments.corner,
                          arguments.schematic, arguments.top, arguments.folder)
    except BenchFailure as failure:
        print(f"Error: {failure}")
        return 1
    except (OSError, ValueError) as failure:
        print(f"Error: {type(failure).__name__}: {failure}")
        return 1
    for name, value in printed:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
