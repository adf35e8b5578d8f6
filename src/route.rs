// ----------------------------------------------------------------------------
// route.rs    device rows, shielded tracks and mirrored columns
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cell::Cell;
use crate::device::mos::{self, Stack};
use crate::geom::{snap_up, Rect};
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
const COLUMN_PITCH:  i64 = 800;
const COLUMN_WIDTH:  i64 = 400;
const COLUMN_LENGTH: i64 = 1000;
const SHARED_GAP:    i64 = 800;

// Devices of one type in one row, centred on x = 0, inside their own guard
// ring. A row drawn for a differential circuit lists its stacks mirror-wise.
#[derive(Debug, Clone)]
pub struct Row {
    pub kind: MosKind,
    pub stacks: Vec<Stack>,
    pub ring_net: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Reach {
    Pins,
    Full,
}

#[derive(Debug, Clone)]
struct Track {
    net: String,
    y: i64,
    x0: i64,
    x1: i64,
    reach: Reach,
}


// ============================================================================
// Rows
// ============================================================================

struct DrawnRow {
    tracks: Vec<Track>,
    outer: Rect,
}

// Columns and pairs that every row needs to know before it lays its tracks.
struct Plan {
    columns: Vec<(i64, String)>,
    pairs: Vec<(String, String)>,
    lanes: Vec<(String, usize)>,
}

impl Plan {
    fn partner(&self, net: &str) -> Option<&str> {
        self.pairs.iter().find_map(|(left, right)| {
            if left == net {
                Some(right.as_str())
            } else if right == net {
                Some(left.as_str())
            } else {
                None
            }
        })
    }

    fn span(&self, net: &str, contacts: &[mos::Contact]) -> (i64, i64) {
        let xs: Vec<i64> = contacts
            .iter()
            .filter(|contact| contact.net == net)
            .map(|contact| contact.x)
            .chain(self.columns.iter().filter(|(_, column)| column == net).map(|(x, _)| *x))
            .collect();
        (*xs.iter().min().unwrap(), *xs.iter().max().unwrap())
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Item {
    Shield,
    Lane(Vec<String>),
}

// Lanes of one group of tracks. The two nets of a pair share a lane where
// their extents are apart, as in mirrored rows, so that each meets the mirror
// image of the other's neighbours. Where they overlap each takes two lanes in
// the order A B shield B A, between shields, which gives both nets the same
// neighbours and the same mean distance from the devices.
fn lanes(plan: &Plan, contacts: &[mos::Contact]) -> Vec<Item> {
    let mut nets: Vec<String> = Vec::new();
    for contact in contacts {
        if !nets.contains(&contact.net) {
            nets.push(contact.net.clone());
        }
    }
    let mut items: Vec<Item> = Vec::new();
    let mut placed: Vec<String> = Vec::new();
    for net in &nets {
        if placed.contains(net) {
            continue;
        }
        placed.push(net.clone());
        match plan.partner(net).filter(|partner| nets.iter().any(|other| other == partner)) {
            Some(partner) => {
                placed.push(partner.to_string());
                let (a, b) = (plan.span(net, contacts), plan.span(partner, contacts));
                if a.1 + SHARED_GAP <= b.0 || b.1 + SHARED_GAP <= a.0 {
                    items.push(Item::Lane(vec![net.clone(), partner.to_string()]));
                } else {
                    if items.last() != Some(&Item::Shield) {
                        items.push(Item::Shield);
                    }
                    items.push(Item::Lane(vec![net.clone()]));
                    items.push(Item::Lane(vec![partner.to_string()]));
                    items.push(Item::Shield);
                    items.push(Item::Lane(vec![partner.to_string()]));
                    items.push(Item::Lane(vec![net.clone()]));
                    items.push(Item::Shield);
                }
            }
            None => {
                let count = plan.lanes.iter().find(|(wide, _)| wide == net).map_or(1, |(_, count)| (*count).max(1));
                for _ in 0..count {
                    items.push(Item::Lane(vec![net.clone()]));
                }
            }
        }
    }
    items
}

// Lanes of each net, and the farthest lane that its strips reach. The strips
// of a pair reach the farthest lane of either net, so that both nets carry
// the same length of Metal1.
fn depths(plan: &Plan, items: &[Item]) -> BTreeMap<String, (Vec<usize>, usize)> {
    let mut lanes_of: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (index, item) in items.iter().enumerate() {
        if let Item::Lane(nets) = item {
            for net in nets {
                lanes_of.entry(net.clone()).or_default().push(index);
            }
        }
    }
    lanes_of
        .iter()
        .map(|(net, own)| {
            let partner = plan.partner(net).and_then(|partner| lanes_of.get(partner));
            let reach = own.iter().chain(partner.into_iter().flatten()).copied().max().unwrap();
            (net.clone(), (own.clone(), reach))
        })
        .collect()
}

// Left edge of each stack of a row centred on x = 0.
fn stack_lefts(rules: &Rules, row: &Row) -> Vec<i64> {
    let width: i64 = row.stacks.iter().map(|stack| mos::stack_width(rules, stack) + STACK_GAP).sum::<i64>() - STACK_GAP;
    let mut x = -(width / 2) / 5 * 5;
    let mut lefts = Vec::new();
    for stack in &row.stacks {
        lefts.push(x);
        x += mos::stack_width(rules, stack) + STACK_GAP;
    }
    lefts
}

// Widest extent, over the rows, of the stacks that a net touches.
fn extent(rules: &Rules, rows: &[Row], net: &str) -> i64 {
    rows.iter()
        .map(|row| {
            let touched: Vec<(i64, i64)> = row
                .stacks
                .iter()
                .zip(stack_lefts(rules, row))
                .filter(|(stack, _)| stack.gates.iter().chain(&stack.diffusions).any(|other| other == net))
                .map(|(stack, left)| (left, left + mos::stack_width(rules, stack)))
                .collect();
            let low = touched.iter().map(|(left, _)| *left).min().unwrap_or(0);
            let high = touched.iter().map(|(_, right)| *right).max().unwrap_or(0);
            high - low
        })
        .max()
        .unwrap_or(0)
}

fn draw_row(cell: &mut Cell, rules: &Rules, row: &Row, plan: &Plan, base: i64) -> Result<DrawnRow> {
    let mut part = Cell::new("row");
    let top = row.stacks.iter().map(|stack| stack.finger_width).max().unwrap_or(0);
    let lefts = stack_lefts(rules, row);
    let left = lefts[0];
    let mut gates = Vec::new();
    let mut diffusions = Vec::new();
    for (stack, x) in row.stacks.iter().zip(&lefts) {
        let pins = mos::draw(&mut part, rules, stack, *x, top)?;
        gates.extend(pins.gates);
        diffusions.extend(pins.diffusions);
    }
    let right = lefts.last().unwrap() + mos::stack_width(rules, row.stacks.last().unwrap());
    let strip = mos::metal_strip(rules);
    let via = rules.via1.value;
    let yc = top + mos::gate_offset(rules);

    // implant and poly-contact block, where the kit draws them
    let enclosure = rules.implant_diff_enclosure.value;
    if let Some(implant) = rules.implants.over(row.kind == MosKind::N) {
        part.add(implant, Rect::new(left - enclosure, -enclosure, right + enclosure, top + enclosure));
    }
    let first = gates.iter().map(|gate| gate.x).min().unwrap_or(0);
    let last = gates.iter().map(|gate| gate.x).max().unwrap_or(0);
    mos::draw_poly_contact_block(&mut part, rules, first, last, yc);

    // Gate lanes count upwards from the contact line, diffusion lanes
    // downwards.
    let mut tracks: Vec<Track> = Vec::new();
    let cut_reach = mos::metal1_cut(rules) / 2 + rules.met1_cut_enclosure_end.value;
    let gate_base = snap_up(yc + cut_reach + TRACK_PITCH / 2 - strip / 2, 10);
    let diffusion_base = mos::poly_bottom(rules) - TRACK_PITCH / 2 + strip / 2;
    let cut_bottom = yc - cut_reach;
    for (contacts, upward) in [(&gates, true), (&diffusions, false)] {
        let items = lanes(plan, contacts);
        let depth = depths(plan, &items);
        let lane_y = |index: usize| {
            let offset = (index as i64 + 1) * TRACK_PITCH;
            if upward { gate_base + offset } else { diffusion_base - offset }
        };
        for contact in contacts.iter() {
            let (own, reach) = &depth[&contact.net];
            let end = lane_y(*reach);
            let strip_rect = if upward {
                Rect::new(contact.x - strip / 2, cut_bottom, contact.x + strip / 2, end + strip / 2)
            } else {
                Rect::new(contact.x - strip / 2, end - strip / 2, contact.x + strip / 2, contact.top)
            };
            part.add(Layer::Met1, strip_rect);
            for lane in own {
                part.add(Layer::Via1, Rect::centred(contact.x, lane_y(*lane), via, via));
            }
        }
        for (index, item) in items.iter().enumerate() {
            let y = lane_y(index);
            match item {
                Item::Shield => tracks.push(Track { net: row.ring_net.clone(), y, x0: 0, x1: 0, reach: Reach::Full }),
                Item::Lane(nets) => {
                    for net in nets {
                        let (mut x0, mut x1) = plan.span(net, contacts);
                        // Tracks of an overlapping pair run the same length,
                        // though one net's outermost pin lies further out.
                        if let (1, Some(partner)) = (nets.len(), plan.partner(net)) {
                            if depth.contains_key(partner) {
                                let other = plan.span(partner, contacts);
                                x0 = x0.min(other.0);
                                x1 = x1.max(other.1);
                            }
                        }
                        tracks.push(Track { net: net.clone(), y, x0, x1, reach: Reach::Pins });
                    }
                }
            }
        }
    }

    // guard ring, tied to a full-width strap along its lower side
    let content = part.bbox();
    let low = tracks.iter().map(|track| track.y).min().unwrap() - strip / 2;
    let high = tracks.iter().map(|track| track.y).max().unwrap() + strip / 2;
    let inner = Rect::new(content.x0, content.y0.min(low), content.x1, content.y1.max(high)).grown(RING_MARGIN);
    let drawn = guard_ring::draw(&mut part, rules, &Ring { well: row.kind, inner });
    let corner = 2 * guard_ring::tap_width(rules);
    for x in [drawn.line.x0 + corner, drawn.line.x1 - corner] {
        part.add(Layer::Via1, Rect::centred(x, drawn.line.y0, via, via));
    }
    tracks.push(Track { net: row.ring_net.clone(), y: drawn.line.y0, x0: 0, x1: 0, reach: Reach::Full });

    // shift into place
    let dy = base - drawn.outer.y0;
    for shape in part.shapes {
        cell.add(shape.layer, shape.rect.moved(0, dy));
    }
    for track in &mut tracks {
        track.y += dy;
    }
    Ok(DrawnRow { tracks, outer: drawn.outer.moved(0, dy) })
}

// ============================================================================
// Columns
// ============================================================================

// Slot k lies at x = k * COLUMN_PITCH. Odd slots hold supply shields, so
// every signal column has a shield on each side. Slot 0 goes to the net
// whose devices lie closest about the centre, the pairs follow mirrored, and
// the other nets take single slots outward, inside their own tracks.
fn slots(cell: &Cell, signals: &[(String, i64)], supplies: &[String]) -> Vec<(i64, String)> {
    let paired: Vec<&(String, String)> = cell
        .pairs
        .iter()
        .filter(|(left, right)| signals.iter().any(|(net, _)| net == left) && signals.iter().any(|(net, _)| net == right))
        .collect();
    let mut single: Vec<&(String, i64)> =
        signals.iter().filter(|(net, _)| !paired.iter().any(|(left, right)| left == net || right == net)).collect();
    single.sort_by_key(|(net, width)| (*width, net.clone()));
    // Slot 0 stays empty when no single net needs it, so that the first pair
    // never lands on one slot from both sides.
    let mut placed = Vec::new();
    let mut next = 2;
    if let Some((net, _)) = single.first() {
        placed.push((0, net.clone()));
    }
    for (left, right) in paired {
        placed.push((-next, left.clone()));
        placed.push((next, right.clone()));
        next += 2;
    }
    for (index, (net, _)) in single.iter().skip(1).enumerate() {
        let slot = next + 2 * (index as i64 / 2);
        placed.push((if index % 2 == 0 { -slot } else { slot }, net.clone()));
    }
    let widest = placed.iter().map(|(slot, _)| slot.abs()).max().unwrap_or(0);
    for odd in (1..=widest + 1).step_by(2) {
        let net = supplies[(odd / 2) as usize % supplies.len()].clone();
        placed.push((-odd, net.clone()));
        placed.push((odd, net));
    }
    placed
}

// ============================================================================
// Assembly
// ============================================================================

// Places the rows bottom to top on one centre line, then joins each net that
// has more than one track, and every port, by Metal3 columns above the rows.
pub fn assemble(cell: &mut Cell, kit: &dyn Kit, rows: &[Row]) -> Result<()> {
    let rules = kit.rules();
    let strip = mos::metal_strip(rules);

    // junctions of the drawn fingers
    let stacks: Vec<&Stack> = rows.iter().flat_map(|row| &row.stacks).collect();
    mos::assign_junctions(rules, &stacks, &mut cell.devices)?;

    // nets that need columns: those in more than one group of tracks, and ports
    let mut supplies: Vec<String> = Vec::new();
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for row in rows {
        if !supplies.contains(&row.ring_net) {
            supplies.push(row.ring_net.clone());
        }
        for group in [
            row.stacks.iter().flat_map(|stack| stack.gates.iter()).collect::<std::collections::BTreeSet<_>>(),
            row.stacks.iter().flat_map(|stack| stack.diffusions.iter()).collect::<std::collections::BTreeSet<_>>(),
        ] {
            for net in group {
                *count.entry(net.clone()).or_default() += 1;
            }
        }
    }
    let ports = cell.port_names();
    for port in &ports {
        if !count.contains_key(port) && !supplies.contains(port) {
            return Err(Error::Invalid(format!("port {} of {} reaches no device", port, cell.name)));
        }
    }
    let signals: Vec<(String, i64)> = count
        .iter()
        .filter(|(net, groups)| !supplies.contains(net) && (**groups > 1 || ports.contains(net)))
        .map(|(net, _)| (net.clone(), extent(rules, rows, net)))
        .collect();
    let columns: Vec<(i64, String)> =
        slots(cell, &signals, &supplies).into_iter().map(|(slot, net)| (slot * COLUMN_PITCH, net)).collect();
    let plan = Plan { columns: columns.clone(), pairs: cell.pairs.clone(), lanes: cell.lanes.clone() };

    // rows
    let mut tracks = Vec::new();
    let mut base = 0;
    let mut span = Rect::new(0, 0, 0, 0);
    for row in rows {
        let drawn = draw_row(cell, rules, row, &plan, base)?;
        base = drawn.outer.y1 + ROW_GAP;
        span = span.union(&drawn.outer);
        tracks.extend(drawn.tracks);
    }
    let widest = columns.iter().map(|(x, _)| x.abs()).max().unwrap_or(0) + COLUMN_WIDTH / 2;
    let reach = rules.via2.value / 2 + rules.met2_via2_enclosure_end.value;
    let x0 = span.x0.min(-widest - reach);
    let x1 = span.x1.max(widest + reach);

    // track extents
    for track in &mut tracks {
        if supplies.contains(&track.net) {
            track.reach = Reach::Full;
        }
        match track.reach {
            Reach::Full => {
                track.x0 = x0;
                track.x1 = x1;
            }
            Reach::Pins => {
                let margin = if columns.iter().any(|(_, net)| *net == track.net) { reach.max(strip / 2) } else { strip / 2 };
                track.x0 -= margin;
                track.x1 += margin;
                // A track to a single pin grows about its centre to the
                // kit's least Metal2 area.
                let least = snap_up((rules.met2_area.value + strip - 1) / strip, 10);
                let short = snap_up(least - (track.x1 - track.x0), 10) / 2;
                if short > 0 {
                    track.x0 -= short;
                    track.x1 += short;
                }
            }
        }
        cell.add(Layer::Met2, Rect::new(track.x0, track.y - strip / 2, track.x1, track.y + strip / 2));
    }

    // columns and their vias
    let via2 = rules.via2.value;
    let overhang = via2 / 2 + rules.met3_via2_enclosure.value.max(100);
    let mut labelled: Vec<String> = Vec::new();
    let mut ordered = columns.clone();
    ordered.sort_by_key(|(x, _)| *x);
    for (x, net) in ordered {
        let ys: Vec<i64> = tracks
            .iter()
            .filter(|track| track.net == net && track.x0 <= x - reach && x + reach <= track.x1)
            .map(|track| track.y)
            .collect();
        if ys.is_empty() {
            return Err(Error::Invalid(format!("column of {} in {} meets none of its tracks", net, cell.name)));
        }
        for y in &ys {
            cell.add(Layer::Via2, Rect::centred(x, *y, via2, via2));
        }
        // A pair's two columns span the tracks of both nets, so they have the
        // same length.
        let partner = plan.partner(&net).map(str::to_string).unwrap_or_else(|| net.clone());
        let reached: Vec<i64> = tracks
            .iter()
            .filter(|track| supplies.contains(&net) || track.net == net || track.net == partner)
            .map(|track| track.y)
            .collect();
        let (low, high) = (reached.iter().min().unwrap() - overhang, reached.iter().max().unwrap() + overhang);
        let short = (COLUMN_LENGTH - (high - low)).max(0) / 2;
        let column = Rect::new(x - COLUMN_WIDTH / 2, low - short, x + COLUMN_WIDTH / 2, high + short);
        cell.add(Layer::Met3, column);
        if ports.contains(&net) && !labelled.contains(&net) {
            cell.pin(&net, Layer::Met3, column);
            labelled.push(net);
        }
    }
    for port in &ports {
        if !labelled.contains(port) {
            return Err(Error::Invalid(format!("port {} of {} has no column", port, cell.name)));
        }
    }
    cell.normalise();
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn signals(names: &[&str]) -> Vec<(String, i64)> {
        names.iter().map(|name| (name.to_string(), 1000)).collect()
    }

    fn no_slot_twice(placed: &[(i64, String)]) {
        let mut slots: Vec<i64> = placed.iter().map(|(slot, _)| *slot).collect();
        slots.sort();
        let count = slots.len();
        slots.dedup();
        assert_eq!(slots.len(), count, "{placed:?}");
    }

    #[test]
    fn pairs_alone_take_two_slots_each() {
        let mut cell = Cell::new("pairs");
        cell.pair("a", "b");
        let placed = slots(&cell, &signals(&["a", "b"]), &["vss".to_string()]);
        no_slot_twice(&placed);
        assert!(placed.contains(&(-2, "a".to_string())) && placed.contains(&(2, "b".to_string())));
    }

    #[test]
    fn single_nets_and_pairs_never_share_a_slot() {
        let mut cell = Cell::new("mixed");
        cell.pair("p", "q");
        let placed = slots(&cell, &signals(&["p", "q", "tail", "clk", "clkb"]), &["vss".to_string(), "vdd".to_string()]);
        no_slot_twice(&placed);
        assert!(placed.iter().all(|(slot, net)| (slot % 2 == 0) != (net == "vss" || net == "vdd")));
    }
}
