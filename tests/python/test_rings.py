#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_rings.py    guard rings and dummy rings on written GDS
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "rings.py"
sys.path.insert(0, str(ROOT / "checks"))

from rings import CheckFailure, check, kit_named  # noqa: E402

KITS = ["sky130", "sg13g2"]


# ============================================================================
# Kit drawing values
# ============================================================================

# Sizes are in nm. The tap is one contact wide plus its enclosure on both
# sides, and contacts sit one contact pitch apart along the ring.
DRAWING = {
    "sky130": {
        "diffusion": (65, 20), "poly": (66, 20), "tap": (65, 44), "nwell": (64, 20),
        "p_implant": (94, 20), "n_implant": (93, 44),
        "contact": (66, 44), "local": (67, 20), "local_cut": (67, 44), "metal1": (68, 20),
        "mim": (89, 44), "bottom": (70, 20), "plate_via": (70, 44), "plate_metal": (71, 20),
        "contact_size": 170, "pitch": 360, "tap_width": 410, "metal_width": 230,
    },
    "sg13g2": {
        "diffusion": (1, 0), "poly": (5, 0), "tap": (1, 0), "nwell": (31, 0),
        "p_implant": (14, 0), "n_implant": None,
        "contact": (6, 0), "local": None, "local_cut": None, "metal1": (8, 0),
        "mim": (36, 0), "bottom": (67, 0), "plate_via": (125, 0), "plate_metal": (126, 0),
        "contact_size": 160, "pitch": 340, "tap_width": 300, "metal_width": 200,
    },
}

UNIT       = 2000
UNIT_PITCH = 4000
PLATE_RIM  = 500
VIA        = 200
TIE_OFFSET = 1300


class Sketch:
    def __init__(self, kit):
        self.values = DRAWING[kit]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.target = self.top

    def box(self, name, x0, y0, x1, y1):
        pair = self.values[name] if isinstance(name, str) else name
        if pair is None:
            return
        layer = self.layout.layer(db.LayerInfo(*pair))
        self.target.shapes(layer).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def frame(self, name, x0, y0, x1, y1, width, gap=0):
        """Frame of the given outer edge, with a gap of the given length in
        the middle of its lower side."""
        middle = (x0 + x1) // 2
        if gap:
            self.box(name, x0, y0, middle - gap // 2, y0 + width)
            self.box(name, middle + gap - gap // 2, y0, x1, y0 + width)
        else:
            self.box(name, x0, y0, x1, y0 + width)
        self.box(name, x0, y1 - width, x1, y1)
        self.box(name, x0, y0 + width, x0 + width, y1 - width)
        self.box(name, x1 - width, y0 + width, x1, y1 - width)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ============================================================================
# Drawn cases
# ============================================================================

def ringed_gate(sketch, x, y, device="n", ring=None, tap_gap=0, metal_gap=0):
    """One MOS of 1 um by 0.15 um at (x, y), inside a tap ring with contacts
    and a Metal1 ring. The ring is p-tap for an NMOS and n-tap for a PMOS
    unless ring names the other type. An n-well covers a PMOS, and the ring
    too where it is n-tap, and an n-tap ring around an NMOS lies in an
    n-well of its own shape."""
    values = sketch.values
    ring = ring or ("p" if device == "n" else "n")
    sketch.box("diffusion", x, y, x + 1000, y + 600)
    sketch.box("poly", x + 425, y - 200, x + 575, y + 800)
    sketch.box("p_implant" if device == "p" else "n_implant", x - 300, y - 300, x + 1300, y + 900)

    # tap and its contacts
    width = values["tap_width"]
    x0, y0, x1, y1 = x - 800, y - 1000, x + 1800, y + 1600
    sketch.frame("tap", x0, y0, x1, y1, width, tap_gap)
    sketch.frame("p_implant" if ring == "p" else "n_implant", x0 - 300, y0 - 300, x1 + 300, y1 + 300, width + 600)
    line = (x0 + width // 2, y0 + width // 2, x1 - width // 2, y1 - width // 2)
    gap = (x0 + x1) // 2 - tap_gap // 2, (x0 + x1) // 2 + tap_gap - tap_gap // 2
    half = values["contact_size"] // 2
    points = []
    for along in range(line[0], line[2] + 1, values["pitch"]):
        points += [(along, line[1]), (along, line[3])]
    for along in range(line[1] + values["pitch"], line[3], values["pitch"]):
        points += [(line[0], along), (line[2], along)]
    for px, py in points:
        if tap_gap and py == line[1] and gap[0] - half < px < gap[1] + half:
            continue
        sketch.box("contact", px - half, py - half, px + half, py + half)
        sketch.box("local_cut", px - half, py - half, px + half, py + half)

    # local interconnect and Metal1
    if values["local"]:
        sketch.frame("local", line[0] - half, line[1] - half, line[2] + half, line[3] + half, 2 * half, tap_gap)
    metal = values["metal_width"]
    sketch.frame("metal1", line[0] - metal // 2, line[1] - metal // 2, line[2] + metal // 2, line[3] + metal // 2,
                 metal, metal_gap)

    # n-well
    if device == "p" and ring == "n":
        sketch.box("nwell", x0 - 500, y0 - 500, x1 + 500, y1 + 500)
    elif device == "p":
        sketch.box("nwell", x - 300, y - 300, x + 1300, y + 900)
    elif ring == "n":
        sketch.frame("nwell", x0 - 500, y0 - 500, x1 + 500, y1 + 500, width + 1000)


def mim_unit(sketch, cx, cy, dummy, tied=True):
    """One MIM unit on its own bottom plate with a via from its top plate to
    the upper metal. A dummy carries a second via beside the top plate that
    ties the upper metal to the bottom plate, unless tied is false."""
    half = UNIT // 2
    sketch.box("mim", cx - half, cy - half, cx + half, cy + half)
    sketch.box("bottom", cx - half - PLATE_RIM, cy - half - PLATE_RIM, cx + half + PLATE_RIM, cy + half + PLATE_RIM)
    sketch.box("plate_via", cx - VIA // 2, cy - VIA // 2, cx + VIA // 2, cy + VIA // 2)
    if dummy:
        sketch.box("plate_metal", cx - half + 200, cy - half + 200, cx + TIE_OFFSET + VIA, cy + half - 200)
        if tied:
            sketch.box("plate_via", cx + TIE_OFFSET - VIA // 2, cy - VIA // 2, cx + TIE_OFFSET + VIA // 2, cy + VIA // 2)
    else:
        sketch.box("plate_metal", cx - half + 200, cy - half + 200, cx + half - 200, cy + half - 200)


def mim_array(sketch, rows, columns, x=0, y=0, missing=(), untied=(), shifted=None):
    """Rows x columns MIM units with dummies on the outer ring. Slots are
    (row, column), counted from 1 at the lower left."""
    shifted = shifted or {}
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            if (row, column) in missing:
                continue
            dx, dy = shifted.get((row, column), (0, 0))
            outer = row in (1, rows) or column in (1, columns)
            mim_unit(sketch, x + (column - 1) * UNIT_PITCH + dx, y + (row - 1) * UNIT_PITCH + dy, outer,
                     (row, column) not in untied)


def sound(kit, rows=5, columns=6, **array):
    """An array at the origin, of 5 x 6 units unless told otherwise, with an
    NMOS and a PMOS in their rings to its left."""
    sketch = Sketch(kit)
    mim_array(sketch, rows, columns, **array)
    ringed_gate(sketch, -10000, 0, "n")
    ringed_gate(sketch, -10000, 5000, "p")
    return sketch


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def failures(path, kit):
    with pytest.raises(CheckFailure) as caught:
        check(path, kit_named(kit))
    return str(caught.value).splitlines()


def run(*arguments):
    done = subprocess.run([sys.executable, str(CHECK), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr


# ============================================================================
# Sound layouts
# ============================================================================

@pytest.mark.parametrize("kit", KITS)
def test_array_with_dummy_ring_and_ringed_gates_pass(tmp_path, kit):
    path = sound(kit).write(tmp_path / "sound.gds")
    assert check(path, kit_named(kit)) == "2 gates in 2 guard rings, array 1 of 5 x 6 units with 18 dummies"


@pytest.mark.parametrize("kit", KITS)
def test_command_line_passes_a_sound_layout(tmp_path, kit):
    path = sound(kit).write(tmp_path / "sound.gds")
    code, output = run("--kit", kit, str(path))
    assert code == 0, output
    assert output == f"{path}: ok, 2 gates in 2 guard rings, array 1 of 5 x 6 units with 18 dummies\n"


@pytest.mark.parametrize("kit", KITS)
def test_three_by_three_is_the_least_array(tmp_path, kit):
    sketch = Sketch(kit)
    mim_array(sketch, 3, 3)
    path = sketch.write(tmp_path / "least.gds")
    assert check(path, kit_named(kit)) == "0 gates in 0 guard rings, array 1 of 3 x 3 units with 8 dummies"


@pytest.mark.parametrize("kit", KITS)
def test_placed_unit_and_ring_cells_pass(tmp_path, kit):
    sketch = Sketch(kit)
    cells = {}
    for dummy in (True, False):
        sketch.target = cells[dummy] = sketch.layout.create_cell("dummy" if dummy else "unit")
        mim_unit(sketch, 0, 0, dummy)
    sketch.target = ring = sketch.layout.create_cell("ring")
    ringed_gate(sketch, 0, 0, "n")
    for row in range(5):
        for column in range(5):
            outer = row in (0, 4) or column in (0, 4)
            at = db.Trans(column * UNIT_PITCH, row * UNIT_PITCH)
            sketch.top.insert(db.CellInstArray(cells[outer].cell_index(), at))
    sketch.top.insert(db.CellInstArray(ring.cell_index(), db.Trans(db.Trans.R90, -10000, 0)))
    path = sketch.write(tmp_path / "placed.gds")
    assert check(path, kit_named(kit)) == "1 gate in 1 guard ring, array 1 of 5 x 5 units with 16 dummies"


@pytest.mark.parametrize("name", ["sky130A", "ihp-sg13g2"])
def test_full_kit_names_are_accepted(tmp_path, name):
    kit = "sky130" if name == "sky130A" else "sg13g2"
    path = sound(kit).write(tmp_path / "sound.gds")
    code, output = run("--kit", name, str(path))
    assert code == 0, output


# ============================================================================
# Capacitor arrays
# ============================================================================

@pytest.mark.parametrize("kit", KITS)
def test_missing_corner_dummy_fails(tmp_path, kit):
    path = sound(kit, missing={(1, 1)}).write(tmp_path / "corner.gds")
    assert failures(path, kit) == ["array 1 row 1 column 1 at (0, 0) um holds no unit"]


@pytest.mark.parametrize("kit", KITS)
def test_missing_edge_dummy_fails(tmp_path, kit):
    path = sound(kit, missing={(1, 3)}).write(tmp_path / "edge.gds")
    assert failures(path, kit) == [f"array 1 row 1 column 3 at ({um(2 * UNIT_PITCH)}, 0) um holds no unit"]


@pytest.mark.parametrize("kit", KITS)
def test_missing_inner_unit_fails(tmp_path, kit):
    path = sound(kit, missing={(3, 3)}).write(tmp_path / "inner.gds")
    place = f"({um(2 * UNIT_PITCH)}, {um(2 * UNIT_PITCH)}) um"
    assert failures(path, kit) == [f"array 1 row 3 column 3 at {place} holds no unit"]


# A via over the MIM layer that joined the bottom plate would tie this unit
# through its own top-plate via, so this case also guards the split of the
# plate via.
@pytest.mark.parametrize("kit", KITS)
def test_ring_unit_with_untied_top_plate_fails(tmp_path, kit):
    path = sound(kit, untied={(5, 2)}).write(tmp_path / "untied.gds")
    place = f"({um(UNIT_PITCH)}, {um(4 * UNIT_PITCH)}) um"
    assert failures(path, kit) == [
        f"array 1 row 5 column 2 at {place} is on the outer ring but its top plate is not tied to its bottom plate"]


@pytest.mark.parametrize("kit", KITS)
def test_unit_off_the_grid_by_one_step_fails(tmp_path, kit):
    path = sound(kit, shifted={(3, 4): (5, 0)}).write(tmp_path / "shifted.gds")
    place = f"({um(3 * UNIT_PITCH + 5)}, {um(2 * UNIT_PITCH)}) um"
    assert failures(path, kit) == [f"array 1 unit at {place} lies off the grid of pitch 4 x 4 um"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rows, columns", [(2, 6), (6, 2)])
def test_array_of_two_rows_or_columns_fails(tmp_path, kit, rows, columns):
    path = sound(kit, rows=rows, columns=columns).write(tmp_path / "narrow.gds")
    assert failures(path, kit) == [f"array 1 at (0, 0) um has {rows} rows and {columns} columns, fewer than 3 x 3"]


# Arrays whose nearest units lie more than 1.5 pitches apart are judged
# apart. At exactly 1.5 pitches they form one array with units off its grid.
@pytest.mark.parametrize("kit", KITS)
def test_arrays_just_over_one_and_a_half_pitches_apart_are_two(tmp_path, kit):
    sketch = sound(kit, rows=3, columns=3)
    mim_array(sketch, 3, 3, x=2 * UNIT_PITCH + UNIT_PITCH * 3 // 2 + 5)
    path = sketch.write(tmp_path / "apart.gds")
    assert check(path, kit_named(kit)) == ("2 gates in 2 guard rings, array 1 of 3 x 3 units with 8 dummies, "
                                           "array 2 of 3 x 3 units with 8 dummies")


@pytest.mark.parametrize("kit", KITS)
def test_arrays_one_and_a_half_pitches_apart_are_one_off_the_grid(tmp_path, kit):
    sketch = sound(kit, rows=3, columns=3)
    mim_array(sketch, 3, 3, x=2 * UNIT_PITCH + UNIT_PITCH * 3 // 2)
    path = sketch.write(tmp_path / "close.gds")
    lines = failures(path, kit)
    assert len([line for line in lines if line.endswith("lies off the grid of pitch 4 x 4 um")]) == 9, lines


@pytest.mark.parametrize("kit", KITS)
def test_lone_unit_of_another_size_fails(tmp_path, kit):
    sketch = sound(kit)
    sketch.box("mim", 40000, 0, 41500, 1500)
    sketch.box("bottom", 39500, -500, 42000, 2000)
    path = sketch.write(tmp_path / "lone.gds")
    assert failures(path, kit) == [
        "array 2 at (40.75, 0.75) um has 1 row and 1 column, fewer than 3 x 3",
        "array 2 row 1 column 1 at (40.75, 0.75) um is on the outer ring but its top plate is not tied to its bottom plate",
    ]


# ============================================================================
# Guard rings
# ============================================================================

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("device", ["n", "p"])
def test_tap_ring_with_a_gap_of_one_contact_pitch_fails(tmp_path, kit, device):
    sketch = Sketch(kit)
    ringed_gate(sketch, 0, 0, device, tap_gap=DRAWING[kit]["pitch"])
    path = sketch.write(tmp_path / "tap_gap.gds")
    assert failures(path, kit) == ["gate at (0.5, 0.3) um lies in no closed tap ring"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("device", ["n", "p"])
def test_metal1_ring_with_a_gap_fails(tmp_path, kit, device):
    sketch = Sketch(kit)
    ringed_gate(sketch, 0, 0, device, metal_gap=DRAWING[kit]["pitch"])
    path = sketch.write(tmp_path / "metal_gap.gds")
    wanted = "p-tap" if device == "n" else "n-tap"
    assert failures(path, kit) == [f"gate at (0.5, 0.3) um has no closed Metal1 ring on its {wanted} ring"]


@pytest.mark.parametrize("kit", KITS)
def test_pmos_inside_a_p_tap_ring_fails(tmp_path, kit):
    sketch = Sketch(kit)
    ringed_gate(sketch, 0, 0, "p", ring="p")
    path = sketch.write(tmp_path / "pmos_p_tap.gds")
    assert failures(path, kit) == ["gate at (0.5, 0.3) um inside n-well lies in p-tap rings only, needs n-tap"]


@pytest.mark.parametrize("kit", KITS)
def test_nmos_inside_an_n_tap_ring_fails(tmp_path, kit):
    sketch = Sketch(kit)
    ringed_gate(sketch, 0, 0, "n", ring="n")
    path = sketch.write(tmp_path / "nmos_n_tap.gds")
    assert failures(path, kit) == ["gate at (0.5, 0.3) um outside n-well lies in n-tap rings only, needs p-tap"]


# Listed miss: a gate is classed by the n-well alone, so an n+ gate inside an
# n-well, which is no NMOS of either kit, passes in an n-tap ring.
@pytest.mark.xfail(strict=True, reason="gates are classed by n-well, not by implant")
@pytest.mark.parametrize("kit", KITS)
def test_n_implanted_gate_inside_n_well_fails(tmp_path, kit):
    sketch = Sketch(kit)
    ringed_gate(sketch, 0, 0, "n", ring="n")
    sketch.box("nwell", -300, -300, 1300, 900)
    path = sketch.write(tmp_path / "n_gate_in_n_well.gds")
    assert failures(path, kit)


@pytest.mark.parametrize("kit", KITS)
def test_gate_across_the_n_well_edge_fails(tmp_path, kit):
    sketch = Sketch(kit)
    ringed_gate(sketch, 0, 0, "n")
    sketch.box("nwell", 500, -300, 1300, 900)
    path = sketch.write(tmp_path / "straddle.gds")
    assert failures(path, kit) == ["gate at (0.5, 0.3) um straddles the n-well edge"]


@pytest.mark.parametrize("kit", KITS)
def test_gate_without_any_ring_fails(tmp_path, kit):
    sketch = Sketch(kit)
    ringed_gate(sketch, 0, 0, "n")
    sketch.box("diffusion", 10000, 0, 11000, 600)
    sketch.box("poly", 10425, -200, 10575, 800)
    path = sketch.write(tmp_path / "bare.gds")
    assert failures(path, kit) == ["gate at (10.5, 0.3) um lies in no closed tap ring"]


# ============================================================================
# Unusable input
# ============================================================================

@pytest.mark.parametrize("kit", KITS)
def test_missing_file_fails(tmp_path, kit):
    code, output = run("--kit", kit, str(tmp_path / "absent.gds"))
    assert code == 1
    assert output == f"{tmp_path / 'absent.gds'}: FAIL: no such GDS file\n"


@pytest.mark.parametrize("kit", KITS)
def test_layout_without_cells_fails(tmp_path, kit):
    layout = db.Layout()
    path = tmp_path / "no_cell.gds"
    layout.write(str(path))
    assert failures(path, kit) == ["no top cell"]


@pytest.mark.parametrize("kit", KITS)
def test_cell_without_shapes_fails(tmp_path, kit):
    path = Sketch(kit).write(tmp_path / "empty.gds")
    assert failures(path, kit) == ["top cell top holds no shapes"]


@pytest.mark.parametrize("kit", KITS)
def test_truncated_gds_fails(tmp_path, kit):
    whole = sound(kit).write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    lines = failures(path, kit)
    assert len(lines) == 1 and lines[0].startswith("unreadable GDS")


@pytest.mark.parametrize("kit", KITS)
def test_text_file_fails(tmp_path, kit):
    path = tmp_path / "text.gds"
    path.write_text("this is not a layout\n")
    lines = failures(path, kit)
    assert len(lines) == 1 and lines[0].startswith("unreadable GDS")


@pytest.mark.parametrize("kit", KITS)
def test_layout_with_neither_gate_nor_unit_fails(tmp_path, kit):
    sketch = Sketch(kit)
    sketch.box("metal1", 0, 0, 1000, 1000)
    path = sketch.write(tmp_path / "metal.gds")
    assert failures(path, kit) == ["holds neither a MOS gate nor a MIM unit, so there is nothing to judge"]


def test_unknown_kit_fails(tmp_path):
    path = sound("sky130").write(tmp_path / "sound.gds")
    code, output = run("--kit", "nokit", str(path))
    assert code == 2
    assert output.startswith("rings: FAIL: unknown kit nokit")


def test_every_failing_file_is_named_and_the_run_fails(tmp_path):
    good = sound("sky130").write(tmp_path / "good.gds")
    bad = sound("sky130", missing={(1, 1), (5, 6)}).write(tmp_path / "bad.gds")
    code, output = run("--kit", "sky130", str(good), str(bad))
    assert code == 1
    assert output.splitlines() == [
        f"{good}: ok, 2 gates in 2 guard rings, array 1 of 5 x 6 units with 18 dummies",
        f"{bad}: FAIL: array 1 row 1 column 1 at (0, 0) um holds no unit",
        f"{bad}: FAIL: array 1 row 5 column 6 at (20, 16) um holds no unit",
    ]


# ============================================================================
# Built layouts
# ============================================================================

# The layouts are built only where build/ lacks them, since make test may
# run sign-off on the same files at the same time. Both kits build into one
# folder, so their cases run on one worker.
@pytest.mark.xdist_group("rings.built")
@pytest.mark.parametrize("kit", KITS)
def test_built_layouts_pass(kit):
    folder = ROOT / "build" / kit / "gds"
    if not list(folder.glob("*.gds")):
        built = subprocess.run(["make", "views"], cwd=ROOT, capture_output=True, text=True, timeout=900)
        assert built.returncode == 0, built.stdout + built.stderr
    files = sorted(folder.glob("*.gds"))
    assert len(files) >= 4, files
    code, output = run("--kit", kit, *map(str, files))
    assert code == 0, output
    assert len(output.splitlines()) == len(files)
