#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render_layouts.py    writes the layout pictures in doc/images
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[1]
BUILD  = ROOT / "build"
IMAGES = ROOT / "doc" / "images"

# layer properties below $PDK_ROOT
KITS = {
    "sky130": Path("sky130A/libs.tech/klayout/tech/sky130A.lyp"),
    "sg13g2": Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"),
}

WIDTH     = 800
MARGIN    = 0.02
LIMIT_KB  = 150
PNG_START = b"\x89PNG\r\n\x1a\n"


class RenderError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def kit_of(gds):
    """Kit named by the folder that holds the GDS folder (build/KIT/gds)."""
    folder = gds.resolve().parent
    kit = folder.parent.name
    if folder.name != "gds" or kit not in KITS:
        raise RenderError(f"cannot tell the kit of {gds}: it lies in {folder.parent.name}/{folder.name}, "
                          f"not in {' or '.join(name + '/gds' for name in KITS)}")
    return kit


def layer_properties(kit):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KITS[kit]
    if not path.is_file():
        raise RenderError(f"layer properties of {kit} are missing: {path}")
    return path


def cell_box(gds):
    """Bounding box of the single top cell, in µm."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RenderError(f"{gds} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RenderError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"{gds} draws nothing in {tops[0].name}")
    return box


# ============================================================================
# Picture
# ============================================================================

def view_of(gds, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # The kits' palettes are drawn for a dark background, and some label
    # layers are nearly white, so every text is drawn in black.
    view.set_config("text-color", "#000000")

    view.load_layout(str(gds), True)
    try:
        view.load_layer_props(str(properties), False)
    except RuntimeError as error:
        raise RenderError(f"cannot read the layer properties {properties}: {error}") from None

    # every drawn layer shown
    named = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.layer_index() >= 0:
            named += 1
            node.visible = True
            node.valid = True
        layers.next()
    if named == 0:
        raise RenderError(f"the layer properties {properties} name none of the layers of {gds}")
    view.add_missing_layers()

    view.max_hier()
    return view


def render(gds, out):
    if not gds.is_file():
        raise RenderError(f"{gds} is missing; make views builds it")
    kit = kit_of(gds)
    properties = layer_properties(kit)
    box = cell_box(gds)
    frame = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = round(WIDTH * frame.height() / frame.width())
    picture = out / f"{gds.stem}_{kit}.png"

    try:
        out.mkdir(parents=True, exist_ok=True)
        picture.unlink(missing_ok=True)
    except OSError as error:
        raise RenderError(f"cannot write {picture}: {error}") from None

    view = view_of(gds, properties)
    try:
        view.save_image_with_options(str(picture), WIDTH, height, 0, 1, 0, frame, False)
    except RuntimeError as error:
        raise RenderError(f"cannot write {picture}: {error}") from None

    if not picture.is_file() or not picture.read_bytes().startswith(PNG_START):
        raise RenderError(f"no picture was written to {picture}")
    size_kb = picture.stat().st_size / 1000
    if size_kb > LIMIT_KB:
        raise RenderError(f"{picture} is {size_kb:.0f} kB, above the {LIMIT_KB} kB of a doc picture")
    return picture, height, size_kb


# ============================================================================
# Command line
# ============================================================================

def built_cells():
    cells = []
    for kit in KITS:
        folder = BUILD / kit / "gds"
        found = sorted(folder.glob("*.gds"))
        if not found:
            raise RenderError(f"no GDS in {folder}; make views builds them")
        cells += found
    return cells


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write a PNG of each built cell")
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files (default: every built cell of both kits)")
    parser.add_argument("--out", type=Path, default=IMAGES, help="folder of the pictures")
    options = parser.parse_args(arguments)

    try:
        cells = options.gds or built_cells()
    except RenderError as error:
        print(f"render_layouts: {error}", file=sys.stderr)
        return 1

    failed = 0
    for gds in cells:
        try:
            picture, height, size_kb = render(gds, options.out)
        except RenderError as error:
            print(f"render_layouts: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {picture}  {WIDTH} x {height} px  {size_kb:.0f} kB")

    if failed:
        print(f"render_layouts: {failed} of {len(cells)} pictures failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
