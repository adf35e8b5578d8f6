#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reduce.py    resistor network of an RC netlist reduced before a bench runs it
# ----------------------------------------------------------------------------

# Magic's resistance extraction gives every finger nodes of its own, so the
# fingers no longer merge and the decks run several times slower. Each net is
# rewritten as described in "Comparator benches", section 19.3.

import argparse
import math
import os
import sys
from pathlib import Path

# One thread of linear algebra for each bench, as for each ngspice run.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge  # noqa: E402

CELL = "comparator"

# Thresholds, chosen from the measured errors ("Comparator benches", section
# 19.3)
SPREAD      = 0.1    # largest spread of a group's resistances, of their mean
SPREAD_OHMS = 50.0   # or in ohms, where that is larger
DROP   = 1e-2    # least conductance kept, of the smaller total at its ends
SHARE  = 0.1     # least share of a node's capacitance given to a kept node
LEAST  = 1e-3    # ohms; a resistor under this is a zero-ohm loop in waiting


class ReduceFailure(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

def net_of(node):
    """The net of an extracted node: Magic writes NET__SHAPEtN for a device
    terminal and NET__SHAPEnN for a node inside the net."""
    return node.split("__")[0]


class Cell:
    """The resistors, capacitors and transistors of one subcircuit."""

    def __init__(self, text, cell=CELL):
        self.name = cell
        self.lines = merge.joined_lines(text)
        try:
            self.start, self.end = merge.cell_bounds(self.lines, cell)
        except merge.MergeFailure as failure:
            raise ReduceFailure(str(failure)) from None
        self.ports = self.lines[self.start].split()[2:]
        self.resistors = []
        self.capacitors = []
        self.devices = []
        for line in self.lines[self.start + 1:self.end]:
            words = line.split()
            if not words or words[0][0] in "*$":
                continue
            kind = words[0][0].lower()
            if kind == "r":
                self.resistors.append((words[0], words[1], words[2], self.value(words, "resistor")))
            elif kind == "c":
                self.capacitors.append((words[0], words[1], words[2], self.value(words, "capacitor")))
            elif kind == "x":
                try:
                    self.devices.append(merge.Finger(line, cell))
                except merge.MergeFailure as failure:
                    raise ReduceFailure(str(failure)) from None
                self.devices[-1].line = words
            else:
                raise ReduceFailure(f"{words[0]} in {cell} is no resistor, capacitor or transistor")
        if not self.devices:
            raise ReduceFailure(f"{cell} holds no transistor")
        for name, first, second, value in self.resistors:
            if net_of(first) != net_of(second):
                raise ReduceFailure(f"{name} joins {first} and {second}, which lie on different nets; "
                                    "only wiring resistors are reduced")
            if value < LEAST:
                raise ReduceFailure(f"{name} between {first} and {second} is {value:g} ohm, "
                                    "a zero-ohm loop in the network")

    @staticmethod
    def value(words, kind):
        if len(words) < 4:
            raise ReduceFailure(f"{words[0]} is a {kind} with no value")
        try:
            value = merge.number(words[3])
        except merge.MergeFailure:
            raise ReduceFailure(f"{words[0]}: {words[3]} is not a number") from None
        if not math.isfinite(value) or value < 0 or (value == 0 and kind == "capacitor"):
            raise ReduceFailure(f"{words[0]} is a {kind} of {words[3]}")
        return value

    def terminals(self):
        """Each device terminal node with the labels of the finger classes
        and pins that sit on it."""
        found = {}
        for device in self.devices:
            words = device.line
            nodes = words[1:5]
            nets = [net_of(node) for node in nodes]
            turned = nets[2] < nets[0]
            pins = ("s", "g", "d", "b") if turned else ("d", "g", "s", "b")
            ordered = sorted(zip(pins, nodes, nets), key=lambda item: "dgsb".index(item[0]))
            size = tuple(sorted(word for word in words[6:]
                                if word.split("=")[0].lower() not in merge.JUNCTIONS + ("m", "mult")))
            key = (device.model, tuple(net for _, _, net in ordered), size)
            for pin, node, _ in ordered:
                found.setdefault(node, set()).add((key, pin))
        return found


# ============================================================================
# Networks
# ============================================================================

class Net:
    """The resistor network of one net, with its kept nodes."""

    def __init__(self, name, resistors, kept):
        self.name = name
        nodes = sorted({node for _, first, second, _ in resistors for node in (first, second)} | set(kept))
        self.index = {node: k for k, node in enumerate(nodes)}
        self.nodes = nodes
        size = len(nodes)
        self.laplacian = np.zeros((size, size))
        for _, first, second, value in resistors:
            i, j = self.index[first], self.index[second]
            conductance = 1.0 / value
            self.laplacian[i, i] += conductance
            self.laplacian[j, j] += conductance
            self.laplacian[i, j] -= conductance
            self.laplacian[j, i] -= conductance
        self.check_joined()

    def check_joined(self):
        """Every node reaches every other through resistors."""
        size = len(self.nodes)
        seen = {0}
        stack = [0]
        while stack:
            k = stack.pop()
            for j in np.nonzero(self.laplacian[k])[0]:
                if j not in seen:
                    seen.add(int(j))
                    stack.append(int(j))
        if len(seen) != size:
            apart = sorted(self.nodes[k] for k in range(size) if k not in seen)
            raise ReduceFailure(f"net {self.name}: {len(apart)} of its {size} nodes reach the rest through no "
                                f"resistor, such as {apart[0]}")

    def reduced(self, groups):
        """Conductance matrix among groups of nodes, each group joined into
        one node, and the weights that share each other node's charge among
        them: row k gives node k's voltage when each group in turn is held
        at 1 V and the rest at 0 V."""
        size = len(self.nodes)
        member = np.full(size, -1)
        for g, group in enumerate(groups):
            for node in group:
                member[self.index[node]] = g
        count = len(groups)
        inner = np.nonzero(member < 0)[0]
        join = np.zeros((size, count))
        for k in range(size):
            if member[k] >= 0:
                join[k, member[k]] = 1.0
        outer = np.nonzero(member >= 0)[0]
        kept = join[outer].T @ self.laplacian[np.ix_(outer, outer)] @ join[outer]
        weights = np.zeros((size, count))
        weights[outer] = join[outer]
        if len(inner):
            across = self.laplacian[np.ix_(inner, outer)] @ join[outer]
            solved = np.linalg.solve(self.laplacian[np.ix_(inner, inner)], -across)
            kept = kept + across.T @ solved
            weights[inner] = solved
        return kept, weights

    def resistances(self, node_group, rest):
        """Resistance of each node in node_group to the nodes of rest joined,
        with every other node floating."""
        grounded = {self.index[node] for node in rest}
        free = [k for k in range(len(self.nodes)) if k not in grounded]
        where = {k: n for n, k in enumerate(free)}
        matrix = self.laplacian[np.ix_(free, free)]
        columns = [where[self.index[node]] for node in node_group]
        unit = np.zeros((len(free), len(columns)))
        for n, column in enumerate(columns):
            unit[column, n] = 1.0
        solved = np.linalg.solve(matrix, unit)
        return [float(solved[column, n]) for n, column in enumerate(columns)]


# ============================================================================
# Reduction
# ============================================================================

class Reduction:
    """The cell with the wiring of each net reduced to its device terminals
    and port. Terminals that may stand for each other are joined (groups),
    every other node is eliminated exactly, and its capacitance is shared
    among the kept nodes by its voltage when each of them in turn is held at
    1 V. A kept resistor under DROP of the smaller total conductance at its
    ends is dropped."""

    def __init__(self, text, cell=CELL, spread=SPREAD, spread_ohms=SPREAD_OHMS, drop=DROP, share=SHARE):
        self.cell = Cell(text, cell)
        self.spread = spread
        self.spread_ohms = spread_ohms
        self.drop = drop
        self.share = share
        self.dropped = 0
        self.report = []
        self.rename = {}
        self.resistors = []
        self.shares = {}
        self.run()

    def run(self):
        cell = self.cell
        terminals = cell.terminals()
        by_net = {}
        for resistor in cell.resistors:
            by_net.setdefault(net_of(resistor[1]), []).append(resistor)
        for node in terminals:
            by_net.setdefault(net_of(node), [])
        for name in sorted(by_net):
            resistors = by_net[name]
            nodes = sorted({node for _, a, b, _ in resistors for node in (a, b)} | {
                node for node in terminals if net_of(node) == name})
            if not resistors:
                if len(nodes) > 1:
                    raise ReduceFailure(f"net {name}: {len(nodes)} nodes and no resistor between them")
                self.rename[nodes[0]] = nodes[0]
                self.shares[nodes[0]] = {nodes[0]: 1.0}
                continue
            self.reduce_net(name, resistors, nodes, terminals)

    def reduce_net(self, name, resistors, nodes, terminals):
        port = name if name in self.cell.ports else None
        kept = [node for node in nodes if node in terminals or node == port]
        net = Net(name, resistors, kept)
        groups = self.groups(name, net, kept, terminals, port)
        names = [self.group_name(name, group, port, k) for k, group in enumerate(groups)]
        conductances, weights = net.reduced(groups)
        for g, group in enumerate(groups):
            for node in group:
                self.rename[node] = names[g]
        for node, k in net.index.items():
            # The largest share is always kept, so that no charge is lost.
            largest = int(np.argmax(weights[k]))
            shares = {names[g]: float(weights[k, g]) for g in range(len(groups))
                      if weights[k, g] >= self.share or g == largest}
            total = sum(shares.values())
            self.shares[node] = {kept_node: share / total for kept_node, share in shares.items()}
        totals = [conductances[g, g] for g in range(len(groups))]
        for i in range(len(groups)):
            for j in range(i + 1, len(groups)):
                conductance = -conductances[i, j]
                if conductance <= self.drop * min(totals[i], totals[j]):
                    self.dropped += 1
                    continue
                self.resistors.append((names[i], names[j], 1.0 / conductance))

    def groups(self, name, net, kept, terminals, port):
        """Kept nodes grouped: the terminals of one finger class and pin, with
        every class and pin that shares a node with them, form one group
        when their resistances to the other kept nodes of the net spread by
        no more than the larger of SPREAD of their mean and SPREAD_OHMS;
        otherwise each stays a group of its own. The bodies of the net form
        one group. The port stays alone."""
        parent = {}

        def find(label):
            while parent.setdefault(label, label) != label:
                label = parent[label]
            return label

        # A body carries only the current of its junctions, so the bodies of
        # every class on the net form one group.
        bodies = ("bodies",)
        for node in kept:
            labels = sorted((bodies if pin == "b" else (key, pin) for key, pin in terminals.get(node, ())), key=repr)
            for label in labels[1:]:
                parent[find(label)] = find(labels[0])
        classes = {}
        for node in kept:
            if node == port:
                continue
            key, pin = min(terminals[node], key=repr)
            label = find(bodies if pin == "b" else (key, pin))
            classes.setdefault(label, []).append(node)

        groups = [[port]] if port else []
        for label in sorted(classes, key=repr):
            members = sorted(classes[label])
            rest = [node for node in kept if node not in members]
            if len(members) == 1 or not rest:
                groups.append(members)
                self.report.append((name, label, members, None, True))
                continue
            values = net.resistances(members, rest)
            mean = sum(values) / len(values)
            # The bodies join whatever their spread, as their current is
            # that of their junctions alone. The input row of sky130A puts
            # its bodies 23 to 74 ohm from the rest of vss.
            joined = label == bodies or max(values) - min(values) <= max(self.spread * mean, self.spread_ohms)
            groups.extend([members] if joined else [[member] for member in members])
            self.report.append((name, label, members, values, joined))
        return groups

    @staticmethod
    def group_name(net, group, port, k):
        if port in group:
            return port
        if len(group) == 1:
            return group[0]
        return f"{net}__r{k}"

    def capacitors(self):
        """The capacitors on the kept nodes, summed by pair of nodes."""
        summed = {}
        for _, first, second, value in self.cell.capacitors:
            for a, share_a in self.shares_of(first).items():
                for b, share_b in self.shares_of(second).items():
                    if a == b:
                        continue
                    pair = tuple(sorted((a, b)))
                    summed[pair] = summed.get(pair, 0.0) + value * share_a * share_b
        return summed

    def shares_of(self, node):
        if node in self.shares:
            return self.shares[node]
        return {node: 1.0}

    def text(self):
        """The netlist with the cell rewritten."""
        cell = self.cell
        body = []
        for device in cell.devices:
            words = list(device.line)
            words[1:5] = [self.rename.get(node, node) for node in words[1:5]]
            body.append(" ".join(words))
        for k, (first, second, value) in enumerate(self.resistors):
            body.append(f"Rr{k} {first} {second} {value:.9g}")
        for k, ((first, second), value) in enumerate(sorted(self.capacitors().items())):
            if value > 0:
                body.append(f"Cr{k} {first} {second} {value:.9g}")
        return "\n".join([*cell.lines[:cell.start + 1], *body, *cell.lines[cell.end:]]) + "\n"


def reduced_cell(text, cell=CELL):
    """The netlist with the resistor network of cell reduced; a netlist whose
    cell holds no resistor is returned as it is."""
    lines = merge.joined_lines(text)
    try:
        start, end = merge.cell_bounds(lines, cell)
    except merge.MergeFailure as failure:
        raise ReduceFailure(str(failure)) from None
    if not any(line.split()[0][0] in "rR" for line in lines[start + 1:end] if line.split()):
        return text
    return Reduction(text, cell).text()


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="resistor network of an RC netlist reduced")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--out", help="file for the reduced netlist")
    parser.add_argument("--report", action="store_true", help="print the groups of each net")
    arguments = parser.parse_args()
    try:
        reduction = Reduction(Path(arguments.netlist).read_text(), arguments.cell)
        if arguments.report:
            for net, label, members, values, joined in reduction.report:
                named = "bodies" if label == ("bodies",) else f"{label[1]} of {label[0][0]} {'/'.join(label[0][1])}"
                spread = "" if values is None else f"{min(values):9.2f} to {max(values):9.2f} ohm"
                print(f"{net:6s} {named:60s} {len(members):3d} nodes {spread:26s} {'joined' if joined else 'apart'}")
        text = reduction.text()
        if arguments.out:
            Path(arguments.out).write_text(text)
        print(f"{len(reduction.cell.resistors)} resistors to {len(reduction.resistors)}, "
              f"{len(reduction.cell.capacitors)} capacitors to {text.count(chr(10) + 'Cr')}")
    except (ReduceFailure, OSError) as failure:
        print(f"Error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
