#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_impulse.py    impulse-sensitivity noise script tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
SCRIPT  = BENCHES / "impulse.py"
sys.path.insert(0, str(BENCHES))

import impulse  # noqa: E402
import noise  # noqa: E402
import scripts  # noqa: E402
from deckrun import NETLIST, library_lines  # noqa: E402
from noise import NoiseFailure  # noqa: E402

VDD         = 1.8
TEMPERATURE = 27.0

# opposite sides of the input stage
SIDES       = ("XMFP", "XMFN")
SIDE_OFFSET = 150e-12
SIDE_RANGE  = 5e-3


# ============================================================================
# Quadrature
# ============================================================================

def test_constant_sensitivity_and_density_give_the_hand_value():
    times = [k * 1e-12 for k in range(0, 101, 5)]
    h, s = 3e13, 2e-23
    found = impulse.variances(times, {"XMFP": [h] * len(times)}, {"XMFP": [s] * len(times)})
    assert found["XMFP"] == pytest.approx(h * h * s / 2 * 100e-12, rel=1e-12)


def test_trapezoid_is_exact_on_a_straight_line_over_an_uneven_grid():
    times = [0.0, 1e-12, 3e-12, 7e-12, 8e-12]
    assert impulse.integral(times, [2 + t * 1e12 for t in times]) == pytest.approx(16e-12 + 32e-12, rel=1e-12)


@pytest.mark.parametrize("order", [("XMSP", "XMRSTP"), ("XMRSTP", "XMSP")], ids=["large first", "small first"])
def test_two_devices_share_in_proportion_whatever_their_order(order):
    times = [k * 10e-12 for k in range(11)]
    values = {"XMSP": (2e13, 4e-23), "XMRSTP": (1e13, 4e-23)}
    table = {name: [values[name][0]] * len(times) for name in order}
    density = {name: [values[name][1]] * len(times) for name in reversed(order)}
    variance = impulse.variances(times, table, density)
    assert list(variance) == list(order)
    assert impulse.shares(variance) == pytest.approx({"XMSP": 80.0, "XMRSTP": 20.0}, rel=1e-12)
    hand = (2e13 ** 2 + 1e13 ** 2) * 4e-23 / 2 * 100e-12
    assert sum(variance.values()) == pytest.approx(hand, rel=1e-12)


def test_quadrature_refuses_mismatched_or_unordered_arrays():
    with pytest.raises(NoiseFailure, match="densities"):
        impulse.variances([0.0, 1e-12], {"XMFP": [1.0, 1.0]}, {"XMFP": [1.0]})
    with pytest.raises(NoiseFailure, match="ascending"):
        impulse.integral([1e-12, 0.0], [1.0, 1.0])
    with pytest.raises(NoiseFailure, match="no density"):
        impulse.variances([0.0, 1e-12], {"XMFP": [1.0, 1.0]}, {})


def test_every_other_point_of_the_grid_doubles_each_spacing():
    parts = impulse.segments(475e-12)
    offsets = impulse.grid(parts)
    halved, _ = impulse.coarse(offsets, {})
    assert offsets[0] == pytest.approx(-noise.WINDOW_BEFORE)
    assert offsets[-1] == pytest.approx(noise.EDGE + noise.EVALUATION)
    assert halved[-1] == offsets[-1]
    assert parts[2][1] >= 475e-12
    for start, stop, spacing in parts:
        inside = [t for t in halved if start - 1e-15 <= t <= stop + 1e-15]
        steps = [later - earlier for earlier, later in zip(inside, inside[1:])]
        assert steps == pytest.approx([2 * spacing] * len(steps), rel=1e-9)


def test_pulses_carry_their_charge_and_may_not_overlap():
    corners = impulse.triangle(1e-9, 40e-18, 4e-12)
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(corners, corners[1:]))
    assert charge == pytest.approx(40e-18, rel=1e-12)
    merged = noise.merged_cell(NETLIST.read_text())
    _, _, _, devices = noise.read_cell(merged)
    with pytest.raises(NoiseFailure, match="overlap"):
        impulse.injected_cell(merged, devices, {"XMFP": [(1e-9, 1e-18, 4e-12), (1.002e-9, 1e-18, 4e-12)]})


def test_sensitivity_is_half_the_trip_difference_over_the_charge():
    plus = impulse.Experiment("XMFP", 0.0, 2e-18, 4e-12, 1.0e-3, 1.2e-3)
    minus = impulse.Experiment("XMFP", 0.0, -2e-18, 4e-12, -0.2e-3, 0.0)
    found = impulse.sensitivities([minus, plus])
    assert found[("XMFP", 0.0, 2e-18, 4e-12)] == pytest.approx((1.1e-3 + 0.1e-3) / 4e-18, rel=1e-12)
    with pytest.raises(NoiseFailure, match="one sign"):
        impulse.sensitivities([plus])


# ============================================================================
# Bisection window
# ============================================================================

def fake_decisions(trips):
    """A stand-in for the simulation that decides for outp above the trip
    point of each experiment's device, one decision a level."""
    def decide(experiments, levels, folder):
        return [1.0 if level > trips[experiment.device] else -1.0 for experiment, level in zip(experiments, levels)]
    return decide


def window(device):
    return impulse.Experiment(device, 0.0, impulse.CHARGE, impulse.PULSE, -impulse.RANGE, impulse.RANGE)


@pytest.mark.parametrize("trip", [1.2345e-3, -4.99e-3, 4.99e-3], ids=["inside", "just above the low end",
                                                                      "just below the high end"])
def test_bisection_finds_a_trip_point_inside_its_window(trip):
    experiment = window("XMFP")
    impulse.bisect(None, None, None, None, [experiment], "unused", decide=fake_decisions({"XMFP": trip}))
    assert abs(experiment.trip - trip) <= 2 * impulse.RANGE / 2 ** impulse.STEPS / 2


@pytest.mark.parametrize("trip", [-5.001e-3, 5.001e-3, -1.0, 1.0], ids=["just below", "just above",
                                                                       "far below", "far above"])
def test_a_trip_point_outside_the_window_is_an_error_and_no_capped_figure(trip):
    experiments = [window("XMFP"), window("XMSP")]
    with pytest.raises(NoiseFailure, match="XMSP .* ends in the outermost interval of its window"):
        impulse.bisect(None, None, None, None, experiments, "unused",
                       decide=fake_decisions({"XMFP": 0.0, "XMSP": trip}))


# The outermost interval itself is refused, even where the trip point lies
# inside the window.
def test_a_trip_point_in_the_outermost_interval_is_an_error():
    resolution = 2 * impulse.RANGE / 2 ** impulse.STEPS
    with pytest.raises(NoiseFailure, match="outermost interval"):
        impulse.bisect(None, None, None, None, [window("XMFP")], "unused",
                       decide=fake_decisions({"XMFP": impulse.RANGE - resolution / 2}))


@pytest.mark.parametrize("values", [[0.0], [float("nan")], [1.0, -1.0]], ids=["zero", "nan", "one too many"])
def test_bisection_refuses_a_missing_or_undecided_decision(values):
    with pytest.raises(NoiseFailure, match="no decision|decisions for"):
        impulse.bisect(None, None, None, None, [window("XMFP")], "unused", decide=lambda *_: values)


# At 40 aC the input pairs of the chosen sky130A schematic move the trip
# point by 23.5 uV at their peak, 77 resolutions of 0.31 uV.
def test_the_resolution_spans_fifty_steps_of_the_input_pair_shift():
    resolution = 2 * impulse.RANGE / 2 ** impulse.STEPS
    assert resolution == pytest.approx(0.305e-6, rel=0.01)
    assert impulse.CHARGE == pytest.approx(40e-18)
    assert 23.5e-6 >= impulse.LEAST_SHIFT * resolution


# ============================================================================
# Split by phase and group
# ============================================================================

def test_integral_between_interpolates_at_both_ends():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 4.0]
    assert impulse.integral_between(times, values, 0.5, 3.0) == pytest.approx((3.0 ** 2 - 0.5 ** 2) / 2)
    with pytest.raises(NoiseFailure, match="outside the grid"):
        impulse.integral_between(times, values, -0.1, 3.0)


def test_the_phases_add_up_to_the_whole_variance():
    times = [k * 10e-12 for k in range(-5, 11)]
    table = {"XMFP": [1e13 * (1 + k) for k in range(16)], "XMRSTP": [2e13] * 16}
    density = {"XMFP": [3e-23] * 16, "XMRSTP": [1e-23 * (16 - k) for k in range(16)]}
    parts = impulse.split(times, table, density, [times[0], 0.0, 35e-12, times[-1]])
    whole = impulse.variances(times, table, density)
    for name in table:
        assert sum(parts[name]) == pytest.approx(whole[name], rel=1e-12)
    assert parts["XMFP"][0] < parts["XMFP"][2]


@pytest.mark.parametrize("order", [("XMFP", "XMFN"), ("XMFN", "XMFP")], ids=["p side first", "q side first"])
def test_both_sides_of_a_pair_share_one_group(order):
    phases = {order[0]: [1.0, 2.0, 3.0], order[1]: [0.5, 0.5, 0.5], "XMTAIL": [0.0, 4.0, 0.0]}
    labels = {"XMFP": "signal", "XMFN": "signal", "XMTAIL": "tail"}
    assert impulse.grouped_phases(phases, labels) == {"signal": [1.5, 2.5, 3.5], "tail": [0.0, 4.0, 0.0]}


def test_roles_pair_the_sides_of_both_kits():
    for path in (NETLIST, ROOT / "build" / "sg13g2" / "spice" / "comparator.spice"):
        labels = impulse.roles(noise.merged_cell(path.read_text()))
        for p_side, q_side in (("XMFP", "XMFN"), ("XMSP", "XMSN"), ("XMRSTP", "XMRSTQ"), ("XMLATNP", "XMLATNQ"),
                               ("XMLATPP", "XMLATPQ"), ("XMRSTLP", "XMRSTLQ")):
            assert labels[p_side] == labels[q_side]
        assert labels["XMFP"] == "nMOS gate vsp channel p-tail"
        assert labels["XMSP"] == "nMOS gate vip channel p-tail"
        assert len(set(labels[name] for name in ("XMFP", "XMSP", "XMRSTP", "XMLATNP", "XMLATPP", "XMRSTLP"))) == 6


def test_roles_refuse_a_cell_whose_sides_cannot_be_paired():
    text = NETLIST.read_text().replace("XMOUTNQ outn lq vss", "XMOUTNQ outn lz vss")
    with pytest.raises(NoiseFailure, match="cannot be paired"):
        impulse.roles(text)


def test_latch_starts_where_the_latch_nodes_have_fallen_a_tenth_of_the_supply():
    merged = noise.merged_cell(NETLIST.read_text())
    nets = impulse.testbench_nets(merged)
    edge = impulse.edge_time(1)
    times = [edge + k * 7e-12 for k in range(-10, 151)]
    fall = [VDD if time < edge + 300e-12 else VDD - (time - edge - 300e-12) * 1e9 for time in times]
    record = {"v(xdut.lp)": fall, "v(xdut.lq)": [value - 0.02 for value in fall]}
    assert impulse.latch_start(times, record, nets, merged, VDD) == pytest.approx(69 * 7e-12, abs=1e-15)
    record = {"v(xdut.lp)": [VDD] * len(times), "v(xdut.lq)": [VDD] * len(times)}
    with pytest.raises(NoiseFailure, match="never fall"):
        impulse.latch_start(times, record, nets, merged, VDD)


# ============================================================================
# Bias of the input devices
# ============================================================================

def test_bias_figures_match_the_hand_values():
    times = [0.0, 10e-12, 20e-12]
    kelvin = 300.0
    current, slope = 100e-6, 1.5e-3
    density = 4 * impulse.BOLTZMANN * kelvin * 1.3 * slope
    found = impulse.bias(times, {"XMSP": [1e13] * 3}, {"XMSP": [density] * 3}, {"XMSP": [(current, slope)] * 3},
                         kelvin)
    assert found["XMSP"] == pytest.approx((15.0, 1.3), rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["heavy first", "heavy last"])
def test_bias_figures_follow_the_weight_of_the_variance(order):
    times = [0.0, 10e-12]
    kelvin = 300.0
    rows = [(100e-6, 1.0e-3), (100e-6, 2.0e-3)]
    heights = [3e13, 1e13]
    h = [heights[order[0]], heights[order[1]]]
    density = [4 * impulse.BOLTZMANN * kelvin * slope for _, slope in rows]
    found = impulse.bias(times, {"XMSP": h}, {"XMSP": density}, {"XMSP": rows}, kelvin)
    weights = [hk * hk * sk for hk, sk in zip(h, density)]
    hand = sum(w * slope / 100e-6 for w, (_, slope) in zip(weights, rows)) / sum(weights)
    assert found["XMSP"][0] == pytest.approx(hand, rel=1e-9)
    assert found["XMSP"][1] == pytest.approx(1.0, rel=1e-9)


# A point without current leaves gm/I and still adds its noise to gamma, over
# the thermal noise of 1.5 intervals at 2 mS.
def test_bias_figures_skip_a_point_without_current_and_refuse_a_device_without_any():
    times = [0.0, 10e-12, 20e-12]
    kelvin = 300.0
    density = 4 * impulse.BOLTZMANN * kelvin * 2e-3
    rows = [(0.0, 0.0), (100e-6, 2e-3), (100e-6, 2e-3)]
    found = impulse.bias(times, {"XMSP": [1e13] * 3}, {"XMSP": [density] * 3}, {"XMSP": rows}, kelvin)
    assert found["XMSP"] == pytest.approx((20.0, 2 / 1.5), rel=1e-9)
    with pytest.raises(NoiseFailure, match="no weight"):
        impulse.bias(times, {"XMSP": [1e13] * 3}, {"XMSP": [density] * 3}, {"XMSP": [(0.0, 0.0)] * 3}, kelvin)


# gamma is the ratio of the integrals, so a point of vanishing gm raises it
# by its share of the noise and does not run away.
def test_gamma_stays_bounded_where_gm_vanishes():
    times = [0.0, 10e-12, 20e-12]
    kelvin = 300.0
    rows = [(100e-6, 2e-3), (100e-6, 2e-3), (1e-9, 1e-12)]
    density = [4 * impulse.BOLTZMANN * kelvin * 2e-3] * 3
    found = impulse.bias(times, {"XMSP": [1e13] * 3}, {"XMSP": density}, {"XMSP": rows}, kelvin)
    assert found["XMSP"][1] == pytest.approx(2 / 1.5, rel=1e-6)


def test_printed_currents_give_the_slope():
    log = "\n".join(["current_0_0_minus = 9.9E-05", "current_0_0_plus = 1.01E-04", "current_0_0_centre = -1.0E-04",
                     "current_1_0_minus = 1.0E-05"])
    found = impulse.slope_points(log, 2, [1, 0])
    assert found[0][0] == pytest.approx((1e-4, 2e-6 / (2 * impulse.GM_STEP)), rel=1e-9)
    with pytest.raises(NoiseFailure, match="no current of device 0 at point 1"):
        impulse.slope_points(log, 1, [2])


def test_a_garbled_current_is_refused():
    with pytest.raises(NoiseFailure, match="garbled"):
        impulse.slope_points("current_0_0_minus = nan\n", 1, [1])


@pytest.mark.parametrize("header, message", [
    ("* no temperature\n", "no single .temp"),
    (".temp 27\n.temp 125\n", "no single .temp"),
    (".temp hot\n", "no single .temp"),
])
def test_temperature_is_read_once_from_the_header(header, message):
    with pytest.raises(NoiseFailure, match=message):
        impulse.temperature(header)
    assert impulse.temperature("* tt\n.temp 125\n") == 125.0


# ============================================================================
# Doubling and halving checks
# ============================================================================

def linearity_case(ratio, share):
    base = 1e12
    found = {("XMSP", 0.0, 2 * impulse.CHARGE, impulse.PULSE): base * ratio,
             ("XMSP", 0.0, impulse.CHARGE, impulse.PULSE / 2): base}
    return [("XMSP", 0.0, base)], found, {"XMSP": share}


@pytest.mark.parametrize("ratio", [1.049, 0.951], ids=["above one", "below one"])
def test_linearity_passes_just_inside_its_limit(ratio):
    checked = impulse.judged_linearity(*linearity_case(ratio, impulse.IMPORTANT))
    assert checked[0][2] == pytest.approx(ratio) and checked[0][4]


@pytest.mark.parametrize("ratio", [1.051, 0.949, float("nan")], ids=["just past above", "just past below", "nan"])
def test_linearity_fails_just_past_its_limit_on_an_important_device(ratio):
    with pytest.raises(NoiseFailure, match="twice the charge"):
        impulse.judged_linearity(*linearity_case(ratio, impulse.IMPORTANT))


def test_linearity_of_a_minor_device_is_printed_not_judged():
    checked = impulse.judged_linearity(*linearity_case(1.2, impulse.IMPORTANT - 0.01))
    assert checked[0][2] == pytest.approx(1.2) and not checked[0][4]


# ============================================================================
# Opposite sides
# ============================================================================

def test_injection_on_the_p_and_q_sides_moves_the_trip_point_oppositely(tmp_path):
    header = "\n".join([*library_lines("tt"), f".temp {TEMPERATURE:g}"])
    merged = noise.merged_cell(NETLIST.read_text())
    _, _, _, devices = noise.read_cell(merged)
    experiments = [impulse.Experiment(name, SIDE_OFFSET, sign * impulse.CHARGE, impulse.PULSE, -SIDE_RANGE, SIDE_RANGE)
                   for name in SIDES for sign in (1, -1)]
    impulse.bisect(header, merged, devices, VDD, experiments, tmp_path)
    found = impulse.sensitivities(experiments)
    p, q = (found[(name, SIDE_OFFSET, impulse.CHARGE, impulse.PULSE)] for name in SIDES)
    resolution = 2 * SIDE_RANGE / 2 ** impulse.STEPS
    print(f"h_p = {p:.4g}\nh_q = {q:.4g}")
    assert abs(p) * impulse.CHARGE > 5 * resolution
    assert p * q < 0
    assert abs(q) == pytest.approx(abs(p), rel=0.2)


# ============================================================================
# Command line
# ============================================================================

def command(tmp_path, arguments, environment=None):
    return scripts.command(SCRIPT, tmp_path, arguments, environment)


@pytest.mark.parametrize("header, netlist, supply, message", [
    ("header.spice",                 "absent.spice",           ["--vdd", "1.8"], "no netlist at"),
    ("header.spice",                 "impulse_garbled.spice",  ["--vdd", "1.8"], "XMFP in comparator is no"),
    ("header.spice",                 "impulse_resistor.spice", ["--vdd", "1.8"], "which lie on different nets"),
    ("header.spice",                 "impulse_wiring.spice",   ["--vdd", "1.8"], "Rr0 in comparator is no"),
    ("absent_header.spice",          str(NETLIST),             ["--vdd", "1.8"], "no header at"),
    ("impulse_garbled_header.spice", str(NETLIST),             ["--vdd", "1.8"], "ngspice failed"),
    ("impulse_no_temperature.spice", str(NETLIST),             ["--vdd", "1.8"], "no single .temp"),
    ("header.spice",                 str(NETLIST),             [],               "no supply voltage"),
    ("header.spice",                 str(NETLIST),             ["--vdd", "1.8V"], "no supply voltage"),
    ("header.spice",                 str(NETLIST),             ["--vdd", "-1.8"], "no supply voltage"),
], ids=["missing netlist", "garbled netlist", "resistor", "wiring", "missing header", "garbled header",
        "header without temperature",
        "missing supply", "garbled supply", "negative supply"])
def test_command_line_refuses_bad_input(tmp_path, header, netlist, supply, message):
    paths = [CASES / name if name.startswith("impulse_") else tmp_path / name for name in (header, netlist)]
    code, output = command(tmp_path, ["--header", str(paths[0]), "--netlist", str(paths[1]),
                                      "--folder", str(tmp_path / "run"), *supply])
    assert scripts.refused(code, output), output
    assert message in output
