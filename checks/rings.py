#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rings.py    dummy-ring and guard-ring layout check
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LEAST_ROWS    = 3
LEAST_COLUMNS = 3
NEIGHBOUR     = 1.5


class CheckFailure(Exception):
    pass


# ============================================================================
# Kits
# ============================================================================

# Each metal stack entry is (lower metal, via, upper metal). The plate via
# lands on the top plate where it lies over the MIM layer, and on the bottom
# plate elsewhere.
@dataclass(frozen=True)
class Kit:
    name:        str
    diffusion:   tuple
    poly:        tuple
    tap:         tuple
    nwell:       tuple
    p_implant:   tuple
    n_implant:   tuple
    metal1:      tuple
    mim:         tuple
    bottom:      str
    plate_via:   str
    plate_metal: str
    layers:      dict
    stack:       tuple


SKY130 = Kit(
    name="sky130A",
    diffusion=(65, 20), poly=(66, 20), tap=(65, 44), nwell=(64, 20),
    p_implant=(94, 20), n_implant=(93, 44), metal1=(68, 20), mim=(89, 44),
    bottom="met3", plate_via="via3", plate_metal="met4",
    layers={
        "li":   (67, 20),
        "mcon": (67, 44),
        "met1": (68, 20),
        "via":  (68, 44),
        "met2": (69, 20),
        "via2": (69, 44),
        "met3": (70, 20),
        "via3": (70, 44),
        "met4": (71, 20),
    },
    stack=(("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3")),
)

# Activ is both the devices' diffusion and the tap, and n+ is every Activ
# outside pSD, so the kit has no n implant layer.
SG13G2 = Kit(
    name="ihp-sg13g2",
    diffusion=(1, 0), poly=(5, 0), tap=(1, 0), nwell=(31, 0),
    p_implant=(14, 0), n_implant=None, metal1=(8, 0), mim=(36, 0),
    bottom="Metal5", plate_via="TopVia1", plate_metal="TopMetal1",
    layers={
        "Metal1":    (8, 0),
        "Via1":      (19, 0),
        "Metal2":    (10, 0),
        "Via2":      (29, 0),
        "Metal3":    (30, 0),
        "Via3":      (49, 0),
        "Metal4":    (50, 0),
        "Via4":      (66, 0),
        "Metal5":    (67, 0),
        "TopVia1":   (125, 0),
        "TopMetal1": (126, 0),
    },
    stack=(("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"),
           ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5")),
)

KITS = {"sky130": SKY130, "sky130A": SKY130, "sg13g2": SG13G2, "ihp-sg13g2": SG13G2}


def kit_named(name):
    if name not in KITS:
        raise CheckFailure(f"unknown kit {name} (known: {', '.join(KITS)})")
    return KITS[name]


# ============================================================================
# Layout
# ============================================================================

class Layout:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CheckFailure("no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except Exception as error:
            message = str(error).splitlines()[0] if str(error) else type(error).__name__
            raise CheckFailure(f"unreadable GDS ({message})")
        tops = self.layout.top_cells()
        if not tops:
            raise CheckFailure("no top cell")
        if len(tops) > 1:
            raise CheckFailure(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise CheckFailure(f"top cell {self.top.name} holds no shapes")
        self.dbu = self.layout.dbu

    def region(self, pair):
        if pair is None:
            return db.Region()
        index = self.layout.find_layer(db.LayerInfo(*pair))
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def microns(self, x, y):
        return f"({trim(x * self.dbu)}, {trim(y * self.dbu)}) um"


def counted(number, word, plural=None):
    return f"{number} {word}" if number == 1 else f"{number} {plural or word + 's'}"


def trim(value):
    return f"{round(value, 3) + 0.0:.3f}".rstrip("0").rstrip(".")


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


# ============================================================================
# Guard rings
# ============================================================================

@dataclass
class Ring:
    polygon: db.Polygon
    holes:   db.Region
    kind:    str


def rings_of(region):
    """Merged polygons of a layer that have holes, with their holes."""
    found = []
    for polygon in region.merged().each():
        if polygon.holes() == 0:
            continue
        holes = db.Region()
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        found.append(Ring(polygon, holes, ""))
    return found


def tap_kind(ring, nwell, p_implant, n_implant):
    shape = db.Region(ring.polygon)
    in_well = (shape - nwell).is_empty()
    out_of_well = (shape & nwell).is_empty()
    p_type = (shape - p_implant).is_empty()
    if n_implant is None:
        n_type = (shape & p_implant).is_empty()
    else:
        n_type = (shape - n_implant).is_empty()
    if p_type and out_of_well:
        return "p-tap"
    if n_type and in_well:
        return "n-tap"
    return "mixed-tap"


def encloses(ring, gate):
    return (gate - ring.holes).is_empty()


def touches(metal, tap):
    return not (db.Region(metal.polygon) & db.Region(tap.polygon)).is_empty()


def check_gates(layout, kit):
    """Failures and (gates, rings) of the MOS gates of one layout."""
    gates = (layout.region(kit.poly) & layout.region(kit.diffusion)).merged()
    nwell = layout.region(kit.nwell).merged()
    p_implant = layout.region(kit.p_implant).merged()
    n_implant = None if kit.n_implant is None else layout.region(kit.n_implant).merged()
    taps = rings_of(layout.region(kit.tap))
    for ring in taps:
        ring.kind = tap_kind(ring, nwell, p_implant, n_implant)
    metals = rings_of(layout.region(kit.metal1))

    failures = []
    used = set()
    for polygon in sorted(gates.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        gate = db.Region(polygon)
        place = layout.microns(*centre(polygon.bbox()))
        if (gate - nwell).is_empty():
            wanted = "n-tap"
        elif (gate & nwell).is_empty():
            wanted = "p-tap"
        else:
            failures.append(f"gate at {place} straddles the n-well edge")
            continue
        around = [index for index, ring in enumerate(taps) if encloses(ring, gate)]
        if not around:
            failures.append(f"gate at {place} lies in no closed tap ring")
            continue
        suited = [index for index in around if taps[index].kind == wanted]
        if not suited:
            kinds = ", ".join(sorted({taps[index].kind for index in around}))
            where = "inside" if wanted == "n-tap" else "outside"
            failures.append(f"gate at {place} {where} n-well lies in {kinds} rings only, needs {wanted}")
            continue
        tied = [index for index in suited if any(encloses(metal, gate) and touches(metal, taps[index]) for metal in metals)]
        if not tied:
            failures.append(f"gate at {place} has no closed Metal1 ring on its {wanted} ring")
            continue
        used.update(tied)
    return failures, gates.count(), len(used)


# ============================================================================
# Capacitor arrays
# ============================================================================

def plate_nets(layout, kit):
    """Extractor of the MIM plates and the metals and vias that reach them."""
    extractor = db.LayoutToNetlist(layout.top.name, layout.dbu)
    layers = {name: layout.region(pair) for name, pair in kit.layers.items()}
    layers["mim"] = layout.region(kit.mim)
    via = layers.pop(kit.plate_via)
    layers["plate_via_top"] = via & layers["mim"]
    layers["plate_via_bottom"] = via - layers["mim"]
    for name, region in layers.items():
        extractor.register(region, name)
    for region in layers.values():
        extractor.connect(region)
    for lower, cut, upper in kit.stack:
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers["mim"], layers["plate_via_top"])
    extractor.connect(layers["plate_via_top"], layers[kit.plate_metal])
    extractor.connect(layers["plate_via_bottom"], layers[kit.plate_metal])
    extractor.connect(layers["plate_via_bottom"], layers[kit.bottom])
    extractor.extract_netlist()
    return extractor, layers


def grid_step(units, axis, across, size):
    """Spacing of neighbours along axis, among units in one line across it."""
    lines = {}
    for unit in sorted(units, key=lambda unit: unit[across]):
        for key in lines:
            if abs(unit[across] - key) < size / 2:
                lines[key].append(unit[axis])
                break
        else:
            lines[unit[across]] = [unit[axis]]
    steps = Counter()
    for values in lines.values():
        values.sort()
        for first, second in zip(values, values[1:]):
            if second > first:
                steps[second - first] += 1
    if not steps:
        return None
    return min(steps, key=lambda step: (-steps[step], step))


def clusters(units, width, height):
    """Units of one size linked to neighbours within NEIGHBOUR pitches."""
    step_x = grid_step(units, 0, 1, height) or 2 * width
    step_y = grid_step(units, 1, 0, width) or 2 * height
    reach_x, reach_y = NEIGHBOUR * step_x, NEIGHBOUR * step_y
    owner = list(range(len(units)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    for first in range(len(units)):
        for second in range(first + 1, len(units)):
            if abs(units[first][0] - units[second][0]) <= reach_x and abs(units[first][1] - units[second][1]) <= reach_y:
                owner[root(first)] = root(second)
    groups = {}
    for index, unit in enumerate(units):
        groups.setdefault(root(index), []).append(unit)
    return list(groups.values())


def origin(values, step):
    """Grid origin held by the most values, the lowest on a tie."""
    residues = Counter(value % step for value in values)
    best = min(residues, key=lambda residue: (-residues[residue], residue))
    return min(value for value in values if value % step == best)


@dataclass
class Array:
    units:   list
    step_x:  int
    step_y:  int
    rows:    int = 0
    columns: int = 0
    dummies: int = 0


def arrays_of(layout, kit):
    """Arrays of MIM units, and failures of units that are not rectangles."""
    failures = []
    sizes = {}
    for polygon in layout.region(kit.mim).merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            failures.append(f"MIM shape at {layout.microns(*centre(box))} is not a rectangle")
            continue
        # Centres are kept doubled so that they stay whole database units.
        unit = (box.left + box.right, box.bottom + box.top)
        sizes.setdefault((box.width(), box.height()), []).append(unit)
    arrays = []
    for (width, height), units in sizes.items():
        for group in clusters(units, 2 * width, 2 * height):
            step_x = grid_step(group, 0, 1, 2 * height)
            step_y = grid_step(group, 1, 0, 2 * width)
            arrays.append(Array(group, step_x, step_y))
    arrays.sort(key=lambda array: min((unit[1], unit[0]) for unit in array.units))
    return failures, arrays


def check_array(layout, kit, number, array, extractor, layers):
    failures = []
    name = f"array {number}"
    low_x = min(unit[0] for unit in array.units)
    low_y = min(unit[1] for unit in array.units)
    step_x = array.step_x or 1
    step_y = array.step_y or 1
    start_x = origin([unit[0] for unit in array.units], step_x) if array.step_x else low_x
    start_y = origin([unit[1] for unit in array.units], step_y) if array.step_y else low_y
    slots = {}
    for unit in array.units:
        column = math.floor((unit[0] - start_x) / step_x + 0.5)
        row = math.floor((unit[1] - start_y) / step_y + 0.5)
        if (unit[0] - start_x, unit[1] - start_y) != (column * step_x, row * step_y):
            failures.append(f"{name} unit at {layout.microns(unit[0] / 2, unit[1] / 2)} lies off the grid of pitch "
                            f"{trim(step_x / 2 * layout.dbu)} x {trim(step_y / 2 * layout.dbu)} um")
        slots.setdefault((row, column), []).append(unit)
    first_row = min(row for row, _ in slots)
    last_row = max(row for row, _ in slots)
    first_column = min(column for _, column in slots)
    last_column = max(column for _, column in slots)
    array.rows = last_row - first_row + 1
    array.columns = last_column - first_column + 1
    corner = layout.microns((start_x + first_column * step_x) / 2, (start_y + first_row * step_y) / 2)
    if array.rows < LEAST_ROWS or array.columns < LEAST_COLUMNS:
        failures.append(f"{name} at {corner} has {counted(array.rows, 'row')} and {counted(array.columns, 'column')}, "
                        f"fewer than {LEAST_ROWS} x {LEAST_COLUMNS}")

    # slots, from the bottom row and the left column, counted from 1
    for row in range(first_row, last_row + 1):
        for column in range(first_column, last_column + 1):
            slot = f"{name} row {row - first_row + 1} column {column - first_column + 1}"
            place = layout.microns((start_x + column * step_x) / 2, (start_y + row * step_y) / 2)
            held = slots.get((row, column), [])
            if not held:
                failures.append(f"{slot} at {place} holds no unit")
                continue
            if len(held) > 1:
                failures.append(f"{slot} at {place} holds {len(held)} units")
            outer = row in (first_row, last_row) or column in (first_column, last_column)
            for unit in held:
                point = db.DPoint(unit[0] / 2 * layout.dbu, unit[1] / 2 * layout.dbu)
                top = extractor.probe_net(layers["mim"], point)
                bottom = extractor.probe_net(layers[kit.bottom], point)
                if bottom is None:
                    failures.append(f"{slot} at {place} has no {kit.bottom} bottom plate under its centre")
                    continue
                tied = top is not None and top.cluster_id == bottom.cluster_id
                if tied and outer:
                    array.dummies += 1
                elif outer:
                    failures.append(f"{slot} at {place} is on the outer ring but its top plate is not tied "
                                    f"to its bottom plate")
    return failures


def check_arrays(layout, kit):
    failures, arrays = arrays_of(layout, kit)
    if arrays:
        extractor, layers = plate_nets(layout, kit)
        for number, array in enumerate(arrays, 1):
            failures += check_array(layout, kit, number, array, extractor, layers)
    return failures, arrays


# ============================================================================
# Files
# ============================================================================

def check(path, kit):
    """Summary line of one GDS file, raising CheckFailure with every failure."""
    layout = Layout(path)
    failures, gates, rings = check_gates(layout, kit)
    more, arrays = check_arrays(layout, kit)
    failures += more
    if gates == 0 and not arrays:
        failures.append("holds neither a MOS gate nor a MIM unit, so there is nothing to judge")
    if failures:
        raise CheckFailure("\n".join(failures))
    words = [f"{counted(gates, 'gate')} in {counted(rings, 'guard ring')}"]
    if arrays:
        words += [f"array {number} of {array.rows} x {array.columns} units with {counted(array.dummies, 'dummy', 'dummies')}"
                  for number, array in enumerate(arrays, 1)]
    else:
        words.append("no MIM array")
    return ", ".join(words)


def main():
    parser = argparse.ArgumentParser(description="dummy-ring and guard-ring layout check")
    parser.add_argument("--kit", required=True, help="sky130, sky130A, sg13g2 or ihp-sg13g2")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args()
    try:
        kit = kit_named(arguments.kit)
    except CheckFailure as error:
        print(f"rings: FAIL: {error}")
        return 2
    status = 0
    for path in arguments.files:
        try:
            print(f"{path}: ok, {check(path, kit)}")
        except CheckFailure as error:
            for line in str(error).splitlines():
                print(f"{path}: FAIL: {line}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
