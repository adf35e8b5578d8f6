#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply_paths.py    wiring resistance of the comparator's supply and tail paths
# ----------------------------------------------------------------------------
#
# python3 doc/study/supply_paths.py KIT [--layers]     from the project's root
#
# Extracts the comparator with its wiring resistance (signoff extract), and
# prints for every finger class on vdd, vss and tail its resistance from the
# port (on tail: from the tail device's drains), joined and finger by
# finger, and the largest drop across that path in one decision at tt with
# 1 mV overdrive, simulated on the reduced netlist that the benches run.
# With --layers, Magic extracts the same layout again with the resistance of
# one class of layers set to 1 milliohm a square or a contact at a time, and
# the joined resistances are printed for each, which tells what the path is
# made of.

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import reduce  # noqa: E402
from deckrun import BenchFailure, execute, kit_header  # noqa: E402

VDD = {"sky130": 1.8, "sg13g2": 1.2}

# Resistance classes of each kit's Magic extraction rules, as the names of
# their resist and contact lines.
LAYERS = {
    "sky130": {
        "diffusion contacts": [r"ndc,nsc", r"pdc,psc", r"ndic.*", r"pdic.*"],
        "diffusion and wells": [r"\(\*ndiff,nsd\)/active", r"\(\*pdiff,\*psd\)/active", r"\(pwell,isosub\)/well",
                                r"\(nwell\)/well"],
        "poly and its contacts": [r"\(allpolynonres\)/active", r"pc,xpc"],
        "local interconnect": [r"\(allli\)/locali"],
        "metal and vias": [r"\(allm[1-5]\)/metal[1-5]", r"mcon", r"m2c", r"m3c", r"via[34]"],
    },
    "sg13g2": {
        "diffusion contacts": [r"alldiffcont"],
        "diffusion and wells": [r"\(pwell,digisub\)/well", r".*diff.*/active", r"\(nwell\)/well"],
        "poly and its contacts": [r".*poly.*/active", r"pc"],
        "metal and vias": [r"\(allm[1-7]\)/metal[1-7]", r"via[1-6]"],
    },
}
TECH = {"sky130": ("sky130A", "sky130A.tech", "sky130A.magicrc", "sky130A.tech"),
        "sg13g2": ("ihp-sg13g2", "ihp-sg13g2-extract.tech", "ihp-sg13g2.magicrc", "ihp-sg13g2.tech")}


class StudyFailure(Exception):
    pass


# ============================================================================
# Paths
# ============================================================================

def extracted(kit, folder):
    done = subprocess.run(["signoff", "extract", "signoff/nsq.toml", "comparator", "-D", f"kit={kit}", "--to",
                           str(folder), "--out", str(folder / "work")], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    path = folder / "comparator.spice"
    if done.returncode != 0 or not path.is_file():
        raise StudyFailure(f"signoff extract failed: {done.stdout}{done.stderr}")
    return path.read_text()


def paths(text):
    """{(net, nets of the class, pin): (joined ohms, least and largest ohms a
    finger)} from the port of vdd and vss, and on tail from the tail device's
    drains, with every other node floating."""
    cell = reduce.Cell(text)
    terminals = cell.terminals()
    found = {}
    for name in ("vdd", "vss", "tail"):
        resistors = [item for item in cell.resistors if reduce.net_of(item[1]) == name]
        nodes = sorted(node for node in terminals if reduce.net_of(node) == name)
        classes = {}
        for node in nodes:
            for (model, nets, _), pin in terminals[node]:
                classes.setdefault(("/".join(nets), pin), set()).add(node)
        if name == "tail":
            # the tail switch, whose gate is the inner clock
            source = sorted(node for node in nodes if any(nets[1] == "clki" for (_, nets, _), _ in terminals[node]))
            if not source:
                raise StudyFailure("no tail switch on the tail net")
        else:
            source = [name]
        net = reduce.Net(name, resistors, nodes + source)
        for (nets, pin), members in sorted(classes.items()):
            members = sorted(members - set(source))
            if not members or pin == "g" or name == "tail" and nets.split("/")[0] not in ("p", "q"):
                continue
            conductance, _ = net.reduced([source, members])
            each = net.resistances(members, source)
            found[(name, nets, pin)] = (-1 / conductance[0, 1], min(each), max(each))
    return found


def drops(kit, text, folder):
    """Largest voltage across each joined supply path in one decision at tt,
    on the reduced and merged netlist: {reduced node: volts}."""
    reduction = reduce.Reduction(text)
    cells = bench.prepared(text)
    watched = sorted({node for node in reduction.rename.values()
                      if reduce.net_of(node) in ("vdd", "vss") and "__" in node})
    deck = "\n".join([
        "* supply drops", kit_header(kit), ".temp 27", f".param vdd={VDD[kit]}", cells,
        "Vsupply vdd 0 {vdd}", "Vclock clk 0 PULSE(0 {vdd} 2n 80p 80p 6n 12n)",
        "Vsp vsp 0 {vdd/2+0.5m}", "Vsn vsn 0 {vdd/2-0.5m}", "Vip vip 0 {vdd/2}", "Vin vin 0 {vdd/2}",
        "Xdut vdd 0 clk vsp vsn vip vin outp outn comparator", "Cloadp outp 0 5f", "Cloadn outn 0 5f",
        ".control", "tran 5p 14n",
        *(f"let across_{k} = abs({'v(vdd)-' if node.startswith('vdd') else ''}v(xdut.{node}))"
          for k, node in enumerate(watched)),
        *(f"meas tran drop_{k} max across_{k}" for k in range(len(watched))),
        ".endc", ".end"])
    log = execute(deck, folder)
    found = {}
    for k, node in enumerate(watched):
        match = re.search(rf"^drop_{k}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise StudyFailure(f"no drop printed for {node}")
        found[node] = float(match[1])
    return reduction, found


# ============================================================================
# Layers
# ============================================================================

def by_layers(kit, folder, named):
    """{class of layers: paths()} with that class at 1 milliohm."""
    work = folder / "work" / "cells" / "comparator" / "rc"
    script = (work / "extract.tcl").read_text()
    kit_folder, tech, magicrc, _ = TECH[kit]
    magic = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit_folder / "libs.tech" / "magic"
    results = {}
    for label, patterns in [("as extracted", [])] + list(LAYERS[kit].items()):
        place = folder / "layers" / re.sub(r"\W+", "_", label)
        shutil.copytree(magic, place / "magic", dirs_exist_ok=True)
        path = place / "magic" / tech
        lines = []
        inside = kit == "sg13g2"
        for line in path.read_text().split("\n"):
            words = line.split()
            if words[:1] == ["extract"]:
                inside = True
            if inside and len(words) >= 3 and words[0] in ("resist", "contact") and any(
                    re.fullmatch(pattern, words[1]) for pattern in patterns):
                line = f" {words[0]} {words[1]} 1" + ("" if words[0] == "contact" else " " + " ".join(words[3:]))
            lines.append(line)
        path.write_text("\n".join(lines))
        # sky130A's start-up file loads its rules from $PDK_ROOT; the copy's
        # own rules are loaded instead
        rc = place / "magic" / magicrc
        rc.write_text(re.sub(r"(?m)^tech load .*$", f"tech load {place / 'magic' / TECH[kit][3]}", rc.read_text()))
        shutil.copy(work / "flat.gds", place / "flat.gds")
        (place / "extract.tcl").write_text(script.replace(str(work / "flat.gds"), str(place / "flat.gds")))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(place / "magic" / magicrc),
                               str(place / "extract.tcl")], cwd=place, capture_output=True, text=True, timeout=900)
        if "SCRIPT FINISHED" not in done.stdout or not (place / "flat.spice").is_file():
            raise StudyFailure(f"Magic failed for {label}: {done.stdout[-400:]}{done.stderr[-400:]}")
        results[label] = paths(renamed((place / "flat.spice").read_text(), named))
    return results


def renamed(raw, named):
    """Magic's flat netlist in the names that sign-off writes: NET__SHAPEtN."""
    names = {}
    for match in re.finditer(r"\b(\w+?)__(\w+?)[tn]\d+\b", named):
        names[match[2]] = match[1]
    ports = re.search(r"^\.subckt comparator (.*)$", named, re.M)[1].split()
    raw_ports = re.search(r"^\.subckt \S+ (.*)$", raw, re.M)[1].split()
    names.update(zip(raw_ports, ports))
    text = re.sub(r"\b([A-Za-z_][\w]*?)\.([tn]\d+)\b", lambda m: f"{names.get(m[1], m[1])}__{m[1]}{m[2]}", raw)
    text = re.sub(r"\b(a_\d+_\d+|label\d+x)\b", lambda m: names.get(m[1], m[1]), text)
    lines = [line for line in text.split("\n") if not line.startswith("C")]
    text = "\n".join(lines)
    reduce.LEAST = 1e-9
    return re.sub(r"^\.subckt \S+", ".subckt comparator", text, flags=re.M)


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="wiring resistance of the comparator's supply and tail paths")
    parser.add_argument("kit", choices=sorted(VDD))
    parser.add_argument("--layers", action="store_true")
    arguments = parser.parse_args()
    try:
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            text = extracted(arguments.kit, folder)
            found = paths(text)
            reduction, peak = drops(arguments.kit, text, folder / "drops")
            groups = {}
            for node, name in reduction.rename.items():
                groups.setdefault(name, set()).add(node)
            terminals = reduction.cell.terminals()
            print(f"{'net':5s} {'class d/g/s/b':24s} pin {'joined':>8s} {'a finger':>17s} {'drop':>8s}")
            for (name, nets, pin), (joined, least, most) in found.items():
                drop = [volts for node, volts in peak.items()
                        if any(any("/".join(n) == nets and p == pin for (_, n, _), p in terminals.get(member, ()))
                               for member in groups.get(node, ()))]
                shown = f"{max(drop) * 1e3:6.1f} mV" if drop else "       -"
                print(f"{name:5s} {nets:24s} {pin:3s} {joined:6.1f} ohm {least:6.1f} to {most:6.1f} {shown}")
            if arguments.layers:
                results = by_layers(arguments.kit, folder, text)
                labels = list(results)
                print("\njoined resistance with one class of layers at 1 milliohm")
                print(f"{'net':5s} {'class d/g/s/b':24s} pin " + " ".join(f"{label[:12]:>12s}" for label in labels))
                for key in results[labels[0]]:
                    row = " ".join(f"{results[label].get(key, (float('nan'),))[0]:12.1f}" for label in labels)
                    print(f"{key[0]:5s} {key[1]:24s} {key[2]:3s} {row}")
    except (StudyFailure, BenchFailure, reduce.ReduceFailure) as failure:
        print(f"Error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
