#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_reduce.py    reduction of the extracted resistor network
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import reduce  # noqa: E402
from merge import merged_cell  # noqa: E402
from reduce import ReduceFailure, Reduction  # noqa: E402

FINGER = "X{name} {drain} vip {source} vss sky130_fd_pr__nfet_01v8 w={width} l=0.5"


def cell(*lines):
    return "\n".join([".subckt comparator vss vip", *lines, ".ends comparator"]) + "\n"


def finger(name, source, drain="tail", width=8):
    return FINGER.format(name=name, drain=drain, source=source, width=width)


def resistors(text):
    """{(first, second): ohms} of the reduced resistors, each pair sorted."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("Rr"):
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def capacitors(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("Cr"):
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def nodes_of(text, name):
    return next(line.split()[1:5] for line in text.split("\n") if line.startswith(f"X{name} "))


def parallel(*values):
    return 1 / sum(1 / value for value in values)


# ============================================================================
# Elimination
# ============================================================================

def test_a_chain_becomes_one_resistor_of_its_sum():
    text = Reduction(cell(finger(0, "vss__a0t0"), "R1 vss vss__a0n0 10", "R2 vss__a0n0 vss__a0t0 20")).text()
    assert resistors(text) == {("vss", "vss__a0t0"): pytest.approx(30)}
    assert nodes_of(text, 0)[2] == "vss__a0t0"


def test_a_bridge_keeps_its_exact_resistance():
    # a bridge of five resistors between the port and one terminal: arms of
    # 10 + 20 and 20 + 30 ohm, joined in their middles by 50 ohm
    lines = ["R1 vss vss__a0n1 10", "R2 vss__a0n1 vss__a0t0 20", "R3 vss vss__a0n2 20", "R4 vss__a0n2 vss__a0t0 30",
             "R5 vss__a0n1 vss__a0n2 50"]
    found = resistors(Reduction(cell(finger(0, "vss__a0t0"), *lines)).text())
    # the triangle of R1, R3 and R5 turned into a star has arms of
    # 10*20/80, 10*50/80 and 20*50/80 ohm at the port, n1 and n2
    star = (200 / 80, 500 / 80, 1000 / 80)
    expected = star[0] + parallel(star[1] + 20, star[2] + 30)
    assert found == {("vss", "vss__a0t0"): pytest.approx(expected, rel=1e-6)}


def test_a_midpoint_shares_its_capacitance_by_halves():
    lines = ["R1 vss__a0t0 vss__a0n0 10", "R2 vss__a0n0 vss 10", "C1 vss__a0n0 vip 2f"]
    found = capacitors(Reduction(cell(finger(0, "vss__a0t0"), *lines)).text())
    assert found == {("vip", "vss"): pytest.approx(1e-15), ("vip", "vss__a0t0"): pytest.approx(1e-15)}


# ============================================================================
# Joined fingers
# ============================================================================

def test_fingers_at_equal_resistance_join_and_merge():
    lines = [finger(0, "vss__a0t0"), finger(1, "vss__a0t1"), "R1 vss vss__a0n0 5",
             "R2 vss__a0n0 vss__a0t0 100", "R3 vss__a0n0 vss__a0t1 100"]
    text = Reduction(cell(*lines)).text()
    assert nodes_of(text, 0) == nodes_of(text, 1)
    assert list(resistors(text).values()) == [pytest.approx(5 + 50)]
    merged = [line for line in merged_cell(text).split("\n") if line.startswith("X")]
    assert len(merged) == 1 and "m=2" in merged[0]


# Two fingers straight from the port: joined when their resistances differ
# by no more than the larger of SPREAD of their mean and SPREAD_OHMS. Joined,
# the port sees them in parallel; apart, each keeps its own resistor.
@pytest.mark.parametrize("first, second, joined", [
    (100, 100 + 0.99 * reduce.SPREAD_OHMS, True),
    (100, 100 + 1.01 * reduce.SPREAD_OHMS, False),
    (1000, 1099, True),
    (1000, 1111, False),
    (1111, 1000, False),
], ids=["just within the ohms", "just past the ohms", "just within the share", "just past the share",
        "just past the share, other order"])
def test_spread_threshold(first, second, joined):
    if first >= 1000:
        mean = (first + second) / 2
        assert (abs(second - first) <= reduce.SPREAD * mean) == joined
        assert reduce.SPREAD * mean > reduce.SPREAD_OHMS
    lines = [finger(0, "vss__a0t0"), finger(1, "vss__a0t1"), f"R1 vss vss__a0t0 {first}",
             f"R2 vss vss__a0t1 {second}"]
    text = Reduction(cell(*lines)).text()
    found = resistors(text)
    if joined:
        assert nodes_of(text, 0)[2] == nodes_of(text, 1)[2]
        assert list(found.values()) == [pytest.approx(parallel(first, second))]
    else:
        assert found == {("vss", "vss__a0t0"): pytest.approx(first), ("vss", "vss__a0t1"): pytest.approx(second)}


def test_a_node_shared_by_two_classes_joins_them():
    # X0 and X1 differ in width but share their source diffusion vss__a0t1
    lines = [finger(0, "vss__a0t1"), finger(1, "vss__a0t1", width=4), finger(2, "vss__a0t2"),
             "R1 vss vss__a0t1 10", "R2 vss vss__a0t2 10"]
    text = Reduction(cell(*lines)).text()
    assert nodes_of(text, 0)[2] == nodes_of(text, 1)[2] == nodes_of(text, 2)[2]


def test_bodies_of_two_classes_form_one_group():
    lines = ["X0 tail vip vss__a0t0 vss__a0t1 sky130_fd_pr__nfet_01v8 w=8 l=0.5",
             "X1 p vip vss__a0t2 vss__a0t3 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
             "R1 vss vss__a0t0 10", "R2 vss vss__a0t1 30", "R3 vss vss__a0t2 10", "R4 vss vss__a0t3 60"]
    text = Reduction(cell(*lines)).text()
    assert nodes_of(text, 0)[3] == nodes_of(text, 1)[3]
    assert nodes_of(text, 0)[2] != nodes_of(text, 1)[2]
    assert resistors(text)[tuple(sorted(("vss", nodes_of(text, 0)[3])))] == pytest.approx(parallel(30, 60))


# The bodies lie 10 and 80 ohm from the port, past the 50-ohm spread, and
# still join, while two sources at the same two resistances stay apart.
def test_bodies_join_past_the_spread():
    lines = ["X0 tail vip vss__a0t0 vss__a0t1 sky130_fd_pr__nfet_01v8 w=8 l=0.5",
             "X1 tail vip vss__a0t2 vss__a0t3 sky130_fd_pr__nfet_01v8 w=8 l=0.5",
             "R1 vss vss__a0t0 10", "R2 vss vss__a0t1 10", "R3 vss vss__a0t2 80", "R4 vss vss__a0t3 80"]
    text = Reduction(cell(*lines)).text()
    assert nodes_of(text, 0)[3] == nodes_of(text, 1)[3]
    assert nodes_of(text, 0)[2] != nodes_of(text, 1)[2]


# ============================================================================
# Dropped resistors and shared capacitance
# ============================================================================

# Terminals A and B of two classes, 10 ohm each from the port, bridged by R.
# The bridge is dropped when its conductance is at most DROP of the smaller
# total at its ends, and the resistance from A to B then rises from
# 20 || R to 20 ohm.
@pytest.mark.parametrize("bridge, dropped", [(1000, True), (980, False)])
def test_drop_threshold(bridge, dropped):
    conductance = 1 / bridge
    assert (conductance <= reduce.DROP * (0.1 + conductance)) == dropped
    lines = [finger(0, "vss__a0t0"), finger(1, "vss__a0t1", width=4), "R1 vss vss__a0t0 10",
             "R2 vss vss__a0t1 10", f"R3 vss__a0t0 vss__a0t1 {bridge}"]
    found = resistors(Reduction(cell(*lines)).text())
    between = found.get(("vss__a0t0", "vss__a0t1"))
    across = 20 if between is None else parallel(20, between)
    assert (between is None) == dropped
    assert across == pytest.approx(20 if dropped else parallel(20, bridge))


# A node 1 ohm from A and r ohm from B carries 2 fF to vip. B's share of it
# is 1 / (1 + r); under SHARE it goes to A, and the charge stays whole.
@pytest.mark.parametrize("far, split", [(9.1, False), (8.9, True)])
def test_share_threshold(far, split):
    share = 1 / (1 + far)
    assert (share >= reduce.SHARE) == split
    lines = [finger(0, "vss__a0t0"), finger(1, "vss__a0t1", width=4), "R1 vss__a0t0 vss__a0n0 1",
             f"R2 vss__a0n0 vss__a0t1 {far}", "R3 vss vss__a0t0 10", "R4 vss vss__a0t1 10", "C1 vss__a0n0 vip 2f"]
    found = capacitors(Reduction(cell(*lines)).text())
    assert sum(found.values()) == pytest.approx(2e-15)
    assert found.get(("vip", "vss__a0t1"), 0) == pytest.approx(2e-15 * share if split else 0)


# ============================================================================
# Refused networks
# ============================================================================

@pytest.mark.parametrize("lines, message", [
    ([finger(0, "vss__a0t0"), "R1 vss vss__a0t0 10", "R2 vss__a0n5 vss__a0n6 10"], "reach the rest through no resistor"),
    ([finger(0, "vss__a0t0"), finger(1, "vss__a0t1"), "R1 vss vss__a0t0 10"], "reach the rest through no resistor"),
    ([finger(0, "vss__a0t0"), "R1 vss vss__a0t0 10", "R2 vss vss__a0t0 0"], "zero-ohm loop"),
    ([finger(0, "vss__a0t0"), "R1 vss vss__a0t0 10", "R2 vss vss__a0t0 0.0001"], "zero-ohm loop"),
    ([finger(0, "vss__a0t0"), "R1 vss vss__a0t0 -10"], "is a resistor of -10"),
    ([finger(0, "vss__a0t0"), "R1 vss vss__a0t0 ten"], "ten is not a number"),
    ([finger(0, "vss__a0t0"), "R1 vss vss__a0t0"], "a resistor with no value"),
    ([finger(0, "vss__a0t0"), "R1 vss vss__a0t0 10", "C1 vss__a0t0 vip 0"], "is a capacitor of 0"),
    ([finger(0, "vss"), "R1 tail vss 10k"], "lie on different nets"),
    ([finger(0, "vss"), "L1 tail vss 1n"], "L1 in comparator is no resistor, capacitor or transistor"),
    (["R1 vss vss__a0t0 10"], "holds no transistor"),
], ids=["island", "terminal without resistor", "zero ohm", "under the least", "negative", "garbled", "no value",
        "empty capacitor", "across nets", "inductor", "no transistor"])
def test_refused_networks(lines, message):
    with pytest.raises(ReduceFailure, match=message):
        Reduction(cell(*lines)).text()


def test_a_missing_cell_is_refused():
    with pytest.raises(ReduceFailure, match="defines comparator 0 times"):
        Reduction(".subckt other a b\n.ends other\n")


# ============================================================================
# Command line
# ============================================================================

def test_the_command_writes_the_reduced_netlist(tmp_path):
    import subprocess
    source = tmp_path / "rc.spice"
    source.write_text(cell(finger(0, "vss__a0t0"), "R1 vss vss__a0n0 10", "R2 vss__a0n0 vss__a0t0 20"))
    done = subprocess.run([sys.executable, str(BENCHES / "reduce.py"), str(source), "--out", str(tmp_path / "out.spice"),
                           "--report"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "2 resistors to 1" in done.stdout
    assert resistors((tmp_path / "out.spice").read_text()) == {("vss", "vss__a0t0"): pytest.approx(30)}


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    import subprocess
    source = tmp_path / "rc.spice"
    source.write_text(cell(finger(0, "vss__a0t0"), "R1 vss vss__a0t0 ten"))
    done = subprocess.run([sys.executable, str(BENCHES / "reduce.py"), str(source)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0 and "Error:" in done.stdout
    done = subprocess.run([sys.executable, str(BENCHES / "reduce.py"), str(tmp_path / "absent.spice")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "Error:" in done.stdout


# ============================================================================
# Thermal noise of the reduced wiring (benches/noise.py)
# ============================================================================

import noise  # noqa: E402
from deckrun import execute, library_lines  # noqa: E402
from noise import NoiseFailure, wiring_sources  # noqa: E402

KT4_27 = 4 * 1.380649e-23 * 300.15


def wiring(*lines, ports="vss vss__n1 vss__n2"):
    return "\n".join([f".subckt comparator {ports}", "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                      *lines, ".ends comparator"]) + "\n"


def covariance(sources, nodes):
    """4kT G from the weights of the sources: the covariance of the currents
    that they drive into the given nodes."""
    rows = {node: {} for node in nodes}
    for node, _, weights in sources:
        rows[node] = dict(weights)
    return [[sum(rows[a].get(c, 0) * rows[b].get(c, 0) for c in set(rows[a]) | set(rows[b])) for b in nodes]
            for a in nodes]


@pytest.mark.parametrize("order", [("vss", "vss__n1"), ("vss__n1", "vss")])
def test_one_resistor_gets_four_kt_over_r_in_both_orders(order):
    sources = wiring_sources(wiring(f"R1 {order[0]} {order[1]} 250"), 27.0)
    assert len(sources) == 1
    node, reference, weights = sources[0]
    assert (node, reference) == ("vss__n1", "vss")
    assert weights[0][1] ** 2 == pytest.approx(KT4_27 / 250, rel=1e-9)


def test_the_weights_of_a_net_give_its_conductance_matrix():
    # port - 100 - n1 - 300 - n2, and 600 from the port to n2
    sources = wiring_sources(wiring("R1 vss vss__n1 100", "R2 vss__n1 vss__n2 300", "R3 vss vss__n2 600"), 27.0)
    found = covariance(sources, ["vss__n1", "vss__n2"])
    conductance = [[1 / 100 + 1 / 300, -1 / 300], [-1 / 300, 1 / 300 + 1 / 600]]
    for a in range(2):
        for b in range(2):
            assert found[a][b] == pytest.approx(KT4_27 * conductance[a][b], rel=1e-9)


@pytest.mark.parametrize("low, high", [(27.0, 125.0), (125.0, 27.0)])
def test_the_density_follows_the_temperature_in_both_orders(low, high):
    values = {celsius: wiring_sources(wiring("R1 vss vss__n1 100"), celsius)[0][2][0][1] ** 2 for celsius in (low, high)}
    assert values[high] / values[low] == pytest.approx((high + 273.15) / (low + 273.15), rel=1e-9)


@pytest.mark.parametrize("lines, celsius, message", [
    (["R1 vss vss__n1 100", "R2 vss__n2 vss__n3 100"], 27.0, "falls into pieces"),
    (["R1 vss vss__n1 ten"], 27.0, "ten is not a number"),
    (["R1 vss vss__n1 0"], 27.0, "a resistor of 0"),
    (["R1 vss vss__n1"], 27.0, "has no value"),
    (["R1 vss tail 100"], 27.0, "lie on different nets"),
    (["R1 vss vss__n1 100"], float("nan"), "a temperature of nan"),
], ids=["two pieces", "garbled", "zero", "no value", "across nets", "no temperature"])
def test_refused_wiring(lines, celsius, message):
    with pytest.raises(NoiseFailure, match=message):
        wiring_sources(wiring(*lines), celsius)


def test_a_cell_without_resistors_has_no_wiring_sources():
    assert wiring_sources(wiring(), 27.0) == []


# Method check at the bench's own step, with wiring resistors and
# capacitances of the comparator's size (time constants under 1 ps) and the
# noise read as its integral over windows as long as the comparator
# integrates. Port, 100 ohm to n1, 300 ohm from n1 to n2, nothing else from
# n2: n1 sees 100 ohm, n2 sees 400 ohm, and the two share the noise of the
# first 100. The sources are unit sequences on the noise step, joined by
# straight lines, so the integral over N steps weighs the two end samples by
# one half: its mean has variance S / 2T times (N - 1/2) / N, where S is the
# one-sided density.
WINDOW = 300e-12
STEPS  = round(WINDOW / noise.NOISE_STEP)


@pytest.fixture(scope="module")
def wiring_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wiring")
    text = wiring("R1 vss vss__n1 100", "R2 vss__n1 vss__n2 300", "C1 vss__n1 vss 2f", "C2 vss__n2 vss 2f")
    sources = wiring_sources(text, 27.0)
    noisy = noise.noisy_cell(text, {}, quiet={"X0"}, wiring=sources)
    stop = 3e-6
    noise.noise_file(folder / "noise.txt", noise.wiring_columns(sources), [(1e-9, stop)], 1220)
    step = noise.NOISE_STEP / 4
    deck = "\n".join(["* wiring noise", *library_lines("tt"), ".temp 27", noisy,
                      "Xcell 0 n1 n2 comparator", ".control", f"tran {step:g} {stop:g} 0 {step:g}",
                      "linearize v(n1) v(n2)", "wrdata wiring.txt v(n1) v(n2)", ".endc", ".end"])
    execute(deck, folder)
    rows = [[float(value) for value in line.split()] for line in (folder / "wiring.txt").read_text().split("\n")
            if line.strip() and not line.startswith(" time")]
    per = round(WINDOW / step)
    means = []
    # windows start on the noise grid, which starts at 1 ns
    for start in range(round(2e-9 / step), len(rows) - per, per):
        block = rows[start:start + per + 1]
        means.append(tuple(sum((block[k][column] + block[k + 1][column]) / 2 for k in range(per)) / per
                           for column in (1, 3)))
    return means


def test_wiring_noise_reads_its_hand_values(wiring_run):
    count = len(wiring_run)
    first = sum(a * a for a, _ in wiring_run) / count
    second = sum(b * b for _, b in wiring_run) / count
    shared = sum(a * b for a, b in wiring_run) / count
    for found, ohms in ((first, 100), (second, 400), (shared, 100)):
        assert found == pytest.approx(KT4_27 * ohms / (2 * WINDOW) * (STEPS - 0.5) / STEPS, rel=0.1)
