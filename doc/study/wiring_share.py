#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wiring_share.py    share of the comparator noise from its wiring resistors
# ----------------------------------------------------------------------------
#
# python3 doc/study/wiring_share.py RUN FOLDER     RUN: a noise run folder of sign-off
#
# Runs the noise bench on the header and netlist of a sign-off noise run
# twice, at the same inputs and with the same transistor noise, once with the
# wiring sources and once without.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import noise  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("Error: give the folder of a sign-off noise run and a work folder")
        return 1
    run, folder = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if not (run / "header.spice").is_file() or not (run / "cells.spice").is_file():
            raise noise.NoiseFailure(f"no header.spice and cells.spice in {run}")
        header = (run / "header.spice").read_text()
        supply = re.findall(r"(?m)^\.param vdd=(\S+)\s*$", header)
        if len(supply) != 1:
            raise noise.NoiseFailure("the header sets no single vdd")
        text = (run / "cells.spice").read_text()
        vdd = float(supply[0])
        full = noise.measure(header, text, vdd, folder / "with")
        silent = noise.measure(header, text, vdd, folder / "without", levels_of=full, silent_wiring=True)
    except (noise.NoiseFailure, ValueError) as failure:
        print(f"Error: {failure}")
        return 1
    share = 1 - (silent["sigma"] / full["sigma"]) ** 2
    print(f"wiring sequences = {full['wiring']}")
    print(f"vn_uv with the wiring = {full['sigma'] * 1e6:.1f}")
    print(f"vn_uv without the wiring = {silent['sigma'] * 1e6:.1f}")
    print(f"wiring share of the variance = {share * 100:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
