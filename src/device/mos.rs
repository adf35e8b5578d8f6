// ----------------------------------------------------------------------------
// mos.rs    multi-finger MOS stack drawn from Rules
// ----------------------------------------------------------------------------

use crate::cell::{Cell, Junction, Junctions, Mos};
use crate::geom::{snap_up, Rect};
use crate::kit::{Layer, MosKind, Rules};
use crate::{Error, Result};

// One diffusion strip. Finger i lies between diffusion regions i and i + 1.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Stack {
    pub kind: MosKind,
    pub finger_width: i64,
    pub length: i64,
    pub gates: Vec<String>,
    pub diffusions: Vec<String>,
}

impl Stack {
    // Finger pairs that share a drain between two sources, given as left
    // gate, right gate and drain, with a dummy finger at each end whose gate
    // is tied to the body.
    pub fn drain_sharing(kind: MosKind, finger_width: i64, length: i64, source: &str, body: &str, pairs: Vec<(String, String, String)>) -> Stack {
        let mut gates = vec![body.to_string()];
        let mut diffusions = vec![source.to_string(), source.to_string()];
        for (left, right, drain) in pairs {
            gates.push(left);
            gates.push(right);
            diffusions.push(drain);
            diffusions.push(source.to_string());
        }
        gates.push(body.to_string());
        diffusions.push(source.to_string());
        Stack { kind, finger_width, length, gates, diffusions }
    }

    // The same devices drawn right to left.
    pub fn mirrored(&self) -> Stack {
        let mut stack = self.clone();
        stack.gates.reverse();
        stack.diffusions.reverse();
        stack
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Contact {
    pub x: i64,
    pub net: String,
    pub top: i64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct StackPins {
    pub gates: Vec<Contact>,
    pub diffusions: Vec<Contact>,
    pub diff: Rect,
}

// ============================================================================
// Contacts
// ============================================================================

// A contact is the cut from diffusion or poly to the first conductor, which
// is the local interconnect where the kit has one and Metal1 elsewhere. The
// cut under Metal1 is then the local interconnect's own (mcon) or the contact
// itself.
pub fn metal1_cut(rules: &Rules) -> i64 {
    rules.local.as_ref().map_or(rules.contact.value, |local| local.cut.value)
}

// Enclosure and square pad of the first conductor over a contact.
fn pad_enclosure(rules: &Rules) -> i64 {
    rules.local.as_ref().map_or(rules.met1_cut_enclosure_end.value, |local| local.contact_enclosure.value)
}

pub fn contact_pad(rules: &Rules) -> i64 {
    rules.contact.value + 2 * pad_enclosure(rules)
}

fn pad_space(rules: &Rules) -> i64 {
    rules.local.as_ref().map_or(rules.met1_space.value, |local| local.space.value)
}

// Centre-to-centre step of contacts in a column or along a ring.
pub fn contact_pitch(rules: &Rules) -> i64 {
    let cut_space = rules.local.as_ref().map_or(0, |local| local.cut_space.value);
    rules.contact.value + rules.contact_space.value.max(cut_space)
}

// One contact with the cut above it up to Metal1 where the kit has local
// interconnect.
pub fn draw_contact(cell: &mut Cell, rules: &Rules, x: i64, y: i64) {
    let contact = rules.contact.value;
    cell.add(Layer::Contact, Rect::centred(x, y, contact, contact));
    if let Some(local) = &rules.local {
        cell.add(Layer::Mcon, Rect::centred(x, y, local.cut.value, local.cut.value));
    }
}

// Local interconnect over contacts. A kit without it gets its Metal1 from
// the router.
pub fn draw_local(cell: &mut Cell, rules: &Rules, rect: Rect) {
    if rules.local.is_some() {
        cell.add(Layer::Li, rect);
    }
}

// The block layer over a line of poly contacts from x0 to x1 at height yc,
// where the kit has one.
pub fn draw_poly_contact_block(cell: &mut Cell, rules: &Rules, x0: i64, x1: i64, yc: i64) {
    if let Some(block) = &rules.poly_contact_block {
        let half = rules.contact.value / 2 + block.enclosure.value;
        cell.add(Layer::Npc, Rect::new(x0 - half, yc - half, x1 + half, yc + half));
    }
}

// ============================================================================
// Derived pitches
// ============================================================================

pub fn metal_strip(rules: &Rules) -> i64 {
    rules.via1.value + 2 * rules.met1_via1_enclosure_end.value
}

fn poly_pad(rules: &Rules) -> (i64, i64) {
    (
        rules.contact.value + 2 * rules.contact_poly_enclosure.value,
        rules.contact.value + 2 * rules.contact_poly_enclosure_end.value,
    )
}

// A margin of 100 nm above the tightest rule keeps every column clear of its
// neighbour's gate contact.
pub fn diffusion_width(rules: &Rules, length: i64) -> i64 {
    let need = [
        rules.contact.value + 2 * rules.contact_gate_space.value,
        poly_pad(rules).0 + rules.poly_space.value - length,
        contact_pad(rules) + pad_space(rules) - length,
        metal_strip(rules) + rules.met1_space.value - length,
        rules.diff_extension.value,
    ];
    snap_up(need.iter().copied().max().unwrap_or(0) + 100, 10)
}

pub fn pitch(rules: &Rules, length: i64) -> i64 {
    diffusion_width(rules, length) + length
}

pub fn stack_width(rules: &Rules, stack: &Stack) -> i64 {
    let fingers = stack.gates.len() as i64;
    (fingers + 1) * diffusion_width(rules, stack.length) + fingers * stack.length
}

// Left and right edge of each diffusion region of a stack that starts at x0.
// The ends are as wide as the regions between gates.
pub fn regions(rules: &Rules, stack: &Stack, x0: i64) -> Vec<(i64, i64)> {
    let sd = diffusion_width(rules, stack.length);
    let step = sd + stack.length;
    (0..=stack.gates.len() as i64).map(|index| (x0 + index * step, x0 + index * step + sd)).collect()
}

pub fn poly_bottom(rules: &Rules) -> i64 {
    -snap_up(rules.poly_endcap.value + 20, 10)
}

// Height of the gate-contact line above the top of the tallest diffusion.
// The pads and Metal1 over the top diffusion contacts reach above the
// diffusion by their enclosure less the contact's.
pub fn gate_offset(rules: &Rules) -> i64 {
    let half = rules.contact.value / 2;
    let end = rules.contact_diff_enclosure_end.value;
    let pad_top = pad_enclosure(rules) - end;
    let metal_top = (rules.met1_cut_enclosure_end.value - end).max(0);
    let implant = rules
        .poly_contact_block
        .as_ref()
        .map_or(0, |block| rules.implant_diff_enclosure.value + block.implant_space.value + half);
    let need = [
        rules.poly_contact_diff_space.value + half,
        implant,
        pad_top + pad_space(rules) + contact_pad(rules) / 2,
        metal_top + rules.met1_space.value + metal1_cut(rules) / 2 + rules.met1_cut_enclosure_end.value,
    ];
    snap_up(need.iter().copied().max().unwrap_or(0), 10)
}

// ============================================================================
// Checks
// ============================================================================

// A finger must also hold one contact with its enclosure at both ends, which
// on ihp-sg13g2 is wider than the device minimum.
pub fn check_size(rules: &Rules, finger_width: i64, length: i64) -> Result<()> {
    let grid = 2 * rules.grid.value;
    let contacted = rules.contact.value + 2 * rules.contact_diff_enclosure_end.value;
    let checks = [
        ("finger width", finger_width, rules.mos_width.value, rules.mos_width.name),
        ("finger width", finger_width, contacted, rules.contact_diff_enclosure_end.name),
        ("gate length", length, rules.mos_length.value, rules.mos_length.name),
    ];
    for (what, value, minimum, rule) in checks {
        if value < minimum {
            return Err(Error::TooSmall { what: what.into(), value_nm: value, minimum_nm: minimum, rule });
        }
    }
    for (what, value) in [("finger width", finger_width), ("gate length", length)] {
        if value % grid != 0 {
            return Err(Error::OffGrid { what: what.into(), value_nm: value, grid_nm: grid });
        }
    }
    Ok(())
}

// ============================================================================
// Drawing
// ============================================================================

pub fn draw(cell: &mut Cell, rules: &Rules, stack: &Stack, x0: i64, top: i64) -> Result<StackPins> {
    check_size(rules, stack.finger_width, stack.length)?;
    if stack.gates.is_empty() || stack.diffusions.len() != stack.gates.len() + 1 {
        return Err(Error::Invalid(format!(
            "a stack of {} fingers needs {} diffusion nets, not {}",
            stack.gates.len(),
            stack.gates.len() + 1,
            stack.diffusions.len()
        )));
    }
    let regions = regions(rules, stack, x0);
    let diff = Rect::new(regions[0].0, 0, regions[regions.len() - 1].1, stack.finger_width);
    cell.add(Layer::Diff, diff);

    // gates
    let yc = top + gate_offset(rules);
    let (pad_x, pad_y) = poly_pad(rules);
    let pad = contact_pad(rules);
    let mut gates = Vec::new();
    for (net, &(_, left)) in stack.gates.iter().zip(&regions) {
        let x = left + stack.length / 2;
        cell.add(Layer::Poly, Rect::new(left, poly_bottom(rules), left + stack.length, yc));
        cell.add(Layer::Poly, Rect::centred(x, yc, pad_x, pad_y));
        draw_contact(cell, rules, x, yc);
        draw_local(cell, rules, Rect::centred(x, yc, pad, pad));
        let top = yc + metal1_cut(rules) / 2 + rules.met1_cut_enclosure_end.value;
        gates.push(Contact { x, net: net.clone(), top });
    }

    // source and drain columns
    let contact = rules.contact.value;
    let pitch_y = contact_pitch(rules);
    let room = stack.finger_width - 2 * rules.contact_diff_enclosure_end.value - contact;
    let count = (room / pitch_y + 1).max(1);
    let span = (count - 1) * pitch_y + contact;
    let start = (stack.finger_width - span) / 2 / rules.grid.value * rules.grid.value;
    let mut diffusions = Vec::new();
    for (net, &(left, right)) in stack.diffusions.iter().zip(&regions) {
        let x = (left + right) / 2;
        for row in 0..count {
            draw_contact(cell, rules, x, start + row * pitch_y + contact / 2);
        }
        let enclosure = pad_enclosure(rules);
        draw_local(cell, rules, Rect::new(x - pad / 2, start - enclosure, x + pad / 2, start + span + enclosure));
        let top = start + span - contact / 2 + metal1_cut(rules) / 2 + rules.met1_cut_enclosure_end.value;
        diffusions.push(Contact { x, net: net.clone(), top });
    }
    Ok(StackPins { gates, diffusions, diff })
}

// ============================================================================
// Junctions
// ============================================================================

// Diffusion that one side of a finger owns, in square nanometres and
// nanometres.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Piece {
    pub net: String,
    pub area: i64,
    pub perimeter: i64,
}

// The left and right diffusion of each finger. A region between two gates is
// split between its fingers and an end region belongs wholly to its one
// finger. A perimeter holds the gate edge and leaves out the line that
// splits a shared region, as Magic extracts it and as both kits' models read
// it (sky130A permod = 1, ihp-sg13g2 swjuncap = 3).
pub fn pieces(rules: &Rules, stack: &Stack) -> Vec<(Piece, Piece)> {
    let regions = regions(rules, stack, 0);
    let last = regions.len() - 1;
    let height = stack.finger_width;
    let piece = |index: usize| {
        let (left, right) = regions[index];
        let end = index == 0 || index == last;
        let (span, outer) = if end { (right - left, height) } else { ((right - left) / 2, 0) };
        Piece { net: stack.diffusions[index].clone(), area: span * height, perimeter: height + 2 * span + outer }
    };
    (0..last).map(|index| (piece(index), piece(index + 1))).collect()
}

fn owns(device: &Mos, stack: &Stack, gate: &str, left: &str, right: &str) -> bool {
    device.kind == stack.kind
        && device.finger_width == stack.finger_width
        && device.length == stack.length
        && device.gate == gate
        && ((device.drain == left && device.source == right) || (device.drain == right && device.source == left))
}

// Gives each device the junctions of one unit, the sum over its drawn fingers
// divided by its units. Where drain and source are one net, as on a dummy,
// each takes half of every piece.
pub fn assign_junctions(rules: &Rules, stacks: &[&Stack], devices: &mut [Mos]) -> Result<()> {
    let mut sums = vec![Junctions::default(); devices.len()];
    let mut drawn = vec![0u32; devices.len()];
    for stack in stacks {
        for (gate, (left, right)) in stack.gates.iter().zip(pieces(rules, stack)) {
            let owners: Vec<usize> =
                (0..devices.len()).filter(|&index| owns(&devices[index], stack, gate, &left.net, &right.net)).collect();
            let index = match owners[..] {
                [index] => index,
                [] => {
                    return Err(Error::Invalid(format!(
                        "a finger of gate {} between {} and {} belongs to no device",
                        gate, left.net, right.net
                    )))
                }
                _ => {
                    let names: Vec<&str> = owners.iter().map(|&index| devices[index].name.as_str()).collect();
                    return Err(Error::Invalid(format!(
                        "a finger of gate {} between {} and {} fits {}",
                        gate,
                        left.net,
                        right.net,
                        names.join(" and ")
                    )));
                }
            };
            let device = &devices[index];
            let sum = &mut sums[index];
            for piece in [&left, &right] {
                let share = if device.drain == device.source {
                    0.5
                } else if piece.net == device.drain {
                    1.0
                } else {
                    0.0
                };
                for (junction, part) in [(&mut sum.drain, share), (&mut sum.source, 1.0 - share)] {
                    junction.area += part * piece.area as f64;
                    junction.perimeter += part * piece.perimeter as f64;
                }
            }
            drawn[index] += 1;
        }
    }
    for ((device, sum), count) in devices.iter_mut().zip(sums).zip(drawn) {
        if count != device.total_fingers() {
            return Err(Error::Invalid(format!(
                "{} has {} fingers in the netlist but {} drawn",
                device.name,
                device.total_fingers(),
                count
            )));
        }
        let units = device.units as f64;
        let unit = |junction: Junction| Junction { area: junction.area / units, perimeter: junction.perimeter / units };
        device.junctions = Some(Junctions { drain: unit(sum.drain), source: unit(sum.source) });
    }
    Ok(())
}
