// ----------------------------------------------------------------------------
// cap_array.rs    common-centroid MIM array with a dummy ring
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;

use crate::cell::{Capacitor, Cell, Direction};
use crate::device::mim::{self, Frame, Role};
use crate::geom::{snap_up, Point, Rect};
use crate::kit::{Kit, Rules};
use crate::{Error, Result};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Group {
    pub net: String,
    pub units: u32,
}

// Rows and columns count the slots inside the ring of dummies.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CapArray {
    pub width: i64,
    pub length: i64,
    pub rows: u32,
    pub columns: u32,
    pub groups: Vec<Group>,
    pub top: String,
    pub dummy: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    Group(usize),
    Spare,
    Ring,
}

impl Slot {
    pub fn is_dummy(&self) -> bool {
        !matches!(self, Slot::Group(_))
    }
}

// ============================================================================
// Placement
// ============================================================================

// Offsets from the centre in half pitches, so that both parities of rows and
// columns stay in integers.
fn offset(row: u32, column: u32, rows: u32, columns: u32) -> (i64, i64) {
    (2 * row as i64 - (rows as i64 - 1), 2 * column as i64 - (columns as i64 - 1))
}

impl CapArray {
    pub fn check(&self) -> Result<()> {
        let invalid = |text: String| Err(Error::Invalid(text));
        if self.rows == 0 || self.columns == 0 {
            return invalid(format!("an array of {} x {} slots holds no unit", self.rows, self.columns));
        }
        if self.groups.is_empty() {
            return invalid("an array needs at least one group".into());
        }
        let mut nets = BTreeSet::new();
        for group in &self.groups {
            if group.units == 0 {
                return invalid(format!("group {} has no unit", group.net));
            }
            if group.net == self.top || group.net == self.dummy || !nets.insert(group.net.clone()) {
                return invalid(format!("net {} is named twice in the array", group.net));
            }
        }
        if self.top == self.dummy {
            return invalid(format!("the top plate and the dummies share net {}", self.top));
        }
        let units: u32 = self.groups.iter().map(|group| group.units).sum();
        let slots = self.rows * self.columns;
        if units > slots {
            return invalid(format!("{} units do not fit in {} x {} slots", units, self.rows, self.columns));
        }
        Ok(())
    }

    // Slots inside the ring, row 0 at the bottom. Each group takes pairs of
    // slots that are mirror images through the centre. A group of odd count
    // has one unit left over; two such units share a mirrored pair next to
    // the centre, and one may take the centre slot where there is one.
    pub fn inner(&self) -> Result<Vec<Vec<Slot>>> {
        self.check()?;
        let (rows, columns) = (self.rows, self.columns);
        let mut grid = vec![vec![Slot::Spare; columns as usize]; rows as usize];
        let centre = (rows % 2 == 1 && columns % 2 == 1).then_some(((rows / 2) as usize, (columns / 2) as usize));

        // mirrored pairs, nearest the centre first
        let mut pairs = Vec::new();
        for row in 0..rows {
            for column in 0..columns {
                let (dy, dx) = offset(row, column, rows, columns);
                if dy > 0 || (dy == 0 && dx > 0) {
                    let mirror = ((rows - 1 - row) as usize, (columns - 1 - column) as usize);
                    pairs.push((dx * dx + dy * dy, -dy, dx, (row as usize, column as usize), mirror));
                }
            }
        }
        pairs.sort();
        let mut pairs: Vec<((usize, usize), (usize, usize))> = pairs.into_iter().map(|pair| (pair.3, pair.4)).collect();
        pairs.reverse();

        // units left over by groups of odd count
        let mut odd: Vec<usize> = (0..self.groups.len()).filter(|&index| self.groups[index].units % 2 == 1).collect();
        odd.sort_by_key(|&index| (self.groups[index].units, index));
        if odd.len() % 2 == 1 {
            match centre {
                Some((row, column)) => grid[row][column] = Slot::Group(odd.remove(0)),
                None => {
                    let names: Vec<&str> = odd.iter().map(|&index| self.groups[index].net.as_str()).collect();
                    return Err(Error::Invalid(format!(
                        "groups {} have odd counts, and in {} x {} slots one of them has neither the centre nor a mirror partner",
                        names.join(", "),
                        rows,
                        columns
                    )));
                }
            }
        }
        for couple in odd.chunks(2) {
            let (first, second) = pairs.pop().ok_or_else(|| Error::Invalid("no slot left for a group of odd count".into()))?;
            grid[first.0][first.1] = Slot::Group(couple[0]);
            grid[second.0][second.1] = Slot::Group(couple[1]);
        }

        // Pairs go out from the centre, and each group's pairs are spread
        // evenly over that order.
        let mut keys: Vec<(f64, usize)> = Vec::new();
        for (index, group) in self.groups.iter().enumerate() {
            let count = group.units / 2;
            for step in 0..count {
                keys.push(((step as f64 + 0.5) / count as f64, index));
            }
        }
        keys.sort_by(|left, right| left.0.total_cmp(&right.0).then(left.1.cmp(&right.1)));
        for (_, index) in keys {
            let (first, second) = pairs.pop().ok_or_else(|| Error::Invalid("no mirrored pair of slots left".into()))?;
            grid[first.0][first.1] = Slot::Group(index);
            grid[second.0][second.1] = Slot::Group(index);
        }
        Ok(grid)
    }

    // The whole grid with its ring.
    pub fn placement(&self) -> Result<Vec<Vec<Slot>>> {
        let inner = self.inner()?;
        let columns = self.columns as usize + 2;
        let mut grid = vec![vec![Slot::Ring; columns]];
        for row in inner {
            let mut line = vec![Slot::Ring];
            line.extend(row);
            line.push(Slot::Ring);
            grid.push(line);
        }
        grid.push(vec![Slot::Ring; columns]);
        Ok(grid)
    }

    pub fn slot_net(&self, slot: Slot) -> &str {
        match slot {
            Slot::Group(index) => &self.groups[index].net,
            _ => &self.dummy,
        }
    }

    // Nets on the tracks below the plates, the dummies' first.
    pub fn bottom_nets(&self) -> Vec<String> {
        let mut nets = vec![self.dummy.clone()];
        nets.extend(self.groups.iter().map(|group| group.net.clone()));
        nets
    }

    pub fn capacitors(&self) -> Result<Vec<Capacitor>> {
        let mut found = Vec::new();
        for (row, line) in self.placement()?.iter().enumerate() {
            for (column, slot) in line.iter().enumerate() {
                let top = if slot.is_dummy() { self.dummy.clone() } else { self.top.clone() };
                found.push(Capacitor {
                    name: format!("C{}_{}", row, column),
                    top,
                    bottom: self.slot_net(*slot).to_string(),
                    width: self.width,
                    length: self.length,
                });
            }
        }
        Ok(found)
    }
}

// ============================================================================
// Layout
// ============================================================================

fn stub(rules: &Rules, frame: &Frame, x: i64, low: i64, high: i64) -> Rect {
    let half = frame.stub_width / 2;
    let least = snap_up((rules.mim.stub.area.value + frame.stub_width - 1) / frame.stub_width, 10);
    let top = (high + half).max(low - half + least);
    Rect::new(x - half, low - half, x + half, top)
}

fn cut(cell: &mut Cell, layer: crate::kit::Layer, size: i64, at: Point) {
    cell.add(layer, Rect::centred(at.x, at.y, size, size));
}

pub fn cell(kit: &dyn Kit, name: &str, array: &CapArray) -> Result<Cell> {
    let rules = kit.rules();
    let mim = &rules.mim;
    let grid = array.placement()?;
    let nets = array.bottom_nets();
    let frame = mim::frame(rules, array.width, array.length, nets.len())?;
    let mut cell = Cell::new(name);
    cell.port(&array.top, Direction::Inout);
    for group in &array.groups {
        cell.port(&group.net, Direction::Input);
    }
    cell.port(&array.dummy, Direction::Ground);
    cell.capacitors = array.capacitors()?;

    let centre = |row: usize, column: usize| Point::new(column as i64 * frame.pitch_x, row as i64 * frame.pitch_y);
    let track_index = |net: &str| nets.iter().position(|other| other == net).unwrap();
    let track_y = |row: usize, index: usize| centre(row, 0).y + frame.plate_cut.y + index as i64 * frame.track_pitch;

    // units, stubs and their track cuts
    let mut reach: Vec<Vec<Option<i64>>> = vec![vec![None; nets.len()]; grid.len()];
    for (row, line) in grid.iter().enumerate() {
        for (column, slot) in line.iter().enumerate() {
            let at = centre(row, column);
            let role = if slot.is_dummy() { Role::Dummy } else { Role::Active };
            mim::draw(&mut cell, rules, &frame, at, role);
            let index = track_index(array.slot_net(*slot));
            let x = at.x + frame.plate_cut.x;
            let low = at.y + frame.plate_cut.y;
            let high = track_y(row, index);
            cell.add(mim.stub.layer, stub(rules, &frame, x, low, high));
            cut(&mut cell, mim.track_cut.layer, mim.track_cut.size.value, Point::new(x, high));
            let right = &mut reach[row][index];
            *right = Some(right.map_or(x, |old| old.max(x)));
        }
    }

    // tracks and the buses at the left side
    let bus_pitch = frame.stub_width + mim.stub.space.value.max(mim.track_cut.space.value);
    let first_stub = frame.plate_cut.x;
    let bus_x = |index: usize| first_stub - 2 * bus_pitch - index as i64 * bus_pitch;
    let half = frame.track_width / 2;
    for (index, net) in nets.iter().enumerate() {
        let mut ys = Vec::new();
        for (row, ends) in reach.iter().enumerate() {
            if let Some(right) = ends[index] {
                let y = track_y(row, index);
                cell.add(mim.track.layer, Rect::new(bus_x(index) - half, y - half, right + half, y + half));
                cut(&mut cell, mim.track_cut.layer, mim.track_cut.size.value, Point::new(bus_x(index), y));
                ys.push(y);
            }
        }
        let (low, high) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        let bus = stub(rules, &frame, bus_x(index), low, high);
        cell.add(mim.stub.layer, bus);
        cell.pin(net, mim.stub.layer, bus);
    }

    // top-plate mesh between neighbouring active units
    let patch = frame.patch(rules);
    let strip = patch.width();
    let active = |row: usize, column: usize| grid.get(row).and_then(|line| line.get(column)).is_some_and(|slot| !slot.is_dummy());
    let middle = (grid.len() / 2, grid[0].len() / 2);
    let mut nearest: Option<(i64, Rect)> = None;
    for (row, line) in grid.iter().enumerate() {
        for column in 0..line.len() {
            if !active(row, column) {
                continue;
            }
            let at = centre(row, column);
            if active(row, column + 1) {
                let next = centre(row, column + 1);
                cell.add(mim.top_metal.layer, Rect::new(at.x + frame.top_metal.x1, at.y - strip / 2, next.x + frame.top_metal.x0, at.y + strip / 2));
            }
            if active(row + 1, column) {
                let next = centre(row + 1, column);
                cell.add(mim.top_metal.layer, Rect::new(at.x - strip / 2, at.y + frame.top_metal.y1, at.x + strip / 2, next.y + patch.y0));
            }
            let distance = (row as i64 - middle.0 as i64).pow(2) + (column as i64 - middle.1 as i64).pow(2);
            if nearest.is_none_or(|(best, _)| distance < best) {
                nearest = Some((distance, frame.top_metal.moved(at.x, at.y)));
            }
        }
    }
    let (_, rect) = nearest.ok_or_else(|| Error::Invalid(format!("{} has no active unit for its top-plate pin", name)))?;
    cell.pin(&array.top, mim.top_metal.layer, rect);
    cell.normalise();
    Ok(cell)
}

// ============================================================================
// Test cells
// ============================================================================

// Groups of 8, 4, 2, 1 and 1 units of the DAC size inside a 4 x 4 slot core.
pub fn test_array(kit: &dyn Kit) -> CapArray {
    let side = crate::sizing::capacitors::unit_side_nm(kit);
    let groups = [("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1), ("bd", 1)];
    CapArray {
        width: side,
        length: side,
        rows: 4,
        columns: 4,
        groups: groups.iter().map(|(net, units)| Group { net: net.to_string(), units: *units }).collect(),
        top: "top".into(),
        dummy: "vss".into(),
    }
}

// One group of C_int units of 4 x 4 um.
pub fn test_int_array() -> CapArray {
    let side = crate::sizing::capacitors::INT_UNIT_NM;
    CapArray {
        width: side,
        length: side,
        rows: 4,
        columns: 4,
        groups: vec![Group { net: "bot".into(), units: 16 }],
        top: "top".into(),
        dummy: "vss".into(),
    }
}
