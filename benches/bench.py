#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py    bench deck on the reduced and merged extracted netlist
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import BenchFailure, execute  # noqa: E402
from inputs import MODES, capacitor_cells, kit_of  # noqa: E402
from merge import MergeFailure, input_units, merged_cell  # noqa: E402
from reduce import ReduceFailure, reduced_cell  # noqa: E402

CELL = "comparator"


# ============================================================================
# Deck
# ============================================================================

# KLU solved the reduced wiring networks of both kits about twice as fast as
# ngspice's own sparse solver.
SOLVER = ".option klu"


def composed(deck, header, cells):
    """The deck with the sign-off header, the solver and the merged cells in
    place of its title line. The title line stays first, as ngspice
    expects."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchFailure(f"no deck at {deck}")
    lines = deck.read_text().split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], header, SOLVER, cells, *body, ".end"]) + "\n"


def keep_rule(netlist, unmerged_inputs):
    """Which fingers stay unmerged. The ihp-sg13g2 models draw W and L once
    an instance, so under mismatch the input units stay apart there."""
    if unmerged_inputs and "sg13_lv_" in netlist:
        return input_units()
    return lambda finger: False


def prepared(netlist, unmerged_inputs=False):
    """The extracted netlist with its wiring resistors reduced
    (benches/reduce.py) and its parallel fingers merged (benches/merge.py)."""
    return merged_cell(reduced_cell(netlist, CELL), CELL, keep_rule(netlist, unmerged_inputs))


def simulate(deck, header, netlist, folder, unmerged_inputs=False, inputs=None):
    """The log of the deck run on the reduced and merged netlist in folder.
    With inputs, the cells of the comparator's input capacitors follow."""
    cells = prepared(netlist, unmerged_inputs)
    Path(folder, "merged.spice").write_text(cells)
    if inputs:
        cells += "\n" + capacitor_cells(kit_of(header, "the sign-off header"), inputs)
    return execute(composed(deck, header, cells), folder)


def post(script, folder):
    """Output of a post script run on the finished folder."""
    done = subprocess.run([sys.executable, str(script)], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        message = (done.stderr.strip() or done.stdout.strip() or "no message").split("\n")[-1]
        raise BenchFailure(f"{script} exited with {done.returncode}: {message}")
    return done.stdout


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="bench deck on the reduced and merged extracted netlist")
    parser.add_argument("deck")
    parser.add_argument("--post", help="script run on the finished folder")
    parser.add_argument("--unmerged-inputs", action="store_true",
                        help="keep the input units apart on ihp-sg13g2, for mismatch")
    parser.add_argument("--inputs", choices=MODES,
                        help="the quantiser's capacitors or plain sources on the inputs (benches/inputs.py)")
    arguments = parser.parse_args()

    try:
        paths = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "dir")}
        if absent := [name for name, path in paths.items() if not path]:
            raise BenchFailure(f"SIGNOFF_{absent[0].upper()} is not set")
        for name in ("header", "netlist"):
            if not Path(paths[name]).is_file():
                raise BenchFailure(f"no {name} at {paths[name]}")
        folder = Path(paths["dir"])
        folder.mkdir(parents=True, exist_ok=True)
        log = simulate(arguments.deck, Path(paths["header"]).read_text(), Path(paths["netlist"]).read_text(),
                       folder, arguments.unmerged_inputs, arguments.inputs)
        print(log)
        if arguments.post:
            print(post(arguments.post, folder))
    except (BenchFailure, MergeFailure, ReduceFailure) as failure:
        print(f"Error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
