# ----------------------------------------------------------------------------
# scripts.py    noise scripts run as sign-off runs them
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from deckrun import model_library  # noqa: E402


def command(script, tmp_path, arguments, environment=None):
    """Exit code and output of a script run in tmp_path with a sky130A header
    at tt, outside the sign-off environment unless environment gives it."""
    (tmp_path / "header.spice").write_text(f".lib {model_library()} tt\n.temp 27\n")
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(script), *arguments], cwd=tmp_path,
                          env=clean | (environment or {}), capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def refused(code, output):
    """The script failed with an Error: line and printed no figure."""
    lines = output.split("\n")
    return (code != 0 and any(line.startswith("Error:") for line in lines)
            and not any(line.startswith("vn_uv") for line in lines))
