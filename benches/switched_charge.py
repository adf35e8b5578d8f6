#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# switched_charge.py    energy per decision from switched node charge
# ----------------------------------------------------------------------------

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import NETLIST, NUMBER, ROOT, BenchFailure, command_line, errors, figure, simulate  # noqa: E402

ENERGY     = ROOT / "benches" / "energy.sp"
LOWER      = 0.8
UPPER      = 1.25
STEP       = 5e-3
GROUND     = 0.1
TAIL       = "tail"
TABLE      = "charge.txt"
SOURCES    = ("vss", "clk", "vsp", "vsn", "vip", "vin")
TERMINALS  = ("d", "g", "s", "b")
CAPACITORS = {"cgso": ("g", "s"), "cgdo": ("g", "d"), "cgbo": ("g", "b"), "capbd": ("d", "b"), "capbs": ("s", "b")}
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# settled levels in units of vdd, with outp as the winner
SETTLED = {
    "reset":      {"p": 1, "q": 1, "lp": 1, "lq": 1, "outp": 0, "outn": 0, "clkb": 1, "clki": 0},
    "evaluation": {"p": 0, "q": 0, "lp": 0, "lq": 1, "outp": 1, "outn": 0, "clkb": 0, "clki": 1, "tail": 0},
}

TESTBENCH = """{conditions}
Vsupply vdd  0  {{vdd}}
Vclock  clk  0  {clock}
Vsp     vsp  0  {{vcm}}
Vsn     vsn  0  {{vcm}}
Vip     vip  0  {{vcm}}
Vin     vin  0  {{vcm}}
Xdut    vdd 0 clk vsp vsn vip vin outp outn comparator
Cloadp  outp 0  {{cload}}
Cloadn  outn 0  {{cload}}
"""

# The tail is held by a source and swept, so that the charge and the current
# into it can be read at every level that it passes in the reset phase.
RESET = """* reset.sp
{testbench}
Vtail   xdut.{tail} 0 0

.control
set wr_singlescale
set wr_vecnames
save all {vectors}
dc Vtail 0 {stop:g} {step:g}
wrdata {table} {columns} i(vtail)
.endc
"""

# With the inputs at vcm the latch also has a metastable operating point,
# which gmin stepping finds at ff, so every node starts at its settled level.
EVALUATION = """* evaluation.sp
{testbench}
.nodeset {nodeset}

.control
set wr_singlescale
set wr_vecnames
save all {vectors}
op
wrdata {table} {columns}
.endc
"""


# ============================================================================
# Cell
# ============================================================================

def quantity(text):
    """A SPICE number such as 5f or 10n, or None for an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2], 1.0)


def conditions(text):
    """The .param lines of a deck, and their plain values."""
    lines = [line for line in text.split("\n") if line.lower().startswith(".param")]
    values = {}
    for line in lines:
        name, _, text = line[len(".param"):].partition("=")
        if (value := quantity(text)) is not None:
            values[name.strip().lower()] = value
    return lines, values


def cell(text):
    """Ports and transistors of the comparator subcircuit."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?ims)^\.subckt\s+comparator\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchFailure("no comparator subcircuit was found")
    ports = match[1].lower().split()

    devices = []
    for line in match[2].split("\n"):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if not (words[0].startswith("x") and len(words) > 5 and "fet" in words[5]):
            raise BenchFailure(f"the comparator holds '{line.strip()}', which the estimate does not model")

        # BSIM4 reports the charges of a p-channel device with the signs of
        # an n-channel one, so they are multiplied by the polarity.
        devices.append({"name":     words[0],
                        "nodes":    dict(zip(TERMINALS, words[1:5])),
                        "model":    words[5],
                        "polarity": -1 if "pfet" in words[5] else 1})
    return ports, devices


def voltage(node, ports):
    return f"v({node})" if node in ports else f"v(xdut.{node})"


def parameter(device, name):
    return f"@m.xdut.{device['name']}.m{device['model']}[{name}]"


def columns(ports, devices):
    nodes = sorted({node for device in devices for node in device["nodes"].values()} - {"vss"})
    vectors = [parameter(device, name) for device in devices for name in ("qg", "qd", "qs", "qb", *CAPACITORS)]
    return [voltage(node, ports) for node in nodes], vectors


# ============================================================================
# Simulations
# ============================================================================

def probe(folder, netlist=NETLIST, corner="tt", vdd=1.8, temp=None):
    """Run the reset sweep and the evaluation point into folder."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise BenchFailure(f"no netlist at {netlist}")
    ports, devices = cell(netlist.read_text())
    voltages, vectors = columns(ports, devices)
    lines, _ = conditions(ENERGY.read_text())

    nodeset = " ".join(f"{voltage(node, ports)}={level * vdd:g}" for node, level in SETTLED["evaluation"].items())
    fields = {"tail": TAIL, "nodeset": nodeset, "table": TABLE,
              "vectors": " ".join(vectors), "columns": " ".join(voltages + vectors)}
    decks = {"reset":      RESET.format(testbench=TESTBENCH.format(conditions="\n".join(lines), clock="0"),
                                        stop=vdd / 2, step=STEP, **fields),
             "evaluation": EVALUATION.format(testbench=TESTBENCH.format(conditions="\n".join(lines), clock="{vdd}"),
                                             **fields)}
    for state, text in decks.items():
        place = folder / state
        place.mkdir(parents=True, exist_ok=True)
        (place / f"{state}.sp").write_text(text)
        simulate(place / f"{state}.sp", place, netlist=netlist, corner=corner, vdd=vdd, temp=temp)


def table(path):
    """Rows of a wrdata file as {column: value}."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"no table at {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 2:
        raise BenchFailure(f"{path} holds no rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header) or not all(NUMBER.fullmatch(word) for word in words):
            raise BenchFailure(f"{path}, line {number} is garbled")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise BenchFailure(f"{path}, line {number} is not finite")
        rows.append(dict(zip(header, values)))
    return rows


def composed(place):
    """Plain parameters and cell of a probe, as deckrun composed it."""
    log, deck = place / "run.log", place / "run.sp"
    for path in (log, deck):
        if not path.is_file():
            raise BenchFailure(f"no {path.name} in {place}")
    if problems := errors(log.read_text(errors="replace")):
        raise BenchFailure(f"the {place.name} run failed: {problems[0]}")
    text = deck.read_text()
    _, values = conditions(text)
    if absent := [name for name in ("vdd", "cload", "tclk") if name not in values]:
        raise BenchFailure(f"{deck} gives no plain {absent[0]}")
    return values, cell(text)


# ============================================================================
# Charge
# ============================================================================

def moved(devices, ports, load, before, after):
    """Charge that enters each node through conduction when the cell goes from
    the state before to the state after."""
    def level(row, node):
        return 0.0 if node == "vss" else row[voltage(node, ports)]

    charge = defaultdict(float)
    for device in devices:
        nodes = device["nodes"]

        # intrinsic charge
        for terminal in TERMINALS:
            name = parameter(device, f"q{terminal}")
            charge[nodes[terminal]] += device["polarity"] * (after[name] - before[name])

        # overlap and junction capacitance
        for name, (one, other) in CAPACITORS.items():
            capacitance = (before[parameter(device, name)] + after[parameter(device, name)]) / 2
            swing = (level(after, nodes[one]) - level(after, nodes[other])) - (level(before, nodes[one]) - level(before, nodes[other]))
            charge[nodes[one]] += capacitance * swing
            charge[nodes[other]] -= capacitance * swing

    for output in ("outp", "outn"):
        charge[output] += load * (level(after, output) - level(before, output))
    return charge


def blend(before, after, fraction):
    return {name: value + fraction * (after[name] - value) for name, value in before.items()}


def reset_state(rows, devices, ports, load, duration):
    """The sweep at the tail level reached in one reset phase, with the time
    to charge the tail through each step taken as dQ/I."""
    current = "i(vtail)"
    elapsed = 0.0
    for before, after in zip(rows, rows[1:]):

        # settled before the end of the phase
        if after[current] <= 0:
            return after

        charge = moved(devices, ports, load, before, after)[TAIL]
        step = charge * (1 / before[current] + 1 / after[current]) / 2
        if elapsed + step >= duration:
            return blend(before, after, (duration - elapsed) / step)
        elapsed += step
    raise BenchFailure(f"the tail does not reach the end of the reset phase within the sweep ({elapsed * 1e9:.3g} ns)")


def estimate(folder):
    """Supply and clock charge a decision, from the two settled states of the
    cell, and vdd times their sum in pJ."""
    folder = Path(folder)
    values, (ports, devices) = composed(folder / "reset")
    if composed(folder / "evaluation") != (values, (ports, devices)):
        raise BenchFailure("the two probes ran on different cells or conditions")
    vdd, load = values["vdd"], values["cload"]

    reset = reset_state(table(folder / "reset" / TABLE), devices, ports, load, values["tclk"] / 2)
    [evaluation] = table(folder / "evaluation" / TABLE)

    # settled states
    def level(row, node):
        return row[voltage(node, ports)]

    for state, row in (("reset", reset), ("evaluation", evaluation)):
        for node, fraction in SETTLED[state].items():
            if abs(level(row, node) - fraction * vdd) > GROUND * vdd:
                raise BenchFailure(f"{node} is at {level(row, node):.3g} V at the {state} point, not at {fraction * vdd:g} V")

    # A node that ends a phase above ground drew its charge from the supply,
    # directly or through the nodes above it, and one at ground gave its
    # charge to ground. The evaluation phase moves every charge back.
    low = GROUND * vdd
    charge = moved(devices, ports, load, evaluation, reset)
    nodes = sorted(set(charge) - set(SOURCES))
    rows, supply = [], 0.0
    for node in nodes:
        drawn = (charge[node] if level(reset, node) > low else 0.0) - (charge[node] if level(evaluation, node) > low else 0.0)
        supply += drawn
        rows.append((node, level(reset, node) - level(evaluation, node), charge[node], drawn))
    clock = -charge["clk"]
    if supply <= 0 or clock <= 0:
        raise BenchFailure(f"the estimate is not positive (supply {supply * 1e15:.3g} fC, clock {clock * 1e15:.3g} fC)")
    return {"energy": vdd * (supply + clock) * 1e12, "supply": supply, "clock": clock,
            "tail": level(reset, TAIL), "nodes": rows}


# ============================================================================
# Check
# ============================================================================

def agree(deck, own):
    return LOWER * own <= deck <= UPPER * own


def check(log, folder):
    """The deck's e_pj and the estimate, in pJ."""
    log = Path(log)
    if not log.is_file():
        raise BenchFailure(f"no log at {log}")
    deck = figure(log.read_text(errors="replace"), "e_pj")
    own = estimate(folder)["energy"]
    if not agree(deck, own):
        raise BenchFailure(f"e_pj is {deck:.4g} pJ in the deck but {own:.4g} pJ from the switched charge")
    return deck, own


def main():
    arguments, folder, options = command_line("energy of the deck against the switched node charge", "switched_")

    try:
        if arguments.simulate:
            simulate(ENERGY, folder, **options)
        probe(folder / "switched_charge", **options)
        result = estimate(folder / "switched_charge")
        deck, own = check(folder / "run.log", folder / "switched_charge")
    except BenchFailure as error:
        print(f"switched_charge: FAIL: {error}")
        return 1

    print(f"{'node':8} {'swing V':>9} {'reset fC':>10} {'drawn fC':>10}")
    for node, swing, charge, drawn in result["nodes"]:
        print(f"{node:8} {swing:9.3f} {charge * 1e15:10.2f} {drawn * 1e15:10.2f}")
    print(f"tail at the end of reset {result['tail']:.3f} V, supply {result['supply'] * 1e15:.1f} fC, clock {result['clock'] * 1e15:.2f} fC")
    print(f"switched_charge: e_pj {deck:.5g} in the deck, {own:.5g} from the switched charge (ratio {deck / own:.3f}), in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
