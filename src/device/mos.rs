// ----------------------------------------------------------------------------
// mos.rs    multi-finger MOS stack drawn from Rules
// ----------------------------------------------------------------------------

use crate::cell::Cell;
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
// Derived pitches
// ============================================================================

pub fn metal_strip(rules: &Rules) -> i64 {
    rules.via1.value + 2 * rules.met1_via1_enclosure_end.value
}

pub fn li_pad(rules: &Rules) -> i64 {
    rules.licon.value + 2 * rules.li_licon_enclosure.value
}

fn poly_pad(rules: &Rules) -> (i64, i64) {
    (
        rules.licon.value + 2 * rules.licon_poly_enclosure.value,
        rules.licon.value + 2 * rules.licon_poly_enclosure_end.value,
    )
}

// A margin of 100 nm above the tightest rule keeps every column clear of its
// neighbour's gate contact.
pub fn diffusion_width(rules: &Rules, length: i64) -> i64 {
    let need = [
        rules.licon.value + 2 * rules.licon_gate_space.value,
        poly_pad(rules).0 + rules.poly_space.value - length,
        li_pad(rules) + rules.li_space.value - length,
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

pub fn poly_bottom(rules: &Rules) -> i64 {
    -snap_up(rules.poly_endcap.value + 20, 10)
}

// Height of the gate-contact line above the top of the tallest diffusion.
pub fn gate_offset(rules: &Rules) -> i64 {
    let half = rules.licon.value / 2;
    let li_top = rules.li_licon_enclosure.value - rules.licon_diff_enclosure_end.value;
    let need = [
        rules.poly_licon_diff_space.value + half,
        rules.implant_diff_enclosure.value + rules.implant_poly_licon_space.value + half,
        li_top + rules.li_space.value + li_pad(rules) / 2,
        rules.met1_space.value + half + rules.met1_mcon_enclosure_end.value,
    ];
    snap_up(need.iter().copied().max().unwrap_or(0), 10)
}

// ============================================================================
// Checks
// ============================================================================

pub fn check_size(rules: &Rules, finger_width: i64, length: i64) -> Result<()> {
    let grid = 2 * rules.grid.value;
    for (what, value, minimum) in [("finger width", finger_width, &rules.mos_width), ("gate length", length, &rules.mos_length)] {
        if value < minimum.value {
            return Err(Error::TooSmall { what: what.into(), value_nm: value, minimum_nm: minimum.value, rule: minimum.name });
        }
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
    let sd = diffusion_width(rules, stack.length);
    let step = sd + stack.length;
    let width = stack_width(rules, stack);
    let diff = Rect::new(x0, 0, x0 + width, stack.finger_width);
    cell.add(Layer::Diff, diff);

    // gates
    let yc = top + gate_offset(rules);
    let (pad_x, pad_y) = poly_pad(rules);
    let licon = rules.licon.value;
    let mut gates = Vec::new();
    for (index, net) in stack.gates.iter().enumerate() {
        let left = x0 + sd + index as i64 * step;
        let x = left + stack.length / 2;
        cell.add(Layer::Poly, Rect::new(left, poly_bottom(rules), left + stack.length, yc));
        cell.add(Layer::Poly, Rect::centred(x, yc, pad_x, pad_y));
        cell.add(Layer::Licon, Rect::centred(x, yc, licon, licon));
        cell.add(Layer::Li, Rect::centred(x, yc, li_pad(rules), li_pad(rules)));
        cell.add(Layer::Mcon, Rect::centred(x, yc, rules.mcon.value, rules.mcon.value));
        let top = yc + rules.mcon.value / 2 + rules.met1_mcon_enclosure_end.value;
        gates.push(Contact { x, net: net.clone(), top });
    }

    // source and drain columns
    let pitch_y = licon + rules.licon_space.value.max(rules.mcon_space.value);
    let room = stack.finger_width - 2 * rules.licon_diff_enclosure_end.value - licon;
    let count = (room / pitch_y + 1).max(1);
    let span = (count - 1) * pitch_y + licon;
    let start = (stack.finger_width - span) / 2 / rules.grid.value * rules.grid.value;
    let mut diffusions = Vec::new();
    for (index, net) in stack.diffusions.iter().enumerate() {
        let x = x0 + sd / 2 + index as i64 * step;
        for row in 0..count {
            let y = start + row * pitch_y + licon / 2;
            cell.add(Layer::Licon, Rect::centred(x, y, licon, licon));
            cell.add(Layer::Mcon, Rect::centred(x, y, rules.mcon.value, rules.mcon.value));
        }
        let enclosure = rules.li_licon_enclosure.value;
        cell.add(Layer::Li, Rect::new(x - li_pad(rules) / 2, start - enclosure, x + li_pad(rules) / 2, start + span + enclosure));
        let top = start + span + rules.met1_mcon_enclosure_end.value;
        diffusions.push(Contact { x, net: net.clone(), top });
    }
    Ok(StackPins { gates, diffusions, diff })
}
