#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# impulse.py    comparator input noise from impulse sensitivities
# ----------------------------------------------------------------------------

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402
from noise import EDGE, EVALUATION, MAX_STEP, PERIOD, READ_BEFORE, WINDOW_BEFORE, NoiseFailure  # noqa: E402

# ============================================================================
# Method settings
# ============================================================================

CHARGE       = 40e-18
PULSE        = 4e-12
RANGE        = 5e-3
STEPS        = 10
PROCESSES    = 3
FREQUENCY    = 1e9
CHECKED      = 3
LINEAR_SHARE = 0.05

# The last decision moves the next trip point by a few uV, and no cycle is
# spent to cancel it. Every device of IMPORTANT percent of the variance or
# more must therefore move the trip point by LEAST_SHIFT resolutions or more.
IMPORTANT    = 5.0
LEAST_SHIFT  = 50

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
        found[name] = integral(times, [h * h * s / 2 for h, s in zip(sensitivity, density)])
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
    """Decision of every experiment at its level, one cycle each after a first
    cycle that is not judged."""
    pulses = {}
    for cycle, experiment in enumerate(experiments, 1):
        pulses.setdefault(experiment.device, []).append(
            (edge_time(cycle) + experiment.offset, experiment.charge, experiment.width))
    cells = injected_cell(merged, devices, pulses)
    return noise.decisions(header, cells, vdd, [levels[0], *levels], len(experiments) + 1, folder)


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


def bisect(header, merged, devices, vdd, experiments, folder, steps=STEPS):
    """Halve the bracket of every experiment steps times, all experiments
    advancing together. A trip point outside its bracket drives the bracket to
    one end, which is refused."""
    ends = [(experiment.low, experiment.high) for experiment in experiments]
    for step in range(steps):
        values = parallel(header, merged, devices, vdd, experiments,
                          [experiment.trip for experiment in experiments], Path(folder) / f"step_{step}")
        for experiment, value in zip(experiments, values):
            if value > 0:
                experiment.high = experiment.trip
            else:
                experiment.low = experiment.trip
    for experiment, (low, high) in zip(experiments, ends):
        if experiment.low == low or experiment.high == high:
            raise NoiseFailure(f"{experiment.device} at {experiment.offset * 1e12:.1f} ps with "
                               f"{experiment.charge * 1e18:g} aC moves the trip point to the end of its bracket "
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
    vectors = sorted({vector(node, nets) for device in devices for node in device.nodes} - {None})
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
        found[device.name] = [tuple(interpolated(times, record[name], edge + offset) if name else 0.0
                                    for name in names)
                              for offset in offsets]
    return found


def density_deck(header, devices, voltages):
    """A deck that runs .noise on each device alone at each of its sets of
    terminal voltages."""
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
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def densities(header, devices, voltages, folder):
    """{device: [one-sided white drain-current density at each point]}, from
    up to PROCESSES decks at a time."""
    count = min(PROCESSES, len(devices))
    groups = [devices[k::count] for k in range(count)]
    folders = [Path(folder) / f"deck_{k}" for k in range(count)]
    with ThreadPoolExecutor(max_workers=count) as pool:
        runs = [pool.submit(noise.ngspice, density_deck(header, group, voltages), place)
                for group, place in zip(groups, folders)]
        for run in runs:
            run.result()
    found = {}
    for group, place in zip(groups, folders):
        for index, device in enumerate(group):
            found[device.name] = [noise.white_density(place / f"density_{index}_{point}.raw")
                                  for point in range(len(voltages[device.name]))]
    return found


# ============================================================================
# Bench
# ============================================================================

def sigma(times, table, density):
    return math.sqrt(sum(variances(times, table, density).values()))


def measure(header, netlist_text, vdd, folder):
    folder = Path(folder)
    merged = noise.merged_cell(netlist_text)
    _, _, _, devices = noise.read_cell(merged)
    quiet = noise.quiet_devices(merged)
    devices = [device for device in devices if device.name not in quiet]
    if not devices:
        raise NoiseFailure("every device of the cell is quiet")
    names = [device.name for device in devices]

    # trip point and noiseless trajectory
    trip = noise.trip_point(header, merged, vdd, folder / "trip")
    nets = testbench_nets(merged)
    times, record = trajectory(header, merged, devices, vdd, trip, folder / "trajectory")
    decision = decision_offset(times, record, vdd)
    parts = segments(decision)
    offsets = grid(parts)
    voltages = terminal_voltages(times, record, nets, devices, offsets)
    density = densities(header, devices, voltages, folder / "densities")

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

    write_table(folder / "impulse.txt", offsets, names, table, density)
    return {"trip": trip, "decision": decision, "segments": parts, "points": len(offsets),
            "experiments": len(experiments), "resolution": resolution, "share": share, "shifts": shifts,
            "checked": checked, "halved": halved, "sigma": total}


def linearity(header, merged, devices, vdd, trip, offsets, table, density, share, folder):
    """[(device, offset, h at 2q over h at q, h at half the pulse width over h
    at q)] at the point of largest h^2 S of each of the CHECKED devices of
    largest share, one device a pair of channel nodes."""
    channels = {device.name: frozenset(device.nodes[0::2]) for device in devices}
    chosen, seen = [], set()
    for name in sorted(share, key=share.get, reverse=True):
        if channels[name] in seen or not share[name] > 0:
            continue
        seen.add(channels[name])
        k = max(range(len(offsets)), key=lambda k: table[name][k] ** 2 * density[name][k])
        chosen.append((name, offsets[k], table[name][k]))
        if len(chosen) == CHECKED:
            break
    experiments = [experiment for name, offset, _ in chosen
                   for experiment in (*paired(name, offset, 2 * CHARGE, PULSE, trip),
                                      *paired(name, offset, CHARGE, PULSE / 2, trip))]
    bisect(header, merged, devices, vdd, experiments, folder)
    found = sensitivities(experiments)
    checked = []
    for name, offset, base in chosen:
        doubled = found[(name, offset, 2 * CHARGE, PULSE)] / base
        shorter = found[(name, offset, CHARGE, PULSE / 2)] / base
        for label, ratio in (("twice the charge", doubled), ("half the pulse width", shorter)):
            if abs(ratio - 1) > LINEAR_SHARE:
                raise NoiseFailure(f"{name} at {offset * 1e12:.1f} ps: {label} changes h by a factor {ratio:.3f}")
        checked.append((name, offset, doubled, shorter))
    return checked


def write_table(path, offsets, names, table, density):
    lines = ["offset_ps " + " ".join(f"h_{name} s_{name}" for name in names)]
    for k, offset in enumerate(offsets):
        lines.append(f"{offset * 1e12:.3f} " + " ".join(f"{table[name][k]:.6e} {density[name][k]:.6e}"
                                                        for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def report(result):
    print(f"trip_uv = {result['trip'] * 1e6:.3f}")
    print(f"decision_ps = {result['decision'] * 1e12:.1f}")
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
        print(f"share_{name} = {value:.1f}")
    for name, value in sorted(result["shifts"].items(), key=lambda item: -item[1]):
        print(f"shift_{name}_uv = {value * 1e6:.1f}")
    for name, offset, doubled, shorter in result["checked"]:
        print(f"linearity_{name}_{offset * 1e12:.0f}ps = {doubled:.4f}")
        print(f"pulse_{name}_{offset * 1e12:.0f}ps = {shorter:.4f}")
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
