#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_junctions.py    written junctions of the matched pair against its GDS
# ----------------------------------------------------------------------------

import math
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT  = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"

TOLERANCE = 0.01

# Diffusion, poly, the contact above both, the conductors and cuts from the
# contact up to Metal3, and the Metal3 labels of each kit
LAYERS = {
    "sky130": {
        "diffusion":  (65, 20),
        "poly":       (66, 20),
        "contact":    (66, 44),
        "conductors": [(67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)],
        "label":      (70, 5),
    },
    "sg13g2": {
        "diffusion":  (1, 0),
        "poly":       (5, 0),
        "contact":    (6, 0),
        "conductors": [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0)],
        "label":      (30, 25),
    },
}

# sky130A device lines carry bare microns under the kit's scale option.
SCALE  = {"sky130": 1e-6, "sg13g2": 1.0}
SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class JunctionFailure(Exception):
    pass


# ============================================================================
# Drawn regions
# ============================================================================

def drawn(gds, kit):
    """Source and drain area (µm²) and perimeter (µm) of each net, and its
    count of regions, from the diffusion between the gates of a GDS file."""
    if not Path(gds).is_file():
        raise JunctionFailure(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise JunctionFailure(f"{gds} is not readable: {error}") from error
    if len(layout.top_cells()) != 1:
        raise JunctionFailure(f"{gds} holds {len(layout.top_cells())} top cells")
    layers = LAYERS[kit]
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))

    def layer(number, name):
        return netlist.make_layer(layout.layer(*number), name)

    diffusion, poly = layer(layers["diffusion"], "diffusion"), layer(layers["poly"], "poly")
    contact = layer(layers["contact"], "contact")
    conductors = [layer(number, f"conductor_{index}") for index, number in enumerate(layers["conductors"])]
    labels = netlist.make_text_layer(layout.layer(*layers["label"]), "label")

    # Diffusion that no gate crosses is tap, which the ring and not a device
    # owns.
    regions = diffusion.interacting(poly) - poly
    netlist.register(regions, "regions")

    # connectivity
    for shapes in [regions, poly, contact] + conductors:
        netlist.connect(shapes)
    for shapes in (regions, poly):
        netlist.connect(shapes, contact)
    netlist.connect(contact, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        netlist.connect(lower, upper)
    netlist.connect(conductors[-1], labels)
    netlist.extract_netlist()

    nets = defaultdict(lambda: [0.0, 0.0, 0])
    unit = layout.dbu
    for polygon in regions.merged().each():
        if not polygon.is_box():
            raise JunctionFailure(f"the region at {polygon.bbox()} of {gds} is no rectangle")
        centre = polygon.bbox().center()
        net = netlist.probe_net(regions, db.DPoint(centre.x * unit, centre.y * unit))
        if net is None or not net.name:
            raise JunctionFailure(f"the region at {polygon.bbox()} of {gds} reaches no labelled port")
        nets[net.name][0] += polygon.area() * unit * unit
        nets[net.name][1] += polygon.perimeter() * unit
        nets[net.name][2] += 1
    if not nets:
        raise JunctionFailure(f"{gds} has no diffusion between gates")
    return {net: tuple(values) for net, values in nets.items()}


# ============================================================================
# Written values
# ============================================================================

def quantity(word, kit, power):
    """A junction word's value in µm (power 1) or µm² (power 2)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-z]?)", word)
    if not match or match[2] not in SUFFIX:
        raise JunctionFailure(f"'{word}' is no number")
    value = float(match[1]) * SUFFIX[match[2]]
    if not match[2]:
        value *= SCALE[kit] ** power
    return value / 1e-6 ** power


def written(netlist, kit):
    """The sum over devices of m times ad or as (µm²) and pd or ps (µm) for
    each drain and source net of a netlist."""
    if not Path(netlist).is_file():
        raise JunctionFailure(f"no netlist at {netlist}")
    nets = defaultdict(lambda: [0.0, 0.0])
    lines = [line.split() for line in Path(netlist).read_text().split("\n") if line.startswith("X")]
    if not lines:
        raise JunctionFailure(f"{netlist} has no device lines")
    for words in lines:
        keys = dict(word.split("=", 1) for word in words if "=" in word)
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in keys]
        if len(words) < 6 or missing:
            raise JunctionFailure(f"{words[0]} of {netlist} lacks {' '.join(missing) or 'its nodes'}")
        units = float(keys.get("m", "1"))
        drain, source = words[1], words[3]
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            nets[net][0] += units * quantity(keys[area], kit, 2)
            nets[net][1] += units * quantity(keys[perimeter], kit, 1)
    return {net: tuple(values) for net, values in nets.items()}


def differences(gds, netlist, kit):
    """Every net whose written area or perimeter is more than TOLERANCE away
    from the drawn one, and every net that only one side has."""
    layout, schematic = drawn(gds, kit), written(netlist, kit)
    found = []
    for net in sorted(set(layout) | set(schematic)):
        if net not in layout or net not in schematic:
            found.append(f"{net} is only in the {'netlist' if net in schematic else 'GDS'}")
            continue
        for index, what in enumerate(("area", "perimeter")):
            if not math.isclose(schematic[net][index], layout[net][index], rel_tol=TOLERANCE):
                found.append(f"{net} {what}: {schematic[net][index]:.4f} written, {layout[net][index]:.4f} drawn")
    return found


# ============================================================================
# Matched pair
# ============================================================================

KITS = ["sky130", "sg13g2"]


def pair_files(kit):
    return BUILD / kit / "gds" / "matched_pair.gds", BUILD / kit / "spice" / "matched_pair.spice"


@pytest.mark.parametrize("kit", KITS)
def test_pair_junctions_match_the_gds(kit):
    assert differences(*pair_files(kit), kit) == []


# Ten drain regions a side, and the source between and beside them with the
# ends of the two dummies: 2 x (1 + 4) x 4 fingers share 20 drains.
@pytest.mark.parametrize("kit", KITS)
def test_every_region_of_the_pair_is_measured(kit):
    regions = {net: values[2] for net, values in drawn(pair_files(kit)[0], kit).items()}
    assert regions == {"dp": 10, "dn": 10, "s": 23}


# ============================================================================
# Bad inputs
# ============================================================================

def test_missing_gds_fails(tmp_path):
    with pytest.raises(JunctionFailure, match="no GDS"):
        differences(tmp_path / "matched_pair.gds", pair_files("sky130")[1], "sky130")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "matched_pair.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    with pytest.raises(JunctionFailure):
        differences(garbled, pair_files("sky130")[1], "sky130")


def test_gds_of_another_kit_fails():
    with pytest.raises(JunctionFailure):
        differences(pair_files("sky130")[0], pair_files("sg13g2")[1], "sg13g2")


@pytest.mark.parametrize("kit, case, net", [
    ("sky130", "junction_drain_area_doubled_sky130.spice",      "dp area"),
    ("sg13g2", "junction_source_perimeter_doubled_sg13g2.spice", "s perimeter"),
])
def test_value_off_by_two_fails(kit, case, net):
    found = differences(pair_files(kit)[0], CASES / case, kit)
    assert len(found) == 1 and found[0].startswith(net), found


def test_netlist_without_junctions_fails():
    with pytest.raises(JunctionFailure, match="XMFP .* lacks ad as pd ps"):
        differences(pair_files("sg13g2")[0], CASES / "junction_missing_sg13g2.spice", "sg13g2")
