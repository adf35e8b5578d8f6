#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crosscheck_decision.py    decision time read again off the waveforms
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import ROOT, BenchFailure, command_line, crossings, figure, read_waveform, sample, simulate  # noqa: E402

DECK      = ROOT / "benches" / "decision.sp"
TOLERANCE = 0.01
WAVES     = {"outp": "decision_outp.txt", "outn": "decision_outn.txt"}
LOSER     = {"outp": "outn", "outn": "outp"}
COLUMNS   = ("v(vdd)", "v(clk)", "v(outp)", "v(outn)")


# ============================================================================
# Waveform
# ============================================================================

def decision_time(wave, winner):
    """Seconds from the last rising clock edge of the record to the winner
    crossing vdd/2, provided the other output stays below vdd/2."""
    time, loser = wave["time"], LOSER[winner]
    half = sum(wave["v(vdd)"]) / len(time) / 2

    edges = crossings(time, wave["v(clk)"], half, rising=True)
    if not edges:
        raise BenchFailure("the clock never rises through vdd/2")
    edge = edges[-1]
    falls = [moment for moment in crossings(time, wave["v(clk)"], half, rising=False) if moment > edge]
    end = falls[0] if falls else time[-1]

    evaluation = [value for moment, value in zip(time, wave[f"v({loser})"]) if edge <= moment <= end]
    if max(evaluation, default=sample(time, wave[f"v({loser})"], edge)) >= half:
        raise BenchFailure(f"{loser} reached vdd/2 where {winner} should win")
    won = [moment for moment in crossings(time, wave[f"v({winner})"], half, rising=True) if edge < moment <= end]
    if not won or sample(time, wave[f"v({winner})"], end) <= half:
        raise BenchFailure(f"{winner} did not win after the clock edge")
    return won[0] - edge


def slower(times):
    """The side that decided last, and its time."""
    side = max(times, key=times.get)
    return side, times[side]


def agree(deck, own):
    return abs(deck - own) <= TOLERANCE * abs(own)


# ============================================================================
# Check
# ============================================================================

def check(log, outp, outn):
    """The deck's figure and the waveforms' own, in ns, and the slower side."""
    log = Path(log)
    if not log.is_file():
        raise BenchFailure(f"no log at {log}")
    deck = figure(log.read_text(errors="replace"), "tdec_ns")

    times = {side: decision_time(read_waveform(path, COLUMNS), side) for side, path in (("outp", outp), ("outn", outn))}
    side, seconds = slower(times)
    own = seconds * 1e9
    if not agree(deck, own):
        raise BenchFailure(f"tdec_ns is {deck:.5g} ns in the deck but {own:.5g} ns on the waveform ({side})")
    return deck, own, side


def check_folder(folder):
    folder = Path(folder)
    return check(folder / "run.log", folder / WAVES["outp"], folder / WAVES["outn"])


def main():
    arguments, folder, options = command_line("decision time of the deck against the waveforms", "decision_")

    try:
        if arguments.simulate:
            simulate(DECK, folder, **options)
        deck, own, side = check_folder(folder)
    except BenchFailure as error:
        print(f"crosscheck_decision: FAIL: {error}")
        return 1
    print(f"crosscheck_decision: tdec_ns {deck:.5g} in the deck, {own:.5g} on the waveform ({side}), in {folder}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
