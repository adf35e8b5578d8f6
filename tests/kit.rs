// ----------------------------------------------------------------------------
// kit.rs    kit lookup and bad-input errors
// ----------------------------------------------------------------------------

use pisgen::block;
use pisgen::device::mos;
use pisgen::export;
use pisgen::kit::{self, Kit, Layer};
use pisgen::prim::matched_pair;
use pisgen::Error;

fn sky130() -> Box<dyn Kit> {
    kit::by_name("sky130A").unwrap()
}

// ============================================================================
// Kit names
// ============================================================================

#[test]
fn unknown_kit_is_rejected_with_the_accepted_names() {
    let error = kit::by_name("nokit").err().expect("nokit must be rejected");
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
fn ihp_names_its_devices_but_refuses_to_draw() {
    let ihp = kit::by_name("ihp-sg13g2").unwrap();
    let names = ihp.devices();
    assert_eq!((names.nmos, names.pmos, names.mim), ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"));
    assert_eq!(ihp.layer(Layer::Met1, kit::Purpose::Drawing), Some((8, 0)));
    let error = block::all(ihp.as_ref()).err().expect("drawing on ihp-sg13g2 must fail");
    assert!(error.to_string().contains("no drawing rules"), "{error}");
}

#[test]
fn mim_bottom_plate_differs_between_kits() {
    let ihp = kit::by_name("ihp-sg13g2").unwrap();
    assert_eq!(sky130().mim_bottom_plate(), Layer::Met3);
    assert_eq!(ihp.mim_bottom_plate(), Layer::Met5);
    assert_eq!(sky130().devices().mim, "sky130_fd_pr__cap_mim_m3_1");
}

// ============================================================================
// Sizes under the kit minimum
// ============================================================================

#[test]
fn width_just_under_the_minimum_fails() {
    let rules = sky130().rules().unwrap().clone();
    let minimum = rules.mos_width.value;
    assert!(mos::check_size(&rules, minimum, 150).is_ok());
    let error = mos::check_size(&rules, minimum - 10, 150).unwrap_err();
    assert!(matches!(error, Error::TooSmall { minimum_nm: 420, .. }), "{error}");
}

#[test]
fn length_just_under_the_minimum_fails() {
    let rules = sky130().rules().unwrap().clone();
    assert!(mos::check_size(&rules, 1000, 150).is_ok());
    let error = mos::check_size(&rules, 1000, 140).unwrap_err();
    assert!(error.to_string().contains("poly.1a"), "{error}");
}

#[test]
fn pair_under_the_minimum_width_draws_nothing() {
    let kit = sky130();
    let mut pair = matched_pair::test_pair(4, 4);
    pair.finger_width = 400;
    let error = matched_pair::test_cell(kit.as_ref(), "small", &pair).err().expect("a 400 nm finger must fail");
    assert!(matches!(error, Error::TooSmall { .. }), "{error}");
}

#[test]
fn off_grid_length_fails() {
    let rules = sky130().rules().unwrap().clone();
    assert!(matches!(mos::check_size(&rules, 1000, 155), Err(Error::OffGrid { .. })));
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
    let error = export::write_views(kit.as_ref(), &cells, &blocker.join("out")).err().expect("writing below a file must fail");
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
    let error = pisgen::block::comparator::comparator(kit.as_ref(), &sizes).err().expect("3 fingers cannot be split in two");
    assert!(error.to_string().contains("MCLKN"), "{error}");
}
