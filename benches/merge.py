#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge.py    parallel fingers of an extracted netlist merged
# ----------------------------------------------------------------------------

import re

# ============================================================================
# Kits
# ============================================================================

# Transistors of both kits, with the instance parameters that carry the
# finger count. The sky130A models multiply the device by m but divide the
# threshold mismatch only by mult, so a merged line there needs both.
MULTIPLIERS = {
    "sky130_fd_pr__nfet_01v8": ("m", "mult"),
    "sky130_fd_pr__pfet_01v8": ("m", "mult"),
    "sg13_lv_nmos":            ("m",),
    "sg13_lv_pmos":            ("m",),
}

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeFailure(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip(), re.I)
    if not match:
        raise MergeFailure(f"{text} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def joined_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def cell_bounds(lines, cell):
    opened = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(opened) != 1:
        raise MergeFailure(f"the netlist defines {cell} {len(opened)} times")
    start = opened[0]
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise MergeFailure(f"{cell} has no .ends")
    return start, end


class Finger:
    """One transistor line, turned so that its first channel node is the
    lesser name. Drain and source of a MOS device are alike, so two fingers
    that share their channel nets in either order are parallel."""

    def __init__(self, line, cell):
        words = line.split()
        if len(words) < 6 or words[5] not in MULTIPLIERS:
            raise MergeFailure(f"{words[0]} in {cell} is no transistor of a known kind")
        self.name = words[0]
        self.model = words[5]
        drain, gate, source, body = words[1:5]
        # The noise bench reads its density tables from the written source, and
        # the lesser name puts the source of the input and latch NMOS on tail,
        # p and q, where they conduct from.
        turned = source < drain
        self.nodes = (source, gate, drain, body) if turned else (drain, gate, source, body)

        self.count = 1
        self.junctions = {}
        self.size = []
        multipliers = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            key = key.lower()
            if not equals:
                raise MergeFailure(f"{self.name}: {word} is no parameter")
            if key in ("m", "mult"):
                multipliers[key] = number(value)
            elif key in JUNCTIONS:
                self.junctions[SWAPPED[key] if turned else key] = number(value)
            else:
                self.size.append(f"{key}={value}")
        if multipliers:
            counts = {multipliers.get(key, 1.0) for key in MULTIPLIERS[self.model]}
            if len(counts) != 1 or set(multipliers) - set(MULTIPLIERS[self.model]):
                raise MergeFailure(f"{self.name}: {' and '.join(sorted(multipliers))} disagree for {self.model}")
            self.count = counts.pop()
            if self.count != int(self.count) or self.count < 1:
                raise MergeFailure(f"{self.name}: a finger count of {self.count:g}")
            self.count = int(self.count)
        if self.junctions and set(self.junctions) != set(JUNCTIONS):
            raise MergeFailure(f"{self.name}: a finger with some but not all of {', '.join(JUNCTIONS)}")

    @property
    def key(self):
        return (self.model, self.nodes, tuple(sorted(self.size)), bool(self.junctions))


# ============================================================================
# Merge
# ============================================================================

def merged_line(fingers):
    """One line for parallel fingers. The junction areas are averaged over
    the fingers, so that m times each gives their sum."""
    first = fingers[0]
    total = sum(finger.count for finger in fingers)
    junctions = []
    for key in JUNCTIONS if first.junctions else ():
        mean = sum(finger.junctions[key] * finger.count for finger in fingers) / total
        junctions.append(f"{key}={mean:.9g}")
    counts = [f"{key}={total}" for key in MULTIPLIERS[first.model]]
    return " ".join([first.name, *first.nodes, first.model, *junctions, *first.size, *counts])


def merged_cell(text, cell="comparator", keep=lambda finger: False):
    """The netlist with the parallel fingers of each transistor of cell merged
    into one line. Fingers merge only when they share model, every size
    parameter and all four nets. A finger for which keep is true stays a line
    of its own. Lines that are not transistors are kept as they are."""
    lines = joined_lines(text)
    start, end = cell_bounds(lines, cell)

    groups = {}
    order = []
    others = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*$" or words[0][0] not in "xXmM":
            others.append(line)
            continue
        finger = Finger(line, cell)
        key = (finger.name,) if keep(finger) else finger.key
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(finger)
    if not order:
        raise MergeFailure(f"{cell} holds no transistor")

    merged = [merged_line(groups[key]) for key in order]
    return "\n".join([*lines[:start + 1], *merged, *others, *lines[end:]]) + "\n"


def input_units(ports=("vsp", "vsn", "vip", "vin")):
    """A keep rule for the fingers whose gate lies on one of the input ports'
    nets, also where a reduced wiring network gave the gate a node of its own
    on the net (NET__...)."""
    return lambda finger: finger.nodes[1].split("__")[0] in ports
