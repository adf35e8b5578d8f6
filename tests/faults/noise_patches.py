#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_patches.py    writes the deliberate test bugs of the noise bench
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
BENCH   = ROOT / "benches" / "noise.py"
FAULTS  = ROOT / "tests" / "faults"
EARLIER = FAULTS / "noise_terminal_law.txt"

# last commit whose bench sized each source from the sensed drain current
TERMINAL_LAW = "050d255"
MARKER       = re.compile(r"^# block (\w+)\n", re.M)

TERMINAL_HEAD = f"""Deliberate test bug: restores the noise source law that the bench used
up to commit {TERMINAL_LAW}, which sizes each source from the sensed drain terminal
current. That current holds the displacement current of the device's own
drain charge, so a device whose drain slews reads too little noise. The
added lines are taken from benches/noise.py of that commit. The check
test_slewing_drain_fails_a_source_on_the_terminal_current applies this
patch to a copy of benches/noise.py and must see the copy fail. Written by
tests/faults/noise_patches.py.

"""

PINNED_HEAD = """Deliberate test bug: the fit of benches/noise.py keeps its mean at the
centre of the counted inputs, which is the noise-free trip point, and fits
sigma alone. The check test_series_offset_fails_a_fit_with_a_pinned_mean
applies this patch to a copy of the bench and must see the copy fail.
Written by tests/faults/noise_patches.py.

"""

PINNED_FROM = """        for trial_mean, trial_sigma in ((mean + step_mean, sigma), (mean - step_mean, sigma),
                                        (mean, sigma * (1 + step_sigma / sigma)),"""
PINNED_TO = """        for trial_mean, trial_sigma in ((mean, sigma * (1 + step_sigma / sigma)),"""

TESTBENCH = "# ============================================================================\n# Testbench"


def block(text, start, end):
    """The text from the line that starts with start up to end."""
    first = text.index(start)
    return text[first:text.index(end, first)]


def earlier_blocks(path=EARLIER):
    """{name: text} of the blocks of the earlier bench."""
    parts = MARKER.split(path.read_text())
    blocks = dict(zip(parts[1::2], parts[2::2]))
    if sorted(blocks) != ["constants", "monotonic", "noisy_cell", "tables"]:
        sys.exit(f"error: {path} does not hold the four blocks of the earlier bench")
    return blocks


def terminal_law(bench, earlier):
    """The bench with its source law, grid and tables replaced by the blocks
    of the earlier bench."""
    text = bench.replace(block(bench, "# Grid of the density table", "# Transistors of both kits"),
                         earlier["constants"])
    text = text.replace("FREQUENCY       = 1e9\n", "SWEEP_POINTS    = 17\nFREQUENCY       = 1e9\n", 1)
    for start, end, name in (("def noisy_cell(", "def noise_file(", "noisy_cell"),
                             ("class Table:", "def read_raw(", "tables"),
                             ("def channel_density(", TESTBENCH, "monotonic")):
        text = text.replace(block(text, start, end), earlier[name])
    return text


def pinned_mean(bench):
    if bench.count(PINNED_FROM) != 1:
        sys.exit("error: the fit of benches/noise.py no longer holds the trial line that the patch removes")
    return bench.replace(PINNED_FROM, PINNED_TO)


def patch(bench, changed, head, path):
    """Writes head and the unified diff from bench to changed, with the paths
    that patch -p1 reads as noise.py."""
    with tempfile.TemporaryDirectory() as folder:
        for side, text in (("a", bench), ("b", changed)):
            (Path(folder) / side).mkdir()
            (Path(folder) / side / "noise.py").write_text(text)
        diff = subprocess.run(["diff", "-u", "--label", "a/noise.py", "--label", "b/noise.py",
                               "a/noise.py", "b/noise.py"], cwd=folder, capture_output=True, text=True).stdout
    if not diff:
        sys.exit(f"error: {path.name} would change nothing")
    path.write_text(head + diff)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else FAULTS
    bench = BENCH.read_text()
    patch(bench, terminal_law(bench, earlier_blocks()), TERMINAL_HEAD, folder / "noise_terminal_current.patch")
    patch(bench, pinned_mean(bench), PINNED_HEAD, folder / "noise_pinned_mean.patch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
