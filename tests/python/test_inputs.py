#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_inputs.py    input capacitors of the gain bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import inputs  # noqa: E402
import unit_capacitance  # noqa: E402
from deckrun import BenchFailure, compose, execute, figure, ihp_models, library_lines  # noqa: E402

GAIN      = BENCHES / "gain.sp"
FREQUENCY = 1e6

# kit name of the plan, kit name of the model tables
KITS = {"sky130A": "sky130", "ihp-sg13g2": "sg13g2"}


# ============================================================================
# Hand values
# ============================================================================

def hand_ff(kit, cell):
    """Capacitance of one input from the plan's counts, the model formula of
    the unit and the wiring a unit, at the nominal capacitor corner."""
    values = inputs.plan(kit)
    wiring = inputs.KITS[kit]["wiring"]
    if cell == "integrator_input":
        side = values["int_unit_side_um"]
        unit = unit_capacitance.model_ff(KITS[kit], "nominal", side, side)
        return values["int_units"] * (unit + wiring["integrator"])
    side = values["unit_side_um"]
    unit = unit_capacitance.model_ff(KITS[kit], "nominal", side, side)
    direct = sum(values[name] for name in inputs.DIRECT)
    bridged = sum(values[name] for name in inputs.BRIDGED)
    series = values["units_bridge"] * bridged / (values["units_bridge"] + bridged)
    return (direct + series) * unit + (direct + values["units_bridge"]) * wiring["signal"]


def models(kit):
    if kit == "sky130A":
        return "\n".join(library_lines("tt"))
    return f".lib {ihp_models() / 'models' / 'cornerCAP.lib'} cap_typ"


def measured_ff(kit, cell, folder):
    """Capacitance of one input in ngspice, at 1 MHz with its bottom plate
    and vss grounded and its tie open."""
    deck = "\n".join([
        f"* {cell} of {kit}",
        models(kit),
        inputs.capacitor_cells(kit, "capacitors"),
        "Vtop top 0 dc 0 ac 1",
        f"Xinput top 0 0 0 {cell}",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let capacitance_ff = -imag(i(Vtop))/(2*pi*1e6)*1e15",
        "print capacitance_ff",
        ".endc",
        ".end",
    ])
    return figure(execute(deck, folder), "capacitance_ff")


# ============================================================================
# Capacitors against the hand values
# ============================================================================

@pytest.mark.parametrize("kit", list(KITS))
@pytest.mark.parametrize("cell", ["signal_input", "integrator_input"])
def test_input_capacitance_follows_the_plan(tmp_path, kit, cell):
    assert measured_ff(kit, cell, tmp_path) == pytest.approx(hand_ff(kit, cell), rel=0.002)


def test_integrator_input_is_the_plans_ratio_to_the_signal_input():
    for kit in KITS:
        ratio = hand_ff(kit, "integrator_input") / hand_ff(kit, "signal_input")
        assert 2.4 < ratio < 2.6, kit


def test_sources_hold_no_capacitor():
    cells = inputs.capacitor_cells("sky130A", "sources")
    assert "Vtop top bottom 0" in cells
    assert "cap_mim" not in cells and "cap_cmim" not in cells


# ============================================================================
# Refused inputs
# ============================================================================

def stub(tmp_path, body):
    path = tmp_path / "pisgen"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def plan_text(**changes):
    values = inputs.plan("sky130A")
    values.update(changes)
    return "".join(f"echo {name} = {value}; " for name, value in values.items() if value is not None)


@pytest.mark.parametrize("body, message", [
    ("exit 1",                                      "exited with 1"),
    (plan_text(int_units=None),                     "int_units 0 times"),
    (plan_text(int_units="1x5"),                    "not a positive number"),
    (plan_text(units_r1=12.5),                      "not a whole count"),
    (plan_text(unit_side_um=-2),                    "not a positive number"),
    (plan_text() + "echo units_r2 = 6",             "units_r2 2 times"),
])
def test_bad_plan_is_refused(tmp_path, body, message):
    with pytest.raises(BenchFailure, match=message):
        inputs.capacitor_cells("sky130A", "capacitors", stub(tmp_path, body))


def test_absent_pisgen_is_refused(tmp_path):
    with pytest.raises(BenchFailure, match="did not run"):
        inputs.plan("sky130A", tmp_path / "absent" / "pisgen")


@pytest.mark.parametrize("kit, mode, message", [
    ("nokit",   "capacitors", "no kit nokit"),
    ("sky130A", "ideal",      "no input mode ideal"),
])
def test_unknown_kit_or_mode_is_refused(kit, mode, message):
    with pytest.raises(BenchFailure, match=message):
        inputs.capacitor_cells(kit, mode)


@pytest.mark.parametrize("header, kit", [
    (".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n",                    "sky130A"),
    (".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs\n",         "ihp-sg13g2"),
])
def test_kit_is_read_from_the_header(header, kit):
    assert inputs.kit_of(header, "header") == kit


@pytest.mark.parametrize("header", [
    ".lib /opt/pdk/nokit/libs.tech/ngspice/models/cornerCAP.lib cap_wcs\n",
    ".include /opt/pdk/sky130A/a.spice\n.lib /opt/pdk/ihp-sg13g2/b.lib cap_typ\n",
    "",
])
def test_header_without_one_kit_is_refused(header):
    with pytest.raises(BenchFailure, match="exactly once"):
        inputs.kit_of(header, "header")


# ============================================================================
# Gain bench on floating inputs
# ============================================================================

# The comparator model of gain_charge_loss.spice keeps C / (C + closs) of the
# integrator difference, so the ratio read on the nodes is 4 C / (C + closs).
# With closs = C / 4 that is 3.2, and the bench with plain sources must read
# 4 at the same loss, because a source restores its node.
def loss_deck(mode, closs_ff):
    cells = inputs.capacitor_cells("sky130A", mode)
    return compose(GAIN, netlist=CASES / "gain_charge_loss.spice", extra=[cells], overrides=[f".param closs={closs_ff}f"])


@pytest.fixture(scope="module")
def loss_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loss")
    closs = hand_ff("sky130A", "integrator_input") / 4
    return {mode: figure(execute(loss_deck(mode, closs), folder / mode), "ratio") for mode in inputs.MODES}


def test_floating_integrator_input_reads_its_charge_loss(loss_runs):
    assert loss_runs["capacitors"] == pytest.approx(3.2, rel=0.005)


def test_sources_read_no_charge_loss(loss_runs):
    assert loss_runs["sources"] == pytest.approx(4.0, rel=0.002)


def test_gain_deck_without_input_cells_fails(tmp_path):
    text = compose(GAIN, netlist=CASES / "gain_charge_loss.spice", overrides=[".param closs=1f"])
    with pytest.raises(BenchFailure):
        execute(text, tmp_path)
