#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_benches.py    comparator benches and their cross-checks
# ----------------------------------------------------------------------------

import bisect
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import crosscheck_decision as decision  # noqa: E402
import crosscheck_energy as energy  # noqa: E402
import switched_charge as switched  # noqa: E402
from deckrun import NETLIST, BenchFailure, figures, read_waveform, simulate  # noqa: E402


def wrapped(name):
    return {"core": "comparator_core", "extra": [(CASES / name).read_text()]}


def printed(folder, name):
    return figures((Path(folder) / "run.log").read_text()).get(name, [])


# ============================================================================
# Written waveforms
# ============================================================================

# Times are in ns. Every signal is linear between its breakpoints and level
# outside them, and the record holds a row at every breakpoint of any signal.

VDD        = 1.8
LEAKAGE    = 1e-9
TRIP       = 0.3e-3
OVERDRIVE  = 1e-3

# current pulses as start in the period, width and charge
EVALUATION = (5.04, 0.40, 150e-15)
RESET      = (0.04, 0.50, 40e-15)
CLOCK      = (4.96, 0.08, 7e-15)


def linear(points, at):
    index = bisect.bisect_left(points, (at, -math.inf))
    if index == len(points):
        return points[-1][1]
    if index == 0 or points[index][0] == at:
        return points[index][1]
    (before, low), (after, high) = points[index - 1], points[index]
    return low + (high - low) * (at - before) / (after - before)


def triangle(start, width, charge):
    return [(start, 0.0), (start + width / 2, 2 * charge / (width * 1e-9)), (start + width, 0.0)]


def wrdata(signals, end):
    """Rows of a wrdata file, as written with wr_singlescale and wr_vecnames."""
    signals = {name: sorted((round(moment, 6), value) for moment, value in points) for name, points in signals.items()}
    times = sorted({0.0, end} | {moment for points in signals.values() for moment, _ in points if 0 <= moment <= end})
    rows = [" " + "".join(name.ljust(18) for name in ("time", *signals))]
    for moment in times:
        values = [moment * 1e-9] + [linear(points, moment) for points in signals.values()]
        rows.append(" " + "  ".join(f"{value:.10e}" for value in values))
    return rows


def garble(rows, moment, column, word):
    """The rows with one word replaced in the row at the given time."""
    stamp = f"{moment * 1e-9:.10e}"
    index = next(index for index, row in enumerate(rows) if row.split()[0] == stamp)
    words = rows[index].split()
    words[column] = word
    return rows[:index] + [" " + "  ".join(words)] + rows[index + 1:]


def decision_wave(winner, delay, peak=0.15, end=20.5):
    """Two clock cycles in which the winner crosses vdd/2 at delay ns after
    the rising clock and the loser peaks at peak volts."""
    loser = {"outp": "outn", "outn": "outp"}[winner]
    clock, won, lost = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for start in (0.0, 10.0):
        clock += [(start + 4.96, 0.0), (start + 5.04, VDD), (start + 9.96, VDD), (start + 10.04, 0.0)]
        won   += [(start + 5.0 + delay - 0.05, 0.0), (start + 5.0 + delay + 0.05, VDD), (start + 10.2, VDD), (start + 10.3, 0.0)]
        lost  += [(start + 5.2, 0.0), (start + 5.3, peak), (start + 5.4, 0.0)]
    outputs = {winner: won, loser: lost}
    return wrdata({"v(vdd)": [(0.0, VDD)], "v(clk)": clock, "v(outp)": outputs["outp"], "v(outn)": outputs["outn"]}, end)


def energy_wave(periods, end=None, flipped=None):
    """Clock periods with the input alternating about the trip point from the
    positive side, stepping 1.5 ns after each falling clock. Each decision
    goes to the side of its input, except the one in the flipped period."""
    end = 10.0 * periods + 2.0 if end is None else end
    middle = VDD / 2
    clock, outp, outn = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    supply, drive, difference = [], [], [(0.0, TRIP + OVERDRIVE)]

    for period in range(periods + 1):
        start = 10.0 * period
        level = TRIP + (OVERDRIVE if period % 2 == 0 else -OVERDRIVE)
        difference += [(start + 1.5, difference[-1][1]), (start + 1.58, level)]

        # clock and its source current
        clock += [(start + 4.96, 0.0), (start + 5.04, VDD), (start + 9.96, VDD), (start + 10.04, 0.0)]
        rise, width, charge = CLOCK
        drive += triangle(start + rise, width, -charge) + triangle(start + rise + 5.0, width, charge)

        # supply current at reset and evaluation
        for offset, width, charge in (RESET, EVALUATION):
            supply += [(moment, current - LEAKAGE) for moment, current in triangle(start + offset, width, -charge)]

        # winner and loser
        won, lost = (outp, outn) if (level > TRIP) != (period == flipped) else (outn, outp)
        won  += [(start + 5.3, 0.0), (start + 5.4, VDD), (start + 10.1, VDD), (start + 10.2, 0.0)]
        lost += [(start + 5.2, 0.0), (start + 5.3, 0.15), (start + 5.4, 0.0)]

    return wrdata({"v(vdd)":     [(0.0, VDD)],
                   "v(clk)":     clock,
                   "v(outp)":    outp,
                   "v(outn)":    outn,
                   "v(vsp)":     [(moment, middle + value / 2) for moment, value in difference],
                   "v(vsn)":     [(moment, middle - value / 2) for moment, value in difference],
                   "i(vsupply)": supply,
                   "i(vclock)":  drive}, end)


WAVEFORMS = {
    "decision_outp_300ps.txt":       lambda: decision_wave("outp", 0.30),
    "decision_outp_400ps.txt":       lambda: decision_wave("outp", 0.40),
    "decision_outp_lost.txt":        lambda: decision_wave("outn", 0.30),
    "decision_outn_350ps.txt":       lambda: decision_wave("outn", 0.35),
    "decision_outn_loser_895mv.txt": lambda: decision_wave("outn", 0.35, peak=0.895),
    "decision_outn_loser_905mv.txt": lambda: decision_wave("outn", 0.35, peak=0.905),
    "decision_garbled.txt":          lambda: garble(decision_wave("outp", 0.30, end=15.4), 10.3, 1, "1.800000000e-0x0"),
    "energy_ok.txt":                 lambda: energy_wave(67),
    "energy_flipped.txt":            lambda: energy_wave(67, flipped=12),
    "energy_short.txt":              lambda: energy_wave(20),
    "energy_garbled.txt":            lambda: garble(energy_wave(67, end=30.04), 20.2, 0, "2.0200000000e~08"),
}


@pytest.fixture
def case(tmp_path):
    """Path of a written case. A waveform is generated into tmp_path, and a
    name found nowhere gives a path that does not exist."""
    def find(name):
        if name not in WAVEFORMS:
            return CASES / name
        path = tmp_path / "written" / name
        path.parent.mkdir(exist_ok=True)
        path.write_text("\n".join(WAVEFORMS[name]()) + "\n")
        return path
    return find


# ============================================================================
# Simulations at tt
# ============================================================================

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decision")
    simulate(decision.DECK, folder, corner="tt")
    return folder


@pytest.fixture(scope="module")
def energy_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    simulate(energy.DECK, folder, corner="tt")
    return folder


@pytest.fixture(scope="module")
def charge_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switched_charge")
    switched.probe(folder, corner="tt")
    return folder


def test_netlist_and_ngspice_present():
    assert NETLIST.is_file(), f"no netlist at {NETLIST}"
    assert shutil.which("ngspice"), "ngspice is not installed"


def test_decision_agrees_with_waveform(nominal):
    deck, own, side = decision.check_folder(nominal)
    assert deck > 0
    assert printed(nominal, f"tdec_{side}_ns") == [pytest.approx(deck)]


def test_energy_agrees_with_waveform(energy_run):
    deck, own = energy.check_folder(energy_run)
    assert deck > 0


def test_series_offset_moves_only_the_trip_point(nominal, tmp_path):
    simulate(decision.DECK, tmp_path, corner="tt", **wrapped("comparator_offset_2mv.spice"))
    shift = printed(tmp_path, "trip_mv")[0] - printed(nominal, "trip_mv")[0]
    assert shift == pytest.approx(-2.0, abs=0.01)

    deck, _, _ = decision.check_folder(tmp_path)
    reference, _, _ = decision.check_folder(nominal)
    assert deck == pytest.approx(reference, rel=0.05)


def test_first_decision_is_not_judged(nominal, tmp_path):
    simulate(decision.DECK, tmp_path, corner="tt", **wrapped("comparator_first_cycle_5mv.spice"))
    assert printed(tmp_path, "trip_mv")[0] == pytest.approx(printed(nominal, "trip_mv")[0], abs=0.01)
    deck, _, _ = decision.check_folder(tmp_path)
    reference, _, _ = decision.check_folder(nominal)
    assert deck == pytest.approx(reference, rel=0.05)


def test_wrong_winner_voids_the_run(tmp_path):
    with pytest.raises(BenchFailure, match="did not win|crossed vdd/2"):
        simulate(decision.DECK, tmp_path, corner="tt", overrides=[".param vod=-1m"])
    assert printed(tmp_path, "tdec_ns") == []


# 1.3 pF on each output moves the decision past the 5 ns row, where the deck
# must still read it and print it, so that the row fails on a figure.
def test_a_decision_past_the_row_is_read_and_judged(tmp_path):
    simulate(decision.DECK, tmp_path, corner="tt", **wrapped("comparator_late_decision.spice"))
    deck, own, _ = decision.check_folder(tmp_path)
    assert 5.0 < deck < 5.8
    assert deck == pytest.approx(own, rel=decision.TOLERANCE)


@pytest.mark.parametrize("slow, fast", [("outp", "outn"), ("outn", "outp")])
def test_deck_takes_the_slower_side(tmp_path, slow, fast):
    simulate(decision.DECK, tmp_path, corner="tt", **wrapped(f"comparator_slow_{slow}.spice"))
    [slow_time], [fast_time], [figure] = (printed(tmp_path, name) for name in (f"tdec_{slow}_ns", f"tdec_{fast}_ns", "tdec_ns"))
    assert slow_time > fast_time
    assert figure == slow_time
    assert decision.check_folder(tmp_path)[2] == slow


# ============================================================================
# Decision cross-check on written cases
# ============================================================================

@pytest.mark.parametrize("log, outp, outn, side, value", [
    ("decision_350ps.out", "decision_outp_300ps.txt", "decision_outn_350ps.txt", "outn", 0.35),
    ("decision_400ps.out", "decision_outp_400ps.txt", "decision_outn_350ps.txt", "outp", 0.40),
])
def test_decision_takes_the_slower_side(case, log, outp, outn, side, value):
    deck, own, found = decision.check(case(log), case(outp), case(outn))
    assert found == side
    assert own == pytest.approx(value, rel=1e-9)


def test_decision_just_inside_tolerance(case):
    decision.check(case("decision_350ps_within.out"), case("decision_outp_300ps.txt"), case("decision_outn_350ps.txt"))


def test_decision_just_past_tolerance(case):
    with pytest.raises(BenchFailure, match="on the waveform"):
        decision.check(case("decision_350ps_past.out"), case("decision_outp_300ps.txt"), case("decision_outn_350ps.txt"))


def test_decision_loser_just_below_half(case):
    decision.check(case("decision_350ps.out"), case("decision_outp_300ps.txt"), case("decision_outn_loser_895mv.txt"))


def test_decision_loser_just_past_half(case):
    with pytest.raises(BenchFailure, match="outp reached vdd/2"):
        decision.check(case("decision_350ps.out"), case("decision_outp_300ps.txt"), case("decision_outn_loser_905mv.txt"))


@pytest.mark.parametrize("log, outp, outn", [
    ("decision_350ps.out",            "decision_outp_lost.txt",  "decision_outn_350ps.txt"),
    ("decision_350ps.out",            "decision_garbled.txt",    "decision_outn_350ps.txt"),
    ("decision_350ps.out",            "decision_absent.txt",     "decision_outn_350ps.txt"),
    ("decision_absent.out",           "decision_outp_300ps.txt", "decision_outn_350ps.txt"),
    ("decision_garbled.out",          "decision_outp_300ps.txt", "decision_outn_350ps.txt"),
    ("decision_twice.out",            "decision_outp_300ps.txt", "decision_outn_350ps.txt"),
    ("decision_wrong_winner.out",     "decision_outp_300ps.txt", "decision_outn_350ps.txt"),
    ("decision_failed_measure.out",   "decision_outp_300ps.txt", "decision_outn_350ps.txt"),
])
def test_decision_bad_output_fails(case, log, outp, outn):
    with pytest.raises(BenchFailure):
        decision.check(case(log), case(outp), case(outn))


def test_decision_script_exit_codes(case, tmp_path):
    shutil.copy(case("decision_outp_300ps.txt"), tmp_path / decision.WAVES["outp"])
    shutil.copy(case("decision_outn_350ps.txt"), tmp_path / decision.WAVES["outn"])
    script = [sys.executable, str(BENCHES / "crosscheck_decision.py"), str(tmp_path)]

    shutil.copy(case("decision_350ps.out"), tmp_path / "run.log")
    assert subprocess.run(script, capture_output=True).returncode == 0
    shutil.copy(case("decision_350ps_past.out"), tmp_path / "run.log")
    assert subprocess.run(script, capture_output=True).returncode == 1


# ============================================================================
# Energy cross-check on written cases
# ============================================================================

# 150 fC at evaluation, 40 fC at reset, 7 fC from the clock and 1 nA of
# leakage for 10 ns, at 1.8 V
HAND_ENERGY_PJ = 1.8 * (150 + 40 + 7 + 0.01) * 1e-3


def test_energy_matches_hand_value(case):
    assert energy.energy(read_waveform(case("energy_ok.txt"), energy.COLUMNS)) == pytest.approx(HAND_ENERGY_PJ, rel=1e-9)
    energy.check(case("energy_ok.out"), case("energy_ok.txt"))


def test_energy_just_inside_tolerance(case):
    energy.check(case("energy_within.out"), case("energy_ok.txt"))


def test_energy_just_past_tolerance(case):
    with pytest.raises(BenchFailure, match="from the waveform"):
        energy.check(case("energy_past.out"), case("energy_ok.txt"))


@pytest.mark.parametrize("log, wave", [
    ("energy_ok.out",        "energy_flipped.txt"),
    ("energy_ok.out",        "energy_short.txt"),
    ("energy_ok.out",        "energy_garbled.txt"),
    ("energy_ok.out",        "energy_absent.txt"),
    ("energy_no_figure.out", "energy_ok.txt"),
    ("energy_absent.out",    "energy_ok.txt"),
])
def test_energy_bad_output_fails(case, log, wave):
    with pytest.raises(BenchFailure):
        energy.check(case(log), case(wave))


# ============================================================================
# Switched-charge estimate
# ============================================================================

def test_energy_agrees_with_switched_charge(energy_run, charge_run):
    deck, own = switched.check(energy_run / "run.log", charge_run)
    assert own > 0


@pytest.mark.parametrize("factor, passes", [
    (0.500, False),
    (0.799, False),
    (0.801, True),
    (1.249, True),
    (1.251, False),
    (2.000, False),
])
def test_switched_charge_tolerance(charge_run, tmp_path, factor, passes):
    log = tmp_path / "run.log"
    log.write_text(f"e_pj = {factor * switched.estimate(charge_run)['energy']:.10e}\n")
    if passes:
        switched.check(log, charge_run)
    else:
        with pytest.raises(BenchFailure, match="from the switched charge"):
            switched.check(log, charge_run)


def no_evaluation_table(folder, log):
    (folder / "evaluation" / switched.TABLE).unlink()
    return log


def garbled_reset_table(folder, log):
    path = folder / "reset" / switched.TABLE
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e-", "e~", 1)
    path.write_text("\n".join(lines))
    return log


def short_reset_table(folder, log):
    path = folder / "reset" / switched.TABLE
    path.write_text("\n".join(path.read_text().split("\n")[:20]) + "\n")
    return log


def error_in_probe_log(folder, log):
    with open(folder / "reset" / "run.log", "a") as stream:
        stream.write("Error: no such vector\n")
    return log


def no_deck_log(folder, log):
    return folder / "absent.log"


def garbled_deck_figure(folder, log):
    path = folder / "deck.log"
    path.write_text("e_pj = 3.7e-0l\n")
    return path


@pytest.mark.parametrize("damage", [no_evaluation_table, garbled_reset_table, short_reset_table,
                                    error_in_probe_log, no_deck_log, garbled_deck_figure])
def test_switched_charge_bad_output_fails(energy_run, charge_run, tmp_path, damage):
    folder = tmp_path / "switched_charge"
    shutil.copytree(charge_run, folder)
    log = damage(folder, energy_run / "run.log")
    with pytest.raises(BenchFailure):
        switched.check(log, folder)
