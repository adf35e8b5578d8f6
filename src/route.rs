// ----------------------------------------------------------------------------
// route.rs    device rows, guard rings and the track channel
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::{Cell, Direction};
use crate::device::mos::{self, Stack};
use crate::geom::{bounding, snap_up, Rect};
use crate::kit::{Kit, Layer, MosKind, Rules};
use crate::prim::guard_ring::{self, Ring};
use crate::{Error, Result};

// ============================================================================
// Drawing constants
// ============================================================================

const TRACK_PITCH:   i64 = 500;
const STACK_GAP:     i64 = 600;
const RING_MARGIN:   i64 = 600;
const ROW_GAP:       i64 = 1400;
const CHANNEL_GAP:   i64 = 1200;
const COLUMN_PITCH:  i64 = 800;
const COLUMN_WIDTH:  i64 = 400;
const COLUMN_LENGTH: i64 = 1000;

// Devices of one type in one row inside their own guard ring.
#[derive(Debug, Clone)]
pub struct Row {
    pub kind: MosKind,
    pub stacks: Vec<Stack>,
    pub ring_net: String,
}

#[derive(Debug, Clone)]
struct Track {
    net: String,
    y: i64,
    x0: i64,
    x1: i64,
}

// ============================================================================
// Rows
// ============================================================================

struct DrawnRow {
    tracks: Vec<Track>,
    outer: Rect,
    right: i64,
}

fn draw_row(cell: &mut Cell, rules: &Rules, row: &Row, base: i64) -> Result<DrawnRow> {
    let mut part = Cell::new("row");
    let top = row.stacks.iter().map(|stack| stack.finger_width).max().unwrap_or(0);
    let mut x = 0;
    let mut gates = Vec::new();
    let mut diffusions = Vec::new();
    for stack in &row.stacks {
        let pins = mos::draw(&mut part, rules, stack, x, top)?;
        gates.extend(pins.gates);
        diffusions.extend(pins.diffusions);
        x += mos::stack_width(rules, stack) + STACK_GAP;
    }
    let width = x - STACK_GAP;
    let strip = mos::metal_strip(rules);
    let via = rules.via1.value;
    let yc = top + mos::gate_offset(rules);

    // implant and poly-contact block
    let enclosure = rules.implant_diff_enclosure.value;
    let implant = match row.kind {
        MosKind::N => Layer::Nimplant,
        MosKind::P => Layer::Pimplant,
    };
    part.add(implant, Rect::new(-enclosure, -enclosure, width + enclosure, top + enclosure));
    let npc = rules.licon.value / 2 + rules.npc_licon_enclosure.value;
    let first = gates.iter().map(|gate| gate.x).min().unwrap_or(0);
    let last = gates.iter().map(|gate| gate.x).max().unwrap_or(0);
    part.add(Layer::Npc, Rect::new(first - npc, yc - npc, last + npc, yc + npc));

    // tracks
    let mut tracks: Vec<Track> = Vec::new();
    let mut gate_nets: Vec<String> = Vec::new();
    for gate in &gates {
        if !gate_nets.contains(&gate.net) {
            gate_nets.push(gate.net.clone());
        }
    }
    let mut diffusion_nets: Vec<String> = Vec::new();
    for contact in &diffusions {
        if !diffusion_nets.contains(&contact.net) {
            diffusion_nets.push(contact.net.clone());
        }
    }
    let gate_base = snap_up(yc + rules.mcon.value / 2 + rules.met1_mcon_enclosure_end.value + TRACK_PITCH - strip / 2, 10);
    for (index, net) in gate_nets.iter().enumerate() {
        let y = gate_base + index as i64 * TRACK_PITCH;
        let xs: Vec<i64> = gates.iter().filter(|gate| &gate.net == net).map(|gate| gate.x).collect();
        for gate in gates.iter().filter(|gate| &gate.net == net) {
            part.add(Layer::Met1, Rect::new(gate.x - strip / 2, yc - rules.mcon.value / 2 - rules.met1_mcon_enclosure_end.value, gate.x + strip / 2, y + strip / 2));
            part.add(Layer::Via1, Rect::centred(gate.x, y, via, via));
        }
        tracks.push(Track { net: net.clone(), y, x0: xs.iter().min().unwrap() - strip / 2, x1: xs.iter().max().unwrap() + strip / 2 });
    }
    let diffusion_base = mos::poly_bottom(rules) - TRACK_PITCH + strip / 2;
    for (index, net) in diffusion_nets.iter().enumerate() {
        let y = diffusion_base - index as i64 * TRACK_PITCH;
        let xs: Vec<i64> = diffusions.iter().filter(|contact| &contact.net == net).map(|contact| contact.x).collect();
        for contact in diffusions.iter().filter(|contact| &contact.net == net) {
            part.add(Layer::Met1, Rect::new(contact.x - strip / 2, y - strip / 2, contact.x + strip / 2, contact.top));
            part.add(Layer::Via1, Rect::centred(contact.x, y, via, via));
        }
        tracks.push(Track { net: net.clone(), y, x0: xs.iter().min().unwrap() - strip / 2, x1: xs.iter().max().unwrap() + strip / 2 });
    }

    // guard ring
    let content = bounding(part.shapes.iter().map(|shape| shape.rect)).unwrap();
    let track_box = bounding(tracks.iter().map(|track| Rect::new(track.x0, track.y - strip / 2, track.x1, track.y + strip / 2)));
    let inner = track_box.map_or(content, |boxed| boxed.union(&content)).grown(RING_MARGIN);
    let ring = Ring { well: row.kind, inner };
    let drawn = guard_ring::draw(&mut part, rules, &ring);
    tracks.push(Track { net: row.ring_net.clone(), y: drawn.contact.y, x0: drawn.contact.x - strip / 2, x1: drawn.contact.x + strip / 2 });
    part.add(Layer::Via1, Rect::centred(drawn.contact.x, drawn.contact.y, via, via));

    // shift into place
    let dy = base - drawn.outer.y0;
    for shape in part.shapes {
        cell.add(shape.layer, shape.rect.moved(0, dy));
    }
    for track in &mut tracks {
        track.y += dy;
    }
    Ok(DrawnRow { tracks, outer: drawn.outer.moved(0, dy), right: drawn.outer.x1 })
}

// ============================================================================
// Assembly
// ============================================================================

// Places the rows bottom to top, then joins every net that has more than one
// track, and every port, by a Metal3 column in a channel right of the rows.
pub fn assemble(cell: &mut Cell, kit: &dyn Kit, rows: &[Row]) -> Result<()> {
    let rules = kit.rules()?;
    let strip = mos::metal_strip(rules);
    let mut tracks = Vec::new();
    let mut base = 0;
    let mut right = 0;
    for row in rows {
        let drawn = draw_row(cell, rules, row, base)?;
        base = drawn.outer.y1 + ROW_GAP;
        right = right.max(drawn.right);
        tracks.extend(drawn.tracks);
    }

    // columns
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for track in &tracks {
        *count.entry(track.net.clone()).or_default() += 1;
    }
    let mut column_nets: Vec<String> = cell.port_names();
    for port in &column_nets {
        if !count.contains_key(port) {
            return Err(Error::Invalid(format!("port {} of {} reaches no device", port, cell.name)));
        }
    }
    for (net, tracks_of_net) in &count {
        if *tracks_of_net > 1 && !column_nets.contains(net) {
            column_nets.push(net.clone());
        }
    }
    let channel = snap_up(right + CHANNEL_GAP, 10);
    let via2 = rules.via2.value;
    let reach = via2 / 2 + rules.met2_via2_enclosure_end.value;
    let overhang = via2 / 2 + rules.met3_via2_enclosure.value.max(100);
    for (index, net) in column_nets.iter().enumerate() {
        let x = channel + index as i64 * COLUMN_PITCH + COLUMN_WIDTH / 2;
        let ys: Vec<i64> = tracks.iter().filter(|track| &track.net == net).map(|track| track.y).collect();
        for track in tracks.iter_mut().filter(|track| &track.net == net) {
            track.x1 = x + reach;
            cell.add(Layer::Via2, Rect::centred(x, track.y, via2, via2));
        }
        let (low, high) = (ys.iter().min().unwrap() - overhang, ys.iter().max().unwrap() + overhang);
        let short = (COLUMN_LENGTH - (high - low)).max(0) / 2;
        let column = Rect::new(x - COLUMN_WIDTH / 2, low - short, x + COLUMN_WIDTH / 2, high + short);
        cell.add(Layer::Met3, column);
        if cell.ports.iter().any(|port| &port.net == net) {
            cell.pin(net, Layer::Met3, column);
        }
    }
    for track in &tracks {
        cell.add(Layer::Met2, Rect::new(track.x0, track.y - strip / 2, track.x1, track.y + strip / 2));
    }
    cell.normalise();
    Ok(())
}

pub fn is_supply(direction: Direction) -> bool {
    matches!(direction, Direction::Supply | Direction::Ground)
}
