#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_symmetry.py    pair balance of the extracted comparator
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))

from symmetry import CheckFailure, check, mismatch, wiring  # noqa: E402

PAIRS = [("p", "q"), ("lp", "lq"), ("outp", "outn")]
LIMIT = 1.0


def netlist(folder, lines):
    path = Path(folder) / "cell.spice"
    path.write_text("* cell\n.subckt cell p q\n" + "\n".join(lines) + "\n.ends cell\n")
    return path


# ============================================================================
# Written cases
# ============================================================================

def test_hand_value(tmp_path):
    path = netlist(tmp_path, ["C1 p vss 10f", "C2 q vss 9.9e-15", "C3 p q 1f"])
    total = wiring(path)
    assert total["p"] == pytest.approx(11e-15)
    assert mismatch(total, "p", "q") == pytest.approx(0.1 / 10.95 * 100)


def test_pieces_of_a_net_add_up(tmp_path):
    path = netlist(tmp_path, ["C1 p__a1n0 vss 4f", "C2 p__a1t3 vss__b2n1 6f", "C3 p__a1n0 p__a1t3 5f", "C4 q vss 10f"])
    total = wiring(path)
    assert total["p"] == pytest.approx(10e-15)
    assert total["vss"] == pytest.approx(20e-15)
    assert mismatch(total, "p", "q") == pytest.approx(0.0)


@pytest.mark.parametrize("left, right", [("10.099f", "10f"), ("10f", "10.099f")])
def test_just_inside_the_limit_in_both_orders(tmp_path, left, right):
    check(netlist(tmp_path, [f"C1 p vss {left}", f"C2 q vss {right}"]), [("p", "q")], LIMIT)


@pytest.mark.parametrize("left, right", [("10.102f", "10f"), ("10f", "10.102f")])
def test_just_past_the_limit_in_both_orders(tmp_path, left, right):
    with pytest.raises(CheckFailure, match="differ by"):
        check(netlist(tmp_path, [f"C1 p vss {left}", f"C2 q vss {right}"]), [("p", "q")], LIMIT)


@pytest.mark.parametrize("lines", [
    ["C1 p vss 10f", "C2 q vss ten"],
    ["C1 p vss 10f", "C2 q vss"],
    ["C1 p vss 10f"],
    ["X1 p q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"],
    ["C1 p vss -1f", "C2 q vss 1f"],
])
def test_garbled_or_missing_input_fails(tmp_path, lines):
    with pytest.raises(CheckFailure):
        check(netlist(tmp_path, lines), [("p", "q")], LIMIT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckFailure, match="no extracted netlist"):
        check(tmp_path / "absent.spice", [("p", "q")], LIMIT)


# ============================================================================
# Extracted comparator
# ============================================================================

def extracted(folder, kit):
    assert shutil.which("signoff"), "signoff is not on PATH"
    run = subprocess.run(["signoff", "extract", "signoff/nsq.toml", "comparator", "-D", f"kit={kit}", "--to", str(folder),
                          "--out", str(folder / "work")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "comparator.spice"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_extracted_comparator_is_balanced(tmp_path, kit):
    for left, right, share in check(extracted(tmp_path / "extracted", kit), PAIRS, LIMIT):
        assert share <= LIMIT, (left, right, share)


# The lanes and columns next to vsp carry more vdd and vin than those next to
# vsn carry vdd and vip, and the cause in the router is not found yet.
@pytest.mark.xfail(strict=True, reason="listed miss: vsp and vsn differ by 3.3 % on sky130A and 1.6 % on ihp-sg13g2")
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_extracted_comparator_inputs_are_balanced(tmp_path, kit):
    for left, right, share in check(extracted(tmp_path / "extracted", kit), [("vsp", "vsn"), ("vip", "vin")], LIMIT):
        assert share <= LIMIT, (left, right, share)
