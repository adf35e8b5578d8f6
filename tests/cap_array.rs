// ----------------------------------------------------------------------------
// cap_array.rs    MIM unit and unit-capacitor array tests
// ----------------------------------------------------------------------------

use pisgen::cell::Cell;
use pisgen::geom::Rect;
use pisgen::device::mim;
use pisgen::kit::{self, Kit, Layer};
use pisgen::netlist;
use pisgen::prim::cap_array::{self, CapArray, Group, Slot};

fn kits() -> Vec<Box<dyn Kit>> {
    vec![kit::by_name("sky130").unwrap(), kit::by_name("sg13g2").unwrap()]
}

fn array(rows: u32, columns: u32, groups: &[(&str, u32)]) -> CapArray {
    CapArray {
        width: 2000,
        length: 2000,
        rows,
        columns,
        groups: groups.iter().map(|(net, units)| Group { net: net.to_string(), units: *units }).collect(),
        top: "top".into(),
        dummy: "vss".into(),
    }
}

// Centroid of a group in half pitches from the centre of the inner slots.
fn centroid(grid: &[Vec<Slot>], index: usize) -> (i64, i64, i64) {
    let rows = grid.len() as i64;
    let columns = grid[0].len() as i64;
    let (mut y, mut x, mut count) = (0, 0, 0);
    for (row, line) in grid.iter().enumerate() {
        for (column, slot) in line.iter().enumerate() {
            if *slot == Slot::Group(index) {
                y += 2 * row as i64 - (rows - 1);
                x += 2 * column as i64 - (columns - 1);
                count += 1;
            }
        }
    }
    (y, x, count)
}

// ============================================================================
// Placement
// ============================================================================

#[test]
fn even_groups_have_their_centroid_at_the_centre() {
    for (rows, columns, groups) in [
        (4, 4, vec![("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1), ("bd", 1)]),
        (5, 5, vec![("b3", 8), ("b2", 6), ("b1", 4), ("b0", 2), ("bd", 1)]),
        (4, 6, vec![("a", 12), ("b", 6), ("c", 3), ("d", 1)]),
    ] {
        let description = array(rows, columns, &groups);
        let grid = description.inner().unwrap();
        for (index, (net, units)) in groups.iter().enumerate() {
            let (y, x, count) = centroid(&grid, index);
            assert_eq!(count, *units as i64, "{net}");
            if units % 2 == 0 {
                assert_eq!((y, x), (0, 0), "{net} in {rows} x {columns}");
            }
        }
    }
}

#[test]
fn odd_units_are_mirror_partners_or_take_the_centre() {
    let description = array(4, 4, &[("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1), ("bd", 1)]);
    let grid = description.inner().unwrap();
    let (first, second) = (centroid(&grid, 3), centroid(&grid, 4));
    assert_eq!((first.0 + second.0, first.1 + second.1), (0, 0));
    assert!(first.0.abs() <= 1 && first.1.abs() <= 1, "the single units sit next to the centre: {first:?}");

    let description = array(3, 3, &[("a", 4), ("b", 4), ("c", 1)]);
    let grid = description.inner().unwrap();
    assert_eq!(grid[1][1], Slot::Group(2));
}

#[test]
fn an_odd_unit_without_partner_or_centre_is_refused() {
    let error = array(2, 2, &[("a", 2), ("b", 1)]).inner().unwrap_err().to_string();
    assert!(error.contains("odd counts") && error.contains('b'), "{error}");
    let error = array(4, 4, &[("a", 3), ("b", 3), ("c", 3)]).inner().unwrap_err().to_string();
    assert!(error.contains("odd counts"), "{error}");
    assert!(array(3, 3, &[("a", 3), ("b", 3), ("c", 3)]).inner().is_ok());
}

#[test]
fn a_full_core_fits_and_one_unit_more_does_not() {
    assert!(array(4, 4, &[("a", 8), ("b", 8)]).inner().is_ok());
    let error = array(4, 4, &[("a", 8), ("b", 8), ("c", 2)]).inner().unwrap_err().to_string();
    assert!(error.contains("do not fit"), "{error}");
}

#[test]
fn bad_descriptions_are_refused() {
    for (description, words) in [
        (array(4, 4, &[("a", 0)]), "no unit"),
        (array(4, 4, &[("a", 2), ("a", 2)]), "named twice"),
        (array(4, 4, &[("top", 2)]), "named twice"),
        (array(4, 4, &[("vss", 2)]), "named twice"),
        (array(0, 4, &[("a", 2)]), "holds no unit"),
        (array(4, 4, &[]), "at least one group"),
    ] {
        let error = description.inner().unwrap_err().to_string();
        assert!(error.contains(words), "{error}");
    }
    let mut shared = array(4, 4, &[("a", 2)]);
    shared.dummy = "top".into();
    assert!(shared.inner().unwrap_err().to_string().contains("share net"));
}

#[test]
fn the_ring_is_whole_and_spares_are_dummies() {
    let description = array(3, 4, &[("a", 4), ("b", 2), ("c", 2)]);
    let grid = description.placement().unwrap();
    assert_eq!((grid.len(), grid[0].len()), (5, 6));
    for (row, line) in grid.iter().enumerate() {
        for (column, slot) in line.iter().enumerate() {
            let edge = row == 0 || row == 4 || column == 0 || column == 5;
            assert_eq!(edge, *slot == Slot::Ring, "slot {row} {column}");
        }
    }
    let spares = grid.iter().flatten().filter(|slot| **slot == Slot::Spare).count();
    assert_eq!(spares, 4);
    let capacitors = description.capacitors().unwrap();
    assert_eq!(capacitors.len(), 30);
    let dummies = capacitors.iter().filter(|capacitor| capacitor.top == "vss" && capacitor.bottom == "vss").count();
    assert_eq!(dummies, 22);
}

// ============================================================================
// Unit
// ============================================================================

#[test]
fn units_under_the_least_width_or_area_are_refused() {
    let sky130 = kit::by_name("sky130").unwrap();
    assert!(mim::frame(sky130.rules(), 1000, 1000, 2).is_ok());
    assert!(mim::frame(sky130.rules(), 990, 1000, 2).unwrap_err().to_string().contains("capm.1"));
    let sg13g2 = kit::by_name("sg13g2").unwrap();
    assert!(mim::frame(sg13g2.rules(), 1140, 1140, 2).unwrap_err().to_string().contains("MIM.f"));
    assert!(mim::frame(sg13g2.rules(), 1150, 1150, 2).is_ok());
    assert!(mim::frame(sg13g2.rules(), 1130, 2000, 2).unwrap_err().to_string().contains("MIM.a"));
    assert!(mim::frame(sg13g2.rules(), 2435, 2430, 2).unwrap_err().to_string().contains("grid"));
}

#[test]
fn cuts_below_the_plate_keep_their_space() {
    for kit in kits() {
        let rules = kit.rules();
        let frame = mim::frame(rules, 2000, 2000, 6).unwrap();
        let mim = &rules.mim;
        let plate_top = frame.plate_cut.y + mim.plate_cut.size.value / 2;
        assert!(frame.top.y0 - plate_top >= mim.plate_cut_space.value, "{}", kit.name());
        let tie_top = frame.tie_cut.y + mim.top_cut.size.value / 2;
        assert!(frame.top.y0 - tie_top >= mim.via_off_space.value, "{}", kit.name());
        assert!(frame.bottom.y0 <= frame.plate_cut.y - mim.plate_cut.size.value / 2 - mim.plate_cut.above.value);
        assert!(frame.pitch_y >= 6 * frame.track_pitch);
    }
}

#[test]
fn more_tracks_widen_the_pitch() {
    let kit = kit::by_name("sky130").unwrap();
    let few = mim::frame(kit.rules(), 2000, 2000, 2).unwrap();
    let many = mim::frame(kit.rules(), 2000, 2000, 20).unwrap();
    assert!(many.pitch_y >= 20 * many.track_pitch && many.pitch_y > few.pitch_y);
}

// ============================================================================
// Cells
// ============================================================================

fn count(cell: &Cell, layer: Layer) -> usize {
    cell.shapes_on(layer).count()
}

#[test]
fn test_arrays_draw_one_plate_and_one_line_a_unit() {
    for kit in kits() {
        for description in [cap_array::test_array(kit.as_ref()), cap_array::test_int_array()] {
            let cell = cap_array::cell(kit.as_ref(), "array", &description).unwrap();
            assert_eq!(count(&cell, Layer::MimTop), 36);
            assert_eq!(cell.capacitors.len(), 36);
            let text = netlist::subcircuit(kit.as_ref(), &cell);
            assert_eq!(text.lines().filter(|line| line.starts_with('X')).count(), 36);
            let side = kit.spice_length(description.width);
            assert!(text.contains("XC1_1 top b"), "{text}");
            assert!(text.contains(&format!("{} W={side} L={side}", kit.devices().mim)), "{text}");
            let pins: Vec<&str> = cell.pins.iter().map(|pin| pin.net.as_str()).collect();
            for port in cell.port_names() {
                assert!(pins.contains(&port.as_str()), "{port} has no pin");
            }
        }
    }
}

#[test]
fn the_dac_unit_has_the_size_of_the_plan() {
    assert_eq!(cap_array::test_array(kit::by_name("sky130").unwrap().as_ref()).width, 2000);
    assert_eq!(cap_array::test_array(kit::by_name("sg13g2").unwrap().as_ref()).width, 2430);
    assert_eq!(cap_array::test_int_array().width, 4000);
}

#[test]
fn capacitor_lines_put_the_top_plate_first() {
    let cell = {
        let mut cell = Cell::new("one");
        cell.capacitors.push(pisgen::cell::Capacitor { name: "C0".into(), top: "t".into(), bottom: "b".into(), width: 2000, length: 3000 });
        cell
    };
    let sky130 = kit::by_name("sky130").unwrap();
    assert_eq!(netlist::capacitor_line(sky130.as_ref(), &cell.capacitors[0]), "XC0 t b sky130_fd_pr__cap_mim_m3_1 W=2 L=3");
    let sg13g2 = kit::by_name("sg13g2").unwrap();
    assert_eq!(netlist::capacitor_line(sg13g2.as_ref(), &cell.capacitors[0]), "XC0 t b cap_cmim W=2u L=3u");
}

#[test]
fn the_plate_is_drawn_on_the_kits_bottom_plate_layer() {
    for kit in kits() {
        assert_eq!(kit.rules().mim.plate.layer, kit.mim_bottom_plate(), "{}", kit.name());
        let cell = cap_array::cell(kit.as_ref(), "array", &cap_array::test_array(kit.as_ref())).unwrap();
        assert_eq!(count(&cell, kit.mim_bottom_plate()), 36, "{}", kit.name());
    }
}

// Least space between plates that face each other over more than 1 um where
// one of them is wider than 0.39 um, the run and width of M5.e on
// ihp-sg13g2. Plates that touch or overlap are left out, because they merge
// into one shape with no space between them.
fn least_wide_space(plates: &[Rect]) -> Option<i64> {
    let mut least: Option<i64> = None;
    for (index, first) in plates.iter().enumerate() {
        for second in &plates[index + 1..] {
            let wide = first.width().min(first.height()) > 390 || second.width().min(second.height()) > 390;
            let run_y = first.y1.min(second.y1) - first.y0.max(second.y0);
            let run_x = first.x1.min(second.x1) - first.x0.max(second.x0);
            let gap_x = (second.x0 - first.x1).max(first.x0 - second.x1);
            let gap_y = (second.y0 - first.y1).max(first.y0 - second.y1);
            let facing = [(run_y, gap_x), (run_x, gap_y)];
            for (run, gap) in facing {
                if wide && run > 1000 && gap > 0 {
                    least = Some(least.map_or(gap, |old| old.min(gap)));
                }
            }
        }
    }
    least
}

#[test]
fn the_space_finder_sees_a_gap_just_under_the_wide_rule_in_either_order() {
    let left = Rect::new(0, 0, 3000, 3000);
    let right = Rect::new(3230, 0, 6000, 3000);
    let above = Rect::new(0, 3500, 3000, 6000);
    assert_eq!(least_wide_space(&[left, right, above]), Some(230));
    assert_eq!(least_wide_space(&[above, right, left]), Some(230));
    assert_eq!(least_wide_space(&[Rect::new(0, 0, 300, 3000), Rect::new(530, 0, 830, 3000)]), None);
}

// The kits' wide-metal spaces of the plate layer are M5.e (0.24 um) on
// ihp-sg13g2 and m3.3cd (0.4 um) on sky130A.
#[test]
fn neighbouring_bottom_plates_keep_the_wide_metal_space() {
    for (kit, least) in [(kit::by_name("sky130").unwrap(), 400), (kit::by_name("sg13g2").unwrap(), 240)] {
        for description in [cap_array::test_array(kit.as_ref()), cap_array::test_int_array()] {
            let cell = cap_array::cell(kit.as_ref(), "array", &description).unwrap();
            let plates: Vec<Rect> = cell.shapes_on(kit.mim_bottom_plate()).copied().collect();
            let space = least_wide_space(&plates).expect("neighbouring plates face each other");
            assert!(space >= least, "{}: plates {} nm apart, under {} nm", kit.name(), space, least);
        }
    }
}
