#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deckrun.py    bench decks under plain ngspice, and their outputs
# ----------------------------------------------------------------------------

import argparse
import bisect
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "sky130" / "spice" / "comparator.spice"
CORNERS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

ERROR  = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|^warning from checkvalid|simulation\(s\) aborted|"
                    r"timestep too small|undefined parameter|unable to open|failed!\s*$|"
                    r"no such vector|could not find a valid modelname|error occur+ed during reading", re.I)
VALUE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchFailure(Exception):
    pass


# ============================================================================
# Deck
# ============================================================================

def model_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def library_lines(section):
    """The lines of one section of the sky130A library, with its includes made
    absolute. ngspice reads a section about four times faster through them
    than through .lib."""
    library = model_library()
    if not library.is_file():
        raise BenchFailure(f"no model library at {library}")
    lines = library.read_text().split("\n")
    if f".lib {section}" not in lines or f".endl {section}" not in lines:
        raise BenchFailure(f"the model library has no section {section}")
    start, end = lines.index(f".lib {section}"), lines.index(f".endl {section}")
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            body.append(f".include {library.parent / words[1]}")
        elif keyword == ".param":
            body.append(line)
        elif keyword == ".lib":
            raise BenchFailure(f"section {section} loads another section: {line}")
    return body


def compose(deck, netlist=NETLIST, corner="tt", temp=None, vdd=1.8, extra=(), core=None, overrides=(), section=None):
    """The deck as ngspice runs it on its own. With core, the cell is renamed so
    that a wrapper in extra can stand in for comparator. Overrides follow the
    deck, where a .param replaces the deck's own value. The models come from the
    library section of the corner unless another section is named."""
    netlist, deck = Path(netlist), Path(deck)
    if not netlist.is_file():
        raise BenchFailure(f"no netlist at {netlist}")
    if corner not in CORNERS:
        raise BenchFailure(f"corner {corner} is not one of {', '.join(CORNERS)}")
    temp = CORNERS[corner] if temp is None else temp

    cells = netlist.read_text()
    if core:
        cells, count = re.subn(r"(?im)^(\.subckt\s+)comparator(?=\s)", rf"\g<1>{core}", cells)
        if count != 1:
            raise BenchFailure(f"{netlist} defines comparator {count} times")
        cells = re.sub(r"(?im)^(\.ends\s+)comparator(?=\s|$)", rf"\g<1>{core}", cells)
    body = deck.read_text().split("\n")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]

    lines = [f"* {deck.name} at {corner}, {vdd:g} V, {temp:g} C",
             *library_lines(section or corner),
             ".option seed=1",
             f".temp {temp:g}",
             f".param vdd={vdd:g}",
             cells,
             *extra,
             *body,
             *overrides,
             ".end"]
    return "\n".join(lines) + "\n"


def ihp_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def kit_header(kit, mismatch=False):
    """Model lines of a kit at its typical corner, with the mismatch-only
    models where asked, for runs outside sign-off."""
    if kit == "sky130":
        return "\n".join(library_lines("tt_mm" if mismatch else "tt"))
    if kit == "sg13g2":
        library = ihp_models() / "models" / "cornerMOSlv.lib"
        if not library.is_file():
            raise BenchFailure(f"no model library at {library}")
        return f".lib {library} {'mos_tt_mismatch' if mismatch else 'mos_tt'}"
    raise BenchFailure(f"no kit {kit}; the kits are sky130 and sg13g2")


def spiceinit():
    """The init lines of a run outside sign-off, with the compiled models of
    ihp-sg13g2."""
    folder = ihp_models() / "osdi"
    models = [folder / name for name in ("psp103.osdi", "psp103_nqs.osdi") if (folder / name).is_file()]
    return SPICEINIT + "".join(f"osdi {model}\n" for model in models)


def run(text, folder):
    """Exit code and log of ngspice on the deck in its own folder. Under
    sign-off the init folder that sign-off gives is kept, because it loads the
    compiled models of ihp-sg13g2."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(spiceinit())
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchFailure("ngspice is not installed") from None
    log = done.stdout.decode(errors="replace")
    (folder / "run.log").write_text(log)
    return done.returncode, log


# ============================================================================
# Log
# ============================================================================

def errors(log):
    return [line.strip() for line in log.split("\n") if ERROR.search(line)]


def figures(log):
    """{name: [values]} of every 'name = value' line; a value that is not one
    finite number reads as nan."""
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if not match:
            continue
        text = match[2]
        number = float(text) if NUMBER.fullmatch(text) else math.nan
        found.setdefault(match[1].lower(), []).append(number)
    return found


def figure(log, name):
    """The one value printed under name, from a log with no error."""
    if problems := errors(log):
        raise BenchFailure(f"the run failed: {problems[0]}")
    values = figures(log).get(name.lower())
    if not values:
        raise BenchFailure(f"no line '{name} = number' was printed")
    if len(values) > 1:
        raise BenchFailure(f"{name} was printed {len(values)} times")
    if not math.isfinite(values[0]):
        raise BenchFailure(f"{name} is not a finite number")
    return values[0]


def execute(text, folder):
    """Run a composed deck and return its log, raising on any failure."""
    code, log = run(text, folder)
    if code != 0:
        raise BenchFailure(f"ngspice exited with {code}: {(errors(log) or ['no message'])[0]}")
    if problems := errors(log):
        raise BenchFailure(f"the run failed: {problems[0]}")
    return log


def simulate(deck, folder, **options):
    """Run the deck and return its log, raising on any failure."""
    return execute(compose(deck, **options), folder)


# ============================================================================
# Waveforms
# ============================================================================

def read_waveform(path, columns):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"no waveform at {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise BenchFailure(f"{path} is empty")
    header = lines[0].split()
    if absent := [name for name in ("time", *columns) if name not in header]:
        raise BenchFailure(f"{path} has no column {absent[0]}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header) or not all(NUMBER.fullmatch(word) for word in words):
            raise BenchFailure(f"{path}, line {number} is garbled")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise BenchFailure(f"{path} holds fewer than two time points")
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BenchFailure(f"{path} runs backwards in time")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def crossings(time, value, level, rising):
    """Times at which value passes level in one direction, interpolated linearly."""
    found = []
    for k in range(1, len(time)):
        before, after = value[k - 1] - level, value[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def sample(time, value, at):
    """value at the time at, interpolated linearly."""
    if not time[0] <= at <= time[-1]:
        raise BenchFailure(f"{at:.4g} s is outside the record")
    k = max(1, bisect.bisect_left(time, at))
    span = time[k] - time[k - 1]
    return value[k] if span == 0 else value[k - 1] + (value[k] - value[k - 1]) * (at - time[k - 1]) / span


# ============================================================================
# Command line
# ============================================================================

def command_line(description, prefix):
    """(arguments, run folder, simulation options) of a cross-check script."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", help="a finished run (default $SIGNOFF_DIR)")
    parser.add_argument("--simulate", action="store_true", help="run the deck first, into the folder")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float)
    arguments = parser.parse_args()

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder and not arguments.simulate:
        parser.error("name a folder, or give --simulate")
    folder = Path(folder or tempfile.mkdtemp(prefix=prefix))
    options = {"netlist": arguments.netlist, "corner": arguments.corner, "vdd": arguments.vdd, "temp": arguments.temp}
    return arguments, folder, options
