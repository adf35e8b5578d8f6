#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# impulse.py    comparator input noise from impulse sensitivities
# ----------------------------------------------------------------------------

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402
from deckrun import NUMBER  # noqa: E402
from noise import EDGE, EVALUATION, MAX_STEP, PERIOD, READ_BEFORE, WINDOW_BEFORE, NoiseFailure  # noqa: E402

# ============================================================================
# Method settings
# ============================================================================

CHARGE       = 40e-18
PULSE        = 4e-12
RANGE        = 5e-3
STEPS        = 15
PROCESSES    = 3
FREQUENCY    = 1e9
LINEAR_SHARE = 0.05
BOLTZMANN    = 1.380649e-23

# Every device of IMPORTANT percent of the variance or more must move the
# trip point by LEAST_SHIFT resolutions or more, so that the last interval of
# its bisection stays under 2 % of its shift, and its doubling and halving
# checks are judged. The checks of the other devices are printed only,
# because their shift may span too few resolutions.
IMPORTANT    = 5.0
LEAST_SHIFT  = 50

# On the extracted ihp-sg13g2 stage at ss_hot the trip point after a decision
# for outp lay 15.6 uV from the one after a decision for outn, and that memory
# moved h by 5.8 % in a doubling check. Every experiment therefore follows a
# cycle at SEPARATOR, which always decides for outp.
SEPARATOR    = 32e-3

# The slope of the drain current for gm is taken over +-GM_STEP at the gate.
GM_STEP      = 1e-3

# The latch phase starts where the mean of the latch nodes has fallen by
# LATCH_DROP of the supply from its value at the rising clock edge.
LATCH_DROP   = 0.1

# Injection grid about each rising clock edge. The fine spacing runs from
# FINE_START to the decision of the noiseless trajectory, rounded up, and every
# segment holds an even number of spacings so that every other point forms the
# grid of twice the spacing.
RESET_SPACING    = 300e-12
APPROACH         = -300e-12
APPROACH_SPACING = 50e-12
FINE_START       = -100e-12
FINE_SPACING     = 20e-12
LATE_SPACINGS    = 4

# Every pulse and its terminal voltages sit SKEW after the grid point. A
# pulse centred on a corner of the clock stopped ngspice with a time step of
# 3.75e-23 s on the extracted sky130A comparator, and 1 ps off it ran.
SKEW             = 1e-12

TERMINALS = ("drain", "gate", "source", "bulk")


# ============================================================================
# Grid and quadrature
# ============================================================================

def segments(decision):
    """(start, stop, spacing) of each part of the grid, as offsets from the
    rising clock edge."""
    window_end = EDGE + EVALUATION
    pairs = math.ceil((decision - FINE_START) / (2 * FINE_SPACING) - 1e-9)
    fine_end = FINE_START + 2 * pairs * FINE_SPACING
    if not FINE_START < fine_end < window_end:
        raise NoiseFailure(f"the decision at {decision * 1e12:.1f} ps leaves no room for the grid")
    return ((-WINDOW_BEFORE, APPROACH, RESET_SPACING),
            (APPROACH, FINE_START, APPROACH_SPACING),
            (FINE_START, fine_end, FINE_SPACING),
            (fine_end, window_end, (window_end - fine_end) / LATE_SPACINGS))


def grid(parts):
    """Injection offsets of the segments, in ascending order."""
    offsets = [parts[0][0]]
    for start, stop, spacing in parts:
        count = round((stop - start) / spacing)
        if count < 2 or count % 2 or abs(count * spacing - (stop - start)) > 1e-15:
            raise NoiseFailure(f"the grid segment from {start * 1e12:g} ps holds no even number of spacings")
        if abs(start - offsets[-1]) > 1e-15:
            raise NoiseFailure(f"the grid segment from {start * 1e12:g} ps does not follow the one before")
        offsets += [start + k * (stop - start) / count for k in range(1, count + 1)]
    return offsets


def integral(times, values):
    """Trapezoidal integral of values over ascending times."""
    if len(times) != len(values) or len(times) < 2:
        raise NoiseFailure("the quadrature needs two points or more and one value a point")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise NoiseFailure("the quadrature needs ascending times")
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def integrand(sensitivity, density):
    """h^2 S/2 at each point."""
    return [h * h * s / 2 for h, s in zip(sensitivity, density)]


def variances(times, sensitivities, densities):
    """{device: integral of h^2 S/2 over the times}, with h in V/C and the
    one-sided white density S in A^2/Hz."""
    found = {}
    for name, sensitivity in sensitivities.items():
        if name not in densities:
            raise NoiseFailure(f"{name} has no density")
        density = densities[name]
        if len(sensitivity) != len(times) or len(density) != len(times):
            raise NoiseFailure(f"{name} has {len(sensitivity)} sensitivities and {len(density)} densities "
                               f"for {len(times)} times")
        if any(value < 0 for value in density):
            raise NoiseFailure(f"{name} has a negative density")
        found[name] = integral(times, integrand(sensitivity, density))
    return found


def integral_between(times, values, low, high):
    """Trapezoidal integral of values over the part of the ascending times
    between low and high, with the values interpolated at both ends."""
    if not times[0] <= low <= high <= times[-1]:
        raise NoiseFailure(f"{low * 1e12:.1f} to {high * 1e12:.1f} ps lies outside the grid")
    if high == low:
        return 0.0
    inside = [(time, value) for time, value in zip(times, values) if low < time < high]
    ends = [(moment, interpolated(times, values, moment)) for moment in (low, high)]
    points = [ends[0], *inside, ends[1]]
    return integral([time for time, _ in points], [value for _, value in points])


def split(times, sensitivities, densities, bounds):
    """{device: [variance in each interval between successive bounds]}."""
    found = {}
    for name, sensitivity in sensitivities.items():
        values = integrand(sensitivity, densities[name])
        found[name] = [integral_between(times, values, low, high) for low, high in zip(bounds, bounds[1:])]
    return found


def shares(variance):
    """Share of each device in the total variance, in percent."""
    total = sum(variance.values())
    if not total > 0:
        raise NoiseFailure("the devices carry no noise")
    return {name: 100 * value / total for name, value in variance.items()}


def coarse(times, series):
    """Every other point of the times and of each series."""
    if len(times) % 2 == 0:
        raise NoiseFailure("a grid of an even number of points cannot be halved")
    return times[::2], {name: values[::2] for name, values in series.items()}


# ============================================================================
# Injection
# ============================================================================

def edge_time(cycle):
    return PERIOD / 2 + cycle * PERIOD


def triangle(centre, charge, width):
    """PWL corners of a triangular current pulse that carries the charge."""
    peak = 2 * charge / width
    return [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]


def injected_cell(merged, devices, pulses):
    """The cell with a PWL current source from drain to source of every device
    that pulses names, pulses being {name: [(time, charge, width)]}."""
    lines, _, end, _ = noise.read_cell(merged)
    by_name = {device.name: device for device in devices}
    added = []
    for index, (name, train) in enumerate(sorted(pulses.items())):
        drain, _, source, _ = by_name[name].nodes
        corners = [(0.0, 0.0)]
        for centre, charge, width in sorted(train):
            corners += triangle(centre, charge, width)
        if any(later[0] <= earlier[0] for earlier, later in zip(corners, corners[1:])):
            raise NoiseFailure(f"the pulses of {name} overlap")
        added.append(f"Iimpulse_{index} {drain} {source} PWL("
                     + " ".join(f"{time:.12e} {current:.6e}" for time, current in corners) + ")")
    return "\n".join([*lines[:end], *added, *lines[end:]]) + "\n"


# ============================================================================
# Bisection
# ============================================================================

class Experiment:
    """A pulse across one device at an offset from the rising clock edge, and
    the bracket of the trip point that goes with it."""

    def __init__(self, device, offset, charge, width, low, high):
        self.device = device
        self.offset = offset
        self.charge = charge
        self.width = width
        self.low = low
        self.high = high

    @property
    def trip(self):
        return (self.low + self.high) / 2


def judged(header, merged, devices, vdd, experiments, levels, folder):
    """Decision of every experiment at its level. Each experiment has its own
    cycle, and a cycle at SEPARATOR goes before it, so that every experiment
    follows a decision for outp and the memory of the last decision is the
    same for both signs of its charge."""
    pulses = {}
    for index, experiment in enumerate(experiments):
        pulses.setdefault(experiment.device, []).append(
            (edge_time(2 * index + 2) + experiment.offset + SKEW, experiment.charge, experiment.width))
    cells = injected_cell(merged, devices, pulses)
    sequence = [SEPARATOR]
    for level in levels:
        sequence += [SEPARATOR, level]
    values = noise.decisions(header, cells, vdd, sequence, len(sequence), folder)
    separators = values[0::2]
    if not all(value > 0 for value in separators):
        raise NoiseFailure(f"a separating cycle at {SEPARATOR * 1e3:g} mV did not decide for outp")
    return values[1::2]


def parallel(header, merged, devices, vdd, experiments, levels, folder):
    """judged() split over up to PROCESSES runs at a time."""
    count = min(PROCESSES, len(experiments))
    chunks = [list(range(k, len(experiments), count)) for k in range(count)]
    with ThreadPoolExecutor(max_workers=count) as pool:
        runs = [pool.submit(judged, header, merged, devices, vdd, [experiments[i] for i in chunk],
                            [levels[i] for i in chunk], Path(folder) / f"run_{k}")
                for k, chunk in enumerate(chunks)]
        results = [run.result() for run in runs]
    found = [0.0] * len(experiments)
    for chunk, values in zip(chunks, results):
        if len(values) != len(chunk):
            raise NoiseFailure(f"a run gave {len(values)} decisions for {len(chunk)} experiments")
        for i, value in zip(chunk, values):
            found[i] = value
    return found


def bisect(header, merged, devices, vdd, experiments, folder, steps=STEPS, decide=None):
    """Halve the bracket of every experiment steps times, all experiments
    advancing together. A trip point outside its bracket leaves the last
    bracket in the outermost interval at one end, which is refused, so a
    sensitivity is never capped by the window. decide(experiments, levels,
    folder) stands in for the simulation in tests."""
    if decide is None:
        def decide(chosen, levels, place):
            return parallel(header, merged, devices, vdd, chosen, levels, place)
    ends = [(experiment.low, experiment.high) for experiment in experiments]
    for step in range(steps):
        values = decide(experiments, [experiment.trip for experiment in experiments], Path(folder) / f"step_{step}")
        if len(values) != len(experiments):
            raise NoiseFailure(f"a step gave {len(values)} decisions for {len(experiments)} experiments")
        for experiment, value in zip(experiments, values):
            if not math.isfinite(value) or value == 0:
                raise NoiseFailure(f"{experiment.device} at {experiment.offset * 1e12:.1f} ps gave no decision "
                                   f"({value})")
            if value > 0:
                experiment.high = experiment.trip
            else:
                experiment.low = experiment.trip
    for experiment, (low, high) in zip(experiments, ends):
        if experiment.low == low or experiment.high == high:
            raise NoiseFailure(f"{experiment.device} at {experiment.offset * 1e12:.1f} ps with "
                               f"{experiment.charge * 1e18:g} aC ends in the outermost interval of its window "
                               f"({low * 1e6:.1f} to {high * 1e6:.1f} uV)")


def sensitivities(experiments):
    """{(device, offset, charge, width): h in V/C} from pairs of experiments
    of opposite charge."""
    pairs = {}
    for experiment in experiments:
        key = (experiment.device, experiment.offset, abs(experiment.charge), experiment.width)
        pairs.setdefault(key, {})[experiment.charge > 0] = experiment.trip
    found = {}
    for key, trips in pairs.items():
        if len(trips) != 2:
            raise NoiseFailure(f"{key[0]} at {key[1] * 1e12:.1f} ps lacks a charge of one sign")
        found[key] = (trips[True] - trips[False]) / (2 * key[2])
    return found


def paired(device, offset, charge, width, trip):
    return [Experiment(device, offset, sign * charge, width, trip - RANGE, trip + RANGE) for sign in (1, -1)]


# ============================================================================
# Trajectory and densities
# ============================================================================

def testbench_nets(merged):
    """{cell port: testbench net}."""
    lines, start, _, _ = noise.read_cell(merged)
    ports = lines[start].split()[2:]
    outside = noise.PORTS.split()
    if len(ports) != len(outside):
        raise NoiseFailure(f"the cell has {len(ports)} ports, not {len(outside)}")
    return dict(zip(ports, outside))


def port_names(merged):
    """{testbench net: cell port}, so that the ports are found by role."""
    return {outside: inside for inside, outside in testbench_nets(merged).items()}


def vector(node, nets):
    """The vector of a cell node in the testbench, None for ground."""
    outside = nets.get(node)
    if outside == "0":
        return None
    return f"v({outside})" if outside else f"v(xdut.{node})"


def trajectory(header, merged, devices, vdd, trip, folder):
    """(times, {vector: values}) of the run at the trip point without
    injection, over its first two cycles."""
    nets = testbench_nets(merged)
    nodes = {node for device in devices for node in device.nodes} | set(latch_nodes(merged))
    vectors = sorted({vector(node, nets) for node in nodes} - {None})
    vectors += [output for output in ("v(outp)", "v(outn)") if output not in vectors]
    tail = ["save " + " ".join(vectors),
            f"tran {MAX_STEP / 2:.4g} {edge_time(2):.9e} 0 {MAX_STEP:.4g}",
            "set wr_singlescale",
            "wrdata trajectory.txt " + " ".join(vectors)]
    noise.ngspice(noise.testbench("trajectory", header, merged, vdd, [trip], tail), folder)
    rows = noise.read_columns(Path(folder) / "trajectory.txt", len(vectors) + 1)
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise NoiseFailure("the trajectory runs backwards in time")
    return times, {name: [row[1 + k] for row in rows] for k, name in enumerate(vectors)}


def interpolated(times, values, moment):
    k = next((k for k in range(1, len(times)) if times[k] >= moment), None)
    if k is None or moment < times[0]:
        raise NoiseFailure(f"the trajectory does not hold {moment:.4g} s")
    t0, t1, v0, v1 = times[k - 1], times[k], values[k - 1], values[k]
    return v1 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)


def decision_offset(times, record, vdd):
    """Offset from the second rising edge at which the outputs first lie vdd/2
    apart."""
    edge = edge_time(1)
    read = EDGE + EVALUATION - READ_BEFORE
    apart = [abs(p - n) for p, n in zip(record["v(outp)"], record["v(outn)"])]
    offset = next((time - edge for time, value in zip(times, apart)
                   if edge < time <= edge + read and value > vdd / 2), None)
    if offset is None:
        raise NoiseFailure("the trajectory at the trip point does not decide before the read")
    return offset


def terminal_voltages(times, record, nets, devices, offsets):
    """{device: [(drain, gate, source, bulk) voltages at each offset from the
    second rising edge]}."""
    edge = edge_time(1)
    found = {}
    for device in devices:
        names = [vector(node, nets) for node in device.nodes]
        found[device.name] = [tuple(interpolated(times, record[name], edge + offset + SKEW) if name else 0.0
                                    for name in names)
                              for offset in offsets]
    return found


def density_deck(header, devices, voltages, slopes=()):
    """A deck that runs .noise on each device alone at each of its sets of
    terminal voltages, and prints the drain current at the gate voltage and
    GM_STEP either side of it for the devices named in slopes."""
    lines = ["* channel densities along the trajectory", header]
    for index, device in enumerate(devices):
        lines += [f"Vdrain_{index} held_{index} 0 0",
                  f"Vsense_{index} held_{index} drain_{index} 0",
                  f"Vgate_{index} gate_{index} 0 dc 0 ac 1",
                  f"Vsource_{index} source_{index} 0 0",
                  f"Vbulk_{index} bulk_{index} 0 0",
                  " ".join([f"Xdev_{index} drain_{index} gate_{index} source_{index} bulk_{index}",
                            device.model, *device.parameters]),
                  f"Hsense_{index} sensed_{index} 0 Vsense_{index} 1"]
    lines += [".control", "set filetype=ascii"]
    for index, device in enumerate(devices):
        for point, terminals in enumerate(voltages[device.name]):
            lines += [f"alter v{terminal}_{index} dc = {value:.9g}" for terminal, value in zip(TERMINALS, terminals)]
            lines += ["op",
                      f"noise v(sensed_{index}) vgate_{index} lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
                      "setplot noise1",
                      f"write density_{index}_{point}.raw",
                      "setplot previous",
                      "destroy all"]

            # The slope runs follow the noise run, whose plot is then still
            # named noise1.
            if device.name in slopes:
                gate = terminals[1]
                for label, shift in (("minus", -GM_STEP), ("plus", GM_STEP), ("centre", 0.0)):
                    lines += [f"alter vgate_{index} dc = {gate + shift:.9g}",
                              "op",
                              f"echo current_{index}_{point}_{label} = \"$&vsense_{index}#branch\""]
                lines.append("destroy all")
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


CURRENT = re.compile(r"(?m)^current_(\d+)_(\d+)_(minus|centre|plus) = (\S+)\s*$")


def slope_points(log, count, points):
    """{index: [(drain current, gm) at each point]} from the printed currents
    of a density deck, for count devices of points points each."""
    printed = {}
    for index, point, label, word in CURRENT.findall(log):
        if not NUMBER.fullmatch(word):
            raise NoiseFailure(f"the current of device {index} at point {point} is garbled ({word})")
        printed[(int(index), int(point), label)] = float(word)
    found = {}
    for index in range(count):
        rows = []
        for point in range(points[index]):
            try:
                minus, centre, plus = (printed[(index, point, label)] for label in ("minus", "centre", "plus"))
            except KeyError:
                raise NoiseFailure(f"no current of device {index} at point {point}") from None
            rows.append((abs(centre), abs(plus - minus) / (2 * GM_STEP)))
        found[index] = rows
    return found


def densities(header, devices, voltages, folder, slopes=()):
    """({device: [one-sided white drain-current density at each point]},
    {device: [(drain current, gm) at each point]} for the devices named in
    slopes), from up to PROCESSES decks at a time."""
    count = min(PROCESSES, len(devices))
    groups = [devices[k::count] for k in range(count)]
    folders = [Path(folder) / f"deck_{k}" for k in range(count)]
    with ThreadPoolExecutor(max_workers=count) as pool:
        runs = [pool.submit(noise.ngspice, density_deck(header, group, voltages, slopes), place)
                for group, place in zip(groups, folders)]
        logs = [run.result() for run in runs]
    found, currents = {}, {}
    for group, place, log in zip(groups, folders, logs):
        sloped = [index for index, device in enumerate(group) if device.name in slopes]
        printed = slope_points(log, len(group), [len(voltages[device.name]) if index in sloped else 0
                                                 for index, device in enumerate(group)])
        for index, device in enumerate(group):
            found[device.name] = [noise.white_density(place / f"density_{index}_{point}.raw")
                                  for point in range(len(voltages[device.name]))]
            if index in sloped:
                currents[device.name] = printed[index]
    return found, currents


# ============================================================================
# Groups, phases and bias
# ============================================================================

def roles(merged):
    """{device: group label}, the two sides of the cell sharing a label. The
    label names the polarity, the gate net and the channel nets, with every
    net of the q side written as its p-side twin."""
    _, _, _, devices = noise.read_cell(merged)
    ports = port_names(merged)
    signal, integrator, outputs = ([ports[net] for net in pair]
                                   for pair in (("vsp", "vsn"), ("vip", "vin"), ("outp", "outn")))
    twins = {signal[1]: signal[0], integrator[1]: integrator[0], outputs[1]: outputs[0]}

    # p and q, then lp and lq
    def channels(gate):
        return {node for device in devices if device.nodes[1] == gate for node in (device.nodes[0], device.nodes[2])}

    sides = [channels(gate) for gate in signal]
    drains = [side - sides[1 - k] for k, side in enumerate(sides)]
    drivers = [{device.nodes[1] for device in devices if output in (device.nodes[0], device.nodes[2])}
               for output in outputs]
    for pair in (drains, drivers):
        if any(len(side) != 1 for side in pair):
            raise NoiseFailure("the two sides of the cell cannot be paired")
        twins[next(iter(pair[1]))] = next(iter(pair[0]))

    found = {}
    for device in devices:
        drain, gate, source, _ = (twins.get(node, node) for node in device.nodes)
        low, high = sorted((drain, source))
        found[device.name] = f"{noise.DEVICES[device.model]}MOS gate {gate} channel {low}-{high}"
    return found


# ============================================================================
# Bench
# ============================================================================

PHASES = ("reset", "p and q", "latch")


def sigma(times, table, density):
    return math.sqrt(sum(variances(times, table, density).values()))


def temperature(header):
    """The .temp of the model lines, in degrees Celsius."""
    return noise.temperature(header)


def input_devices(merged, devices):
    """Names of the devices whose gate is a signal or integrator port."""
    ports = port_names(merged)
    gates = {ports[net] for net in ("vsp", "vsn", "vip", "vin")}
    return [device.name for device in devices if device.nodes[1] in gates]


def latch_nodes(merged):
    """The gates of the devices that drive the outputs."""
    _, _, _, devices = noise.read_cell(merged)
    ports = port_names(merged)
    outputs = (ports["outp"], ports["outn"])
    nodes = sorted({device.nodes[1] for device in devices for output in outputs
                    if output in (device.nodes[0], device.nodes[2])})
    if len(nodes) != 2:
        raise NoiseFailure(f"the outputs are driven from {len(nodes)} latch nodes, not 2")
    return nodes


def latch_start(times, record, nets, merged, vdd):
    """Offset from the second rising edge at which the mean of the latch
    nodes, the gates of the output stages, has fallen by LATCH_DROP of the
    supply from its value at the edge."""
    first, second = (record[vector(node, nets)] for node in latch_nodes(merged))
    mean = [(a + b) / 2 for a, b in zip(first, second)]
    edge = edge_time(1)
    level = interpolated(times, mean, edge) - LATCH_DROP * vdd
    offset = next((time - edge for time, value in zip(times, mean) if time > edge and value < level), None)
    if offset is None:
        raise NoiseFailure("the latch nodes never fall in the trajectory")
    return offset


def bias(offsets, table, density, currents, kelvin):
    """{device: (gm/I, gamma)} over the window that carries the variance of
    the device. gm/I is averaged with the weight h^2 S, and gamma is the
    integral of h^2 S over that of h^2 4kT gm, so that a point where gm
    vanishes and the resistors of the model still add noise weighs by its
    noise and not by its ratio. Points where the device carries no current
    take no weight in gm/I."""
    found = {}
    for name, rows in currents.items():
        noises = [h * h * s for h, s in zip(table[name], density[name])]
        weights = [value if current > 0 else 0.0 for value, (current, _) in zip(noises, rows)]
        ratios = [slope / current if current > 0 else 0.0 for current, slope in rows]
        thermal = integral(offsets, [h * h * 4 * BOLTZMANN * kelvin * slope
                                     for h, (_, slope) in zip(table[name], rows)])
        total = integral(offsets, weights)
        if not total > 0 or not thermal > 0:
            raise NoiseFailure(f"{name} carries no weight for its bias figures")
        found[name] = (integral(offsets, [w * x for w, x in zip(weights, ratios)]) / total,
                       integral(offsets, noises) / thermal)
    return found


def measure(header, netlist_text, vdd, folder):
    folder = Path(folder)
    kelvin = temperature(header) + 273.15
    merged = noise.merged_cell(netlist_text)
    _, _, _, devices = noise.read_cell(merged)
    quiet = noise.quiet_devices(merged)
    devices = [device for device in devices if device.name not in quiet]
    if not devices:
        raise NoiseFailure("every device of the cell is quiet")
    names = [device.name for device in devices]
    labels = roles(merged)
    inputs = input_devices(merged, devices)

    # trip point and noiseless trajectory
    trip = noise.trip_point(header, merged, vdd, folder / "trip")
    nets = testbench_nets(merged)
    times, record = trajectory(header, merged, devices, vdd, trip, folder / "trajectory")
    decision = decision_offset(times, record, vdd)
    latch = latch_start(times, record, nets, merged, vdd)
    parts = segments(decision)
    offsets = grid(parts)
    if not 0 < latch < offsets[-1]:
        raise NoiseFailure(f"the latch phase starts at {latch * 1e12:.1f} ps, outside the evaluation phase")
    voltages = terminal_voltages(times, record, nets, devices, offsets)
    density, currents = densities(header, devices, voltages, folder / "densities", inputs)

    # impulse sensitivities
    experiments = [experiment for name in names for offset in offsets
                   for experiment in paired(name, offset, CHARGE, PULSE, trip)]
    bisect(header, merged, devices, vdd, experiments, folder / "sensitivity")
    found = sensitivities(experiments)
    table = {name: [found[(name, offset, CHARGE, PULSE)] for offset in offsets] for name in names}

    # variance and its checks
    variance = variances(offsets, table, density)
    total = math.sqrt(sum(variance.values()))
    half_offsets, half_table = coarse(offsets, table)
    _, half_density = coarse(offsets, density)
    halved = sigma(half_offsets, half_table, half_density)
    share = shares(variance)
    resolution = 2 * RANGE / 2 ** STEPS
    shifts = {name: max(abs(h) for h in table[name]) * CHARGE for name in names}
    for name in names:
        if share[name] >= IMPORTANT and shifts[name] < LEAST_SHIFT * resolution:
            raise NoiseFailure(f"{name} holds {share[name]:.1f} % of the noise but shifts the trip point by "
                               f"{shifts[name] * 1e6:.1f} uV, less than {LEAST_SHIFT} times the resolution")
    checked = linearity(header, merged, devices, vdd, trip, offsets, table, density, share, folder / "linearity")

    # split by group and phase
    phases = split(offsets, table, density, [offsets[0], 0.0, latch, offsets[-1]])
    whole = sum(variance.values())
    groups = {label: [100 * value / whole for value in values] for label, values in
              grouped_phases(phases, labels).items()}

    write_table(folder / "impulse.txt", offsets, names, table, density, currents)
    return {"trip": trip, "decision": decision, "latch": latch, "segments": parts, "points": len(offsets),
            "experiments": len(experiments), "resolution": resolution, "share": share, "shifts": shifts,
            "labels": labels, "groups": groups, "bias": bias(offsets, table, density, currents, kelvin),
            "checked": checked, "halved": halved, "sigma": total}


def grouped_phases(phases, labels):
    """{label: [variance of its devices in each phase]}."""
    found = {}
    for name, values in phases.items():
        found[labels[name]] = [a + b for a, b in zip(found.get(labels[name], [0.0] * len(values)), values)]
    return found


def linearity(header, merged, devices, vdd, trip, offsets, table, density, share, folder):
    """[(device, offset, h at 2q over h at q, h at half the pulse width over h
    at q, judged)] at the point of largest h^2 S of every device that carries
    noise. Only the devices of IMPORTANT percent of the variance or more are
    judged."""
    chosen = []
    for name in sorted(share, key=share.get, reverse=True):
        if not share[name] > 0:
            continue
        k = max(range(len(offsets)), key=lambda k: table[name][k] ** 2 * density[name][k])
        chosen.append((name, offsets[k], table[name][k]))
    experiments = [experiment for name, offset, _ in chosen
                   for experiment in (*paired(name, offset, 2 * CHARGE, PULSE, trip),
                                      *paired(name, offset, CHARGE, PULSE / 2, trip))]
    bisect(header, merged, devices, vdd, experiments, folder)
    return judged_linearity(chosen, sensitivities(experiments), share)


def judged_linearity(chosen, found, share):
    checked = []
    for name, offset, base in chosen:
        doubled = found[(name, offset, 2 * CHARGE, PULSE)] / base
        shorter = found[(name, offset, CHARGE, PULSE / 2)] / base
        judged = share[name] >= IMPORTANT
        for label, ratio in (("twice the charge", doubled), ("half the pulse width", shorter)):
            if judged and not abs(ratio - 1) <= LINEAR_SHARE:
                raise NoiseFailure(f"{name} at {offset * 1e12:.1f} ps: {label} changes h by a factor {ratio:.3f}")
        checked.append((name, offset, doubled, shorter, judged))
    return checked


def write_table(path, offsets, names, table, density, currents):
    """h and S of every device at every grid point, with the drain current
    and gm of the input devices."""
    sloped = [name for name in names if name in currents]
    lines = ["offset_ps " + " ".join(f"h_{name} s_{name}" for name in names)
             + "".join(f" i_{name} gm_{name}" for name in sloped)]
    for k, offset in enumerate(offsets):
        lines.append(f"{offset * 1e12:.3f} " + " ".join(f"{table[name][k]:.6e} {density[name][k]:.6e}"
                                                        for name in names)
                     + "".join(f" {currents[name][k][0]:.6e} {currents[name][k][1]:.6e}" for name in sloped))
    Path(path).write_text("\n".join(lines) + "\n")


def report(result):
    print(f"trip_uv = {result['trip'] * 1e6:.3f}")
    print(f"decision_ps = {result['decision'] * 1e12:.1f}")
    print(f"latch_ps = {result['latch'] * 1e12:.1f}")
    for number, (start, stop, spacing) in enumerate(result["segments"], 1):
        print(f"grid segment {number}: {start * 1e12:.1f} to {stop * 1e12:.1f} ps every {spacing * 1e12:.1f} ps")
    print(f"grid_points = {result['points']}")
    print(f"charge_ac = {CHARGE * 1e18:g}")
    print(f"pulse_ps = {PULSE * 1e12:g}")
    print(f"range_uv = {RANGE * 1e6:g}")
    print(f"steps = {STEPS}")
    print(f"resolution_uv = {result['resolution'] * 1e6:.3f}")
    print(f"experiments = {result['experiments']}")
    for name, value in sorted(result["share"].items(), key=lambda item: -item[1]):
        print(f"share_{name} = {value:.1f} ({result['labels'][name]})")
    for name, value in sorted(result["shifts"].items(), key=lambda item: -item[1]):
        print(f"shift_{name}_uv = {value * 1e6:.1f}")
    for name, offset, doubled, shorter, judged in result["checked"]:
        note = "" if judged else " (printed only)"
        print(f"linearity_{name}_{offset * 1e12:.0f}ps = {doubled:.4f}{note}")
        print(f"pulse_{name}_{offset * 1e12:.0f}ps = {shorter:.4f}{note}")
    print("split in percent of the variance: " + ", ".join(PHASES))
    for label, values in sorted(result["groups"].items(), key=lambda item: -sum(item[1])):
        print(f"group {label}: " + " ".join(f"{value:.1f}" for value in values) + f" total {sum(values):.1f}")
    totals = [sum(values[k] for values in result["groups"].values()) for k in range(len(PHASES))]
    print("phase totals: " + " ".join(f"{value:.1f}" for value in totals))
    for name, (ratio, gamma) in sorted(result["bias"].items()):
        print(f"bias_{name}: gm_over_id = {ratio:.2f}, gamma = {gamma:.2f} ({result['labels'][name]})")
    print(f"vn_coarse_uv = {result['halved'] * 1e6:.3f}")
    print(f"vn_uv = {result['sigma'] * 1e6:.3f}")


def main():
    try:
        header, netlist, vdd, folder = noise.inputs("comparator input noise from impulse sensitivities")
        result = measure(header, netlist, vdd, folder)
    except NoiseFailure as failure:
        print(f"Error: {failure}")
        return 1
    except (OSError, ValueError, KeyError, IndexError, ZeroDivisionError) as failure:
        print(f"Error: {type(failure).__name__}: {failure}")
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
