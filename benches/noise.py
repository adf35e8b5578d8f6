#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    comparator input noise from counted decisions
# ----------------------------------------------------------------------------

import argparse
import math
import os
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import NUMBER, BenchFailure, execute  # noqa: E402
import merge  # noqa: E402
import reduce  # noqa: E402
from merge import joined_lines  # noqa: E402

# ============================================================================
# Method settings
# ============================================================================

CELL            = "comparator"
PORTS           = "vdd 0 clk vsp vsn vip vin outp outn"
SEED            = 1220
NOISE_STEP      = 30e-12
MAX_STEP        = 30e-12

# The evaluation phase is the 5 ns of the decision row plus 1.5 ns for the
# slower decisions of inputs near the trip point.
PERIOD          = 9.7e-9
EVALUATION      = 6.5e-9

WINDOW_BEFORE   = 1.5e-9
EDGE            = 80e-12
READ_BEFORE     = 50e-12
CLOAD           = 5e-15
TRIP_STEPS      = 16
TRIP_RANGE      = 128e-3
MEMORY_STEPS    = 12
MEMORY_RANGE    = 8e-3
MEMORY_SHARE    = 0.1
STEP_SHARE      = 0.1
PILOT_CYCLES    = 100
PILOT_START     = 1e-3
PILOT_TRIES     = 5
LEVELS          = (-1.5, -0.5, 0.5, 1.5)
CYCLES          = 475
DECISIONS_LEAST = 2000
UNDECIDED_MAX   = 0.01
SETTLED         = 0.1
FREQUENCY       = 1e9

# Grid of the density table of each device kind, in shares of the supply.
# The gate and drain are taken from the source terminal as written, so the
# drain axis runs negative where the device conducts the other way. The
# logarithm of the density is interpolated linearly, so the gate steps by
# 1/72 of the supply over forward drive, and the drain and body points crowd
# where the density bends: the triode region and low body bias. Negative gate
# values serve reverse conduction only and are coarse.
#
# In weak inversion the logarithm bends sharply along the gate, where the
# channel noise rises past the flat noise of the body and drain resistors.
# Steps of 1/36 read 8.9 % high there on the sky130A input device of the
# chosen stage, and steps of 1/72 read 3.4 % high.
GATE_SHARES  = (-1.0, -0.75, -0.5, -0.375, -0.25, -0.125, *(k / 72 for k in range(73)))
DRAIN_SHARES = (-1.0, -0.5, -0.2, -0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.08, 0.12, 0.17, 0.25, 0.35, 0.5,
                0.75, 1.0)
BODY_SHARES  = (-0.1, 0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.7, 1.0)
MARGIN       = 0.2

# A kind whose every device has its source on its body net sees no body bias,
# and its table spans a short body axis about zero. Every axis holds four
# points or more, because ngspice crashed in a transient on a table3d axis of
# three.
BODY_SHARES_UNBIASED = (-0.1, -0.05, 0.0, 0.05)
AXIS_LEAST           = 4

# A point whose flicker-free density is not positive, in a device so far off
# that its whole density lies below this, is read as this.
DENSITY_FLOOR = 1e-36

# Transistors of both kits, with their polarity
DEVICES = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sg13_lv_nmos":            "n",
    "sg13_lv_pmos":            "p",
}

# flicker generators of BSIM4 (sky130A) and PSP (ihp-sg13g2)
FLICKER = re.compile(r"onoise[._].*xdev.*[._](1overf|flicker)", re.I)

# Gear integration, with which the time step below was chosen. The
# filesource would otherwise cut the truncation tolerance to 1.
OPTIONS = ".option method=gear xtrtol=7"

# KLU solved the reduced wiring networks about twice as fast as ngspice's own
# solver. ngspice refuses .noise with it, so only the counting decks use it.
SOLVER = ".option klu"


# Boltzmann's constant, for the thermal noise of the wiring resistors
BOLTZMANN = 1.380649e-23

# Columns of one noise file. ngspice 45's filesource reported an error while
# reading lines of 70 columns (546 characters) and none at 64 (508).
FILE_COLUMNS = 48


class NoiseFailure(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

class Device:
    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters

    @property
    def kind(self):
        """Model and channel size; the junction areas change no channel noise."""
        kept = [word for word in self.parameters
                if word.split("=")[0].lower() not in ("ad", "as", "pd", "ps")]
        return " ".join([self.model, *kept])


def read_cell(text, cell=CELL, wiring=False):
    """Lines of the cell's subcircuit and its transistors. With wiring, the
    resistors of the extracted wiring are let through; their noise sources
    come from wiring_sources."""
    lines = joined_lines(text)
    try:
        start, end = merge.cell_bounds(lines, cell)
    except merge.MergeFailure as failure:
        raise NoiseFailure(str(failure)) from None

    # A resistor that no caller gives a source, or an unknown device, would
    # carry no noise, so the cell is refused rather than under-read.
    # Capacitors and voltage sources are noiseless.
    devices = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*cCvV":
            continue
        if wiring and words[0][0] in "rR":
            continue
        if words[0][0] not in "xX" or len(words) < 6 or words[5] not in DEVICES:
            raise NoiseFailure(f"{words[0]} in {cell} is no transistor of a known kind")
        devices.append(Device(words[0], words[1:5], words[5], words[6:]))
    if not devices:
        raise NoiseFailure(f"{cell} holds no transistor of a known kind")
    return lines, start, end, devices


def merged_cell(text, cell=CELL):
    """The cell with its wiring resistors reduced (benches/reduce.py) and the
    parallel fingers of each transistor merged by the merge of the decks
    (benches/merge.py). A cell without resistors is only merged."""
    try:
        return merge.merged_cell(reduce.reduced_cell(text, cell), cell)
    except (merge.MergeFailure, reduce.ReduceFailure) as failure:
        raise NoiseFailure(str(failure)) from None


def wiring_sources(text, celsius, cell=CELL):
    """Thermal noise of the wiring resistors of the cell, as current sources
    into the nodes of each net. A net of n nodes gets n - 1 unit sequences,
    mixed by the Cholesky factor of its conductance matrix with one node
    held, so that the node currents have the covariance 4kT G of the
    resistor network (Nyquist), as a source on every resistor would give.
    Returns [(node, reference, [(column, weight in A/sqrt(Hz) per unit)])]
    with columns counted from 0 over all nets."""
    lines = joined_lines(text)
    try:
        start, end = merge.cell_bounds(lines, cell)
    except merge.MergeFailure as failure:
        raise NoiseFailure(str(failure)) from None
    ports = lines[start].split()[2:]
    nets = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] not in "rR":
            continue
        if len(words) < 4:
            raise NoiseFailure(f"{words[0]} in {cell} has no value")
        try:
            value = merge.number(words[3])
        except merge.MergeFailure:
            raise NoiseFailure(f"{words[0]} in {cell}: {words[3]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise NoiseFailure(f"{words[0]} in {cell} is a resistor of {words[3]}")
        if reduce.net_of(words[1]) != reduce.net_of(words[2]):
            raise NoiseFailure(f"{words[0]} in {cell} joins {words[1]} and {words[2]}, which lie on different nets; "
                               "only wiring resistors are given noise")
        nets.setdefault(reduce.net_of(words[1]), []).append((words[1], words[2], value))
    if not math.isfinite(celsius) or celsius < -273.15:
        raise NoiseFailure(f"a temperature of {celsius} degrees Celsius")
    kelvin = celsius + 273.15
    sources = []
    column = 0
    for name in sorted(nets):
        nodes = sorted({node for first, second, _ in nets[name] for node in (first, second)})
        # The port, where the net has one, is the held node; otherwise the
        # first node by name.
        reference = name if name in ports and name in nodes else nodes[0]
        others = [node for node in nodes if node != reference]
        index = {node: k for k, node in enumerate(others)}
        size = len(others)
        conductance = [[0.0] * size for _ in range(size)]
        for first, second, value in nets[name]:
            for node, other in ((first, second), (second, first)):
                if node in index:
                    conductance[index[node]][index[node]] += 1.0 / value
                    if other in index:
                        conductance[index[node]][index[other]] -= 1.0 / value
        try:
            factor = cholesky(conductance)
        except ValueError:
            raise NoiseFailure(f"net {name} of {cell} falls into pieces that no resistor joins") from None
        scale = math.sqrt(4 * BOLTZMANN * kelvin)
        for k, node in enumerate(others):
            weights = [(column + j, scale * factor[k][j]) for j in range(k + 1) if factor[k][j] != 0.0]
            sources.append((node, reference, weights))
        column += size
    return sources


def cholesky(matrix):
    """Lower triangular L with L L^T = matrix, for a positive definite matrix;
    ValueError otherwise."""
    size = len(matrix)
    factor = [[0.0] * size for _ in range(size)]
    for i in range(size):
        for j in range(i + 1):
            total = matrix[i][j] - sum(factor[i][k] * factor[j][k] for k in range(j))
            if i == j:
                if total <= 1e-12 * max(abs(matrix[i][i]), 1e-300):
                    raise ValueError("not positive definite")
                factor[i][i] = math.sqrt(total)
            else:
                factor[i][j] = total / factor[j][j]
    return factor


def wiring_columns(sources):
    """Number of unit sequences that the wiring sources read."""
    return max((column for _, _, weights in sources for column, _ in weights), default=-1) + 1


def quiet_devices(text, cell=CELL):
    """Names of the transistors whose channel touches only the supplies, the
    outputs and the clock nets, or is shorted. Their noise moves the clock
    edges of both sides together, reaches the outputs after the latch or
    circulates in the channel, so it moves no decision, and they get no
    source. A clock net is the clock port or a net whose every channel that
    is not shorted sits under a gate on a clock net. Nets are judged by
    name, so that the nodes of a reduced wiring network count with their net
    (reduce.net_of), and a channel is shorted when both its ends are on one
    net."""
    lines, start, _, devices = read_cell(text, cell, wiring=True)
    ports = lines[start].split()[2:]
    if len(ports) != len(PORTS.split()):
        raise NoiseFailure(f"{cell} has {len(ports)} ports, not {len(PORTS.split())}")
    net = reduce.net_of
    supplies, clock, outputs = set(ports[:2]), ports[2], set(ports[7:9])
    shorted = {device.name for device in devices if net(device.nodes[0]) == net(device.nodes[2])}
    clocks = {clock}
    while True:
        channels = {}
        for device in devices:
            if device.name in shorted:
                continue
            drain, gate, source, _ = device.nodes
            for node in (drain, source):
                channels.setdefault(net(node), []).append(net(gate))
        grown = {name for name, gates in channels.items()
                 if name not in supplies | outputs and all(gate in clocks for gate in gates)} | clocks
        if grown == clocks:
            break
        clocks = grown
    still = supplies | outputs | clocks
    return {device.name for device in devices if {net(device.nodes[0]), net(device.nodes[2])} <= still} | shorted


def noisy_cell(text, tables, step=None, cell=CELL, source="noise.txt", quiet=(), wiring=None):
    """The cell with a channel-noise current source across every transistor
    not named in quiet. Each source is a unit white sequence, read from a
    file, times the root of the density that .noise gives the device kind at
    the present gate, drain and body voltages of its channel, looked up in
    the table of that kind. The wiring sources (wiring_sources) read the
    columns after those of the transistors. Without them, a cell with
    resistors is refused."""
    step = step or NOISE_STEP
    lines, start, end, devices = read_cell(text, cell, wiring=wiring is not None)
    devices = [device for device in devices if device.name not in quiet]
    by_name = {device.name: device for device in devices}
    scale = -0.5 * math.log(2 * step)
    body = []
    index = -1
    for line in lines[start + 1:end]:
        words = line.split()
        device = by_name.get(words[0]) if words else None
        body.append(line)
        if device is None:
            continue
        index += 1
        drain, gate, source_node, bulk = device.nodes
        if DEVICES[device.model] == "n":
            inputs = f"%vd({gate} {source_node}) %vd({drain} {source_node}) %vd({source_node} {bulk})"
        else:
            inputs = f"%vd({source_node} {gate}) %vd({source_node} {drain}) %vd({bulk} {source_node})"
        # The level is a node of the Newton solution, and an iteration may carry
        # it far past the table before it converges. Capping it at the largest
        # level of the table keeps the exponential from running away, and the
        # cap never binds on a converged point.
        table = tables[device.kind]
        largest = 0.5 * max(value for plane in table.levels for row in plane for value in row)
        body += [f"Anoise_table_{index} {inputs} %v(noise_level_{index}) noise_kind_{table.number}",
                 f"Bnoise_{index} {drain} {source_node} I = v(noise_unit_{index}) * "
                 f"exp(min(0.5 * v(noise_level_{index}), {largest:.9g}) + {scale:.9g})"]
    count = len(devices)
    wiring = wiring or []
    for number, (node, reference, weights) in enumerate(wiring):
        terms = " + ".join(f"{weight:.9g} * v(noise_unit_{count + column})" for column, weight in weights)
        body.append(f"Bwiring_{number} {reference} {node} I = ({terms}) * {math.exp(scale):.9g}")
    count += wiring_columns(wiring)
    used = sorted({tables[device.kind].number: tables[device.kind] for device in devices}.items())
    body += [f".model noise_kind_{number} table3d (file=\"{table.path}\")" for number, table in used]
    for part, first in enumerate(range(0, count, FILE_COLUMNS)):
        columns = range(first, min(count, first + FILE_COLUMNS))
        outputs = " ".join(f"noise_unit_{index} 0" for index in columns)
        zeros, ones = " ".join(["0"] * len(columns)), " ".join(["1"] * len(columns))
        name = "" if part == 0 else f"_{part}"
        body += [f"Anoise{name} %vd([{outputs}]) noise_file{name}",
                 f".model noise_file{name} filesource (file=\"{part_name(source, part)}\" amploffset=[{zeros}] "
                 f"amplscale=[{ones}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    return "\n".join([*lines[:start + 1], *body, *lines[end:]]) + "\n"



def noise_file(path, sources, windows, seed, step=None):
    """Unit white sequences, one column a source, sampled every step inside
    each (opening, closing) window and zero between windows."""
    step = step or NOISE_STEP
    generator = random.Random(seed)
    rows = [["0"] * (sources + 1)]
    last = 0.0
    for opening, closing in windows:
        if not last + step / 2 < opening < closing:
            raise NoiseFailure("the noise windows must open after time zero and neither overlap nor touch")
        points = max(2, round((closing - opening) / step))
        last = opening + points * step
        rows.append([f"{opening:.9e}", *["0"] * sources])
        for k in range(1, points):
            rows.append([f"{opening + k * step:.9e}", *(f"{generator.gauss(0, 1):.4f}" for _ in range(sources))])
        rows.append([f"{opening + points * step:.9e}", *["0"] * sources])
    # ngspice's filesource misreads lines of more than about 512 characters,
    # so the columns are written FILE_COLUMNS a file (noisy_cell).
    for part, first in enumerate(range(0, max(sources, 1), FILE_COLUMNS)):
        Path(part_name(path, part)).write_text(
            "\n".join(" ".join([row[0], *row[1 + first:1 + first + FILE_COLUMNS]]) for row in rows) + "\n")


def part_name(path, part):
    """File of the given part of the noise columns: the file itself for the
    first FILE_COLUMNS, then NAME_1.txt and on."""
    path = Path(path)
    return str(path) if part == 0 else str(path.with_name(f"{path.stem}_{part}{path.suffix}"))


def windows(cycles):
    """The noise window of every cycle, from late in its reset phase to the
    end of its evaluation phase."""
    start = PERIOD / 2
    return [(start + cycle * PERIOD - WINDOW_BEFORE, start + cycle * PERIOD + EDGE + EVALUATION)
            for cycle in range(cycles)]


# ============================================================================
# Simulation
# ============================================================================

def ngspice(text, folder):
    """The log of ngspice on the deck, raising on an exit code or an error line."""
    try:
        return execute(text, folder)
    except BenchFailure as failure:
        raise NoiseFailure(f"ngspice failed in {folder}: {failure}") from None


def read_columns(path, count):
    """Rows of a wrdata file without a header, count numbers a row."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFailure(f"no output at {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count or not all(NUMBER.fullmatch(word) for word in words):
            raise NoiseFailure(f"{path}, line {number} is garbled")
        rows.append([float(word) for word in words])
    if not rows:
        raise NoiseFailure(f"{path} is empty")
    return rows


# ============================================================================
# Device noise
# ============================================================================

class Table:
    """Density table of one device kind, the file that the table3d model of
    ngspice reads, with the natural logarithm of the density in A^2/Hz over
    the gate, drain and body voltages of the channel."""

    def __init__(self, number, path, gates, drains, bodies, levels):
        self.number = number
        self.path = Path(path).resolve()
        self.gates = gates
        self.drains = drains
        self.bodies = bodies
        self.levels = levels


def write_table(path, title, gates, drains, bodies, levels):
    """A table3d file: sizes, axes, and one block of drain rows a body
    voltage, each row over the gate voltages."""
    for name, axis in (("gate", gates), ("drain", drains), ("body", bodies)):
        if len(axis) < AXIS_LEAST:
            raise NoiseFailure(f"{path}: the {name} axis holds {len(axis)} points, fewer than the "
                               f"{AXIS_LEAST} that table3d of ngspice needs")
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise NoiseFailure(f"{path}: the {name} axis does not ascend")
    for plane in levels:
        for row in plane:
            if not all(isinstance(value, float) and math.isfinite(value) for value in row):
                raise NoiseFailure(f"{path}: a level is not a finite number")
    rows = [f"* {title}", str(len(gates)), str(len(drains)), str(len(bodies)),
            " ".join(f"{value:.9g}" for value in gates),
            " ".join(f"{value:.9g}" for value in drains),
            " ".join(f"{value:.9g}" for value in bodies)]
    for plane in levels:
        if len(plane) != len(drains) or any(len(row) != len(gates) for row in plane):
            raise NoiseFailure(f"{path}: the levels do not fill the grid")
        rows += [" ".join(f"{value:.9g}" for value in row) for row in plane]
    if len(levels) != len(bodies):
        raise NoiseFailure(f"{path}: the levels do not fill the grid")
    Path(path).write_text("\n".join(rows) + "\n")


def grid(device, header, vdd, folder, body_shares=BODY_SHARES):
    """[body][drain][gate] white densities of the device alone over the grid,
    with every voltage taken from its source terminal and signed so that the
    channel conducts for positive gate and drain voltages."""
    sign = 1 if DEVICES[device.model] == "n" else -1
    rail = 0 if sign == 1 else vdd
    gates = [vdd * share for share in GATE_SHARES]
    drains = [vdd * share for share in DRAIN_SHARES]
    bodies = [vdd * share for share in body_shares]
    points = [(body, drain, gate) for body in bodies for drain in drains for gate in gates]
    lines = [f"* {device.kind}",
             header,
             f"Vbody body 0 {rail:.6g}",
             f"Vsource source 0 {rail:.6g}",
             f"Vdrain drain_source 0 {rail:.6g}",
             "Vsense drain_source drain 0",
             f"Vgate gate 0 dc {rail:.6g} ac 1",
             " ".join(["Xdev drain gate source body", device.model, *device.parameters]),
             "Hsense sensed 0 Vsense 1",
             ".control",
             "set filetype=ascii"]
    # A grid point that puts a terminal past the supplies by more than a
    # fifth of them is never visited, and the models may return nan there
    # (the sky130A pfet at -40 C), so its terminals are held at that margin.
    def held(voltage):
        return min(max(voltage, -MARGIN * vdd), (1 + MARGIN) * vdd)

    for index, (body, drain, gate) in enumerate(points):
        source = rail + sign * body
        lines += [f"alter vsource dc = {held(source):.6g}",
                  f"alter vgate dc = {held(source + sign * gate):.6g}",
                  f"alter vdrain dc = {held(source + sign * drain):.6g}",
                  "op",
                  f"noise v(sensed) vgate lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
                  "setplot noise1",
                  f"write noise_{index}.raw",
                  "setplot previous",
                  "destroy all"]
    ngspice("\n".join([*lines, ".endc", ".end"]) + "\n", folder)
    found = []
    for index, (body, drain, gate) in enumerate(points):
        try:
            found.append(channel_density(Path(folder) / f"noise_{index}.raw"))
        except NoiseFailure as failure:
            raise NoiseFailure(f"{device.name} ({device.kind}) at gate {gate:.4g} V, drain {drain:.4g} V and "
                               f"body {body:.4g} V from its source: {failure}") from None
    densities = iter(found)
    levels = [[[next(densities) for _ in gates] for _ in drains] for _ in bodies]
    return gates, drains, bodies, levels


def characterise(devices, header, vdd, folder):
    """{kind: Table} from .noise on each device kind alone over the grid of
    gate, drain and body voltages."""
    tables = {}
    kinds = {}
    biased = set()
    for device in devices:
        kinds.setdefault(device.kind, device)
        if device.nodes[2] != device.nodes[3]:
            biased.add(device.kind)
    for number, (kind, device) in enumerate(sorted(kinds.items())):
        place = Path(folder) / f"device_{number}"
        shares = BODY_SHARES if kind in biased else BODY_SHARES_UNBIASED
        gates, drains, bodies, densities = grid(device, header, vdd, place, shares)
        levels = [[[math.log(value) for value in row] for row in plane] for plane in densities]
        path = Path(folder) / f"table_{number}.txt"
        write_table(path, kind, gates, drains, bodies, levels)
        tables[kind] = Table(number, path, gates, drains, bodies, levels)
    return tables


def read_raw(path):
    """(vector name, first value) pairs of an ASCII raw file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFailure(f"no noise output at {path}")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        top = next(k for k, line in enumerate(lines) if line.startswith("Variables:"))
        values = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
        names = [lines[top + 1 + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise NoiseFailure(f"{path} is not an ASCII raw file") from None
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) < count + 1:
        raise NoiseFailure(f"{path} holds too few values")
    found = []
    for name, word in zip(names, numbers[1:count + 1]):
        word = word.split(",")[0]
        if not NUMBER.fullmatch(word):
            raise NoiseFailure(f"{path}: {name} is garbled")
        found.append((name, float(word)))
    return found


def white_density(path):
    """One-sided drain-current density of the device without its flicker
    generators, which still add about 8 % at 1 GHz in strong inversion."""
    vectors = read_raw(path)
    total = [value for name, value in vectors if name == "onoise_spectrum"]
    flicker = [value for name, value in vectors if FLICKER.fullmatch(name)]
    if len(total) != 1:
        raise NoiseFailure(f"{path}: no output noise density")
    if not flicker:
        raise NoiseFailure(f"{path}: no flicker generator to leave out")
    density = total[0] ** 2 - sum(value ** 2 for value in flicker)
    if not density > 0:
        raise NoiseFailure(f"{path}: no white noise")
    return density


def channel_density(path):
    """The white density of one grid point. A device so far off that its
    whole density lies below DENSITY_FLOOR reads as DENSITY_FLOOR, because
    its flicker part may then take all of it."""
    vectors = read_raw(path)
    total = [value for name, value in vectors if name == "onoise_spectrum"]
    if len(total) == 1 and total[0] ** 2 < DENSITY_FLOOR:
        return DENSITY_FLOOR
    return white_density(path)


# ============================================================================
# Testbench
# ============================================================================

def cycled(levels, start):
    """B-source expression of an input that takes levels[k mod n] in cycle k,
    ramping during the reset phase before the cycle."""
    count = len(levels)
    if count == 1:
        return f"{levels[0]:.9g}"
    change = start + 2 * EDGE + EVALUATION
    table = ", ".join(f"{index}, {level:.9g}" for index, level in enumerate(levels))
    index = f"floor((time - {change:.9e}) / {PERIOD:.9e}) + 1"
    before = f"({index} - 1 - {count} * floor(({index} - 1) / {count}))"
    after = f"({index} - {count} * floor(({index}) / {count}))"
    ramp = f"max(0, min(1, (time - {change:.9e} - ({index} - 1) * {PERIOD:.9e}) / {EDGE:.6e}))"
    return f"(pwl({before}, {table}) + (pwl({after}, {table}) - pwl({before}, {table})) * {ramp})"


def transient(stop, largest=None):
    largest = largest or MAX_STEP
    return f"tran {largest / 2:.4g} {stop:.9e} 0 {largest:.4g}"


def testbench(title, header, cells, vdd, levels, tail):
    """A deck with the clocked cell and the inputs changing in each reset
    phase."""
    vcm = vdd / 2
    start = PERIOD / 2
    signal = cycled(levels, start)
    return "\n".join([
        f"* {title}",
        header,
        cells,
        OPTIONS,
        SOLVER,
        f"Vsupply vdd 0 {vdd:.6g}",
        f"Vclock clk 0 PULSE(0 {vdd:.6g} {start:.6e} {EDGE:.3e} {EDGE:.3e} {EVALUATION:.6e} {PERIOD:.6e})",
        f"Bsp vsp 0 V = {vcm:.9g} + {signal} / 2",
        f"Bsn vsn 0 V = {vcm:.9g} - {signal} / 2",
        f"Vip vip 0 {vcm:.9g}",
        f"Vin vin 0 {vcm:.9g}",
        f"Xdut {PORTS} {CELL}",
        f"Cloadp outp 0 {CLOAD:.3e}",
        f"Cloadn outn 0 {CLOAD:.3e}",
        ".control",
        *tail,
        ".endc",
        ".end"]) + "\n"


def read_times(cycles):
    start = PERIOD / 2
    return [start + cycle * PERIOD + EDGE + EVALUATION - READ_BEFORE for cycle in range(cycles)]


def decisions(header, cells, vdd, levels, cycles, folder, noise=None, largest=None):
    """Output difference at the end of every evaluation phase after the first,
    with levels[k mod n] at the input of cycle k. With noise as (sources,
    seed), the noise file of the cells is written first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if noise is not None:
        noise_file(folder / "noise.txt", noise[0], windows(cycles), noise[1])
    stop = PERIOD / 2 + cycles * PERIOD
    tail = ["save v(outp) v(outn)",
            transient(stop, largest),
            "wrdata decisions.txt v(outp)-v(outn)"]
    ngspice(testbench("decisions", header, cells, vdd, levels, tail), folder)
    rows = read_columns(folder / "decisions.txt", 2)
    values, k = [], 0
    for moment in read_times(cycles):
        while k + 1 < len(rows) and rows[k + 1][0] < moment:
            k += 1
        if k + 1 >= len(rows):
            raise NoiseFailure("the record ends before the last decision")
        (t0, v0), (t1, v1) = rows[k], rows[k + 1]
        values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
    return values[1:]


# ============================================================================
# Trip point and counts
# ============================================================================

def trip_point(header, cells, vdd, folder, largest=None):
    """Signal input that flips the decision, by bisection without noise,
    every trial in its own cycle after a first cycle that is not judged."""
    low, high = -TRIP_RANGE, TRIP_RANGE
    bracket = decisions(header, cells, vdd, [high, low, high], 3, Path(folder) / "bracket", largest=largest)
    if not (bracket[0] < 0 < bracket[1]):
        raise NoiseFailure(f"the trip point lies outside +-{TRIP_RANGE * 1e3:g} mV")
    for step in range(TRIP_STEPS):
        middle = (low + high) / 2
        value = decisions(header, cells, vdd, [middle], 2, Path(folder) / f"trip_{step}", largest=largest)[0]
        if value > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def hysteresis(header, cells, vdd, trip, folder):
    """Trip point after a decision for outp less the one after a decision for
    outn, which is left over from an incomplete reset."""
    found = []
    for before in (TRIP_RANGE / 4, -TRIP_RANGE / 4):
        low, high = trip - MEMORY_RANGE, trip + MEMORY_RANGE
        for step in range(MEMORY_STEPS):
            middle = (low + high) / 2
            value = decisions(header, cells, vdd, [before, middle], 4,
                              Path(folder) / f"after_{'outp' if before > 0 else 'outn'}_{step}")[2]
            if value > 0:
                high = middle
            else:
                low = middle
        if min(abs(low - trip), abs(high - trip)) > MEMORY_RANGE * 0.99:
            raise NoiseFailure(f"the previous decision moves the trip point by more than {MEMORY_RANGE * 1e3:g} mV")
        found.append((low + high) / 2)
    return found[0] - found[1]


def count(values, vdd):
    """Decisions for outp, and decisions whose outputs are still within
    SETTLED of the supply of each other at the read time."""
    ones = sum(1 for value in values if value > 0)
    undecided = sum(1 for value in values if abs(value) < SETTLED * vdd)
    return ones, undecided


def tally(values, offsets, vdd):
    """(input, ones, decisions, undecided) a level, from the decisions of a
    run that cycles through the levels."""
    found = []
    for index, offset in enumerate(offsets):
        picked = [value for k, value in enumerate(values, 1) if k % len(offsets) == index]
        ones, undecided = count(picked, vdd)
        found.append((offset, ones, len(picked), undecided))
    return found


def counted(header, cells, sources, vdd, trip, offsets, cycles, folder, seed, largest=None):
    """Decisions of one run that cycles through the levels about the trip
    point, and their tally."""
    levels = [trip + offset for offset in offsets]
    values = decisions(header, cells, vdd, levels, cycles * len(offsets) + 1, folder, (sources, seed), largest)
    return tally(values, offsets, vdd), values


# ============================================================================
# Fit
# ============================================================================

def normal(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def likelihood(counts, mean, sigma):
    total = 0.0
    for value, ones, trials, _ in counts:
        p = min(max(normal((value - mean) / sigma), 1e-300), 1 - 1e-16)
        total += ones * math.log(p) + (trials - ones) * math.log(1 - p)
    return total


def fit(counts):
    """Mean and sigma of the probit law that best explains the counts."""
    values = [value for value, *_ in counts]
    if len(set(values)) < 2:
        raise NoiseFailure("the fit needs two inputs or more")
    if sum(ones for _, ones, *_ in counts) == 0 or all(ones == trials for _, ones, trials, _ in counts):
        raise NoiseFailure("every decision went the same way")
    if sum(1 for _, ones, trials, _ in counts if 0 < ones < trials) < 2:
        raise NoiseFailure("the counts do not fix sigma, because fewer than two inputs gave both decisions")
    spread = max(values) - min(values)
    mean, sigma = sum(values) / len(values), spread / 2
    best = likelihood(counts, mean, sigma)
    step_mean, step_sigma = spread / 4, sigma / 2
    while step_mean > spread * 1e-7 or step_sigma > sigma * 1e-7:
        moved = False
        for trial_mean, trial_sigma in ((mean + step_mean, sigma), (mean - step_mean, sigma),
                                        (mean, sigma * (1 + step_sigma / sigma)),
                                        (mean, sigma / (1 + step_sigma / sigma))):
            value = likelihood(counts, trial_mean, trial_sigma)
            if value > best:
                mean, sigma, best, moved = trial_mean, trial_sigma, value, True
                break
        if not moved:
            step_mean /= 2
            step_sigma /= 2
    if sigma > 100 * spread:
        raise NoiseFailure("the counts do not fix sigma")
    return mean, sigma


def pilot_sigma(header, cells, sources, vdd, trip, folder):
    """A first sigma from the share of right decisions at +-spread, the
    counts that gave it, and the spread and seed of that pilot."""
    spread = PILOT_START
    for attempt in range(PILOT_TRIES):
        seed = SEED + attempt + 1
        found, _ = counted(header, cells, sources, vdd, trip, (-spread, spread), PILOT_CYCLES // 2,
                           Path(folder) / f"pilot_{attempt}", seed)
        right = found[1][1] + (found[0][2] - found[0][1])
        share = right / (found[0][2] + found[1][2])
        if share > 0.99:
            spread /= 4
        elif share < 0.6:
            spread *= 4
        else:
            return spread / probit(share), found, spread, seed
    raise NoiseFailure("the pilot found no spread between 60 and 99 % right decisions")


def probit(share):
    low, high = 0.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        if normal(middle) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ============================================================================
# Bench
# ============================================================================

def measure(header, netlist_text, vdd, folder, levels_of=None, silent_wiring=False):
    """Noise figures of the cell. With levels_of, the result of an earlier
    run, its trip point, memory, step error, pilot and levels are used as
    they are, so that a second cell is counted at exactly the same inputs.
    With silent_wiring the wiring gets no sources, while the noise file keeps
    its columns, so that the transistors draw the same sequences as with
    them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    merged = merged_cell(netlist_text)
    _, _, _, devices = read_cell(merged, wiring=True)
    wiring = wiring_sources(merged, temperature(header))
    quiet = quiet_devices(merged)
    devices = [device for device in devices if device.name not in quiet]
    sources = len(devices) + wiring_columns(wiring)
    if silent_wiring:
        wiring = []
    # A second cell with the same device kinds reuses the tables of the first.
    if levels_of is not None and all(device.kind in levels_of["tables"] for device in devices):
        tables = levels_of["tables"]
    else:
        tables = characterise(devices, header, vdd, folder / "devices")
    noisy = noisy_cell(merged, tables, quiet=quiet, wiring=wiring)
    (folder / "noisy.spice").write_text(noisy)

    if levels_of is None:
        trip = trip_point(header, merged, vdd, folder / "trip")
        stepping = trip - trip_point(header, merged, vdd, folder / "trip_half_step", MAX_STEP / 2)
        memory = hysteresis(header, merged, vdd, trip, folder / "memory")
        sigma, pilot, spread, seed = pilot_sigma(header, noisy, sources, vdd, trip, folder / "pilot")
        offsets = [level * sigma for level in LEVELS]
    else:
        trip, stepping, memory = levels_of["trip"], levels_of["stepping"], levels_of["memory"]
        spread, seed, offsets = levels_of["spread"], levels_of["seed"], levels_of["offsets"]
        pilot, _ = counted(header, noisy, sources, vdd, trip, (-spread, spread), PILOT_CYCLES // 2,
                           folder / "pilot", seed)
    found, values = counted(header, noisy, sources, vdd, trip, offsets, CYCLES, folder / "count", SEED)
    counts = pilot + found
    mean, sigma = judged([(trip + offset, ones, trials, u) for offset, ones, trials, u in counts], memory, stepping)
    return {"trip": trip, "memory": memory, "stepping": stepping, "spread": spread, "seed": seed,
            "offsets": offsets, "tables": tables, "noisy": noisy, "sources": sources,
            "wiring": wiring_columns(wiring), "pilot": pilot,
            "values": values,
            "counts": counts, "mean": mean, "sigma": sigma,
            "decisions": sum(row[2] for row in counts), "undecided": sum(row[3] for row in counts)}


def judged(counts, memory, stepping):
    """Mean and sigma of the counts, refused when too many decisions were
    unsettled, when the last decision moves the trip point too far, or when
    halving the time step does."""
    undecided = sum(row[3] for row in counts)
    total = sum(row[2] for row in counts)
    if total < DECISIONS_LEAST:
        raise NoiseFailure(f"{total} decisions are fewer than {DECISIONS_LEAST}")
    if undecided > UNDECIDED_MAX * total:
        raise NoiseFailure(f"{undecided} of {total} decisions were not settled at the read time")
    mean, sigma = fit(counts)
    if abs(memory) > MEMORY_SHARE * sigma:
        raise NoiseFailure(f"the previous decision moves the trip point by {memory * 1e6:.1f} uV, "
                           f"more than {MEMORY_SHARE:g} of the noise")
    if abs(stepping) > STEP_SHARE * sigma:
        raise NoiseFailure(f"halving the time step moves the trip point by {stepping * 1e6:.1f} uV, "
                           f"more than {STEP_SHARE:g} of the noise")
    return mean, sigma


def temperature(header):
    """The .temp of the model lines, in degrees Celsius."""
    found = re.findall(r"(?mi)^\s*\.temp\s+(\S+)\s*$", header)
    if len(found) != 1 or not NUMBER.fullmatch(found[0]):
        raise NoiseFailure("the header sets no single .temp")
    return float(found[0])


def inputs(description):
    """(model lines, netlist, supply, run folder) from the command line, or
    from the environment that sign-off gives a command bench."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    for name in ("header", "netlist", "folder"):
        if not getattr(arguments, name):
            raise NoiseFailure(f"no {name} given")
    vdd = float(arguments.vdd) if arguments.vdd and NUMBER.fullmatch(arguments.vdd.strip()) else math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise NoiseFailure(f"no supply voltage given ({arguments.vdd})")
    for name in ("header", "netlist"):
        if not Path(getattr(arguments, name)).is_file():
            raise NoiseFailure(f"no {name} at {getattr(arguments, name)}")
    return Path(arguments.header).read_text(), Path(arguments.netlist).read_text(), vdd, arguments.folder


def main():
    try:
        header, netlist, vdd, folder = inputs("comparator input noise from counted decisions")
        result = measure(header, netlist, vdd, folder)
    except NoiseFailure as failure:
        print(f"Error: {failure}")
        return 1
    print(f"seed = {SEED}")
    print(f"sources = {result['sources']}, of which {result['wiring']} for the wiring resistors")
    for offset, ones, trials, undecided in result["counts"]:
        print(f"level {offset * 1e6:+.1f} uV: {ones} ones in {trials} decisions, {undecided} unsettled")
    print(f"trip_uv = {result['trip'] * 1e6:.3f}")
    print(f"memory_uv = {result['memory'] * 1e6:.3f}")
    print(f"stepping_uv = {result['stepping'] * 1e6:.3f}")
    print(f"mean_uv = {result['mean'] * 1e6:.3f}")
    print(f"decisions = {result['decisions']}")
    print(f"vn_uv = {result['sigma'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
