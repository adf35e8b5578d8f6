#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_unit_capacitance.py    MIM unit capacitance bench against the model
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
PISGEN  = ROOT / "target" / "debug" / "pisgen"
SCRIPT  = BENCHES / "unit_capacitance.py"
sys.path.insert(0, str(BENCHES))

import unit_capacitance as bench  # noqa: E402
from deckrun import BenchFailure, figures  # noqa: E402

TOLERANCE = 1e-3
WIRING_FF = 1.0

GROUPS = {
    "cap_array":  {"b3": 8, "b2": 4, "b1": 2, "b0": 1, "bd": 1},
    "cint_array": {"bot": 16},
}
SIDES_UM = {
    ("sky130", "cap_array"): 2.0,  ("sky130", "cint_array"): 4.0,
    ("sg13g2", "cap_array"): 2.43, ("sg13g2", "cint_array"): 4.0,
}


def command(*arguments):
    """Exit code and output of the bench."""
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def printed(output):
    """{name: value} of the output, each name printed once."""
    found = {}
    for line in output.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in found, f"{name} was printed twice"
            found[name] = float(value)
    return found


def measured(kit, netlist, cell, *options):
    code, output = command("--kit", kit, "--netlist", netlist, "--cell", cell, *options)
    assert code == 0, output
    return printed(output)


def refused(code, output):
    lines = output.split("\n")
    return code != 0 and any(line.startswith("Error:") for line in lines) and not any("_ff = " in line for line in lines)


# ============================================================================
# Model
# ============================================================================

def pisgen_units(kit, corner):
    assert PISGEN.is_file(), f"no pisgen at {PISGEN}"
    done = subprocess.run([str(PISGEN), "ntf", "--kit", kit, "--corner", corner], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return {name: numbers[0] for name, numbers in figures(done.stdout).items()}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("corner", ["nominal", "low", "high"])
def test_model_matches_the_crate(kit, corner):
    values = pisgen_units(kit, corner)
    for side, capacitance in [("unit_side_um", "unit_ff"), ("int_unit_side_um", "int_unit_ff")]:
        width = values[side]
        assert bench.model_ff(kit, corner, width, width) == pytest.approx(values[capacitance], rel=1e-9)


# Hand calculation: 2.00 fF/um2 over (2 + 0.15) um squared on sky130A, and
# 1.50 fF/um2 over 2.43 um squared plus 0.04 fF/um along its perimeter on
# ihp-sg13g2.
@pytest.mark.parametrize("kit, unit_ff", [("sky130", 9.245), ("sg13g2", 9.24615)])
def test_model_at_one_point_by_hand(kit, unit_ff):
    side = SIDES_UM[(kit, "cap_array")]
    assert bench.model_ff(kit, "nominal", side, side) == pytest.approx(unit_ff, rel=1e-9)


# ============================================================================
# Schematic netlists
# ============================================================================

@pytest.fixture(scope="module")
def schematic_runs():
    """Printed values of each cell's schematic netlist, run once a case."""
    done = {}

    def run(kit, cell, corner):
        if (kit, cell, corner) not in done:
            netlist = ROOT / "build" / kit / "spice" / f"{cell}.spice"
            assert netlist.is_file(), f"no netlist at {netlist}; run make views"
            done[(kit, cell, corner)] = measured(kit, netlist, cell, "--corner", corner)
        return done[(kit, cell, corner)]

    return run


@pytest.mark.parametrize("kit, cell, corner", [
    ("sky130", "cap_array", "nominal"), ("sky130", "cint_array", "nominal"),
    ("sg13g2", "cap_array", "nominal"), ("sg13g2", "cint_array", "nominal"),
    ("sky130", "cap_array", "low"),     ("sky130", "cap_array", "high"),
    ("sg13g2", "cap_array", "low"),     ("sg13g2", "cap_array", "high"),
])
def test_schematic_gives_the_model_unit(schematic_runs, kit, cell, corner):
    values = schematic_runs(kit, cell, corner)
    side = SIDES_UM[(kit, cell)]
    model = bench.model_ff(kit, corner, side, side)
    assert values[f"{cell}.model_unit_ff"] == pytest.approx(model, abs=1e-6)
    assert values[f"{cell}.density_unit_ff"] == pytest.approx(bench.MODELS[kit][corner][0] * side * side, abs=1e-6)
    for net, units in GROUPS[cell].items():
        assert values[f"{cell}.{net}_units"] == units
        assert values[f"{cell}.{net}_unit_ff"] == pytest.approx(model, rel=TOLERANCE)
        assert values[f"{cell}.{net}_ff"] == pytest.approx(units * model, rel=TOLERANCE)
    assert not any(name.startswith(f"{cell}.vss") for name in values)


def test_schematic_at_one_point_by_hand(schematic_runs):
    values = schematic_runs("sky130", "cap_array", "nominal")
    assert values["cap_array.b0_ff"] == pytest.approx(9.245, rel=TOLERANCE)
    assert values["cap_array.density_unit_ff"] == pytest.approx(8.0, abs=1e-6)


# ============================================================================
# Written netlists
# ============================================================================

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("order, wired, bare", [("first", "a", "b"), ("second", "b", "a")])
def test_wiring_lands_on_its_own_group(kit, order, wired, bare):
    netlist = CASES / f"unitcap_wiring_{order}_{kit}.spice"
    values = measured(kit, netlist, "pair", "--schematic", netlist)
    model = values["pair.model_unit_ff"]
    assert values[f"pair.{wired}_ff"] == pytest.approx(model + WIRING_FF, abs=TOLERANCE * model)
    assert values[f"pair.{bare}_ff"] == pytest.approx(model, abs=TOLERANCE * model)
    assert values[f"pair.{wired}_unit_ff"] - values[f"pair.{bare}_unit_ff"] == pytest.approx(WIRING_FF, abs=TOLERANCE * model)


def test_internal_substrate_is_held():
    netlist = CASES / "unitcap_substrate.spice"
    values = measured("sky130", netlist, "pair", "--schematic", netlist)
    for net in ("a", "b"):
        assert values[f"pair.{net}_ff"] == pytest.approx(values["pair.model_unit_ff"], rel=TOLERANCE)


# ============================================================================
# Refusals
# ============================================================================

WIRED = CASES / "unitcap_wiring_first_sky130.spice"


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "sky130", "--netlist", "absent", "--cell", "pair", "--schematic", WIRED], "no netlist at"),
    (["--kit", "sky130", "--netlist", CASES / "unitcap_garbled.spice", "--cell", "pair", "--schematic", WIRED], "no readable value"),
    (["--kit", "sky130", "--netlist", CASES / "unitcap_truncated.spice", "--cell", "pair", "--schematic", WIRED], "ends inside"),
    (["--kit", "sky130", "--netlist", WIRED, "--cell", "cap_array"], "defines no subcircuit cap_array"),
    (["--kit", "nokit", "--netlist", WIRED, "--cell", "pair", "--schematic", WIRED], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--netlist", WIRED, "--cell", "pair", "--schematic", WIRED, "--corner", "typical"], "unknown capacitor corner"),
    (["--kit", "sky130", "--netlist", CASES / "unitcap_extra_group.spice", "--cell", "pair", "--schematic", WIRED], "net c has no unit"),
    (["--kit", "sky130", "--netlist", WIRED, "--cell", "pair", "--schematic", CASES / "unitcap_two_sizes.spice"], "2 sizes"),
    (["--kit", "sky130", "--netlist", CASES / "unitcap_unknown_device.spice", "--cell", "pair", "--schematic", WIRED], "ngspice exited|the run failed"),
    (["--kit", "sg13g2", "--netlist", WIRED, "--cell", "pair", "--schematic", WIRED], "holds no cap_cmim"),
], ids=["missing", "garbled", "truncated", "no subcircuit", "nokit", "corner", "no unit", "two sizes", "ngspice error",
        "other kit"])
def test_refused(tmp_path, arguments, message):
    code, output = command(*[tmp_path / argument if argument == "absent" else argument for argument in arguments])
    assert refused(code, output), output
    assert any(part in output for part in message.split("|")), output


def test_missing_printed_value():
    log = "cap0 = 9.2450000000e+00\n"
    with pytest.raises(BenchFailure, match="cap1"):
        bench.read_capacitances(log, ["a", "b"])


def test_garbled_printed_value():
    log = "cap0 = 9.2450000000e+00\ncap1 = lots\n"
    with pytest.raises(BenchFailure, match="cap1 is not a finite number"):
        bench.read_capacitances(log, ["a", "b"])
