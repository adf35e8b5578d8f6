#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain_ntf.py    NTF suppression from the measured gain ratio
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deckrun import BenchFailure, figure  # noqa: E402
from inputs import PISGEN, kit_of, ntf  # noqa: E402

CORNERS = {"high": "high", "wcs": "high", "low": "low", "bcs": "low"}


class Failure(Exception):
    pass


# ============================================================================
# Run folder
# ============================================================================

def printed(text, name):
    """The one finite value printed as 'name = value' in text."""
    try:
        return figure(text, name)
    except BenchFailure as failure:
        raise Failure(str(failure)) from None


def ratio(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise Failure(f"no log at {path}")
    return printed(path.read_text(errors="replace"), "ratio")


def kit(folder):
    """The kit whose models run.sp loads, from the folder names of its paths."""
    path = folder / "run.sp"
    if not path.is_file():
        raise Failure(f"no deck at {path}")
    try:
        return kit_of(path.read_text(errors="replace"), path)
    except BenchFailure as failure:
        raise Failure(str(failure)) from None


def corner():
    return CORNERS.get(os.environ.get("SIGNOFF_CAP", "").strip().lower(), "nominal")


# ============================================================================
# Suppression
# ============================================================================

def suppression(kit_name, gain, capacitor_corner, program):
    try:
        output = ntf(["--kit", kit_name, "--corner", capacitor_corner, "--g", repr(gain)], program)
    except BenchFailure as failure:
        raise Failure(str(failure)) from None
    return printed(output, "suppression_db")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gain_ntf.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    program = os.environ.get("PISGEN", str(PISGEN))
    try:
        folder = Path(folder)
        value = suppression(kit(folder), ratio(folder), corner(), program)
    except Failure as error:
        print(f"gain_ntf.py: {error}", file=sys.stderr)
        return 1
    print(f"suppression_db = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
