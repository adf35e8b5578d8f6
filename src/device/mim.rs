// ----------------------------------------------------------------------------
// mim.rs    MIM capacitor unit drawn from Rules
// ----------------------------------------------------------------------------

use crate::cell::Cell;
use crate::geom::{snap_up, Point, Rect};
use crate::kit::{Cut, Rules};
use crate::{Error, Result};

// A dummy ties its top plate to its own bottom plate through a cut off the
// plate. Every unit draws the same metal, so an active unit and a dummy
// differ only in that cut.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Active,
    Dummy,
}

// Shapes of one unit about the centre of its top plate. The bottom plate
// reaches below the top plate far enough to hold the cut down to the stub
// and the dummy's tie.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Frame {
    pub width: i64,
    pub length: i64,
    pub top: Rect,
    pub bottom: Rect,
    pub top_cuts: Vec<Point>,
    pub top_metal: Rect,
    pub tie_cut: Point,
    pub plate_cut: Point,
    pub pitch_x: i64,
    pub pitch_y: i64,
    pub track_pitch: i64,
    pub track_width: i64,
    pub stub_width: i64,
}

// ============================================================================
// Checks
// ============================================================================

pub fn check_size(rules: &Rules, width: i64, length: i64) -> Result<()> {
    let mim = &rules.mim;
    for (what, value) in [("MIM width", width), ("MIM length", length)] {
        if value < mim.top_width.value {
            return Err(Error::TooSmall { what: what.into(), value_nm: value, minimum_nm: mim.top_width.value, rule: mim.top_width.name });
        }
        if value % 10 != 0 {
            return Err(Error::OffGrid { what: what.into(), value_nm: value, grid_nm: 10 });
        }
    }
    let area = width as i128 * length as i128;
    if area < mim.top_area.value as i128 {
        return Err(Error::Invalid(format!(
            "a MIM of {} x {} nm is under the least area of {} um2 ({})",
            width,
            length,
            mim.top_area.value as f64 / 1e6,
            mim.top_area.name
        )));
    }
    Ok(())
}

// ============================================================================
// Frame
// ============================================================================

// Cut centres in a square array inside a box, at the cut's own pitch.
fn cut_array(cut: &Cut, inside: Rect) -> Vec<Point> {
    let size = cut.size.value;
    let step = size + cut.space.value;
    let count = |span: i64| ((span - size) / step + 1).max(1);
    let (columns, rows) = (count(inside.width()), count(inside.height()));
    let span_x = (columns - 1) * step;
    let span_y = (rows - 1) * step;
    let centre = inside.centre();
    let mut points = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            points.push(Point::new(centre.x - span_x / 2 + column * step, centre.y - span_y / 2 + row * step));
        }
    }
    points
}

fn around(points: &[Point], half: i64) -> Rect {
    let x0 = points.iter().map(|point| point.x).min().unwrap_or(0);
    let x1 = points.iter().map(|point| point.x).max().unwrap_or(0);
    let y0 = points.iter().map(|point| point.y).min().unwrap_or(0);
    let y1 = points.iter().map(|point| point.y).max().unwrap_or(0);
    Rect::new(x0 - half, y0 - half, x1 + half, y1 + half)
}

pub fn frame(rules: &Rules, width: i64, length: i64, tracks: usize) -> Result<Frame> {
    check_size(rules, width, length)?;
    let mim = &rules.mim;
    let top = Rect::new(-width / 2, -length / 2, width / 2, length / 2);

    // top plate cuts and top metal
    let top_cut = &mim.top_cut;
    let top_cuts = cut_array(top_cut, top.grown(-mim.via_enclosure.value));
    let metal_width = snap_up(mim.top_metal.width.value.max(top_cut.pad_above()), 10);
    let mut top_metal = around(&top_cuts, top_cut.size.value / 2 + top_cut.above.value);
    top_metal = top_metal.union(&Rect::centred(0, 0, metal_width, metal_width));

    // cuts below the top plate
    let plate_cut = &mim.plate_cut;
    let plate_y = top.y0 - mim.plate_cut_space.value - plate_cut.size.value / 2;
    let tie_y = top.y0 - mim.via_off_space.value - top_cut.size.value / 2;
    let enclosure = mim.bottom_enclosure.value;
    let reach = (plate_y - plate_cut.size.value / 2 - plate_cut.above.value).min(tie_y - top_cut.size.value / 2 - top_cut.below.value);
    let bottom = Rect::new(top.x0 - enclosure, -snap_up(-reach, 10), top.x1 + enclosure, top.y1 + enclosure);
    let plate_x = bottom.x0 + plate_cut.above.value + plate_cut.size.value / 2;
    let plate_x = plate_x.max(bottom.x0 + plate_cut.pad_below() / 2);
    let tie_cut = Point::new(0, tie_y);
    let plate_cut_at = Point::new(plate_x, plate_y);

    // stubs and tracks
    let track_cut = &mim.track_cut;
    let track_width = snap_up(mim.track.width.value.max(track_cut.pad_below()), 10);
    let track_pitch = track_width + mim.track.space.value.max(track_cut.space.value);
    let stub_width = snap_up(mim.stub.width.value.max(track_cut.pad_above()).max(plate_cut.pad_below()), 10);

    // pitches
    let patch_bottom = tie_y - top_cut.size.value / 2 - top_cut.above.value;
    let patch_width = metal_width.max(top_cut.pad_above());
    let stub_reach = (tracks.max(1) as i64 - 1) * track_pitch + stub_width + mim.stub.space.value;
    let cut_reach_y = |centre: i64, size: i64, space: i64| length / 2 - (centre - size / 2) + space;
    let need_x = [
        width + mim.top_space.value,
        bottom.width() + mim.plate.space.value,
        width + 2 * enclosure + mim.plate_space.value,
        width / 2 + bottom.x1 + mim.unrelated_space.value,
        top_metal.width().max(patch_width) + mim.top_metal.space.value,
        width / 2 - (plate_x - plate_cut.size.value / 2) + mim.plate_cut_space.value,
        top_metal.width() / 2 + width / 2 + mim.metal_plate_space.value,
    ];
    let need_y = [
        length + mim.top_space.value,
        bottom.height() + mim.plate.space.value,
        length + 2 * enclosure + mim.plate_space.value,
        length / 2 - bottom.y0 + mim.unrelated_space.value,
        bottom.y1 + length / 2 + mim.unrelated_space.value,
        top_metal.y1 - patch_bottom + mim.top_metal.space.value,
        cut_reach_y(plate_y, plate_cut.size.value, mim.plate_cut_space.value),
        cut_reach_y(tie_y, top_cut.size.value, mim.via_off_space.value),
        length / 2 - patch_bottom + mim.metal_plate_space.value,
        tracks as i64 * track_pitch,
        stub_reach,
    ];
    let pitch = |need: &[i64]| snap_up(need.iter().copied().max().unwrap_or(0), 20);
    Ok(Frame {
        width,
        length,
        top,
        bottom,
        top_cuts,
        top_metal,
        tie_cut,
        plate_cut: plate_cut_at,
        pitch_x: pitch(&need_x),
        pitch_y: pitch(&need_y),
        track_pitch,
        track_width,
        stub_width,
    })
}

impl Frame {
    // Top metal over the plate and down to the tie, the same on every unit.
    pub fn patch(&self, rules: &Rules) -> Rect {
        let cut = &rules.mim.top_cut;
        let width = self.top_metal.width().min(snap_up(rules.mim.top_metal.width.value.max(cut.pad_above()), 10));
        let bottom = self.tie_cut.y - cut.size.value / 2 - cut.above.value;
        Rect::new(-width / 2, bottom, width / 2, self.top_metal.y1)
    }
}

// ============================================================================
// Drawing
// ============================================================================

fn square(cell: &mut Cell, cut: &Cut, at: Point) {
    cell.add(cut.layer, Rect::centred(at.x, at.y, cut.size.value, cut.size.value));
}

// One unit with its top plate centred on the given point.
pub fn draw(cell: &mut Cell, rules: &Rules, frame: &Frame, centre: Point, role: Role) {
    let mim = &rules.mim;
    let shift = |rect: Rect| rect.moved(centre.x, centre.y);
    let point = |at: Point| Point::new(at.x + centre.x, at.y + centre.y);
    cell.add(crate::kit::Layer::MimTop, shift(frame.top));
    cell.add(mim.plate.layer, shift(frame.bottom));
    for cut in &frame.top_cuts {
        square(cell, &mim.top_cut, point(*cut));
    }
    cell.add(mim.top_metal.layer, shift(frame.top_metal));
    cell.add(mim.top_metal.layer, shift(frame.patch(rules)));
    if role == Role::Dummy {
        square(cell, &mim.top_cut, point(frame.tie_cut));
    }
    square(cell, &mim.plate_cut, point(frame.plate_cut));
}
