# ----------------------------------------------------------------------------
# test_render.py    layout pictures of one built cell
# ----------------------------------------------------------------------------

import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "doc" / "render_layouts.py"
CELL   = "switch"


def built(kit):
    gds = ROOT / "build" / kit / "gds" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} is missing; make views builds it"
    return gds


def render(tmp_path, gds, environment=None):
    """Exit code and output of the script run on one GDS, without a display."""
    clean = {name: value for name, value in os.environ.items() if name != "DISPLAY"}
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "images"), str(gds)],
                          env=clean | (environment or {}), capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def refused(tmp_path, code, output):
    """The script failed with a message and left no picture."""
    pictures = list((tmp_path / "images").glob("*.png")) if (tmp_path / "images").is_dir() else []
    return code != 0 and "render_layouts: " in output and not pictures


def placed(tmp_path, kit, content):
    """A GDS of the given content in tmp_path/KIT/gds."""
    folder = tmp_path / kit / "gds"
    folder.mkdir(parents=True)
    gds = folder / f"{CELL}.gds"
    gds.write_bytes(content)
    return gds


# ============================================================================
# Built cells
# ============================================================================

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_built_cell(tmp_path, kit):
    gds = built(kit)
    code, output = render(tmp_path, gds)
    assert code == 0, output

    picture = tmp_path / "images" / f"{CELL}_{kit}.png"
    content = picture.read_bytes()
    assert content.startswith(b"\x89PNG\r\n\x1a\n")
    width, height = struct.unpack(">II", content[16:24])

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert width == 800
    assert abs(height - 800 * box.height() / box.width()) <= 1
    assert 0 < len(content) <= 150_000


# ============================================================================
# Refused inputs
# ============================================================================

def test_missing_gds(tmp_path):
    (tmp_path / "sky130" / "gds").mkdir(parents=True)
    code, output = render(tmp_path, tmp_path / "sky130" / "gds" / f"{CELL}.gds")
    assert refused(tmp_path, code, output), output


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_gds(tmp_path, garble):
    stream = built("sky130").read_bytes()
    content = b"not a GDS stream\n" * 40 if garble == "text" else stream[:len(stream) // 2]
    code, output = render(tmp_path, placed(tmp_path, "sky130", content))
    assert refused(tmp_path, code, output), output


def test_unknown_kit(tmp_path):
    gds = placed(tmp_path, "nokit", built("sky130").read_bytes())
    code, output = render(tmp_path, gds)
    assert refused(tmp_path, code, output), output


@pytest.mark.parametrize("content", [None, "garbage <not xml\n",
                                     '<?xml version="1.0"?>\n<layer-properties></layer-properties>\n'],
                         ids=["missing", "garbled", "no layers"])
def test_bad_layer_properties(tmp_path, content):
    gds = placed(tmp_path, "sky130", built("sky130").read_bytes())
    properties = tmp_path / "pdk" / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if content is not None:
        properties.parent.mkdir(parents=True)
        properties.write_text(content)
    code, output = render(tmp_path, gds, {"PDK_ROOT": str(tmp_path / "pdk")})
    assert refused(tmp_path, code, output), output


def test_picture_not_written(tmp_path):
    (tmp_path / "images").write_text("a file where the picture folder should be\n")
    code, output = render(tmp_path, built("sky130"))
    assert refused(tmp_path, code, output), output
