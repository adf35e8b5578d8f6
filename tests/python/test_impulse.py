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
SIDE_STEPS  = 7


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
# Opposite sides
# ============================================================================

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: on the chosen sky130A stage the 40 aC charge moves the trip point by 39 uV, under five "
    "bisection steps of 78 uV"))
def test_injection_on_the_p_and_q_sides_moves_the_trip_point_oppositely(tmp_path):
    header = "\n".join([*library_lines("tt"), f".temp {TEMPERATURE:g}"])
    merged = noise.merged_cell(NETLIST.read_text())
    _, _, _, devices = noise.read_cell(merged)
    experiments = [impulse.Experiment(name, SIDE_OFFSET, sign * impulse.CHARGE, impulse.PULSE, -SIDE_RANGE, SIDE_RANGE)
                   for name in SIDES for sign in (1, -1)]
    impulse.bisect(header, merged, devices, VDD, experiments, tmp_path, SIDE_STEPS)
    found = impulse.sensitivities(experiments)
    p, q = (found[(name, SIDE_OFFSET, impulse.CHARGE, impulse.PULSE)] for name in SIDES)
    resolution = 2 * SIDE_RANGE / 2 ** SIDE_STEPS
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
    ("header.spice",                 "impulse_resistor.spice", ["--vdd", "1.8"], "Rtail in comparator is no"),
    ("absent_header.spice",          str(NETLIST),             ["--vdd", "1.8"], "no header at"),
    ("impulse_garbled_header.spice", str(NETLIST),             ["--vdd", "1.8"], "ngspice failed"),
    ("header.spice",                 str(NETLIST),             [],               "no supply voltage"),
    ("header.spice",                 str(NETLIST),             ["--vdd", "1.8V"], "no supply voltage"),
    ("header.spice",                 str(NETLIST),             ["--vdd", "-1.8"], "no supply voltage"),
], ids=["missing netlist", "garbled netlist", "resistor", "missing header", "garbled header",
        "missing supply", "garbled supply", "negative supply"])
def test_command_line_refuses_bad_input(tmp_path, header, netlist, supply, message):
    paths = [CASES / name if name.startswith("impulse_") else tmp_path / name for name in (header, netlist)]
    code, output = command(tmp_path, ["--header", str(paths[0]), "--netlist", str(paths[1]),
                                      "--folder", str(tmp_path / "run"), *supply])
    assert scripts.refused(code, output), output
    assert message in output
