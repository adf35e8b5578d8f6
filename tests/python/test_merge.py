#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_merge.py    finger merge, merged decks and the Pelgrom check
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import bench  # noqa: E402
import reduce  # noqa: E402
import decision_tail as tail  # noqa: E402
import pelgrom  # noqa: E402
from deckrun import BenchFailure, execute, figure, kit_header  # noqa: E402
from merge import MergeFailure, input_units, merged_cell  # noqa: E402
from noise import NoiseFailure  # noqa: E402

KITS = ["sky130", "sg13g2"]
VDD  = {"sky130": 1.8, "sg13g2": 1.2}


def cell(*lines, name="comparator"):
    return "\n".join([f".subckt {name} a b", *lines, f".ends {name}"]) + "\n"


def devices(text):
    return [line.split() for line in text.split("\n") if line[:1] in ("X", "x")]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


# ============================================================================
# Merge
# ============================================================================

SKY_FINGER = "X{} p vsp tail vss sky130_fd_pr__nfet_01v8 ad=1.52 pd=8.38 as=1.52 ps=8.38 w=8 l=0.5"
IHP_FINGER = "X{} p vsp tail vss sg13_lv_nmos ad=1.92p pd=8.48u as=1.92p ps=8.48u w=8u l=1u pre_layout=0"


def test_sky130_fingers_merge_with_m_and_mult():
    merged = devices(merged_cell(cell(*(SKY_FINGER.format(k) for k in range(8)))))
    assert len(merged) == 1
    words = merged[0]
    assert words[1:6] == ["p", "vsp", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(words)
    assert (values["w"], values["l"], values["m"], values["mult"]) == ("8", "0.5", "8", "8")


def test_ihp_fingers_merge_with_m_alone():
    merged = devices(merged_cell(cell(*(IHP_FINGER.format(k) for k in range(4)))))
    assert len(merged) == 1
    values = parameters(merged[0])
    assert merged[0][5] == "sg13_lv_nmos"
    assert (values["w"], values["l"], values["m"], values["pre_layout"]) == ("8u", "1u", "4", "0")
    assert "mult" not in values


def test_fingers_of_another_length_stay_apart():
    text = cell(SKY_FINGER.format(0), SKY_FINGER.format(1).replace("l=0.5", "l=0.6"))
    assert len(devices(merged_cell(text))) == 2


def test_fingers_whose_drains_differ_stay_apart():
    text = cell(SKY_FINGER.format(0), SKY_FINGER.format(1).replace(" p vsp", " q vsp"))
    assert len(devices(merged_cell(text))) == 2


def test_fingers_of_another_body_or_gate_stay_apart():
    text = cell(SKY_FINGER.format(0), SKY_FINGER.format(1).replace(" vss sky", " vdd sky"),
                SKY_FINGER.format(2).replace(" vsp ", " vsn "))
    assert len(devices(merged_cell(text))) == 3


def test_turned_finger_merges_and_keeps_its_junctions():
    first = "X0 p vsp tail vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=5.0 as=3.0 ps=9.0 w=8 l=0.5"
    turned = "X1 tail vsp p vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=7.0 as=6.0 ps=13.0 w=8 l=0.5"
    merged = devices(merged_cell(cell(first, turned)))
    assert len(merged) == 1
    values = parameters(merged[0])
    assert merged[0][1] == "p"
    # on p, 1.0 and 5.0 from X0 and 6.0 and 13.0 from X1; on tail, 3.0 and 9.0 and 2.0 and 7.0
    assert 2 * float(values["ad"]) == pytest.approx(7.0)
    assert 2 * float(values["pd"]) == pytest.approx(18.0)
    assert 2 * float(values["as"]) == pytest.approx(5.0)
    assert 2 * float(values["ps"]) == pytest.approx(16.0)


# The noise bench reads the gate and drain of its density tables from the
# written source, so the merge must write the same orientation every time.
@pytest.mark.parametrize("line", [SKY_FINGER.format(0), "X0 tail vsp p vss sky130_fd_pr__nfet_01v8 ad=1.52 "
                                  "pd=8.38 as=1.52 ps=8.38 w=8 l=0.5"])
def test_the_lesser_channel_net_is_written_first(line):
    assert devices(merged_cell(cell(line)))[0][1:4] == ["p", "vsp", "tail"]


def test_unequal_junctions_sum_in_both_orders():
    small = SKY_FINGER.format(0).replace("ad=1.52", "ad=1.0")
    large = SKY_FINGER.format(1).replace("ad=1.52", "ad=3.0")
    for lines in ((small, large), (large, small)):
        values = parameters(devices(merged_cell(cell(*lines)))[0])
        assert float(values["ad"]) * int(values["m"]) == pytest.approx(4.0)


def test_kept_input_units_stay_lines_of_their_own():
    text = cell(*(IHP_FINGER.format(k) for k in range(4)),
                *(f"XL{k} lp lq p vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u" for k in range(4)))
    merged = devices(merged_cell(text, keep=input_units()))
    assert sum(1 for words in merged if words[2] == "vsp") == 4
    assert sum(1 for words in merged if words[2] == "lq") == 1


def test_other_lines_are_kept():
    text = cell(SKY_FINGER.format(0), "C0 p vss 1.5f", "R0 p q 10")
    merged = merged_cell(text)
    assert "C0 p vss 1.5f" in merged and "R0 p q 10" in merged


@pytest.mark.parametrize("line, message", [
    ("X0 p vsp tail vss nokit_nfet ad=1 pd=1 as=1 ps=1 w=8 l=0.5", "no transistor of a known kind"),
    ("X0 p vsp tail vss sky130_fd_pr__nfet_01v8 pd=1 as=1 ps=1 w=8 l=0.5", "some but not all of"),
    ("X0 p vsp tail vss sky130_fd_pr__nfet_01v8 ad=x1 pd=1 as=1 ps=1 w=8 l=0.5", "is not a number"),
    ("X0 p vsp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.5 m=2", "disagree"),
    ("X0 p vsp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.5 m=2 mult=1", "disagree"),
    ("X0 p vsp tail vss sg13_lv_nmos ad=1 pd=1 as=1 ps=1 w=8u l=1u mult=2", "disagree"),
    ("X0 p vsp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.5 m=1.5 mult=1.5", "finger count"),
    ("X0 p vsp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.5 junk", "is no parameter"),
    ("X0 p vsp tail", "no transistor of a known kind"),
])
def test_garbled_fingers_are_refused(line, message):
    with pytest.raises(MergeFailure, match=message):
        merged_cell(cell(line))


def test_fingers_without_junctions_merge_apart_from_those_with_them():
    bare = "X{} p vsp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5"
    merged = devices(merged_cell(cell(bare.format(0), bare.format(1), SKY_FINGER.format(2))))
    assert len(merged) == 2
    assert not any(key in parameters(merged[0]) for key in ("ad", "as", "pd", "ps"))
    assert parameters(merged[0])["m"] == "2"


def test_an_earlier_count_adds_up():
    text = cell(SKY_FINGER.format(0) + " m=3 mult=3", SKY_FINGER.format(1))
    values = parameters(devices(merged_cell(text))[0])
    assert (values["m"], values["mult"]) == ("4", "4")


@pytest.mark.parametrize("text, message", [
    ("", "defines comparator 0 times"),
    (cell(SKY_FINGER.format(0)) + cell(SKY_FINGER.format(1)), "defines comparator 2 times"),
    (".subckt comparator a b\n" + SKY_FINGER.format(0) + "\n", "has no .ends"),
    (cell("C0 p vss 1f"), "holds no transistor"),
])
def test_missing_cells_are_refused(text, message):
    with pytest.raises(MergeFailure, match=message):
        merged_cell(text)


# ============================================================================
# Pelgrom check
# ============================================================================

@pytest.fixture(scope="module", params=KITS)
def pelgrom_arms(request, tmp_path_factory):
    kit = request.param
    return kit, pelgrom.arms(kit, tmp_path_factory.mktemp(f"pelgrom_{kit}"))


def test_both_arms_read_the_pelgrom_value(pelgrom_arms):
    kit, measured = pelgrom_arms
    for value in measured.values():
        pelgrom.judged(kit, value)


def test_a_merged_line_with_m_alone_is_caught(tmp_path):
    separate = pelgrom.pairs_cell("sky130", 100)
    wrong = merged_cell(separate, "pairs").replace(" mult=8", " mult=1")
    assert wrong.count(" mult=1") == 200
    value = pelgrom.spread(execute(pelgrom.deck("sky130", wrong, 100, 1), tmp_path), 100)
    assert value / pelgrom.hand_sigma("sky130") == pytest.approx(math.sqrt(8), rel=0.25)
    with pytest.raises(BenchFailure, match="of the Pelgrom value"):
        pelgrom.judged("sky130", value)


def test_a_run_without_mismatch_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(pelgrom, "kit_header", lambda kit, mismatch: kit_header(kit, mismatch=False))
    log = execute(pelgrom.deck("sky130", pelgrom.pairs_cell("sky130", 20), 20, 1), tmp_path)
    with pytest.raises(BenchFailure, match="no mismatch at all"):
        pelgrom.judged("sky130", pelgrom.spread(log, 20))


@pytest.mark.parametrize("kit", KITS)
def test_spreads_just_past_the_tolerance_fail_on_both_sides(kit):
    hand = pelgrom.hand_sigma(kit)
    for sign in (1, -1):
        pelgrom.judged(kit, hand * (1 + sign * 0.99 * pelgrom.TOLERANCE))
        with pytest.raises(BenchFailure):
            pelgrom.judged(kit, hand * (1 + sign * 1.01 * pelgrom.TOLERANCE))


def test_the_tolerance_tells_one_from_root_two():
    assert 1 + pelgrom.TOLERANCE < math.sqrt(2) * (1 - pelgrom.TOLERANCE)


# The threshold constants that pelgrom.py copies, read again from the kits.
@pytest.mark.parametrize("kit, path, name", [
    ("sky130", "sky130A/libs.tech/combined/continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm"),
])
def test_threshold_constants_are_the_kits(kit, path, name):
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / path).read_text()
    match = re.search(rf"{name}\s*=\s*([-+\d.eE]+)", text)
    assert match, f"no {name} in {path}"
    assert float(match[1]) == pelgrom.UNITS[kit]["constant"]


def test_hand_value_of_the_sky130_unit():
    # 3.356 mV um times the length and width factor 1.1296, over 32 um2, for each of two devices
    assert pelgrom.hand_sigma("sky130") == pytest.approx(math.sqrt(2) * 3.356e-3 * 1.1296 / math.sqrt(32), rel=1e-3)


def test_a_missing_difference_is_refused():
    with pytest.raises(BenchFailure, match="pair 1 printed no difference"):
        pelgrom.spread("difference_0 = 1e-3\ndifference_2 = 2e-3\n", 3)
    with pytest.raises(BenchFailure, match="pair 0 printed no difference"):
        pelgrom.spread("difference_0 = nan\n", 1)


# ============================================================================
# Reduced decks on the extracted RC comparator
# ============================================================================

def extracted(kit, folder):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    done = subprocess.run(["signoff", "extract", "signoff/nsq.toml", "comparator", "-D", f"kit={kit}",
                           "--to", str(folder), "--out", str(Path(folder) / "work")], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    path = Path(folder) / "comparator.spice"
    if done.returncode != 0 or not path.is_file():
        pytest.fail(f"signoff extract failed: {done.stdout}{done.stderr}")
    return path.read_text()


def header(kit):
    return f"{kit_header(kit)}\n.temp 27\n.param vdd={VDD[kit]}"


def short_energy(trip_mv):
    """energy.sp bisecting over 0.4 mV about the trip point of the decision
    deck, whose longer clock period moves it by some microvolts, and
    counting 16 decisions in place of 64, so that the full RC netlist runs in
    minutes. Both arms of the comparison run it alike."""
    text = (BENCHES / "energy.sp").read_text()
    changes = [("let low    = -64m", f"let low    = {(trip_mv - 0.2) * 1e-3:.9g}"),
               ("let high   = 64m", f"let high   = {(trip_mv + 0.2) * 1e-3:.9g}"),
               ("repeat 15", "repeat 7"),
               ("let window_end   = 66.25*period", "let window_end   = 18.25*period"),
               ("let long_stop    = 67*period", "let long_stop    = 19*period"),
               ("/64*", "/16*")]
    for old, new in changes:
        if old not in text:
            pytest.fail(f"energy.sp no longer holds '{old}'")
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module", params=KITS)
def reduced_runs(request, tmp_path_factory):
    """Trip point, decision time and energy of the full RC netlist and of
    the reduced and merged one that the benches run, at tt."""
    kit = request.param
    folder = tmp_path_factory.mktemp(f"reduced_{kit}")
    netlist = extracted(kit, folder / "extract")
    found = {}
    for arm, cells in (("full", netlist), ("reduced", bench.prepared(netlist))):
        log = execute(bench.composed(BENCHES / "decision.sp", header(kit), cells), folder / f"decision_{arm}")
        found[("trip_mv", arm)] = figure(log, "trip_mv")
        found[("tdec_ns", arm)] = figure(log, "tdec_ns")
        deck = folder / f"energy_{arm}.sp"
        deck.write_text(short_energy(found[("trip_mv", arm)]))
        log = execute(bench.composed(deck, header(kit), cells), folder / f"energy_{arm}")
        found[("e_pj", arm)] = figure(log, "e_pj")
    return kit, netlist, found


@pytest.mark.parametrize("name", ["tdec_ns", "e_pj"])
def test_reduction_keeps_decision_time_and_energy(reduced_runs, name):
    _, _, found = reduced_runs
    assert found[(name, "reduced")] == pytest.approx(found[(name, "full")], rel=0.01)


# The reduction joins the sources of the input fingers, which the tail
# tracks join only through some ohms each, so the systematic trip point
# moves; no row reads it, as offset and noise are spreads and decision time
# and energy are taken from each netlist's own trip point.
@pytest.mark.xfail(strict=True, reason="listed miss: the reduced trip point lies 35 uV from the full one on sky130A "
                                       "and 465 uV on ihp-sg13g2")
def test_reduction_keeps_the_trip_point(reduced_runs):
    _, _, found = reduced_runs
    assert abs(found[("trip_mv", "reduced")] - found[("trip_mv", "full")]) <= 0.020


# Magic writes thousands of resistors above 1 Mohm on sky130A, up to about
# 1e14 ohm, which no shape of the cell can be. Each must parallel a far lower
# path, so that leaving them all out changes no conductance between the
# device terminals and port of a net by a thousandth of the net's largest.
def test_resistors_above_a_megohm_parallel_far_lower_paths(reduced_runs):
    _, netlist, _ = reduced_runs
    cell = reduce.Cell(netlist)
    terminals = cell.terminals()
    nets = {}
    for resistor in cell.resistors:
        nets.setdefault(reduce.net_of(resistor[1]), []).append(resistor)
    for name, resistors in nets.items():
        kept = sorted({node for node in terminals if reduce.net_of(node) == name} | ({name} & set(cell.ports)))
        lower = [resistor for resistor in resistors if resistor[3] <= 1e6]
        if len(lower) == len(resistors):
            continue
        whole = reduce.Net(name, resistors, kept).reduced([[node] for node in kept])[0]
        without = reduce.Net(name, lower, kept).reduced([[node] for node in kept])[0]
        assert abs(whole - without).max() <= 1e-3 * abs(whole).max(), name


def test_reduction_and_merge_shorten_the_netlist(reduced_runs):
    _, netlist, _ = reduced_runs
    def resistors(text):
        return sum(1 for line in text.split("\n") if line[:1] in "rR")

    prepared = bench.prepared(netlist)
    assert len(devices(prepared)) < len(devices(netlist)) / 3
    assert 0 < resistors(prepared) < resistors(netlist) / 5


# ============================================================================
# Bench runner
# ============================================================================

def runner(tmp_path, arguments, environment):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / "bench.py"), *arguments], cwd=ROOT,
                          env=clean | environment, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def runner_environment(tmp_path, netlist):
    (tmp_path / "header.spice").write_text(header("sky130") + "\n")
    (tmp_path / "cells.spice").write_text(netlist)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run")}


@pytest.mark.parametrize("absent", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_runner_fails_without_its_inputs(tmp_path, absent):
    environment = runner_environment(tmp_path, cell(SKY_FINGER.format(0)))
    del environment[absent]
    code, output = runner(tmp_path, [str(BENCHES / "decision.sp")], environment)
    assert code != 0 and f"Error: {absent} is not set" in output


def test_runner_fails_on_a_missing_netlist_file(tmp_path):
    environment = runner_environment(tmp_path, "") | {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    code, output = runner(tmp_path, [str(BENCHES / "decision.sp")], environment)
    assert code != 0 and "Error: no netlist at" in output


def test_runner_fails_on_a_garbled_netlist(tmp_path):
    environment = runner_environment(tmp_path, cell("X0 p vsp tail vss sky130_fd_pr__nfet_01v8 ad=1 w=8 l=0.5"))
    code, output = runner(tmp_path, [str(BENCHES / "decision.sp")], environment)
    assert code != 0 and "some but not all of" in output and "tdec_ns" not in output


def test_runner_fails_on_a_missing_deck(tmp_path):
    environment = runner_environment(tmp_path, cell(SKY_FINGER.format(0)))
    code, output = runner(tmp_path, [str(tmp_path / "none.sp")], environment)
    assert code != 0 and "Error: no deck at" in output


def test_runner_fails_when_ngspice_fails(tmp_path):
    # A cell that lacks the comparator's ports leaves the deck's instance unresolved.
    environment = runner_environment(tmp_path, cell(SKY_FINGER.format(0)))
    code, output = runner(tmp_path, [str(BENCHES / "decision.sp")], environment)
    assert code != 0 and "Error:" in output and "tdec_ns =" not in output


def test_runner_prints_the_deck_and_its_post_script(tmp_path):
    script = tmp_path / "post.py"
    script.write_text("print('after = 2')\n")
    environment = runner_environment(tmp_path, cell("X0 a a b b " + SKY_FINGER.split(" ", 5)[5]))
    code, output = runner(tmp_path, [str(CASES / "runner_deck.sp"), "--post", str(script)], environment)
    assert code == 0, output
    assert "level = 1.8" in output.replace("1.800000e+00", "1.8") and "after = 2" in output


def test_runner_fails_when_its_post_script_fails(tmp_path):
    script = tmp_path / "post.py"
    script.write_text("import sys\nprint('broken post')\nsys.exit(3)\n")
    environment = runner_environment(tmp_path, cell("X0 a a b b " + SKY_FINGER.split(" ", 5)[5]))
    code, output = runner(tmp_path, [str(CASES / "runner_deck.sp"), "--post", str(script)], environment)
    assert code != 0 and "exited with 3" in output


def test_keep_rule_acts_only_on_ihp_netlists():
    sky = cell(*(SKY_FINGER.format(k) for k in range(4)))
    ihp = cell(*(IHP_FINGER.format(k) for k in range(4)))
    assert len(devices(merged_cell(sky, keep=bench.keep_rule(sky, True)))) == 1
    assert len(devices(merged_cell(ihp, keep=bench.keep_rule(ihp, True)))) == 4
    assert len(devices(merged_cell(ihp, keep=bench.keep_rule(ihp, False)))) == 1


# ============================================================================
# Decision tail
# ============================================================================

def rows_of(crossings, period=10.0, evaluation=6.0, start=5.0, edge=0.08, cycles=4, vdd=1.2):
    """A written output difference in ns that steps to the supply at each
    given time after the clock edge of each cycle, or never for None."""
    rows = [(0.0, 0.0)]
    for cycle in range(cycles):
        rising = start + cycle * period + edge / 2
        crossing = crossings[cycle]
        if crossing is not None:
            rows += [(rising + crossing - 0.01, 0.0), (rising + crossing + 0.01, vdd)]
        rows += [(start + cycle * period + edge + evaluation + 0.5, 0.0)]
    rows.append((start + cycles * period + edge + evaluation, 0.0))
    return [(time * 1e-9, value) for time, value in rows]


def times_of(crossings, **options):
    return tail.decision_times(rows_of(crossings, **options), 1.2, len(crossings), 10e-9, 6e-9, 5e-9, 0.08e-9)


def test_decision_times_are_read_from_the_edge():
    found = times_of([1.0, 2.5, 4.0, 1.5])
    assert [value * 1e9 for value in found] == pytest.approx([2.5, 4.0, 1.5], abs=1e-6)


def test_a_decision_that_never_comes_reads_infinite():
    found = times_of([1.0, None, 3.0, None])
    assert math.isinf(found[0]) and math.isinf(found[2]) and found[1] * 1e9 == pytest.approx(3.0)


def test_a_short_record_is_refused():
    rows = rows_of([1.0, 2.0, 3.0, 1.0])[:-3]
    with pytest.raises(NoiseFailure, match="ends before cycle"):
        tail.decision_times(rows, 1.2, 4, 10e-9, 6e-9, 5e-9, 0.08e-9)


def test_a_backward_record_is_refused():
    rows = rows_of([1.0, 2.0, 3.0, 1.0])
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(NoiseFailure, match="runs backwards"):
        tail.decision_times(rows, 1.2, 4, 10e-9, 6e-9, 5e-9, 0.08e-9)


def test_percentile_picks_the_same_value_in_both_orders():
    values = [float(k) for k in range(1, 101)]
    assert tail.percentile(values, 99) == 99.0
    assert tail.percentile(values[::-1], 99) == 99.0
    assert tail.percentile([3.0, 1.0], 50) == 1.0
    assert math.isinf(tail.percentile([1.0, math.inf], 99))


def test_percentile_of_nothing_is_refused():
    with pytest.raises(NoiseFailure):
        tail.percentile([], 99)
