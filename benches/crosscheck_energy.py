#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crosscheck_energy.py    energy per decision integrated again from the waveform
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import ROOT, BenchFailure, command_line, crossings, figure, read_waveform, sample, simulate  # noqa: E402

DECK      = ROOT / "benches" / "energy.sp"
WAVE      = "energy.txt"
TOLERANCE = 0.01
WARMUP    = 2
DECISIONS = 64
COLUMNS   = ("v(vdd)", "v(clk)", "v(outp)", "v(outn)", "v(vsp)", "v(vsn)", "i(vsupply)", "i(vclock)")


# ============================================================================
# Waveform
# ============================================================================

def integral(time, current, start, end):
    """Trapezoidal charge of current between start and end."""
    inside = [k for k, moment in enumerate(time) if start < moment < end]
    points = [(start, sample(time, current, start))]
    points += [(time[k], current[k]) for k in inside]
    points += [(end, sample(time, current, end))]
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


def decisions(wave, rises, falls, half):
    """Input sign and winning output of each counted decision."""
    time, found = wave["time"], []
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is None:
            raise BenchFailure("an evaluation phase runs past the end of the record")
        read = fall - 0.05 * (fall - rise)
        outp, outn = sample(time, wave["v(outp)"], read), sample(time, wave["v(outn)"], read)
        if (outp > half) == (outn > half):
            raise BenchFailure(f"no output won the decision at {rise * 1e9:.4g} ns")
        difference = sample(time, wave["v(vsp)"], rise) - sample(time, wave["v(vsn)"], rise)
        found.append((difference, "outp" if outp > half else "outn"))
    return found


def energy(wave):
    """Supply and clock charge over the counted decisions, times vdd, a
    decision, in pJ, with the decisions checked against the inputs."""
    time = wave["time"]
    vdd = sum(wave["v(vdd)"]) / len(time)
    half = vdd / 2

    rises = crossings(time, wave["v(clk)"], half, rising=True)
    falls = crossings(time, wave["v(clk)"], half, rising=False)
    if len(rises) < WARMUP + DECISIONS + 1:
        raise BenchFailure(f"the record holds {len(rises)} clock edges, fewer than {WARMUP + DECISIONS + 1}")

    # window from mid-reset to mid-reset
    def quiet(index):
        before = max(moment for moment in falls if moment < rises[index])
        return (before + rises[index]) / 2

    start, end = quiet(WARMUP), quiet(WARMUP + DECISIONS)
    counted = rises[WARMUP:WARMUP + DECISIONS]

    outcomes = decisions(wave, counted, falls, half)
    middle = sum(difference for difference, _ in outcomes) / len(outcomes)
    for index, (difference, winner) in enumerate(outcomes):
        expected = "outp" if difference > middle else "outn"
        if winner != expected:
            raise BenchFailure(f"decision {index} went to {winner} at {(difference - middle) * 1e3:+.3g} mV from the trip point")
        if index and (difference > middle) == (outcomes[index - 1][0] > middle):
            raise BenchFailure(f"the input does not alternate at decision {index}")

    supply = [-current for current in wave["i(vsupply)"]]
    clock = [max(-current, 0.0) for current in wave["i(vclock)"]]
    charge = integral(time, supply, start, end) + integral(time, clock, start, end)
    return vdd * charge / DECISIONS * 1e12


def agree(deck, own):
    return abs(deck - own) <= TOLERANCE * abs(own)


# ============================================================================
# Check
# ============================================================================

def check(log, wave):
    """The deck's figure and the waveform's own, in pJ."""
    log = Path(log)
    if not log.is_file():
        raise BenchFailure(f"no log at {log}")
    deck = figure(log.read_text(errors="replace"), "e_pj")
    own = energy(read_waveform(wave, COLUMNS))
    if not agree(deck, own):
        raise BenchFailure(f"e_pj is {deck:.5g} pJ in the deck but {own:.5g} pJ from the waveform")
    return deck, own


def check_folder(folder):
    folder = Path(folder)
    return check(folder / "run.log", folder / WAVE)


def main():
    arguments, folder, options = command_line("energy of the deck against the waveform", "energy_")

    try:
        if arguments.simulate:
            simulate(DECK, folder, **options)
        deck, own = check_folder(folder)
    except BenchFailure as error:
        print(f"crosscheck_energy: FAIL: {error}")
        return 1
    print(f"crosscheck_energy: e_pj {deck:.5g} in the deck, {own:.5g} from the waveform, in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
