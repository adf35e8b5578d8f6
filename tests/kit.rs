// ----------------------------------------------------------------------------
// kit.rs    kit lookup, rule tables and bad-input errors
// ----------------------------------------------------------------------------

use pisgen::block;
use pisgen::device::mos;
use pisgen::export;
use pisgen::kit::{self, Cut, Kit, Layer, Local, Metal, MimRules, MosKind, PolyContactBlock, Rule, Rules};
use pisgen::prim::{current_mirror, matched_pair};
use pisgen::Error;

fn sky130() -> Box<dyn Kit> {
    kit::by_name("sky130A").unwrap()
}

fn sg13g2() -> Box<dyn Kit> {
    kit::by_name("ihp-sg13g2").unwrap()
}

// ============================================================================
// Kit names
// ============================================================================

#[test]
fn unknown_kit_is_rejected_with_the_accepted_names() {
    let Err(error) = kit::by_name("nokit") else { panic!("nokit must be rejected") };
    let text = error.to_string();
    assert!(matches!(error, Error::UnknownKit { .. }));
    assert!(text.contains("nokit"), "{text}");
    for name in ["sky130A", "ihp-sg13g2"] {
        assert!(text.contains(name), "{text} does not name {name}");
    }
}

#[test]
fn long_and_short_names_give_the_same_kit() {
    assert_eq!(kit::by_name("sky130").unwrap().name(), "sky130A");
    assert_eq!(kit::by_name("sg13g2").unwrap().name(), "ihp-sg13g2");
}

#[test]
fn ihp_names_its_devices_and_draws_every_cell() {
    let ihp = sg13g2();
    let names = ihp.devices();
    assert_eq!((names.nmos, names.pmos, names.mim), ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"));
    assert_eq!(ihp.layer(Layer::Met1, kit::Purpose::Drawing), Some((8, 0)));
    let cells = block::all(ihp.as_ref()).unwrap_or_else(|error| panic!("ihp-sg13g2 must draw every cell: {error}"));
    let drawn: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(drawn, ["matched_pair", "switch", "guard_ring", "comparator", "current_mirror", "current_mirror_p", "cap_array", "cint_array"]);
}

#[test]
fn mim_bottom_plate_differs_between_kits() {
    let (sky130, ihp) = (sky130(), sg13g2());
    assert_eq!(sky130.mim_bottom_plate(), Layer::Met3);
    assert_eq!(ihp.mim_bottom_plate(), Layer::Met5);
    assert_ne!(sky130.mim_bottom_plate(), ihp.mim_bottom_plate());
    assert_eq!(sky130.devices().mim, "sky130_fd_pr__cap_mim_m3_1");
}

// ============================================================================
// Rule tables
// ============================================================================

// Every field is listed, so that a rule added to Rules without a place here
// stops the build instead of going unchecked.
fn named_rules(rules: &Rules) -> Vec<(&'static str, Rule)> {
    let Rules {
        grid,
        mos_width,
        mos_length,
        diff_width,
        diff_space,
        poly_width,
        poly_space,
        poly_diff_space,
        poly_endcap,
        diff_extension,
        contact,
        contact_space,
        contact_diff_enclosure,
        contact_diff_enclosure_end,
        contact_tap_enclosure_end,
        contact_gate_space,
        contact_poly_enclosure,
        contact_poly_enclosure_end,
        poly_contact_diff_space,
        local,
        poly_contact_block,
        met1_width,
        met1_space,
        met1_cut_enclosure_end,
        via1,
        via1_space,
        met1_via1_enclosure_end,
        met2_width,
        met2_space,
        met2_via1_enclosure_end,
        met2_area,
        via2,
        via2_space,
        met2_via2_enclosure_end,
        met3_width,
        met3_space,
        met3_via2_enclosure,
        implants: _,
        implant_diff_enclosure,
        implant_width,
        implant_space,
        nwell_width,
        nwell_space,
        nwell_pdiff_enclosure,
        nwell_ndiff_space,
        mim,
    } = rules.clone();
    let mut named = vec![
        ("grid",                       grid),
        ("mos_width",                  mos_width),
        ("mos_length",                 mos_length),
        ("diff_width",                 diff_width),
        ("diff_space",                 diff_space),
        ("poly_width",                 poly_width),
        ("poly_space",                 poly_space),
        ("poly_diff_space",            poly_diff_space),
        ("poly_endcap",                poly_endcap),
        ("diff_extension",             diff_extension),
        ("contact",                    contact),
        ("contact_space",              contact_space),
        ("contact_diff_enclosure",     contact_diff_enclosure),
        ("contact_diff_enclosure_end", contact_diff_enclosure_end),
        ("contact_tap_enclosure_end",  contact_tap_enclosure_end),
        ("contact_gate_space",         contact_gate_space),
        ("contact_poly_enclosure",     contact_poly_enclosure),
        ("contact_poly_enclosure_end", contact_poly_enclosure_end),
        ("poly_contact_diff_space",    poly_contact_diff_space),
        ("met1_width",                 met1_width),
        ("met1_space",                 met1_space),
        ("met1_cut_enclosure_end",     met1_cut_enclosure_end),
        ("via1",                       via1),
        ("via1_space",                 via1_space),
        ("met1_via1_enclosure_end",    met1_via1_enclosure_end),
        ("met2_width",                 met2_width),
        ("met2_space",                 met2_space),
        ("met2_via1_enclosure_end",    met2_via1_enclosure_end),
        ("met2_area",                  met2_area),
        ("via2",                       via2),
        ("via2_space",                 via2_space),
        ("met2_via2_enclosure_end",    met2_via2_enclosure_end),
        ("met3_width",                 met3_width),
        ("met3_space",                 met3_space),
        ("met3_via2_enclosure",        met3_via2_enclosure),
        ("implant_diff_enclosure",     implant_diff_enclosure),
        ("implant_width",              implant_width),
        ("implant_space",              implant_space),
        ("nwell_width",                nwell_width),
        ("nwell_space",                nwell_space),
        ("nwell_pdiff_enclosure",      nwell_pdiff_enclosure),
        ("nwell_ndiff_space",          nwell_ndiff_space),
    ];

    // optional layers
    if let Some(Local { width, space, contact_enclosure, cut, cut_space }) = local {
        named.extend([
            ("local.width",             width),
            ("local.space",             space),
            ("local.contact_enclosure", contact_enclosure),
            ("local.cut",               cut),
            ("local.cut_space",         cut_space),
        ]);
    }
    if let Some(PolyContactBlock { enclosure, implant_space }) = poly_contact_block {
        named.extend([
            ("poly_contact_block.enclosure",     enclosure),
            ("poly_contact_block.implant_space", implant_space),
        ]);
    }

    // MIM and its wiring
    let MimRules {
        top_width,
        top_space,
        top_area,
        bottom_enclosure,
        plate_space,
        unrelated_space,
        via_enclosure,
        via_off_space,
        plate_cut_space,
        metal_plate_space,
        plate,
        top_cut,
        top_metal,
        plate_cut,
        stub,
        track_cut,
        track,
    } = mim;
    named.extend([
        ("mim.top_width",         top_width),
        ("mim.top_space",         top_space),
        ("mim.top_area",          top_area),
        ("mim.bottom_enclosure",  bottom_enclosure),
        ("mim.plate_space",       plate_space),
        ("mim.unrelated_space",   unrelated_space),
        ("mim.via_enclosure",     via_enclosure),
        ("mim.via_off_space",     via_off_space),
        ("mim.plate_cut_space",   plate_cut_space),
        ("mim.metal_plate_space", metal_plate_space),
    ]);
    for (level, Metal { layer: _, width, space, area }) in [("plate", plate), ("top_metal", top_metal), ("stub", stub), ("track", track)] {
        named.extend([(leak(format!("mim.{level}.width")), width), (leak(format!("mim.{level}.space")), space), (leak(format!("mim.{level}.area")), area)]);
    }
    for (level, Cut { layer: _, size, space, below, above }) in [("top_cut", top_cut), ("plate_cut", plate_cut), ("track_cut", track_cut)] {
        named.extend([
            (leak(format!("mim.{level}.size")), size),
            (leak(format!("mim.{level}.space")), space),
            (leak(format!("mim.{level}.below")), below),
            (leak(format!("mim.{level}.above")), above),
        ]);
    }
    named
}

fn leak(text: String) -> &'static str {
    Box::leak(text.into_boxed_str())
}

#[test]
fn every_rule_is_named_positive_and_on_grid() {
    for kit in [sky130(), sg13g2()] {
        let rules = kit.rules();
        assert_eq!(rules.grid.value, 5, "{} grid", kit.name());
        for (field, rule) in named_rules(rules) {
            assert!(!rule.name.trim().is_empty(), "{} {field} has no rule name", kit.name());
            assert!(rule.value > 0, "{} {field} ({}) is {} nm", kit.name(), rule.name, rule.value);

            // met2_area is in square nanometres
            if field.ends_with("_area") {
                continue;
            }
            assert_eq!(rule.value % rules.grid.value, 0, "{} {field} ({}) of {} nm is off grid", kit.name(), rule.name, rule.value);
        }
    }
}

// ============================================================================
// Sizes under the kit minimum
// ============================================================================

fn too_small(kit: &dyn Kit, width: i64, length: i64) -> (i64, &'static str) {
    match mos::check_size(kit.rules(), width, length) {
        Err(Error::TooSmall { minimum_nm, rule, .. }) => (minimum_nm, rule),
        other => panic!("{} {width} x {length} nm must be too small, got {other:?}", kit.name()),
    }
}

#[test]
fn width_just_under_the_minimum_fails() {
    let kit = sky130();
    assert!(mos::check_size(kit.rules(), 420, 150).is_ok());
    assert_eq!(too_small(kit.as_ref(), 410, 150).0, 420);
}

// The contacted finger (Cnt.a plus Cnt.c at both ends) is wider than Act.a.
#[test]
fn width_just_under_the_contacted_minimum_fails_on_ihp() {
    let kit = sg13g2();
    assert!(mos::check_size(kit.rules(), 300, 130).is_ok());
    assert_eq!(too_small(kit.as_ref(), 290, 130), (300, "Cnt.c"));
    assert_eq!(too_small(kit.as_ref(), 140, 130), (150, "Act.a"));
}

#[test]
fn length_just_under_the_minimum_fails() {
    let kit = sky130();
    assert!(mos::check_size(kit.rules(), 1000, 150).is_ok());
    assert_eq!(too_small(kit.as_ref(), 1000, 140), (150, "poly.1a"));
}

#[test]
fn length_just_under_the_minimum_fails_on_ihp() {
    let kit = sg13g2();
    assert!(mos::check_size(kit.rules(), 1000, 130).is_ok());
    assert_eq!(too_small(kit.as_ref(), 1000, 120), (130, "Gat.a1"));
}

#[test]
fn pair_under_the_minimum_width_draws_nothing() {
    for (kit, width) in [(sky130(), 400), (sg13g2(), 290)] {
        let mut pair = matched_pair::test_pair(4, 4);
        pair.finger_width = width;
        let error = matched_pair::test_cell(kit.as_ref(), "small", &pair).expect_err("a finger under the minimum must fail");
        assert!(matches!(error, Error::TooSmall { .. }), "{}: {error}", kit.name());
    }
}

#[test]
fn off_grid_length_fails() {
    for kit in [sky130(), sg13g2()] {
        let result = mos::check_size(kit.rules(), 1000, 155);
        assert!(matches!(result, Err(Error::OffGrid { .. })), "{}: {result:?}", kit.name());
    }
}

// ============================================================================
// Finger counts
// ============================================================================

#[test]
fn finger_counts_that_abba_cannot_use_fail() {
    for (ratio, fingers) in [(4, 2), (1, 3), (4, 0), (0, 4), (2, 2)] {
        let pair = matched_pair::test_pair(ratio, fingers);
        let error = pair.stack().err().unwrap_or_else(|| panic!("1:{ratio} with {fingers} fingers must fail"));
        assert!(matches!(error, Error::Fingers { .. }), "{error}");
    }
}

#[test]
fn ratios_one_three_and_four_build() {
    let kit = sky130();
    for (ratio, fingers) in [(1, 2), (3, 2), (3, 4), (4, 4)] {
        let pair = matched_pair::test_pair(ratio, fingers);
        matched_pair::test_cell(kit.as_ref(), "pair", &pair).unwrap_or_else(|error| panic!("1:{ratio}: {error}"));
    }
}

// A unit of 2 fingers is one drain-sharing pair, which an even row cannot
// centre, so 1:1 and 1:3 need 4 fingers while 1:2 and 1:4 take 2.
#[test]
fn mirror_finger_counts_that_cannot_be_placed_fail() {
    let cases = [
        (1, 2, "multiple of 4"),
        (3, 2, "multiple of 4"),
        (3, 6, "multiple of 4"),
        (4, 3, "even number of fingers"),
        (4, 1, "even number of fingers"),
        (4, 0, "even number of fingers"),
        (0, 4, "1:1 or more"),
    ];
    let kit = sky130();
    for (ratio, fingers, reason) in cases {
        let mirror = current_mirror::test_mirror(MosKind::N, ratio, fingers);
        let error = current_mirror::test_cell(kit.as_ref(), "mirror", &mirror)
            .err()
            .unwrap_or_else(|| panic!("1:{ratio} with {fingers} fingers must fail"));
        let text = error.to_string();
        assert!(matches!(error, Error::Fingers { .. }), "{text}");
        assert!(text.contains(reason), "1:{ratio} with {fingers} fingers: {text}");
        assert!(text.contains(&format!("{fingers} fingers a unit at ratio 1:{ratio}")), "{text}");
    }
}

#[test]
fn mirror_finger_counts_next_to_the_refused_ones_build() {
    for kit in [sky130(), sg13g2()] {
        for (ratio, fingers) in [(1, 4), (2, 2), (3, 4), (3, 8), (4, 2), (4, 4), (5, 4), (2, 6), (1, 8)] {
            for kind in [MosKind::N, MosKind::P] {
                let mirror = current_mirror::test_mirror(kind, ratio, fingers);
                current_mirror::test_cell(kit.as_ref(), "mirror", &mirror)
                    .unwrap_or_else(|error| panic!("{} {kind:?} 1:{ratio} with {fingers} fingers: {error}", kit.name()));
            }
        }
    }
}

#[test]
fn mirror_under_the_minimum_size_draws_nothing() {
    for (kit, width, length) in [(sky130(), 410, 500), (sg13g2(), 290, 500), (sky130(), 1000, 140), (sg13g2(), 1000, 120)] {
        let mut mirror = current_mirror::test_mirror(MosKind::P, 4, 4);
        mirror.finger_width = width;
        mirror.length = length;
        let error = current_mirror::test_cell(kit.as_ref(), "small", &mirror).expect_err("a finger under the minimum must fail");
        assert!(matches!(error, Error::TooSmall { .. }), "{}: {error}", kit.name());
    }
}

// ============================================================================
// Output folder
// ============================================================================

#[test]
fn unwritable_output_folder_fails_and_writes_nothing() {
    let kit = sky130();
    let scratch = std::env::temp_dir().join(format!("pisgen-unwritable-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&scratch);
    std::fs::create_dir_all(&scratch).unwrap();
    let blocker = scratch.join("blocker");
    std::fs::write(&blocker, b"a file where a folder is wanted").unwrap();
    let cells = block::all(kit.as_ref()).unwrap();
    let error = export::write_views(kit.as_ref(), &cells, &blocker.join("out")).expect_err("writing below a file must fail");
    assert!(matches!(error, Error::Output { .. }), "{error}");
    let left: Vec<_> = std::fs::read_dir(&scratch).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    assert_eq!(left, vec![std::ffi::OsString::from("blocker")]);
    std::fs::remove_dir_all(&scratch).unwrap();
}

#[test]
fn written_views_leave_no_temporary_file() {
    let kit = sky130();
    let scratch = std::env::temp_dir().join(format!("pisgen-views-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&scratch);
    let cells = block::all(kit.as_ref()).unwrap();
    let written = export::write_views(kit.as_ref(), &cells, &scratch).unwrap();
    assert_eq!(written.len(), 4 * cells.len());
    for path in &written {
        assert!(path.is_file(), "{} missing", path.display());
        assert!(!path.with_extension("partial").exists());
    }
    std::fs::remove_dir_all(&scratch).unwrap();
}

#[test]
fn odd_clock_buffer_fingers_are_refused() {
    let kit = sky130();
    let mut sizes = pisgen::block::comparator::first_cut();
    sizes.clock_n.2 = 3;
    let error = pisgen::block::comparator::comparator(kit.as_ref(), &sizes).expect_err("3 fingers cannot be split in two");
    assert!(error.to_string().contains("MCLKN"), "{error}");
}

// ============================================================================
// Comparator of the input-stage study
// ============================================================================

fn capacitors(cell: &pisgen::cell::Cell) -> Vec<(String, String)> {
    cell.devices
        .iter()
        .filter(|device| device.name.starts_with("MC") && !device.name.starts_with("MCLK"))
        .map(|device| (device.name.clone(), device.gate.clone()))
        .collect()
}

#[test]
fn sized_comparator_loads_its_integration_nodes_on_sky130() {
    use pisgen::block::comparator;
    let kit = sky130();
    let cell = comparator::comparator(kit.as_ref(), &comparator::sized(kit.as_ref())).unwrap();
    let mut found: Vec<String> = capacitors(&cell).into_iter().map(|(name, gate)| format!("{name}:{gate}")).collect();
    found.sort();
    assert_eq!(found, ["MCLP:lp", "MCLQ:lq", "MCP:p", "MCQ:q"]);
    for device in cell.devices.iter().filter(|device| found.iter().any(|entry| entry.starts_with(&format!("{}:", device.name)))) {
        assert_eq!((device.drain.as_str(), device.source.as_str(), device.body.as_str()), ("vss", "vss", "vss"), "{}", device.name);
        assert_eq!(device.kind, MosKind::N, "{}", device.name);
    }
    let tail = cell.devices.iter().find(|device| device.name == "MTAIL").unwrap();
    assert_eq!(tail.source, "vss");
}

#[test]
fn sized_comparator_limits_its_tail_by_a_capacitor_on_ihp() {
    use pisgen::block::comparator;
    let kit = sg13g2();
    let cell = comparator::comparator(kit.as_ref(), &comparator::sized(kit.as_ref())).unwrap();
    let found: Vec<(String, String)> = capacitors(&cell);
    assert_eq!(found, [("MCT".to_string(), "ct".to_string())]);
    let device = |name: &str| cell.devices.iter().find(|device| device.name == name).unwrap().clone();
    let (tail, capacitor, reset) = (device("MTAIL"), device("MCT"), device("MRCT"));
    assert_eq!((tail.drain.as_str(), tail.source.as_str()), ("tail", "ct"));
    assert_eq!(capacitor.kind, MosKind::P);
    assert_eq!((capacitor.drain.as_str(), capacitor.source.as_str(), capacitor.body.as_str()), ("vdd", "vdd", "vdd"));
    assert_eq!((reset.drain.as_str(), reset.gate.as_str(), reset.source.as_str()), ("ct", "clkb", "vss"));
}

#[test]
fn first_cut_draws_no_capacitor() {
    use pisgen::block::comparator;
    let kit = sky130();
    let cell = comparator::comparator(kit.as_ref(), &comparator::first_cut()).unwrap();
    assert!(capacitors(&cell).is_empty());
}

#[test]
fn sized_comparator_keeps_the_four_to_one_pair_and_differs_by_kit() {
    use pisgen::block::comparator;
    let (low, high) = (comparator::sized(sky130().as_ref()), comparator::sized(sg13g2().as_ref()));
    assert_eq!((low.ratio, high.ratio), (4, 4));
    assert_eq!((low.input_length, high.input_length), (500, 1000));
    assert!(low.cap_latch.is_some() && high.cap_latch.is_none());
    assert!(low.tail_cap.is_none() && high.tail_cap.is_some());
}

#[test]
fn sized_comparator_returns_the_integrator_charge_from_clki() {
    use pisgen::block::comparator;
    for (kit, fingers) in [(sky130(), 4), (sg13g2(), 1)] {
        let sizes = comparator::sized(kit.as_ref());
        let cell = comparator::comparator(kit.as_ref(), &sizes).unwrap();
        for (name, gate) in [("MRTP", "vip"), ("MRTN", "vin")] {
            let device = cell.devices.iter().find(|device| device.name == name).unwrap();
            assert_eq!((device.drain.as_str(), device.gate.as_str(), device.source.as_str()), ("clki", gate, "clki"));
            assert_eq!(device.kind, MosKind::N);
            assert_eq!((device.finger_width, device.length), (sizes.input_finger, sizes.input_length), "{name}");
            assert_eq!(device.fingers * device.units, fingers, "{name} on {}", kit.name());
        }
    }
    let first = comparator::comparator(sky130().as_ref(), &comparator::first_cut()).unwrap();
    assert!(first.devices.iter().all(|device| !device.name.starts_with("MRT")));
}
