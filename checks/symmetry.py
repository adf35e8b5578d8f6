#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# symmetry.py    wiring-capacitance balance of differential pairs
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE  = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fapn]?)(?:F)?$", re.I)


class CheckFailure(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

def farads(text, line):
    match = NUMBER.match(text)
    if not match:
        raise CheckFailure(f"unparsed capacitance '{text}' in: {line}")
    return float(match[1]) * SCALE[match[2].lower()]


def net_of(node):
    """The net of a node: an RC netlist names the pieces of a net NET__PIECE."""
    return node.split("__")[0]


def wiring(path):
    """Total wiring capacitance on each net of an extracted netlist, in F. A
    capacitor between two pieces of one net of an RC netlist holds no charge
    from other nets and is left out."""
    path = Path(path)
    if not path.is_file():
        raise CheckFailure(f"no extracted netlist at {path}")
    total = defaultdict(float)
    found = 0
    for line in path.read_text(errors="replace").splitlines():
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise CheckFailure(f"unparsed capacitor line: {line}")
        value = farads(words[3], line)
        if value < 0:
            raise CheckFailure(f"negative capacitance in: {line}")
        nets = {net_of(node) for node in words[1:3]}
        if len(nets) == 1 and words[1] != words[2]:
            continue
        for net in nets:
            total[net] += value
        found += 1
    if not found:
        raise CheckFailure(f"{path} holds no capacitor")
    return total


# ============================================================================
# Balance
# ============================================================================

def mismatch(total, left, right):
    """|C(left) - C(right)| over their mean, in per cent."""
    for net in (left, right):
        if net not in total:
            raise CheckFailure(f"net {net} has no wiring capacitance")
    mean = (total[left] + total[right]) / 2
    return abs(total[left] - total[right]) / mean * 100


def check(path, pairs, limit):
    """[(left, right, per cent)], raising on the first pair past the limit."""
    total = wiring(path)
    results = []
    for left, right in pairs:
        share = mismatch(total, left, right)
        results.append((left, right, share))
        if share > limit:
            raise CheckFailure(f"{left} and {right} differ by {share:.3g} % "
                               f"({total[left] * 1e15:.4g} fF and {total[right] * 1e15:.4g} fF), over {limit:g} %")
    return results


def main():
    parser = argparse.ArgumentParser(description="wiring-capacitance balance of differential pairs")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="LEFT:RIGHT")
    parser.add_argument("--limit", type=float, default=1.0, help="largest mismatch in per cent")
    arguments = parser.parse_args()
    try:
        pairs = [tuple(pair.split(":")) for pair in arguments.pairs]
        if any(len(pair) != 2 for pair in pairs):
            raise CheckFailure("each pair is written LEFT:RIGHT")
        for left, right, share in check(arguments.netlist, pairs, arguments.limit):
            print(f"{left}/{right} = {share:.3f} %")
    except CheckFailure as error:
        print(f"symmetry: FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
