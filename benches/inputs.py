#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# inputs.py    comparator input capacitors of the quantiser plan
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import BenchFailure, figures  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
PISGEN = ROOT / "target" / "debug" / "pisgen"
MODES  = ("capacitors", "sources")

# ============================================================================
# Kits
# ============================================================================

# Wiring of one unit (fF), the extracted unit less the model unit of
# "Primitives", section 8: group b3 of cap_array and the units of
# cint_array, both at the nominal capacitor corner. It is placed from the top
# plate to vss.
KITS = {
    "sky130A": {
        "device":  "sky130_fd_pr__cap_mim_m3_1",
        "suffix":  "",
        "wiring":  {"signal": 9.829 - 9.245, "integrator": 36.152 - 34.445},
    },
    "ihp-sg13g2": {
        "device":  "cap_cmim",
        "suffix":  "u",
        "wiring":  {"signal": 9.863 - 9.246, "integrator": 25.500 - 24.640},
    },
}

MODEL = re.compile(r"^\s*\.(lib|include|inc)\s+(\S+)", re.I)

# A floating node is tied to its bottom plate by a switch that the deck
# opens early in the first reset phase, so that the operating point holds
# every top plate at its bottom plate. A fixed resistor would have to
# outlast the bench, and the gate current of the ihp-sg13g2 input pairs
# moved a node by 0.74 V through a teraohm and by 7.6 mV through a gigaohm.
TIE = ".model input_tie sw vt=0.5 vh=0 ron=1 roff=1e15"

# the units that face the top plate directly, and the bridged LSB section
DIRECT  = ("units_bit9", "units_bit8", "units_bit7", "units_bit6", "units_bit5", "units_bit4", "units_bit3",
           "units_bit2", "units_dither", "units_r1", "units_r2")
BRIDGED = ("units_bit1", "units_bit0")
NAMES   = (*DIRECT, *BRIDGED, "units_bridge", "unit_side_um", "int_unit_side_um", "int_units")


def kit_of(text, source):
    """The kit whose models the header text loads, from the folder names of
    its paths."""
    found = set()
    for line in text.split("\n"):
        if match := MODEL.match(line):
            found |= set(Path(match[2]).parts) & set(KITS)
    if len(found) != 1:
        named = ", ".join(sorted(found)) or "none"
        raise BenchFailure(f"the model paths of {source} name one of {', '.join(KITS)} exactly once (found {named})")
    return found.pop()


# ============================================================================
# Plan
# ============================================================================

def ntf(arguments, program=PISGEN):
    """Output of pisgen ntf with arguments."""
    command = [str(program), "ntf", *arguments]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchFailure(f"{program} did not run: {error}") from None
    if done.returncode != 0:
        message = (done.stderr.strip() or done.stdout.strip() or "no message").split("\n")[-1]
        raise BenchFailure(f"pisgen ntf exited with {done.returncode}: {message}")
    return done.stdout


def plan(kit, program=PISGEN):
    """{name: value} of the capacitor plan that pisgen ntf prints for kit."""
    if kit not in KITS:
        raise BenchFailure(f"no kit {kit}; the kits are {', '.join(KITS)}")
    printed = figures(ntf(["--kit", kit], program))
    values = {}
    for name in NAMES:
        found = printed.get(name, [])
        if len(found) != 1:
            raise BenchFailure(f"pisgen ntf printed {name} {len(found)} times")
        if not found[0] > 0:
            raise BenchFailure(f"pisgen ntf printed {name} = {found[0]}, not a positive number")
        values[name] = found[0]
    for name in (*DIRECT, *BRIDGED, "units_bridge", "int_units"):
        if values[name] != int(values[name]):
            raise BenchFailure(f"pisgen ntf printed {name} = {values[name]}, not a whole count")
        values[name] = int(values[name])
    return values


# ============================================================================
# Cells
# ============================================================================

def unit(kit, side_um):
    device = KITS[kit]
    size = f"{side_um:.6g}{device['suffix']}"
    return f"{device['device']} W={size} L={size}"


def capacitor_cells(kit, mode, program=PISGEN):
    """Subcircuits signal_input and integrator_input (top, bottom, vss, tie)
    that the gain deck puts on each comparator input. The top plate is tied
    to the bottom plate while tie is above 0.5 V. With capacitors each is the
    plan's C_DAC or C_int side from the kit's MIM model, with the array
    wiring. With sources the top plate is the bottom plate's source."""
    if mode not in MODES:
        raise BenchFailure(f"no input mode {mode}; the modes are {', '.join(MODES)}")
    if mode == "sources":
        return "\n".join([
            ".subckt signal_input top bottom vss tie",
            "Vtop top bottom 0",
            ".ends signal_input",
            ".subckt integrator_input top bottom vss tie",
            "Vtop top bottom 0",
            ".ends integrator_input",
        ])

    values = plan(kit, program)
    wiring = KITS[kit]["wiring"]
    direct = sum(values[name] for name in DIRECT)
    bridged = sum(values[name] for name in BRIDGED)
    signal = unit(kit, values["unit_side_um"])
    integrator = unit(kit, values["int_unit_side_um"])
    top_units = direct + values["units_bridge"]
    return "\n".join([
        TIE,
        "* C_DAC of the plan, with its bridged LSB section",
        ".subckt signal_input top bottom vss tie",
        f"Xdirect top bottom {signal} m={direct}",
        f"Xbridge top bridge {signal} m={values['units_bridge']}",
        f"Xlsb bridge bottom {signal} m={bridged}",
        "Sbridge bridge bottom tie 0 input_tie",
        "Stop top bottom tie 0 input_tie",
        f"Cwiring top vss {top_units * wiring['signal']:.6g}f",
        ".ends signal_input",
        "* C_int of the plan",
        ".subckt integrator_input top bottom vss tie",
        f"Xunits top bottom {integrator} m={values['int_units']}",
        "Stop top bottom tie 0 input_tie",
        f"Cwiring top vss {values['int_units'] * wiring['integrator']:.6g}f",
        ".ends integrator_input",
    ])


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="comparator input capacitors of the quantiser plan")
    parser.add_argument("--kit", required=True, choices=sorted(KITS))
    parser.add_argument("--mode", default="capacitors", choices=MODES)
    arguments = parser.parse_args()
    try:
        print(capacitor_cells(arguments.kit, arguments.mode))
    except BenchFailure as failure:
        print(f"Error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
