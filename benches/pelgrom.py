#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pelgrom.py    mismatch of merged fingers against the Pelgrom law
# ----------------------------------------------------------------------------

import argparse
import math
import statistics
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import BenchFailure, execute, figures, kit_header  # noqa: E402
from merge import MergeFailure, merged_cell  # noqa: E402

# ============================================================================
# Kits
# ============================================================================

# The input unit of each kit's chosen stage, with the threshold mismatch
# constant of its model in V um. The sky130A nfet_01v8 scales its constant
# by a width and length factor, written out in shape().
UNITS = {
    "sky130": {"model": "sky130_fd_pr__nfet_01v8", "width": 8.0, "length": 0.5, "fingers": 8,
               "constant": 3.356e-3, "size": "w=8 l=0.5", "junctions": "ad=1.52 as=1.52 pd=8.38 ps=8.38"},
    "sg13g2": {"model": "sg13_lv_nmos", "width": 8.0, "length": 1.0, "fingers": 4,
               "constant": 3.9e-3, "size": "w=8u l=1u", "junctions": "ad=1.92p as=1.92p pd=8.48u ps=8.48u"},
}

PAIRS          = 300
FINGER_CURRENT = 50e-9
TOLERANCE      = 3 / math.sqrt(2 * (PAIRS - 1))
SPREAD_LEAST   = 1e-3


def shape(kit, width, length):
    if kit != "sky130":
        return 1.0
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def hand_sigma(kit, fingers=None):
    """Standard deviation of the gate-voltage difference of two devices of
    fingers units each, from the Pelgrom law."""
    unit = UNITS[kit]
    fingers = fingers or unit["fingers"]
    area = unit["width"] * unit["length"] * fingers
    return math.sqrt(2) * unit["constant"] * shape(kit, unit["width"], unit["length"]) / math.sqrt(area)


# ============================================================================
# Netlist
# ============================================================================

def pairs_cell(kit, pairs=PAIRS):
    """A cell of diode-connected device pairs, each device drawn as separate
    fingers as Magic writes them, fed with the same current."""
    unit = UNITS[kit]
    lines = [".subckt pairs"]
    for index in range(pairs):
        for side in "ab":
            node = f"g{side}{index}"
            for finger in range(unit["fingers"]):
                lines.append(f"X{side}{index}_{finger} {node} {node} 0 0 {unit['model']} {unit['junctions']} "
                             f"{unit['size']}")
            lines.append(f"I{side}{index} 0 {node} {FINGER_CURRENT * unit['fingers']:.6g}")
    lines.append(".ends pairs")
    return "\n".join(lines) + "\n"


def deck(kit, cells, pairs, seed):
    prints = []
    for index in range(pairs):
        prints += [f"let difference_{index} = v(xpairs.ga{index}) - v(xpairs.gb{index})",
                   f"print difference_{index}"]
    return "\n".join([f"* pelgrom {kit}", kit_header(kit, mismatch=True), f".option seed={seed}", ".temp 27",
                      cells, "Xpairs pairs", ".control", "op", *prints, ".endc", ".end"]) + "\n"


# ============================================================================
# Check
# ============================================================================

def spread(log, pairs):
    """Sample standard deviation of the printed differences, refused when a
    value is missing or when every pair came out alike."""
    found = figures(log)
    values = []
    for index in range(pairs):
        value = found.get(f"difference_{index}")
        if not value or len(value) != 1 or not math.isfinite(value[0]):
            raise BenchFailure(f"pair {index} printed no difference")
        values.append(value[0])
    return statistics.stdev(values)


def judged(kit, measured, fingers=None):
    """The ratio of a measured spread to the hand value, refused when it is
    zero or further from 1 than three standard errors of the sample."""
    hand = hand_sigma(kit, fingers)
    if not measured > SPREAD_LEAST * hand:
        raise BenchFailure(f"a spread of {measured:.3g} V is no mismatch at all")
    ratio = measured / hand
    if abs(ratio - 1) > TOLERANCE:
        raise BenchFailure(f"the spread is {ratio:.3f} of the Pelgrom value {hand * 1e3:.4f} mV")
    return ratio


def arms(kit, folder, pairs=PAIRS, seed=1):
    """{arm: measured spread} of the separate fingers and of the merged lines."""
    separate = pairs_cell(kit, pairs)
    measured = {}
    for arm, cells in (("fingers", separate), ("merged", merged_cell(separate, "pairs"))):
        log = execute(deck(kit, cells, pairs, seed), Path(folder) / arm)
        measured[arm] = spread(log, pairs)
    return measured


def main():
    parser = argparse.ArgumentParser(description="mismatch of merged fingers against the Pelgrom law")
    parser.add_argument("kit", choices=sorted(UNITS))
    parser.add_argument("--folder")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="pelgrom_"))
    try:
        measured = arms(arguments.kit, folder)
        print(f"hand_mv = {hand_sigma(arguments.kit) * 1e3:.4f}")
        for arm, value in measured.items():
            print(f"{arm}_mv = {value * 1e3:.4f}")
            print(f"{arm}_ratio = {judged(arguments.kit, value):.4f}")
    except (BenchFailure, MergeFailure) as failure:
        print(f"Error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
