#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_offset_gain.py    offset and gain benches and the NTF post script
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
PISGEN  = ROOT / "target" / "debug" / "pisgen"
sys.path.insert(0, str(BENCHES))

import pelgrom  # noqa: E402
from inputs import capacitor_cells  # noqa: E402
from deckrun import NETLIST, BenchFailure, compose, figure, figures, model_library, run  # noqa: E402

OFFSET = BENCHES / "offset.sp"
GAIN   = BENCHES / "gain.sp"
NTF    = BENCHES / "gain_ntf.py"

WORKERS = 3
SEEDS   = range(1, 31)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def deck_parameter(deck, name):
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([-+\d.eE]+)([fpnum]?)\s*$", deck.read_text())
    assert match, f"{deck.name} has no .param {name}"
    return float(match[1]) * SUFFIX[match[2]]


# final bracket of each bisection, and the integrator step between the
# two gain bisections, in mV
OFFSET_RESOLUTION = 2e3 * deck_parameter(OFFSET, "span") / 2 ** deck_parameter(OFFSET, "steps")
GAIN_RESOLUTION   = 2e3 * deck_parameter(GAIN, "span") / 2 ** deck_parameter(GAIN, "steps")
GAIN_STEP         = 2e3 * deck_parameter(GAIN, "vstep")


# ============================================================================
# Runs
# ============================================================================

def seeded(text, seed):
    assert text.count(".option seed=1\n") == 1
    return text.replace(".option seed=1\n", f".option seed={seed}\n")


def execute(text, folder):
    """The log of a deck, raising when ngspice exits with an error code."""
    code, log = run(text, folder)
    if code != 0:
        raise BenchFailure(f"ngspice exited with {code} in {folder}")
    return log


def execute_all(jobs):
    """Logs of (text, folder) jobs, WORKERS simulations at a time."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: execute(*job), jobs))


def wrapper(name, *overrides):
    return {"core": "comparator_core", "extra": [(CASES / name).read_text()], "overrides": list(overrides)}


def deck(path, **options):
    """The deck as ngspice runs it. The gain deck takes plain sources on its
    inputs, where the ratio is the transconductance ratio of the pairs."""
    if path == GAIN:
        options["extra"] = [*options.get("extra", []), capacitor_cells("sky130A", "sources")]
    return compose(path, **options)


# ============================================================================
# Offset
# ============================================================================

@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    jobs = [(deck(OFFSET), folder / "nominal"),
            (deck(OFFSET, **wrapper("offset_series.spice")), folder / "series")]
    nominal, series = execute_all(jobs)
    return figure(nominal, "vos_mv"), figure(series, "vos_mv")


def test_netlist_and_tools_present():
    assert NETLIST.is_file(), f"no netlist at {NETLIST}"
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert PISGEN.is_file(), f"no pisgen at {PISGEN}"


def test_series_source_moves_the_offset(offsets):
    nominal, series = offsets
    assert series - nominal == pytest.approx(-3.0, abs=OFFSET_RESOLUTION)


@pytest.mark.parametrize("series, message", [
    ("150m",  "outp wins at the low end"),
    ("-150m", "outn wins at the high end"),
])
def test_offset_beyond_the_bracket_voids_the_run(tmp_path, series, message):
    log = execute(deck(OFFSET, **wrapper("offset_series.spice", f".param series={series}")), tmp_path)
    assert any(message in line for line in log.split("\n"))
    with pytest.raises(BenchFailure, match="the run failed: Error"):
        figure(log, "vos_mv")
    assert "vos_mv" not in figures(log)


# A copy of each deck with the stop before the bisection decisions left out
# runs on to the end of its transient, which the deck must report instead
# of a figure. In the gain deck the bracket check of the second side sees
# the end of the run first.
@pytest.mark.parametrize("path, name, stop, message", [
    (OFFSET, "vos_mv", "    stop when time > $&tnext\n    resume\n", "the transient ran past a stop"),
    (GAIN,   "ratio",  "      stop when time > $&tnext\n      resume\n", "end of the bisection range"),
])
def test_a_passed_stop_voids_the_run(tmp_path, path, name, stop, message):
    text = deck(path)
    assert text.count(stop) == 1
    log = execute(text.replace(stop, stop.split("\n")[1] + "\n"), tmp_path)
    assert any(message in line for line in log.split("\n"))
    assert name not in figures(log)


# ============================================================================
# Offset against Pelgrom's law
# ============================================================================

# The sky130A library switches mismatch on in its sections named *_mm and
# draws each threshold from A / sqrt(l w mult), with A for nfet_01v8 read from
# its models_global.spice. The delvto expression of nfet_01v8 scales that
# term again with the factors in threshold_scale.
GLOBALS = model_library().parent / "continuous" / "models_global.spice"


def threshold_slope():
    match = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([-+\d.eE]+)", GLOBALS.read_text())
    assert match, f"no threshold mismatch of nfet_01v8 in {GLOBALS}"
    return float(match[1])


def threshold_scale(width, length):
    return pelgrom.shape("sky130", width, length)


def input_pair():
    """W and L of a unit in µm, and the units a side of the integrator pair."""
    text = NETLIST.read_text()
    signal = re.search(r"(?m)^XMFP .* L=(\S+) W=(\S+) nf=\d+ .*\bm=1$", text)
    integrator = re.search(r"(?m)^XMSP .* L=(\S+) W=(\S+) nf=\d+ .*\bm=(\d+)$", text)
    assert signal and integrator, f"no input pair in {NETLIST}"
    assert signal.groups()[:2] == integrator.groups()[:2], "the two pairs use different units"
    return float(signal[2]), float(signal[1]), int(integrator[3])


def pelgrom_sigma_mv():
    """Offset sigma at the signal input from the threshold mismatch of both
    pairs. The integrator pair averages its units, and its offset counts
    units times at the signal input."""
    width, length, units = input_pair()
    unit = threshold_slope() * threshold_scale(width, length) / math.sqrt(width * length)
    signal = math.sqrt(2) * unit
    integrator = math.sqrt(2) * unit / math.sqrt(units)
    return 1e3 * math.hypot(signal, units * integrator)


def with_mult(line, value):
    """The device line with mult set to value, in place of the one it has."""
    if re.search(r"\bmult=\S+", line):
        return re.sub(r"\bmult=\S+", f"mult={value}", line)
    return f"{line} mult={value}"


def pair_mismatch_netlist(folder, averaged):
    """The schematic with mismatch left on the input pairs alone. mult only
    divides the mismatch term of the model, so 1e6 switches it off. With
    averaged, each integrator device takes mult equal to its m, as its
    drawn units would average."""
    lines = []
    for line in NETLIST.read_text().split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("XM") or words[0].upper() in ("XMFP", "XMFN"):
            lines.append(line)
        elif words[0].upper() in ("XMSP", "XMSN"):
            units = re.search(r"\bm=(\d+)", line)[1]
            lines.append(with_mult(line, units) if averaged else line)
        else:
            lines.append(with_mult(line, "1e6"))
    path = folder / "comparator.spice"
    path.write_text("\n".join(lines))
    return path


def offset_sigma(folder, averaged):
    netlist = pair_mismatch_netlist(folder, averaged)
    text = compose(OFFSET, netlist=netlist, section="tt_mm")
    logs = execute_all([(seeded(text, seed), folder / f"seed_{seed}") for seed in SEEDS])
    return statistics.stdev(figure(log, "vos_mv") for log in logs)


# A sample sigma of 30 has a spread of 13 %. The band takes in two spreads
# and shuts out half, twice and the swapped share (1.80 times the hand value).
PELGROM_BAND = (0.75, 1.33)


def test_offset_sigma_follows_pelgrom(tmp_path):
    sigma = offset_sigma(tmp_path, averaged=True)
    low, high = PELGROM_BAND
    assert low < sigma / pelgrom_sigma_mv() < high


def test_schematic_pair_mismatch_follows_pelgrom(tmp_path):
    sigma = offset_sigma(tmp_path, averaged=False)
    low, high = PELGROM_BAND
    assert low < sigma / pelgrom_sigma_mv() < high


# ============================================================================
# Gain ratio
# ============================================================================

@pytest.fixture(scope="module")
def gains(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain")
    jobs = [(deck(GAIN), folder / "nominal"),
            (deck(GAIN, **wrapper("gain_crossed.spice")), folder / "crossed"),
            (deck(CASES / "gain_gm.sp"), folder / "transconductance")]
    nominal, crossed, transconductance = execute_all(jobs)
    gm_ratio = figure(transconductance, "gm_integrator") / figure(transconductance, "gm_signal")
    return figure(nominal, "ratio"), figure(crossed, "ratio"), gm_ratio, nominal


def test_gain_ratio_agrees_with_transconductance(gains):
    ratio, _, gm_ratio, _ = gains
    assert ratio == pytest.approx(gm_ratio, rel=0.02)


def test_gain_ratio_is_resolved(gains):
    ratio, _, _, log = gains
    positive, negative = figure(log, "cancel_pos_mv"), figure(log, "cancel_neg_mv")
    assert positive < 0 < negative
    assert ratio == pytest.approx((negative - positive) / GAIN_STEP, rel=1e-6)
    assert GAIN_RESOLUTION / GAIN_STEP / ratio < 0.002


def test_crossed_integrator_inputs_read_negative(gains):
    _, crossed, gm_ratio, _ = gains
    assert crossed == pytest.approx(-gm_ratio, rel=0.02)


# ============================================================================
# NTF post script
# ============================================================================

def signoff_folder(tmp_path, log="gain_ratio.out", deck="gain_run_sky130.sp"):
    folder = tmp_path / "run"
    folder.mkdir()
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    if deck:
        shutil.copy(CASES / deck, folder / "run.sp")
    return folder


def post(folder, cap=None, pisgen=None):
    environment = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_CAP", "PISGEN")}
    environment["SIGNOFF_DIR"] = str(folder)
    if cap is not None:
        environment["SIGNOFF_CAP"] = cap
    if pisgen is not None:
        environment["PISGEN"] = str(pisgen)
    return subprocess.run([sys.executable, str(NTF)], cwd=ROOT, env=environment, capture_output=True, text=True)


def direct(kit, ratio, corner):
    done = subprocess.run([str(PISGEN), "ntf", "--kit", kit, "--corner", corner, "--g", str(ratio)],
                          capture_output=True, text=True, check=True)
    return figure(done.stdout, "suppression_db")


RATIO = 3.8994140625


@pytest.mark.parametrize("deck, kit, cap, corner", [
    ("gain_run_sky130.sp", "sky130A",    None,   "nominal"),
    ("gain_run_sky130.sp", "sky130A",    "high", "high"),
    ("gain_run_sky130.sp", "sky130A",    "low",  "low"),
    ("gain_run_sg13g2.sp", "ihp-sg13g2", "wcs",  "high"),
    ("gain_run_sg13g2.sp", "ihp-sg13g2", "bcs",  "low"),
    ("gain_run_sg13g2.sp", "ihp-sg13g2", "typ",  "nominal"),
])
def test_post_gives_the_suppression_of_pisgen(tmp_path, deck, kit, cap, corner):
    done = post(signoff_folder(tmp_path, deck=deck), cap=cap)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "suppression_db") == pytest.approx(direct(kit, RATIO, corner), abs=1e-5)


def test_post_corners_differ(tmp_path):
    values = {corner: direct("sky130A", RATIO, corner) for corner in ("low", "nominal", "high")}
    assert len({round(value, 6) for value in values.values()}) == 3


def stub(tmp_path, body):
    path = tmp_path / "pisgen"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("log, deck, program", [
    (None,                     "gain_run_sky130.sp", None),
    ("gain_ratio_absent.out",  "gain_run_sky130.sp", None),
    ("gain_ratio_garbled.out", "gain_run_sky130.sp", None),
    ("gain_ratio_twice.out",   "gain_run_sky130.sp", None),
    ("gain_ratio.out",         None,                 None),
    ("gain_ratio.out",         "gain_run_nokit.sp",  None),
    ("gain_ratio.out",         "gain_run_sky130.sp", "absent"),
    ("gain_ratio.out",         "gain_run_sky130.sp", "exit 1"),
    ("gain_ratio.out",         "gain_run_sky130.sp", "echo g = 3.9"),
    ("gain_ratio.out",         "gain_run_sky130.sp", "echo suppression_db = 37.1; echo suppression_db = 37.1"),
])
def test_post_bad_input_fails(tmp_path, log, deck, program):
    folder = signoff_folder(tmp_path, log=log, deck=deck)
    if program == "absent":
        program = tmp_path / "absent" / "pisgen"
    elif program:
        program = stub(tmp_path, program)
    done = post(folder, pisgen=program)
    assert done.returncode != 0
    assert "suppression_db" not in done.stdout


def test_post_refuses_a_negative_ratio(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "run.log").write_text("ratio = -3.9994140625e+00\n")
    done = post(folder)
    assert done.returncode != 0
    assert "suppression_db" not in done.stdout


def test_post_refuses_two_kits(tmp_path):
    folder = signoff_folder(tmp_path)
    with open(folder / "run.sp", "a") as stream:
        stream.write((CASES / "gain_run_sg13g2.sp").read_text())
    done = post(folder)
    assert done.returncode != 0
    assert "suppression_db" not in done.stdout
