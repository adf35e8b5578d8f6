// ----------------------------------------------------------------------------
// ntf.rs    NTF figures, capacitor plan and pisgen ntf options
// ----------------------------------------------------------------------------

use std::f64::consts::PI;
use std::process::Command;

use pisgen::kit::{self, CapCorner, MimModel};
use pisgen::sizing::capacitors::{self, CapacitorPlan};
use pisgen::sizing::ntf::{self, Complex, Loop};
use pisgen::sizing::report::{self, Request};
use pisgen::Error;

fn design() -> Loop {
    let a_rs = ntf::a_rs_for_pole(0.285, 4.0, -0.3).unwrap();
    Loop::new(0.285, a_rs, 4.0, 1.85, 0.5).unwrap()
}

fn plan(name: &str) -> CapacitorPlan {
    CapacitorPlan::for_kit(kit::by_name(name).unwrap().as_ref()).unwrap()
}

fn close(value: f64, expected: f64, tolerance: f64) {
    assert!((value - expected).abs() <= tolerance, "{value} is not within {tolerance} of {expected}");
}

fn invalid<T: std::fmt::Debug>(result: pisgen::Result<T>, words: &str) {
    let error = result.expect_err("must fail");
    assert!(matches!(error, Error::Invalid(_)), "{error}");
    assert!(error.to_string().contains(words), "'{error}' does not say '{words}'");
}

// ============================================================================
// Design point
// ============================================================================

#[test]
fn pole_sits_at_minus_three_tenths_for_a_ratio_of_four() {
    let shaping = design();
    close(shaping.a_rs, 1.015 / 1.14, 1e-12);
    close(shaping.pole(), -0.3, 1e-12);
    close(shaping.ciff_zero(), 0.715, 1e-12);
}

#[test]
fn ef_zeros_and_notch_match_the_plan() {
    let zeros = design().ef_zeros();
    close(zeros[0].re, 0.925, 1e-12);
    close(zeros[0].im, (0.925f64 - 0.925 * 0.925).sqrt(), 1e-12);
    close(zeros[1].im, -zeros[0].im, 1e-15);
    close(ntf::radius(&zeros), 0.925f64.sqrt(), 1e-12);
    close(ntf::notch_fs(zeros[0]), 0.044, 5e-4);
}

#[test]
fn suppression_at_three_ratios_matches_the_plan() {
    let a_rs = design().a_rs;
    for (g, expected) in [(3.6, 36.6), (4.0, 37.3), (4.4, 38.0)] {
        let shaping = Loop::new(0.285, a_rs, g, 1.85, 0.5).unwrap();
        close(shaping.suppression_db(8.0).unwrap(), expected, 0.05);
    }
}

#[test]
fn ratio_for_the_origin_puts_the_pole_at_zero() {
    let a_rs = design().a_rs;
    let g = ntf::g_for_origin(0.285, a_rs).unwrap();
    close(g, 0.715 / (0.285 * a_rs), 1e-12);
    close(Loop::new(0.285, a_rs, g, 1.85, 0.5).unwrap().pole(), 0.0, 1e-12);
    close(ntf::c_int_ratio(0.285).unwrap(), 2.51, 0.005);
}

// A first-order loop, NTF = 1 - a z^-1, has the mean |NTF|^2 over the band
// 1 + a^2 - 2 a sin(w) / w with w = pi / OSR.
#[test]
fn suppression_of_a_first_order_loop_matches_the_hand_calculation() {
    let beta = 0.285;
    let a_rs = ntf::a_rs_for_pole(beta, 4.0, 0.0).unwrap();
    let shaping = Loop::new(beta, a_rs, 4.0, 0.0, 0.5).unwrap();
    let a = 1.0 - beta;
    let edge = PI / 8.0;
    let mean = 1.0 + a * a - 2.0 * a * edge.sin() / edge;
    close(shaping.suppression_db(8.0).unwrap(), -10.0 * mean.log10(), 1e-9);
}

#[test]
fn ntf_is_one_at_infinity_and_matches_its_factors_on_the_circle() {
    let shaping = design();
    let far = shaping.ntf(Complex::new(1e9, 0.0));
    close(far.re, 1.0, 1e-6);
    let z = Complex::unit(2.0 * PI * 0.1);
    let zeros = shaping.ef_zeros();
    let factor = |root: Complex| Complex::new(1.0, 0.0) - root.divide(z);
    let product = factor(zeros[0]) * factor(zeros[1]) * factor(Complex::new(shaping.ciff_zero(), 0.0));
    let expected = product.divide(factor(Complex::new(shaping.pole(), 0.0)));
    let value = shaping.ntf(z);
    close(value.re, expected.re, 1e-12);
    close(value.im, expected.im, 1e-12);
}

#[test]
fn real_zeros_give_the_larger_modulus_in_either_order() {
    let shaping = Loop::new(0.285, design().a_rs, 4.0, 3.0, 0.5).unwrap();
    let zeros = shaping.ef_zeros();
    close(zeros[0].re, 1.5 + 0.75f64.sqrt(), 1e-12);
    close(zeros[1].re, 1.5 - 0.75f64.sqrt(), 1e-12);
    close(ntf::radius(&zeros), 1.5 + 0.75f64.sqrt(), 1e-12);
    close(ntf::radius(&[zeros[1], zeros[0]]), 1.5 + 0.75f64.sqrt(), 1e-12);
    close(ntf::notch_fs(zeros[0]), 0.0, 0.0);
}

// ============================================================================
// Limits of the parameters
// ============================================================================

#[test]
fn beta_just_inside_and_just_outside_its_range() {
    assert!(Loop::new(1e-6, 1.0, 4.0, 1.85, 0.5).is_ok());
    assert!(Loop::new(1.0 - 1e-6, 1.0, 4.0, 1.85, 0.5).is_ok());
    invalid(Loop::new(0.0, 1.0, 4.0, 1.85, 0.5), "outside (0, 1)");
    invalid(Loop::new(1.0, 1.0, 4.0, 1.85, 0.5), "outside (0, 1)");
    invalid(Loop::new(-0.1, 1.0, 4.0, 1.85, 0.5), "outside (0, 1)");
    invalid(ntf::c_int_ratio(1.0), "outside (0, 1)");
}

#[test]
fn a_rs_and_g_must_be_positive() {
    assert!(Loop::new(0.285, 1e-9, 4.0, 1.85, 0.5).is_ok());
    assert!(Loop::new(0.285, 0.89, 1e-9, 1.85, 0.5).is_ok());
    invalid(Loop::new(0.285, 0.0, 4.0, 1.85, 0.5), "a_rs is 0, not positive");
    invalid(Loop::new(0.285, 0.89, 0.0, 1.85, 0.5), "g is 0, not positive");
    invalid(Loop::new(0.285, 0.89, -4.0, 1.85, 0.5), "not positive");
    invalid(ntf::g_for_origin(0.285, -1.0), "not positive");
    invalid(Loop::new(0.285, 0.89, 4.0, -0.01, 0.5), "negative");
}

#[test]
fn numbers_that_are_not_finite_are_refused() {
    invalid(Loop::new(f64::NAN, 0.89, 4.0, 1.85, 0.5), "not a finite number");
    invalid(Loop::new(0.285, f64::INFINITY, 4.0, 1.85, 0.5), "not a finite number");
    invalid(design().suppression_db(f64::NAN), "not a finite number");
}

#[test]
fn osr_just_under_one_fails() {
    assert!(design().suppression_db(1.0).is_ok());
    invalid(design().suppression_db(0.999), "under 1");
}

#[test]
fn pole_on_the_unit_circle_has_no_suppression() {
    let beta = 0.285;
    let a_rs = design().a_rs;
    let edge = (1.0 - beta + 1.0) / (beta * a_rs);
    assert!(Loop::new(beta, a_rs, edge * 0.999, 1.85, 0.5).unwrap().suppression_db(8.0).is_ok());
    invalid(Loop::new(beta, a_rs, edge, 1.85, 0.5).unwrap().suppression_db(8.0), "unstable");
}

#[test]
fn pole_above_the_ciff_zero_needs_a_negative_a_rs() {
    assert!(ntf::a_rs_for_pole(0.285, 4.0, 0.7149).is_ok());
    invalid(ntf::a_rs_for_pole(0.285, 4.0, 0.7151), "no positive a_rs");
}

// ============================================================================
// Capacitor plan
// ============================================================================

#[test]
fn unit_capacitances_match_the_model_by_hand() {
    let sky130 = plan("sky130A");
    close(sky130.unit_ff, 2.0 * 2.15 * 2.15, 1e-12);
    close(sky130.int_unit_ff, 2.0 * 4.15 * 4.15, 1e-12);
    let ihp = plan("ihp-sg13g2");
    assert_eq!(ihp.unit_nm, 2430);
    close(ihp.unit_ff, 1.5 * 2.43 * 2.43 + 0.04 * 4.0 * 2.43, 1e-12);
    close(ihp.int_unit_ff, 1.5 * 16.0 + 0.04 * 16.0, 1e-12);
}

#[test]
fn capacitor_corners_follow_the_kit_models() {
    let kit = kit::by_name("sky130A").unwrap();
    let high = plan("sky130A").at_corner(kit.as_ref(), CapCorner::High).unwrap();
    close(high.unit_ff, 2.23 * 2.245 * 2.245, 1e-12);
    let ihp = kit::by_name("ihp-sg13g2").unwrap();
    let low = plan("ihp-sg13g2").at_corner(ihp.as_ref(), CapCorner::Low).unwrap();
    close(low.int_unit_ff, 1.35 * 16.0 + 0.04 * 16.0, 1e-12);
    assert!(plan("sky130A").at_corner(ihp.as_ref(), CapCorner::Low).is_err());
}

#[test]
fn nearest_side_is_taken_from_either_neighbour() {
    let model = MimModel { area_ff_per_um2: 1.0, perimeter_ff_per_um: 0.0, bias_um: 0.0 };
    // 2.000 um gives 4.0 fF and 2.010 um gives 4.0401 fF, so 4.02005 fF lies between
    assert_eq!(capacitors::nearest_side_nm(&model, 4.0200), 2000);
    assert_eq!(capacitors::nearest_side_nm(&model, 4.0201), 2010);
    assert_eq!(capacitors::nearest_side_nm(&model, 3.9), 1970);
}

#[test]
fn top_plate_holds_the_bridged_lsbs_taps_and_dither() {
    let drawn = plan("sky130A");
    close(drawn.bridged_units(), 0.75, 1e-15);
    close(drawn.top_plate_units(), 255.0 + 0.75 + 1.0 + 12.0 + 6.0, 1e-12);
    let lsb = drawn.lsb_weight_units();
    close(lsb, 0.25, 1e-15);
    for (index, weight) in drawn.bit_weights_units().iter().enumerate() {
        close(weight / lsb, (1u32 << (9 - index)) as f64, 1e-12);
    }
    close(drawn.tap_ratio(), 0.5, 0.0);
}

#[test]
fn c_int_is_the_nearest_whole_unit_count() {
    for name in ["sky130A", "ihp-sg13g2"] {
        let drawn = plan(name);
        let exact = ntf::c_int_ratio(0.285).unwrap() * drawn.c_dac_ff() / drawn.int_unit_ff;
        assert!((drawn.int_units as f64 - exact).abs() <= 0.5, "{name}: {} against {exact}", drawn.int_units);
        close(drawn.beta(), 0.285, 0.001);
    }
    assert_eq!(plan("sky130A").int_units, 185);
    assert_eq!(plan("ihp-sg13g2").int_units, 259);
}

#[test]
fn residue_gain_trims_k_ef_to_the_design_value() {
    let drawn = plan("sky130A");
    let a_rs = ntf::a_rs_for_pole(drawn.beta(), 4.0, -0.3).unwrap();
    let g_ra = drawn.g_ra(a_rs, 1.85).unwrap();
    close(g_ra, 1.85 * 274.75 / (12.0 * a_rs), 1e-9);
    close(g_ra, 47.5, 0.1);
    close(a_rs * g_ra * drawn.a_cs(), 1.85, 1e-12);
}

#[test]
fn higher_capacitance_corner_raises_beta_and_the_lower_one_lowers_it() {
    let kit = kit::by_name("sky130A").unwrap();
    let nominal = plan("sky130A");
    let high = nominal.at_corner(kit.as_ref(), CapCorner::High).unwrap();
    let low = nominal.at_corner(kit.as_ref(), CapCorner::Low).unwrap();
    assert!(high.beta() > nominal.beta() && nominal.beta() > low.beta());
}

// C_R1 at 11 Cu with C_R2 at 6 Cu, K_EF still trimmed to 1.85, bends the FIR
// taps to 1 and -6/11 and costs about 6 dB.
#[test]
fn a_rounded_c_r1_drops_the_suppression_below_the_stretch_row() {
    let mut drawn = plan("sky130A");
    drawn.r1_units = 11;
    let a_rs = ntf::a_rs_for_pole(0.285, 4.0, -0.3).unwrap();
    let shaping = Loop::new(0.285, a_rs, 4.0, 1.85, drawn.tap_ratio()).unwrap();
    let suppression = shaping.suppression_db(8.0).unwrap();
    close(suppression, 31.0, 0.05);
    assert!(suppression < 36.0);
}

// ============================================================================
// Command line
// ============================================================================

fn arguments(text: &str) -> Vec<String> {
    text.split_whitespace().map(String::from).collect()
}

fn figure(figures: &report::Figures, name: &str) -> f64 {
    let (_, value) = figures.iter().find(|(key, _)| key == name).unwrap_or_else(|| panic!("no {name}"));
    value.parse().unwrap()
}

fn pisgen(text: &str) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_pisgen")).args(arguments(text)).output().unwrap();
    let stdout = String::from_utf8(output.stdout).unwrap();
    let stderr = String::from_utf8(output.stderr).unwrap();
    (output.status.success(), stdout, stderr)
}

#[test]
fn command_prints_the_design_point() {
    let (ok, stdout, _) = pisgen("ntf");
    assert!(ok);
    assert!(stdout.contains("pole = -0.300000000000\n"), "{stdout}");
    assert!(stdout.contains("suppression_db = 37.30"), "{stdout}");
    for line in stdout.lines() {
        let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("'{line}' is not name = value"));
        assert!(!name.is_empty() && value.parse::<f64>().is_ok(), "{line}");
    }
}

#[test]
fn measured_ratio_moves_the_pole_but_not_a_rs() {
    let figures = report::figures(&Request::parse(&arguments("--g 3.6")).unwrap()).unwrap();
    close(figure(&figures, "a_rs"), design().a_rs, 1e-12);
    close(figure(&figures, "pole"), 0.715 - 0.285 * 3.6 * design().a_rs, 1e-12);
    close(figure(&figures, "suppression_db"), 36.6, 0.05);
}

#[test]
fn kit_plan_prints_its_capacitors_and_residue_gain() {
    let figures = report::figures(&Request::parse(&arguments("--kit sky130 --corner high")).unwrap()).unwrap();
    assert_eq!(figure(&figures, "int_units"), 185.0);
    assert_eq!(figure(&figures, "units_r1"), 12.0);
    close(figure(&figures, "weight_bit1_lsb"), 2.0, 1e-12);
    close(figure(&figures, "g_ra"), 47.5, 0.1);
    assert!(figure(&figures, "beta") > 0.29);
}

#[test]
fn bad_options_fail_with_a_clear_error() {
    for (text, words) in [
        ("ntf --g abc", "takes a number, not 'abc'"),
        ("ntf --g", "needs a value"),
        ("ntf --gain 4", "unknown option '--gain'"),
        ("ntf --g 4 --g 3", "given twice"),
        ("ntf --a-rs 0.9 --pole -0.3", "exclude each other"),
        ("ntf --corner high", "needs --kit"),
        ("ntf --kit nokit", "unknown kit 'nokit'"),
        ("ntf --kit sky130 --corner hot", "unknown capacitor corner"),
        ("ntf --beta 1", "outside (0, 1)"),
        ("ntf --a-rs 0", "not positive"),
        ("ntf --g -4", "not positive"),
        ("ntf --osr 0.5", "under 1"),
        ("ntf --g nan", "not a finite number"),
    ] {
        let (ok, stdout, stderr) = pisgen(text);
        assert!(!ok, "'{text}' must fail");
        assert!(stdout.is_empty(), "'{text}' printed {stdout}");
        assert!(stderr.contains(words), "'{text}': '{stderr}' does not say '{words}'");
    }
}
