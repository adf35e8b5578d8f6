#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_noise.py    noise bench method checks and script tests
# ----------------------------------------------------------------------------

import importlib.util
import math
import random
import re
import shutil
import statistics
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
BENCH   = BENCHES / "noise.py"
sys.path.insert(0, str(BENCHES))

import noise  # noqa: E402
import scripts  # noqa: E402
from deckrun import NETLIST, BenchFailure, execute, library_lines  # noqa: E402
from noise import NoiseFailure  # noqa: E402

VDD         = 1.8
TEMPERATURE = 27.0
BOLTZMANN   = 1.380649e-23

# input stage with the latch opened
STAGE        = ("XMFP", "XMFN", "XMSP", "XMSN", "XMTAIL")
STAGE_LOAD   = 2e3
STAGE_RETURN = 3.7
STAGE_LEAST  = 0.4
STAGE_OPEN   = 1e-9
STAGE_SETTLE = 20e-9
STAGE_SEED   = 11

# clocked integrator with falling current, window timing in noise steps
FOLLOWER        = ("sky130_fd_pr__nfet_01v8", "L=0.5 W=4 nf=4 m=1")
START_CURRENT   = 1e-6
WINDOW_STEPS    = 200
GAP_STEPS       = 20
FIRST_STEPS     = 40
WINDOWS         = 2000
INTEGRATOR_CAP  = 1e-12
DYNAMIC_SEED    = 12

# reset switch
SWITCH          = ("sky130_fd_pr__pfet_01v8", "L=0.15 W=1 nf=1 m=1")
RESET_CAP       = 50e-15
RESET_PERIOD    = 3e-9
RESET_ON        = 2e-9
RESET_EDGE      = 50e-12
RESET_READ      = 0.8e-9
RESET_CYCLES    = 1000
RESET_SEED      = 13

# slewing drain, timing within one cycle
SLEW_DEVICE     = "XMSP"
SLEW_EDGE       = 1e-9
SLEW_RISE       = 20e-12
SLEW_READ       = 0.6
SLEW_BEFORE     = 200e-12
SLEW_POINTS     = 24
SLEW_CYCLES     = 2000
SLEW_SEED       = 14
SLEW_STEP       = 7.5e-12

# density table off its grid: gate, drain and body voltages of the device
TABLE_DEVICE    = "XMSP"
TABLE_POINTS    = 24
TABLE_BAND      = 0.05

# offset separation
SERIES          = 300e-6


# ============================================================================
# Helpers
# ============================================================================

def library_header(section="tt"):
    return "\n".join([*library_lines(section), f".temp {TEMPERATURE:g}"])


@pytest.fixture(scope="module")
def header():
    return library_header()


def deck(title, header, cells, lines, control, options=None):
    """A deck with the integration options of the bench unless others are given."""
    options = noise.OPTIONS if options is None else options
    return "\n".join([f"* {title}", header, cells, options, *lines, ".control", *control, ".endc", ".end"]) + "\n"


def transient(stop, step=None):
    """The transient line of the bench's decisions(), with its maximum step."""
    return f"tran {step or noise.MAX_STEP / 2:.4g} {stop:.9e} 0 {noise.MAX_STEP:.4g}"


def values_at(rows, moments, column=1):
    """Column of wrdata rows interpolated linearly at ascending moments."""
    found, k = [], 0
    for moment in moments:
        assert rows[0][0] <= moment <= rows[-1][0], f"{moment:.4g} s is outside the record"
        while k + 2 < len(rows) and rows[k + 1][0] < moment:
            k += 1
        (t0, v0), (t1, v1) = (rows[k][0], rows[k][column]), (rows[k + 1][0], rows[k + 1][column])
        found.append(v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
    return found


def single_device(name, model):
    kind, parameters = model
    return f".subckt {name} d g s\nXdev d g s s {kind} {parameters}\n.ends {name}\n"


def report(name, value):
    print(f"{name} = {value:.4f}")


def patched_bench(folder, patch):
    """A copy of the bench with a deliberate test bug from tests/faults applied."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(BENCH, folder / "noise.py")
    done = subprocess.run(["patch", "--batch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch), "noise.py"],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} does not apply: {done.stdout}{done.stderr}"
    specification = importlib.util.spec_from_file_location(f"noise_{folder.name}", folder / "noise.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# ============================================================================
# Deliberate test bugs
# ============================================================================

# The patches replace whole functions of the bench, so they are written anew
# from it whenever it changes.
@pytest.mark.parametrize("name", ["noise_terminal_current.patch", "noise_pinned_mean.patch"])
def test_test_bug_patches_are_written_from_the_present_bench(tmp_path, name):
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "noise_patches.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / name).read_text() == (ROOT / "tests" / "faults" / name).read_text(), \
        f"{name} is stale: run python3 tests/faults/noise_patches.py"


def generator():
    specification = importlib.util.spec_from_file_location("noise_patches", ROOT / "tests" / "faults" / "noise_patches.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_test_bug_generator_refuses_an_earlier_law_without_its_four_blocks(tmp_path):
    text = (ROOT / "tests" / "faults" / "noise_terminal_law.txt").read_text()
    garbled = tmp_path / "three_blocks.txt"
    garbled.write_text(text.replace("# block monotonic\n", "# monotonic\n"))
    with pytest.raises(SystemExit, match="four blocks"):
        generator().earlier_blocks(garbled)
    with pytest.raises(FileNotFoundError):
        generator().earlier_blocks(tmp_path / "missing.txt")


# ============================================================================
# Density table
# ============================================================================

@pytest.fixture(scope="module")
def input_table(tmp_path_factory, header):
    _, _, _, devices = noise.read_cell(NETLIST.read_text())
    (device,) = [device for device in devices if device.name == TABLE_DEVICE]
    (table,) = noise.characterise([device], header, VDD, tmp_path_factory.mktemp("table") / "devices").values()
    return device, table


# Seed 20 draws a point in weak inversion at a drain bias near zero, where the
# drain axis steps by 2 % of the supply.
@pytest.mark.parametrize("seed", [
    15,
    pytest.param(20, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: one point at 0.418 V gate, -0.011 V drain and 0.423 V body from the source (44 nA, reverse "
        "conduction in weak inversion) reads 1.149 of .noise, and drain points at +-1 % of the supply brought it "
        "only to 1.099; whether any device of the cell visits that bias is not measured"))),
])
def test_table_reads_the_noise_analysis_off_its_grid(tmp_path, header, input_table, seed):
    """The table of one device kind, read through table3d at random biases
    between its grid points, against .noise run at exactly those biases."""
    device, table = input_table
    generator = random.Random(seed)
    points = [(generator.uniform(0.3, 1.3), generator.uniform(-0.05, 1.6), generator.uniform(0, 0.6))
              for _ in range(TABLE_POINTS)]
    lines = []
    for index, (gate, drain, body) in enumerate(points):
        lines += [f"alter vsource dc = {body:.6f}", f"alter vgate dc = {body + gate:.6f}",
                  f"alter vdrain dc = {body + drain:.6f}", "op", f"echo level {index} = \"$&v(level)\"",
                  f"noise v(sensed) vgate lin 1 {noise.FREQUENCY:g} {noise.FREQUENCY:g} 1",
                  "setplot noise1", f"write point_{index}.raw", "setplot previous", "destroy all"]
    log = noise.ngspice(deck("table check", header, "", [
        "Vsource source 0 0",
        "Vdrain dd 0 0",
        "Vsense dd drain 0",
        "Vgate gate 0 dc 0 ac 1",
        " ".join(["Xdev drain gate source 0", device.model, *device.parameters]),
        "Hsense sensed 0 Vsense 1",
        "Atable %vd(gate source) %vd(drain source) %vd(source 0) %v(level) table",
        f".model table table3d (file=\"{table.path}\")"], ["set filetype=ascii", *lines]), tmp_path / "check")
    ratios = []
    for index in range(TABLE_POINTS):
        level = float(re.search(rf"(?m)^level {index} = (\S+)$", log)[1])
        ratios.append(math.exp(level) / noise.white_density(tmp_path / "check" / f"point_{index}.raw"))
    report("table_least", min(ratios))
    report("table_greatest", max(ratios))
    assert all(abs(ratio - 1) <= TABLE_BAND for ratio in ratios), [f"{ratio:.3f}" for ratio in ratios]


def test_table_file_holds_its_axes_in_order(tmp_path):
    """A table of unequal axes written by the bench and read by table3d gives
    back a function with a different weight on each axis."""
    gates, drains, bodies = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    levels = [[[gate + 10 * drain + 100 * body for gate in gates] for drain in drains] for body in bodies]
    noise.write_table(tmp_path / "table.txt", "axes", gates, drains, bodies, levels)
    log = noise.ngspice("\n".join([
        "* table axes",
        "Vgate gate 0 0.5",
        "Vdrain drain 0 1.5",
        "Vbody body 0 2.5",
        "Atable %vd(gate 0) %vd(drain 0) %vd(body 0) %v(level) table",
        f".model table table3d (file=\"{tmp_path / 'table.txt'}\")",
        ".control", "op", "echo level = \"$&v(level)\"", ".endc", ".end"]) + "\n", tmp_path / "run")
    assert float(re.search(r"(?m)^level = (\S+)$", log)[1]) == pytest.approx(265.5, rel=1e-9)


# ngspice crashed in a transient on a table3d axis of three points.
@pytest.mark.parametrize("axis", ["gate", "drain", "body"])
def test_table_file_refuses_an_axis_of_three_points(tmp_path, axis):
    axes = {"gate": [0.0, 1.0, 2.0, 3.0], "drain": [0.0, 1.0, 2.0, 3.0], "body": [0.0, 1.0, 2.0, 3.0]}
    axes[axis] = axes[axis][:3]
    levels = [[[0.0] * len(axes["gate"]) for _ in axes["drain"]] for _ in axes["body"]]
    with pytest.raises(NoiseFailure, match=f"the {axis} axis holds 3 points, fewer than the 4"):
        noise.write_table(tmp_path / "table.txt", "short", axes["gate"], axes["drain"], axes["body"], levels)
    assert not (tmp_path / "table.txt").exists()


@pytest.mark.parametrize("axis", ["gate", "drain", "body"])
def test_table_file_refuses_an_axis_that_does_not_ascend(tmp_path, axis):
    axes = {"gate": [0.0, 1.0, 2.0, 3.0], "drain": [0.0, 1.0, 2.0, 3.0], "body": [0.0, 1.0, 2.0, 3.0]}
    axes[axis] = [0.0, 1.0, 1.0, 3.0]
    levels = [[[0.0] * 4 for _ in range(4)] for _ in range(4)]
    with pytest.raises(NoiseFailure, match=f"the {axis} axis does not ascend"):
        noise.write_table(tmp_path / "table.txt", "flat", axes["gate"], axes["drain"], axes["body"], levels)


@pytest.mark.parametrize("value", [math.nan, math.inf], ids=["nan", "inf"])
def test_table_file_refuses_a_level_that_is_no_finite_number(tmp_path, value):
    axis = [0.0, 1.0, 2.0, 3.0]
    levels = [[[0.0] * 4 for _ in axis] for _ in axis]
    levels[2][1][3] = value
    with pytest.raises(NoiseFailure, match="not a finite number"):
        noise.write_table(tmp_path / "table.txt", "nan", axis, axis, axis, levels)


def fake_grid_run(bad):
    """An ngspice stand-in for grid() that writes a good density at every
    point and the case file bad at the point numbered bad."""
    def run(text, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for index in range(text.count("write noise_")):
            source = CASES / ("noise_nan_point.raw" if index == bad else "noise_density.raw")
            shutil.copy(source, folder / f"noise_{index}.raw")
        return ""
    return run


# The grid of the test holds four points an axis, so point 37 lies at the
# third body, the second drain and the second gate voltage.
def test_a_table_point_that_is_no_number_names_the_device_and_bias(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "GATE_SHARES", (0.0, 0.25, 0.5, 1.0))
    monkeypatch.setattr(noise, "DRAIN_SHARES", (0.0, 0.25, 0.5, 1.0))
    monkeypatch.setattr(noise, "ngspice", fake_grid_run(37))
    (device,) = noise.read_cell(single_device("tail", SWITCH), "tail")[3]
    with pytest.raises(NoiseFailure, match=r"Xdev \(sky130_fd_pr__pfet_01v8 .*\) at gate 0.45 V, drain 0.45 V "
                                           r"and body 0 V from its source: .*noise_37.raw: onoise_spectrum is garbled"):
        noise.grid(device, "", VDD, tmp_path / "grid", noise.BODY_SHARES_UNBIASED)


def test_a_grid_of_good_points_is_read_whole(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "GATE_SHARES", (0.0, 0.25, 0.5, 1.0))
    monkeypatch.setattr(noise, "DRAIN_SHARES", (0.0, 0.25, 0.5, 1.0))
    monkeypatch.setattr(noise, "ngspice", fake_grid_run(None))
    (device,) = noise.read_cell(single_device("tail", SWITCH), "tail")[3]
    gates, drains, bodies, levels = noise.grid(device, "", VDD, tmp_path / "grid", noise.BODY_SHARES_UNBIASED)
    assert (len(gates), len(drains), len(bodies)) == (4, 4, 4)
    assert levels[2][1][1] == pytest.approx(5e-12 ** 2 - 3e-12 ** 2)


@pytest.mark.parametrize("cut", ["plane", "row"])
def test_table_file_refuses_levels_that_do_not_fill_the_grid(tmp_path, cut):
    axis = [0.0, 1.0, 2.0, 3.0]
    levels = [[[0.0] * 4 for _ in axis] for _ in axis]
    if cut == "plane":
        levels = levels[:3]
    else:
        levels[1][1] = [0.0] * 3
    with pytest.raises(NoiseFailure, match="do not fill the grid"):
        noise.write_table(tmp_path / "table.txt", "short", axis, axis, axis, levels)


# ============================================================================
# Static input stage
# ============================================================================

def input_stage():
    """The comparator's own input pairs and tail, tail switch on and the
    latch and reset devices left out, as a subcircuit with outputs p and q."""
    _, _, _, devices = noise.read_cell(NETLIST.read_text())
    kept = [device for device in devices if device.name in STAGE]
    assert sorted(device.name for device in kept) == sorted(STAGE)
    lines = [".subckt stage vdd vss vsp vsn vip vin p q"]
    for device in kept:
        nodes = ["vdd" if node == "clki" else node for node in device.nodes]
        lines.append(" ".join([device.name, *nodes, device.model, *device.parameters]))
    return "\n".join([*lines, ".ends stage"]) + "\n"


# The loads return to STAGE_RETURN, so that p and q sit near 1.1 V with the
# tail current of the chosen stage, where the cell integrates with its input
# devices in saturation. Returned to vdd, they hold p and q at 0.12 V with the
# inputs in deep triode, a bias that the cell never integrates at.
def stage_deck(title, header, cells, capacitance, control, rail=STAGE_RETURN):
    vcm = VDD / 2
    return deck(title, header, cells, [
        f"Vsupply vdd 0 {VDD:g}",
        f"Vreturn rail 0 {rail:g}",
        f"Vsp vsp 0 {vcm:g} ac 1",
        f"Vsn vsn 0 {vcm:g}",
        f"Vip vip 0 {vcm:g}",
        f"Vin vin 0 {vcm:g}",
        "Xstage vdd 0 vsp vsn vip vin p q stage",
        f"Rp rail p {STAGE_LOAD:g} noisy=0",
        f"Rq rail q {STAGE_LOAD:g} noisy=0",
        f"Cp p 0 {capacitance:.4g}",
        f"Cq q 0 {capacitance:.4g}"], control)


def thermal_integral(log):
    """Integrated output noise in V^2 of every generator except flicker, from
    the per-generator rms totals that pts_per_summary makes ngspice print."""
    totals = {name: float(value) for name, value in re.findall(r"(?m)^(onoise_total\S*) = (\S+)\s*$", log)}
    assert "onoise_total" in totals, "no integrated output noise was printed"
    generators = [name for name in totals if name != "onoise_total"
                  and not any(other.startswith(name + ".") for other in totals)]
    assert any(name.endswith(".1overf") for name in generators), "no flicker generator was printed"
    assert sum(totals[name] ** 2 for name in generators) == pytest.approx(totals["onoise_total"] ** 2, rel=0.01)
    return sum(totals[name] ** 2 for name in generators if not name.endswith(".1overf"))


# The input devices add about 180 fF to each of p and q, so at the
# integrating bias the poles sit at 87 MHz (1 pF), 273 MHz (200 fF) and
# 455 MHz (50 fF). Over six seeds the variance of a 5 us run scattered by
# 3.1 % at 1 pF and by 1.1 to 1.4 % at the smaller loads. The triode cases
# are the first cut's check, whose loads return to vdd.
TRIODE_CAUSE = ("the triode channels leave 46 ohm at p, so the poles sit at 1.9 GHz (1 pF) and 3.5 GHz (200 fF), "
                "and only 76 % and 57 % of the .noise integral lies below the 16.7 GHz that samples 30 ps apart "
                "carry, the rest coming from the drain and body resistors; with gate steps of 1/36 in the table "
                "and a quarter of the sample time and step it read 0.744 (1 pF) and 0.543 (200 fF)")


@pytest.mark.parametrize("capacitance, stop, rail", [
    pytest.param(1e-12, 5e-6, STAGE_RETURN, id="1pF"),
    pytest.param(200e-15, 5e-6, STAGE_RETURN, id="200fF"),
    pytest.param(50e-15, 5e-6, STAGE_RETURN, id="50fF", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError, reason=(
            "listed miss because the linear interpolation of the unit sequences and the 30 ps largest step lose "
            "variance at the 455 MHz pole of the 50 fF load: it reads 0.898 of the .noise integral, 0.889 to 0.918 "
            "over six seeds, and 0.960 at a quarter of both"))),
    pytest.param(1e-12, 5e-6, VDD, id="1pF triode", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError, reason="listed miss because the first cut's loads to vdd hold the input devices in deep triode, a bias "
               "that the cell never integrates at: 0.602 of the .noise integral; " + TRIODE_CAUSE)),
    pytest.param(200e-15, 1e-6, VDD, id="200fF triode", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError, reason="listed miss because the first cut's loads to vdd hold the input devices in deep triode, a bias "
               "that the cell never integrates at: 0.401 of the .noise integral; " + TRIODE_CAUSE)),
])
def test_static_stage_matches_noise_analysis(tmp_path, header, capacitance, stop, rail):
    cells = input_stage()
    reference = noise.ngspice(stage_deck("stage noise", header, cells, capacitance, [
        "op",
        "print v(p) v(q)",
        "noise v(p,q) vsp dec 20 1e3 1e12 1",
        "setplot noise2",
        "print all"], rail), tmp_path / "reference")
    drains = [float(re.search(rf"(?m)^v\({node}\) = (\S+)$", reference)[1]) for node in "pq"]
    report("static_p_v", drains[0])
    if rail == STAGE_RETURN:
        assert all(STAGE_LEAST < drain < VDD for drain in drains), \
            f"p and q sit at {drains} V, outside the range where the cell integrates"
    expected = thermal_integral(reference)

    _, _, _, devices = noise.read_cell(cells, "stage")
    tables = noise.characterise(devices, header, VDD, tmp_path / "devices")
    folder = tmp_path / "method"
    folder.mkdir()
    noise.noise_file(folder / "noise.txt", len(devices), [(STAGE_OPEN, stop)], STAGE_SEED)
    noise.ngspice(stage_deck("stage transient", header, noise.noisy_cell(cells, tables, cell="stage"), capacitance, [
        "save v(p) v(q)",
        transient(stop),
        "wrdata difference.txt v(p)-v(q)"], rail), folder)

    rows = noise.read_columns(folder / "difference.txt", 2)
    spacing = noise.NOISE_STEP / 4
    moments = [STAGE_SETTLE + k * spacing for k in range(int((stop - STAGE_SETTLE) / spacing))]
    ratio = statistics.pvariance(values_at(rows, moments)) / expected
    report("static_ratio", ratio)
    assert ratio == pytest.approx(1, abs=0.1), f"transient variance is {ratio:.3f} of the .noise integral"


# ============================================================================
# Clocked integrator with falling current
# ============================================================================

class Follower:
    """The follower device from a DC sweep of its gate, drain at vdd/2."""

    def __init__(self, header, folder):
        kind, parameters = FOLLOWER
        text = deck("follower sweep", header, "", [
            f"Vdrain d 0 {VDD / 2:g}",
            "Vsense d inner 0",
            "Vgate g 0 0",
            f"Xdev inner g 0 0 {kind} {parameters}"], [
            "dc vgate 0.2 0.9 0.002",
            "wrdata sweep.txt i(vsense)"])
        noise.ngspice(text, folder)
        self.table = [(gate, abs(current)) for gate, current in noise.read_columns(Path(folder) / "sweep.txt", 2)]

    def current(self, gate):
        for (low, below), (high, above) in zip(self.table, self.table[1:]):
            if low <= gate <= high:
                return below * (above / below) ** ((gate - low) / (high - low))
        raise AssertionError(f"{gate:.4g} V is outside the sweep")

    def gate(self, current):
        for (low, below), (high, above) in zip(self.table, self.table[1:]):
            if below <= current <= above:
                return low + (high - low) * math.log(current / below) / math.log(above / below)
        raise AssertionError(f"{current:.4g} A is outside the sweep")


def start_density(header, gate, folder):
    """White drain-current density of the follower at its starting point."""
    kind, parameters = FOLLOWER
    noise.ngspice(deck("follower start", header, "", [
        f"Vdrain d 0 {VDD / 2:g}",
        "Vsense d inner 0",
        f"Vgate g 0 {gate:.6f} ac 1",
        f"Xdev inner g 0 0 {kind} {parameters}",
        "Hsense sensed 0 Vsense 1"], [
        "set filetype=ascii",
        f"noise v(sensed) vgate lin 1 {noise.FREQUENCY:g} {noise.FREQUENCY:g} 1",
        "setplot noise1",
        "write start.raw"]), folder)
    return noise.white_density(Path(folder) / "start.raw")


@pytest.fixture(scope="module")
def integrator(tmp_path_factory, header):
    """Window charges of a current-following and a fixed-source follower that
    read the same unit sequence, with the hand figures of the same shape."""
    folder = tmp_path_factory.mktemp("integrator")
    step = noise.NOISE_STEP
    width, gap, first = WINDOW_STEPS * step, GAP_STEPS * step, FIRST_STEPS * step
    period = width + gap
    tau = width / 3

    # starting point and gate law
    follower = Follower(header, folder / "sweep")
    start, end = follower.gate(START_CURRENT), follower.gate(START_CURRENT / 4)
    slope = (start - end) / math.log(4)
    density = start_density(header, start, folder / "start")
    delta = 2e-3
    gm = (follower.current(start + delta) - follower.current(start - delta)) / (2 * delta)

    # The falling gate draws about 4 % of the channel current through the
    # gate-drain capacitance. The method senses it with the channel current,
    # while the hand figures use the channel current alone.
    points = 4000
    currents = [follower.current(start - slope * math.log(1 + (k + 0.5) / points * 3)) for k in range(points)]
    charge = sum(currents) * width / points
    square = sum(current ** 2 for current in currents) * width / points

    # current-following and fixed-source devices on one gate
    cell = single_device("follower", FOLLOWER)
    _, _, _, devices = noise.read_cell(cell, "follower")
    tables = noise.characterise(devices, header, VDD, folder / "devices")
    windows = [(first + k * period, first + k * period + width) for k in range(WINDOWS)]
    run = folder / "run"
    run.mkdir()
    noise.noise_file(run / "noise.txt", 1, windows, DYNAMIC_SEED)

    phase = f"(time - {first:.9e} - {period:.9e} * floor((time - {first:.9e}) / {period:.9e}))"
    gate = (f"time < {first:.9e} ? {start:.6f} : ({phase} < {width:.9e} ? "
            f"{start:.6f} - {slope:.6f} * ln(1 + {phase} / {tau:.9e}) : "
            f"{end:.6f} + {start - end:.6f} * ({phase} - {width:.9e}) / {gap:.9e})")
    # The fixed source reads the same file, so both devices see one unit
    # sequence and their ratio scatters little. Every window closes on a zero
    # sample, so the charge that the gate noise moves through the gate-drain
    # capacitance cancels over the window.
    amplitude = math.sqrt(density / gm ** 2 / (2 * step))
    kind, parameters = FOLLOWER
    stop = first + WINDOWS * period
    noise.ngspice(deck("falling current", header, noise.noisy_cell(cell, tables, cell="follower"), [
        f"Bgate g 0 V = {gate}",
        f"Vfollow dfollow 0 {VDD / 2:g}",
        "Xfollow dfollow g 0 follower",
        f"Vfixed dfixed 0 {VDD / 2:g}",
        f"Bfixed gfixed 0 V = v(g) + {amplitude:.6e} * v(unit)",
        f"Xfixed dfixed gfixed 0 0 {kind} {parameters}",
        "Afixed %vd([unit 0]) fixed_file",
        ".model fixed_file filesource (file=\"noise.txt\" amploffset=[0] amplscale=[1] "
        "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "Ffollow 0 qfollow Vfollow 1",
        f"Cfollow qfollow 0 {INTEGRATOR_CAP:g}",
        "Ffixed 0 qfixed Vfixed 1",
        f"Cfixed qfixed 0 {INTEGRATOR_CAP:g}",
        ".option interp"], [
        "save v(qfollow) v(qfixed)",
        transient(stop, gap),
        "wrdata charge.txt v(qfollow) v(qfixed)"]), run)

    # window charges from the free-running integrators
    rows = noise.read_columns(run / "charge.txt", 4)
    edges = [moment for window in windows for moment in window]
    results = {}
    for name, column in (("follow", 1), ("fixed", 3)):
        values = values_at(rows, edges, column)
        results[name] = [(values[2 * k + 1] - values[2 * k]) * INTEGRATOR_CAP for k in range(WINDOWS)]
    results["hand"] = density / (2 * START_CURRENT) * charge
    results["predicted"] = math.sqrt(square / (START_CURRENT * charge))
    return results


def test_current_following_source_matches_hand_calculation(integrator):
    ratio = statistics.pvariance(integrator["follow"]) / integrator["hand"]
    report("dynamic_ratio", ratio)
    assert ratio == pytest.approx(1, abs=0.1), f"window charge variance is {ratio:.3f} of the hand calculation"


def test_fixed_source_reads_low_by_the_predicted_factor(integrator):
    ratio = math.sqrt(statistics.pvariance(integrator["fixed"]) / integrator["hand"])
    report("fixed_ratio", ratio)
    report("fixed_predicted", integrator["predicted"])
    assert ratio == pytest.approx(integrator["predicted"], rel=0.1), \
        f"the fixed source reads {ratio:.3f} of the hand rms, predicted {integrator['predicted']:.3f}"


# ============================================================================
# Reset switch
# ============================================================================

def reset_spread(header, folder, gate_source, options=None):
    """Rms over cycles of the node a pfet switch leaves at vdd, divided by
    sqrt(kT/C)."""
    cell = single_device("switch", SWITCH)
    _, _, _, devices = noise.read_cell(cell, "switch")
    tables = noise.characterise(devices, header, VDD, folder / "devices")
    run = folder / "run"
    run.mkdir()
    stop = RESET_CYCLES * RESET_PERIOD + RESET_ON
    noise.noise_file(run / "noise.txt", 1, [(RESET_EDGE, stop)], RESET_SEED)
    noise.ngspice(deck("reset switch", header, noise.noisy_cell(cell, tables, cell="switch"), [
        f"Vsupply vdd 0 {VDD:g}",
        gate_source,
        "Xswitch x g vdd switch",
        f"Cx x 0 {RESET_CAP:.4g}"], [
        "save v(x)",
        transient(stop),
        "wrdata node.txt v(x)"], options), run)

    rows = noise.read_columns(run / "node.txt", 2)
    moments = [cycle * RESET_PERIOD + RESET_ON + RESET_EDGE + RESET_READ for cycle in range(1, RESET_CYCLES)]
    thermal = BOLTZMANN * (TEMPERATURE + 273.15) / RESET_CAP
    return statistics.pstdev(values_at(rows, moments)) / math.sqrt(thermal)


def test_reset_leaves_kt_over_c(tmp_path, header):
    off = RESET_PERIOD - RESET_ON - 2 * RESET_EDGE
    gate = (f"Vgate g 0 PULSE(0 {VDD:g} {RESET_ON:.4e} {RESET_EDGE:.4e} {RESET_EDGE:.4e} "
            f"{off:.4e} {RESET_PERIOD:.4e})")
    ratio = reset_spread(header, tmp_path, gate)
    report("reset_ratio", ratio)
    assert ratio == pytest.approx(1, abs=0.1), f"reset noise is {ratio:.3f} of sqrt(kT/C)"


def behavioural_gate():
    phase = f"(time - {RESET_PERIOD:.4e} * floor(time / {RESET_PERIOD:.4e}))"
    return (f"Bgate g 0 V = {VDD:g} * max(0, min(1, min(({phase} - {RESET_ON:.4e}) / {RESET_EDGE:.4e}, "
            f"({RESET_PERIOD:.4e} - {phase}) / {RESET_EDGE:.4e})))")


# Behind a behavioural gate edge without breakpoints the drain current of the
# switch rings under the trapezoidal rule. The source law follows the channel
# voltages, which do not ring, so the node keeps its kT/C. The law that
# followed the drain current read 1.733 here.
def test_trapezoidal_rule_leaves_kt_over_c_behind_a_behavioural_edge(tmp_path, header):
    ratio = reset_spread(header, tmp_path, behavioural_gate(), options="")
    report("reset_trapezoidal_ratio", ratio)
    assert ratio == pytest.approx(1, abs=0.1), f"reset noise is {ratio:.3f} of sqrt(kT/C) under the trapezoidal rule"


def test_gear_leaves_kt_over_c_behind_a_behavioural_edge(tmp_path, header):
    ratio = reset_spread(header, tmp_path, behavioural_gate())
    report("reset_behavioural_ratio", ratio)
    assert ratio == pytest.approx(1, abs=0.1), f"reset noise is {ratio:.3f} of sqrt(kT/C)"


# ============================================================================
# Slewing drain
# ============================================================================

# gate step, load and timing of one slewing case
Slew = namedtuple("Slew", "gate load period on after least")


# The cell case gives the device the current and drain slew of the inputs of
# the chosen stage while p and q integrate. At 0.73 V the device alone
# carries the 1.0 mA that it carries in the cell, and with 150 fF its drain
# falls at 3.3 V/ns or more, where p and q of the schematic cell fall at
# 3.16 V/ns at most (2.65 V/ns on the extracted layout). The fast case is the
# first cut's check, 0.9 V into 1 fF, which drives the chosen device at
# 33 V/ns, ten times any slew of the chosen stage.
CELL_SLEW = Slew(gate=0.73, load=150e-15, period=3e-9, on=0.68e-9, after=700e-12, least=3.2e9)
FAST_SLEW = Slew(gate=0.9, load=1e-15, period=1.5e-9, on=0.38e-9, after=400e-12, least=20e9)


def slewing_cell():
    """The comparator's integrator device as the schematic writes it, with its
    source and body grounded."""
    _, _, _, devices = noise.read_cell(NETLIST.read_text())
    (device,) = [device for device in devices if device.name == SLEW_DEVICE]
    return f".subckt slewing d g s\nXdev d g s s {device.model} {' '.join(device.parameters)}\n.ends slewing\n"


def slewing_deck(header, cells, control, slew, bench=noise):
    """The drain is precharged to vdd by a pfet outside the cell, and the gate
    steps to slew.gate as the pfet opens."""
    return deck("slewing drain", header, cells, [
        f"Vsupply vdd 0 {VDD:g}",
        f"Vcharge charge 0 PULSE(0 {VDD:g} {SLEW_EDGE - 3 * SLEW_RISE:.4e} {SLEW_RISE:.4e} {SLEW_RISE:.4e} "
        f"{slew.on + 3 * SLEW_RISE:.4e} {slew.period:.4e})",
        "Xcharge d charge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2",
        f"Vgate g 0 PULSE(0 {slew.gate:g} {SLEW_EDGE:.4e} {SLEW_RISE:.4e} {SLEW_RISE:.4e} {slew.on:.4e} "
        f"{slew.period:.4e})",
        f"Cload d 0 {slew.load:.4e}",
        "Xdut d g 0 slewing"], control, bench.OPTIONS)


def slewing_trajectory(header, folder, slew):
    """(read time, least slew, hand variance of the noise charge) from one
    cycle at a 1 ps step. The hand value integrates S/2 over the .noise
    density of the device at its gate and drain voltages along the cycle."""
    noise.ngspice(slewing_deck(header, slewing_cell(), [
        "save v(d) v(g)",
        f"tran 0.5p {2 * slew.period:.4e} 0 1p",
        "wrdata trajectory.txt v(d) v(g)"], slew), folder / "trajectory")
    rows = [(time - slew.period, drain, gate) for time, drain, _, gate
            in noise.read_columns(folder / "trajectory" / "trajectory.txt", 4) if time >= slew.period]
    crossing = next(k for k in range(1, len(rows)) if rows[k][0] > SLEW_EDGE and rows[k][1] < SLEW_READ)
    (t0, v0, _), (t1, v1, _) = rows[crossing - 1], rows[crossing]
    read = t0 + (t1 - t0) * (v0 - SLEW_READ) / (v0 - v1)
    slews = [(v0 - v1) / (t1 - t0) for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:])
             if SLEW_EDGE + SLEW_RISE < t0 and t1 < read]

    moments = [SLEW_EDGE + (read - SLEW_EDGE) * k / SLEW_POINTS for k in range(SLEW_POINTS + 1)]
    drains, gates = values_at([row[:2] for row in rows], moments), values_at([(t, g) for t, _, g in rows], moments)
    kind, *parameters = slewing_cell().split("\n")[1].split()[5:]
    lines = []
    for index, (gate, drain) in enumerate(zip(gates, drains)):
        lines += [f"alter vgate dc = {gate:.6f}", f"alter vdrain dc = {drain:.6f}", "op",
                  f"noise v(sensed) vgate lin 1 {noise.FREQUENCY:g} {noise.FREQUENCY:g} 1",
                  "setplot noise1", f"write point_{index}.raw", "setplot previous", "destroy all"]
    noise.ngspice(deck("slewing hand", header, "", [
        "Vdrain dd 0 0",
        "Vsense dd drain 0",
        "Vgate gate 0 dc 0 ac 1",
        f"Xdev drain gate 0 0 {kind} {' '.join(parameters)}",
        "Hsense sensed 0 Vsense 1"], ["set filetype=ascii", *lines]), folder / "hand")
    densities = [noise.white_density(folder / "hand" / f"point_{index}.raw") for index in range(len(moments))]
    hand = sum((first + second) / 4 * (later - earlier) for first, second, earlier, later
               in zip(densities, densities[1:], moments, moments[1:]))
    return read, min(slews), hand


def slewing_charges(bench, header, read, folder, step, slew):
    """Noise charge that the bench's source moves through the channel from
    the opening of each window to the read time, from an integrator on a
    0 V source in series with it, with step as sample time and largest
    time step."""
    cell = slewing_cell()
    _, _, _, devices = bench.read_cell(cell, "slewing")
    tables = bench.characterise(devices, header, VDD, folder / "devices")
    noisy = bench.noisy_cell(cell, tables, step, cell="slewing")
    assert noisy.count("Bnoise_0 d s ") == 1
    noisy = noisy.replace("Bnoise_0 d s ", "Bnoise_0 d noise_sense ").replace(".ends slewing", "\n".join([
        "Vnoise_charge noise_sense s 0",
        "Fnoise_charge 0 noise_charge Vnoise_charge 1",
        f"Cnoise_charge noise_charge 0 {INTEGRATOR_CAP:g}",
        ".ends slewing"]))
    run = folder / "run"
    run.mkdir(parents=True)
    windows = [(cycle * slew.period + SLEW_EDGE - SLEW_BEFORE, cycle * slew.period + SLEW_EDGE + slew.after)
               for cycle in range(SLEW_CYCLES)]
    bench.noise_file(run / "noise.txt", 1, windows, SLEW_SEED, step)
    bench.ngspice(slewing_deck(header, noisy, [
        "save v(xdut.noise_charge)",
        f"tran {step / 2:.4g} {SLEW_CYCLES * slew.period:.9e} 0 {step:.4g}",
        "wrdata charge.txt v(xdut.noise_charge)"], slew, bench), run)
    rows = noise.read_columns(run / "charge.txt", 2)
    moments = [moment for cycle, (opening, _) in enumerate(windows) for moment in (opening, cycle * slew.period + read)]
    values = values_at(rows, moments)
    return [(values[2 * k + 1] - values[2 * k]) * INTEGRATOR_CAP for k in range(SLEW_CYCLES)]


def slewing_record(tmp_path_factory, header, slew, name):
    folder = tmp_path_factory.mktemp(name)
    read, rate, hand = slewing_trajectory(header, folder, slew)
    return {"read": read, "slew": rate, "hand": hand, "folder": folder, "conditions": slew}


@pytest.fixture(scope="module")
def slewing(tmp_path_factory, header):
    return slewing_record(tmp_path_factory, header, CELL_SLEW, "slewing")


@pytest.fixture(scope="module")
def fast_slewing(tmp_path_factory, header):
    return slewing_record(tmp_path_factory, header, FAST_SLEW, "fast_slewing")


def slewing_ratio(record, header, step, name, bench=noise, folder=None):
    charges = slewing_charges(bench, header, record["read"], folder or record["folder"] / name, step,
                              record["conditions"])
    return statistics.pvariance(charges) / record["hand"]


# The law is judged at a quarter of the bench's sample time and again at the
# bench's own. The linear interpolation of the unit sequence loses a share of
# its variance of the order of the sample time over the window length, and
# the window lasts about 430 ps.
def judge_slewing(record, header, prefix):
    ratio = slewing_ratio(record, header, SLEW_STEP, "law")
    report(f"{prefix}_rate_v_per_ns", record["slew"] * 1e-9)
    report(f"{prefix}_window_ps", (record["read"] - SLEW_EDGE) * 1e12)
    report(f"{prefix}_ratio", ratio)
    least = record["conditions"].least
    assert record["slew"] >= least, f"the drain slews at only {record['slew'] * 1e-9:.1f} V/ns"
    assert ratio == pytest.approx(1, abs=0.1), f"noise charge variance is {ratio:.3f} of the hand value"


def test_slewing_drain_reads_its_channel_noise(slewing, header):
    judge_slewing(slewing, header, "slewing")


def test_slewing_drain_at_the_bench_sample_time(slewing, header):
    ratio = slewing_ratio(slewing, header, noise.NOISE_STEP, "bench")
    report("slewing_bench_step_ratio", ratio)
    assert ratio == pytest.approx(1, abs=0.1), f"noise charge variance is {ratio:.3f} of the hand value"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: driven at 33 V/ns, ten times any slew of the chosen stage, the chosen sky130A device empties "
    "its drain in a 73.5 ps window, and the linear interpolation of the unit sequence loses variance over so "
    "short a window: 0.892 at 7.5 ps and 0.972 at 3.75 ps"))
def test_fast_slewing_drain_reads_its_channel_noise(fast_slewing, header):
    judge_slewing(fast_slewing, header, "fast_slewing")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: at the bench's 30 ps sample time the linear interpolation of the unit sequence loses 0.299 of "
    "the variance of the 73.5 ps window"))
def test_fast_slewing_drain_at_the_bench_sample_time(fast_slewing, header):
    ratio = slewing_ratio(fast_slewing, header, noise.NOISE_STEP, "bench")
    report("fast_slewing_bench_step_ratio", ratio)
    assert ratio == pytest.approx(1, abs=0.1), f"noise charge variance is {ratio:.3f} of the hand value"


# The patch restores the source law that followed the sensed drain current,
# which holds the displacement current of the device's own drain charge.
def test_slewing_drain_fails_a_source_on_the_terminal_current(slewing, header, tmp_path):
    bench = patched_bench(tmp_path / "terminal", "noise_terminal_current.patch")
    ratio = slewing_ratio(slewing, header, SLEW_STEP, "terminal", bench, tmp_path / "run")
    report("slewing_terminal_ratio", ratio)
    assert not ratio == pytest.approx(1, abs=0.1), f"the terminal-current law reads {ratio:.3f} of the hand value"


# ============================================================================
# Offset separation
# ============================================================================

def with_series_source(text, series):
    """The comparator with a source in series with the gate on vsp. The
    source sits inside the cell, because the bench reads the transistors
    from the comparator subcircuit itself and cannot measure a wrapper."""
    lines, start, end, devices = noise.read_cell(text)
    (device,) = [device for device in devices if device.nodes[1] == "vsp"]
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0] == device.name:
            words[2] = "vsp_series"
            line = " ".join(words)
        body.append(line)
    body.append(f"Vseries vsp_series vsp {series:.6g}")
    return "\n".join([*lines[:start + 1], *body, *lines[end:]]) + "\n"


def counted_inputs(result):
    return [(result["trip"] + offset, ones, trials, left) for offset, ones, trials, left in result["counts"]]


def separation(bench, plain, series):
    """Shift of the fitted mean and relative change of the fitted sigma from
    the plain cell to the one with the series source."""
    plain_mean, plain_sigma = bench.fit(counted_inputs(plain))
    series_mean, series_sigma = bench.fit(counted_inputs(series))
    return series_mean - plain_mean, series_sigma / plain_sigma - 1


# The series run takes the trip point, pilot and levels of the plain run, so
# its inputs sit SERIES off the centre of its own law, and both runs read the
# same unit sequences. Over 200 draws of the bench's counts at a sigma of 1
# and 1.6 mV, the shift scattered by 24 and 32 uV and sigma by 2.6 and 2.2 %.
SEPARATION_MEAN  = 100e-6
SEPARATION_SIGMA = 0.05


def half_step_sigma(header, plain, folder):
    """Sigma fitted to the pilot and the first STEP_CYCLES cycles of each level
    of the plain run, counted again at half the largest step."""
    arguments = (header, plain["noisy"], plain["sources"], VDD, plain["trip"])
    pilot, _ = noise.counted(*arguments, (-plain["spread"], plain["spread"]), noise.PILOT_CYCLES // 2,
                             folder / "pilot", plain["seed"], noise.MAX_STEP / 2)
    found, _ = noise.counted(*arguments, plain["offsets"], STEP_CYCLES, folder / "count", noise.SEED,
                             noise.MAX_STEP / 2)
    return noise.fit(counted_inputs(plain | {"counts": pilot + found}))[1]


# The series run and the half-step run both start from the plain run, and
# they run side by side.
@pytest.fixture(scope="module")
def separated(tmp_path_factory, header):
    folder = tmp_path_factory.mktemp("separation")
    text = NETLIST.read_text()
    plain = noise.measure(header, text, VDD, folder / "plain")
    with ThreadPoolExecutor(2) as pool:
        series = pool.submit(noise.measure, header, with_series_source(text, SERIES), VDD, folder / "series",
                             levels_of=plain)
        half = pool.submit(half_step_sigma, header, plain, folder / "half")
        return plain, series.result(), half.result()


def test_series_offset_moves_the_fitted_mean_and_not_sigma(separated):
    plain, series, _ = separated
    shift, change = separation(noise, plain, series)
    report("separation_plain_vn_uv", plain["sigma"] * 1e6)
    report("separation_shift_uv", shift * 1e6)
    report("separation_sigma_percent", change * 100)
    assert shift == pytest.approx(-SERIES, abs=SEPARATION_MEAN)
    assert abs(change) <= SEPARATION_SIGMA, f"sigma moved by {change * 100:.1f} %"


def test_series_offset_fails_a_fit_with_a_pinned_mean(separated, tmp_path):
    plain, series, _ = separated
    shift, change = separation(patched_bench(tmp_path, "noise_pinned_mean.patch"), plain, series)
    report("pinned_shift_uv", shift * 1e6)
    report("pinned_sigma_percent", change * 100)
    assert not (shift == pytest.approx(-SERIES, abs=SEPARATION_MEAN) and abs(change) <= SEPARATION_SIGMA)


# The half-step run takes the trip point, pilot and levels of the plain run
# and reads the same unit sequences, so the change of sigma is the error of
# the time step alone. It counts the first STEP_CYCLES cycles of each level,
# which are compared with the same cycles of the plain run.
STEP_CYCLES = 125
STEP_CHANGE = 0.05


def test_half_the_largest_step_moves_the_noise_little(separated):
    plain, _, half = separated
    first = noise.tally(plain["values"][:STEP_CYCLES * len(plain["offsets"])], plain["offsets"], VDD)
    _, reference = noise.fit(counted_inputs(plain | {"counts": plain["pilot"] + first}))
    change = half / reference - 1
    report("half_step_sigma_percent", change * 100)
    assert abs(change) <= STEP_CHANGE, f"halving the largest step moved sigma by {change * 100:.1f} %"


# The MOS capacitors on p, q, lp and lq have their channel shorted to vss,
# and the charge return devices theirs to clki.
def test_quiet_devices_are_the_clock_buffer_outputs_capacitors_and_dummy():
    quiet = noise.quiet_devices(NETLIST.read_text())
    assert quiet == {"XMCLKN", "XMCLKP", "XMDRVN", "XMDRVP", "XMOUTNP", "XMOUTNQ", "XMOUTPP", "XMOUTPQ", "XMDUMMY",
                     "XMCP", "XMCQ", "XMCLP", "XMCLQ", "XMRTP", "XMRTN"}


# A shorted channel on clki, under a gate on a signal net, leaves clki a
# clock net, so the clock driver stays quiet.
def test_a_shorted_channel_keeps_a_clock_net():
    text = NETLIST.read_text()
    assert "XMRTP clki vip clki " in text
    quiet = noise.quiet_devices(text)
    assert {"XMDRVN", "XMDRVP"} <= quiet
    opened = text.replace("XMRTP clki vip clki ", "XMRTP clki vip p ")
    assert {"XMDRVN", "XMDRVP", "XMRTP"}.isdisjoint(noise.quiet_devices(opened))


def test_a_clocked_device_on_a_decision_node_keeps_its_source():
    quiet = noise.quiet_devices(NETLIST.read_text())
    assert {"XMTAIL", "XMRSTP", "XMRSTQ", "XMRSTLP", "XMRSTLQ"}.isdisjoint(quiet)


def test_quiet_devices_refuse_a_cell_with_other_ports():
    with pytest.raises(NoiseFailure, match="ports"):
        noise.quiet_devices(single_device("comparator", SWITCH))


# ============================================================================
# Fit and judgement
# ============================================================================

MEAN   = 120e-6
SIGMA  = 350e-6
INPUTS = (-600e-6, -200e-6, 200e-6, 600e-6)


def exact_counts(trials=500):
    return [(value, trials * noise.normal((value - MEAN) / SIGMA), trials, 0) for value in INPUTS]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_fit_recovers_mean_and_sigma(order):
    mean, sigma = noise.fit(exact_counts()[::order])
    assert mean == pytest.approx(MEAN, abs=1e-3 * SIGMA)
    assert sigma == pytest.approx(SIGMA, rel=1e-3)


def test_fit_is_independent_of_level_order():
    assert noise.fit(exact_counts()) == pytest.approx(noise.fit(exact_counts()[::-1]), rel=1e-9)


def test_fit_refuses_counts_with_no_mixed_level():
    with pytest.raises(NoiseFailure):
        noise.fit([(-2e-3, 0, 500, 0), (-1e-3, 0, 500, 0), (1e-3, 500, 500, 0), (2e-3, 500, 500, 0)])


def spread_counts(total, undecided):
    """Exact counts of total decisions over the four inputs."""
    shares = [total // len(INPUTS) + (1 if k < total % len(INPUTS) else 0) for k in range(len(INPUTS))]
    waiting = [undecided // len(INPUTS) + (1 if k < undecided % len(INPUTS) else 0) for k in range(len(INPUTS))]
    return [(value, trials * noise.normal((value - MEAN) / SIGMA), trials, left)
            for value, trials, left in zip(INPUTS, shares, waiting)]


def judged_case(case):
    least = noise.DECISIONS_LEAST
    limit = math.floor(noise.UNDECIDED_MAX * least)
    sigma = noise.fit(spread_counts(least, 0))[1]
    memory = noise.MEMORY_SHARE * sigma
    stepping = noise.STEP_SHARE * sigma
    return {
        "decisions at the least":   (spread_counts(least, 0), 0.0, 0.0),
        "one decision short":       (spread_counts(least - 1, 0), 0.0, 0.0),
        "unsettled at the limit":   (spread_counts(least, limit), 0.0, 0.0),
        "one unsettled past":       (spread_counts(least, limit + 1), 0.0, 0.0),
        "memory just inside":       (spread_counts(least, 0), 0.99 * memory, 0.0),
        "memory just past":         (spread_counts(least, 0), 1.01 * memory, 0.0),
        "negative memory past":     (spread_counts(least, 0), -1.01 * memory, 0.0),
        "step just inside":         (spread_counts(least, 0), 0.0, -0.99 * stepping),
        "step just past":           (spread_counts(least, 0), 0.0, 1.01 * stepping),
        "negative step past":       (spread_counts(least, 0), 0.0, -1.01 * stepping),
    }[case]


@pytest.mark.parametrize("case", ["decisions at the least", "unsettled at the limit", "memory just inside",
                                  "step just inside"])
def test_judged_passes_inside_its_limits(case):
    counts, memory, stepping = judged_case(case)
    mean, sigma = noise.judged(counts, memory, stepping)
    assert sigma == pytest.approx(SIGMA, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("one decision short",   "fewer than"),
    ("one unsettled past",   "not settled"),
    ("memory just past",     "previous decision"),
    ("negative memory past", "previous decision"),
    ("step just past",       "time step"),
    ("negative step past",   "time step"),
])
def test_judged_refuses_past_its_limits(case, message):
    counts, memory, stepping = judged_case(case)
    with pytest.raises(NoiseFailure, match=message):
        noise.judged(counts, memory, stepping)


# ============================================================================
# Noise file
# ============================================================================

def test_noise_file_is_zero_outside_its_windows(tmp_path):
    step = noise.NOISE_STEP
    windows = [(10 * step, 20 * step), (30 * step, 35 * step)]
    noise.noise_file(tmp_path / "noise.txt", 3, windows, 1, step)
    rows = noise.read_columns(tmp_path / "noise.txt", 4)
    assert len(rows) == 1 + 11 + 6
    edges = {round(moment / step) for window in windows for moment in window} | {0}
    for row in rows:
        inside = any(opening < row[0] < closing for opening, closing in windows)
        assert inside or (round(row[0] / step) in edges and row[1:] == [0, 0, 0])


@pytest.mark.parametrize("windows", [
    [(0.0, 1e-9)],
    [(-1e-9, 1e-9)],
    [(2e-9, 1e-9)],
    [(1e-9, 3e-9), (2e-9, 4e-9)],
    [(1e-9, 2e-9), (2e-9, 3e-9)],
    [(3e-9, 4e-9), (1e-9, 2e-9)],
], ids=["at zero", "before zero", "reversed", "overlapping", "touching", "out of order"])
def test_noise_file_refuses_bad_windows(tmp_path, windows):
    with pytest.raises(NoiseFailure, match="noise windows"):
        noise.noise_file(tmp_path / "noise.txt", 2, windows, 1)


# ngspice's filesource misreads long lines and only warns, so the bench
# writes at most FILE_COLUMNS columns a file, and the warning fails a run.
def test_a_noise_file_too_wide_for_ngspice_fails_the_run(tmp_path):
    count = 70
    rows = [" ".join(["0"] * (count + 1))]
    rows += [" ".join([f"{k * 1e-10:.9e}", *["-0.5000"] * count]) for k in range(1, 20)]
    (tmp_path / "wide.txt").write_text("\n".join(rows) + "\n")
    outputs = " ".join(f"u{k} 0" for k in range(count))
    deck = "\n".join(["* wide noise file", f"Awide %vd([{outputs}]) wide",
                       f".model wide filesource (file=\"wide.txt\" amploffset=[{' '.join(['0'] * count)}] "
                       f"amplscale=[{' '.join(['1'] * count)}] timeoffset=0 timescale=1 timerelative=false "
                       "amplstep=false)", *(f"R{k} u{k} 0 1k" for k in range(count)),
                       ".control", "tran 10p 1.5n", ".endc", ".end"])
    with pytest.raises(BenchFailure, match="error occured during reading"):
        execute(deck, tmp_path)


def test_many_sources_are_split_over_files_that_ngspice_reads(tmp_path):
    count = 2 * noise.FILE_COLUMNS + 5
    noise.noise_file(tmp_path / "noise.txt", count, [(1e-9, 2e-9)], 7)
    widths = [len(noise.read_columns(Path(noise.part_name(tmp_path / "noise.txt", part)), columns + 1)[0]) - 1
              for part, columns in enumerate((noise.FILE_COLUMNS, noise.FILE_COLUMNS, 5))]
    assert widths == [noise.FILE_COLUMNS, noise.FILE_COLUMNS, 5]
    assert not Path(noise.part_name(tmp_path / "noise.txt", 3)).exists()
    sources = [(f"vss__n{k}", "vss", [(k, 1e-12)]) for k in range(count)]
    text = "\n".join([".subckt comparator vss", "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                      *(f"R{k} vss vss__n{k} 100" for k in range(count)), ".ends comparator"]) + "\n"
    noisy = noise.noisy_cell(text, {}, quiet={"X0"}, wiring=sources)
    assert [line.split()[0] for line in noisy.split("\n") if line.startswith("Anoise")] == ["Anoise", "Anoise_1",
                                                                                          "Anoise_2"]
    assert 'file="noise_2.txt"' in noisy


# ============================================================================
# Output files
# ============================================================================

def test_white_density_leaves_flicker_out():
    assert noise.white_density(CASES / "noise_density.raw") == pytest.approx(5e-12 ** 2 - 3e-12 ** 2)


@pytest.mark.parametrize("reader", [noise.read_raw, noise.white_density], ids=["read_raw", "white_density"])
@pytest.mark.parametrize("name, message", [
    ("noise_garbled.raw",   "is garbled"),
    ("noise_truncated.raw", "too few values"),
    ("noise_not_raw.raw",   "not an ASCII raw file"),
    ("noise_absent.raw",    "no noise output"),
])
def test_raw_readers_refuse_bad_files(reader, name, message):
    with pytest.raises(NoiseFailure, match=message):
        reader(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("noise_no_flicker.raw",   "no flicker generator"),
    ("noise_flicker_only.raw", "no white noise"),
])
def test_white_density_refuses_incomplete_spectra(name, message):
    with pytest.raises(NoiseFailure, match=message):
        noise.white_density(CASES / name)


# A grid point of a device that is off reads the floor when its whole
# density lies below it, and fails as before when it does not.
def test_channel_density_floors_a_device_that_is_off():
    assert noise.channel_density(CASES / "noise_off_device.raw") == noise.DENSITY_FLOOR


@pytest.mark.parametrize("name, message", [
    ("noise_flicker_only.raw", "no white noise"),
    ("noise_garbled.raw",      "is garbled"),
    ("noise_absent.raw",       "no noise output"),
])
def test_channel_density_refuses_bad_points(name, message):
    with pytest.raises(NoiseFailure, match=message):
        noise.channel_density(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("noise_columns_garbled.txt", "line 3 is garbled"),
    ("noise_columns_short.txt",   "line 3 is garbled"),
    ("noise_columns_absent.txt",  "no output"),
])
def test_read_columns_refuses_bad_files(name, message):
    with pytest.raises(NoiseFailure, match=message):
        noise.read_columns(CASES / name, 2)


def test_read_columns_refuses_an_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(NoiseFailure, match="empty"):
        noise.read_columns(tmp_path / "empty.txt", 2)


# ============================================================================
# Command line
# ============================================================================

def command(tmp_path, arguments, environment=None):
    return scripts.command(BENCH, tmp_path, arguments, environment)


@pytest.mark.parametrize("netlist, supply, message", [
    ("absent.spice",             ["--vdd", "1.8"], "no netlist at"),
    ("noise_no_comparator.spice", ["--vdd", "1.8"], "defines comparator 0 times"),
    ("noise_resistor.spice",     ["--vdd", "1.8"], "which lie on different nets"),
    (str(NETLIST),               [],               "no supply voltage"),
], ids=["missing netlist", "no comparator", "resistor", "missing supply"])
def test_command_line_refuses_bad_input(tmp_path, netlist, supply, message):
    path = CASES / netlist if netlist.startswith("noise_") else tmp_path / netlist
    code, output = command(tmp_path, ["--header", "header.spice", "--netlist", str(path),
                                      "--folder", str(tmp_path / "run"), *supply])
    assert scripts.refused(code, output), output
    assert message in output


def test_command_line_refuses_a_garbled_supply(tmp_path):
    code, output = command(tmp_path, ["--header", "header.spice", "--netlist", str(NETLIST),
                                      "--folder", str(tmp_path / "run")], {"SIGNOFF_VDD": "1.8V"})
    assert scripts.refused(code, output), output
