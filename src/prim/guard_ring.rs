// ----------------------------------------------------------------------------
// guard_ring.rs    closed tap ring with contacts and Metal1
// ----------------------------------------------------------------------------

use crate::cell::{Cell, Direction, Mos};
use crate::device::mos::{self, Stack};
use crate::geom::{Point, Rect};
use crate::kit::{Kit, Layer, MosKind, Rules};
use crate::route::{self, Row};
use crate::Result;

// A ring for NMOS is p-tap in the substrate, one for PMOS is n-tap in an
// n-well that also covers everything inside.
#[derive(Debug, Clone, Copy)]
pub struct Ring {
    pub well: MosKind,
    pub inner: Rect,
}

#[derive(Debug, Clone, Copy)]
pub struct DrawnRing {
    pub outer: Rect,
    pub line: Rect,
}

fn frame_sides(outer: Rect, width: i64) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect::new(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
        Rect::new(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width),
    ]
}

fn frame(cell: &mut Cell, layer: Layer, outer: Rect, width: i64) {
    for side in frame_sides(outer, width) {
        cell.add(layer, side);
    }
}

fn positions(from: i64, to: i64, step: i64) -> Vec<i64> {
    let mut found = Vec::new();
    let mut at = from;
    while at <= to - step {
        found.push(at);
        at += step;
    }
    found.push(to);
    found
}

pub fn tap_width(rules: &Rules) -> i64 {
    rules.contact.value + 2 * rules.contact_tap_enclosure_end.value
}

pub fn draw(cell: &mut Cell, rules: &Rules, ring: &Ring) -> DrawnRing {
    let width = tap_width(rules);
    let half = width / 2;
    let line = ring.inner.grown(half);
    let tap = ring.inner.grown(width);
    frame(cell, Layer::Tap, tap, width);

    // contacts
    let step = mos::contact_pitch(rules);
    let mut points = Vec::new();
    for x in positions(line.x0, line.x1, step) {
        points.push(Point::new(x, line.y0));
        points.push(Point::new(x, line.y1));
    }
    let sides = positions(line.y0, line.y1, step);
    for y in &sides[1..sides.len() - 1] {
        if *y > line.y1 - step {
            continue;
        }
        points.push(Point::new(line.x0, *y));
        points.push(Point::new(line.x1, *y));
    }
    for point in &points {
        mos::draw_contact(cell, rules, point.x, point.y);
    }
    let pad = mos::contact_pad(rules);
    for side in frame_sides(line.grown(pad / 2), pad) {
        mos::draw_local(cell, rules, side);
    }
    let metal = mos::metal_strip(rules);
    frame(cell, Layer::Met1, line.grown(metal / 2), metal);

    // implant and well
    let enclosure = rules.implant_diff_enclosure.value;
    if let Some(implant) = rules.implants.over(ring.well == MosKind::P) {
        frame(cell, implant, tap.grown(enclosure), width + 2 * enclosure);
    }
    let mut outer = tap.grown(enclosure);
    if ring.well == MosKind::P {
        let well = tap.grown(rules.nwell_pdiff_enclosure.value);
        cell.add(Layer::Nwell, well);
        outer = outer.union(&well);
    }
    DrawnRing { outer, line }
}

// ============================================================================
// Test cell
// ============================================================================

// One NMOS of two fingers inside a p-tap ring.
pub fn test_cell(kit: &dyn Kit) -> Result<Cell> {
    let mut cell = Cell::new("guard_ring");
    for (net, direction) in [("d", Direction::Inout), ("g", Direction::Input), ("s", Direction::Inout), ("vss", Direction::Ground)] {
        cell.port(net, direction);
    }
    let device = Mos {
        name: "M0".into(),
        kind: MosKind::N,
        drain: "d".into(),
        gate: "g".into(),
        source: "s".into(),
        body: "vss".into(),
        finger_width: 1000,
        length: 150,
        fingers: 2,
        units: 1,
        junctions: None,
    };
    let stack = Stack {
        kind: MosKind::N,
        finger_width: device.finger_width,
        length: device.length,
        gates: vec!["g".into(); 2],
        diffusions: vec!["s".into(), "d".into(), "s".into()],
    };
    cell.devices.push(device);
    route::assemble(&mut cell, kit, &[Row { kind: MosKind::N, stacks: vec![stack], ring_net: "vss".into() }])?;
    Ok(cell)
}
