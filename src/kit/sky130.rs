// ----------------------------------------------------------------------------
// sky130.rs    sky130A layer map, rules and device names
// ----------------------------------------------------------------------------

use super::{
    rule, CapCorner, Cut, DeviceNames, Implants, Kit, Layer, Local, Metal, MimModel, MimRules, PolyContactBlock, Purpose, Rules,
};

pub struct Sky130;

// ============================================================================
// Rules
// ============================================================================

pub const RULES: Rules = Rules {
    grid:                       rule(5,   "x.1b"),
    mos_width:                  rule(420, "nfet_01v8 model bins"),
    mos_length:                 rule(150, "poly.1a"),
    diff_width:                 rule(150, "difftap.1"),
    diff_space:                 rule(270, "difftap.3"),
    poly_width:                 rule(150, "poly.1a"),
    poly_space:                 rule(210, "poly.2"),
    poly_diff_space:            rule(75,  "poly.4"),
    poly_endcap:                rule(130, "poly.8"),
    diff_extension:             rule(250, "poly.7"),
    contact:                    rule(170, "licon.1"),
    contact_space:              rule(170, "licon.2"),
    contact_diff_enclosure:     rule(40,  "licon.5a"),
    contact_diff_enclosure_end: rule(60,  "licon.5c"),
    contact_tap_enclosure_end:  rule(120, "licon.7"),
    contact_gate_space:         rule(55,  "licon.11"),
    contact_poly_enclosure:     rule(50,  "licon.8"),
    contact_poly_enclosure_end: rule(80,  "licon.8a"),
    poly_contact_diff_space:    rule(190, "licon.14"),
    local: Some(Local {
        width:             rule(170, "li.1"),
        space:             rule(170, "li.3"),
        contact_enclosure: rule(80,  "li.5"),
        cut:               rule(170, "ct.1"),
        cut_space:         rule(190, "ct.2"),
    }),
    poly_contact_block: Some(PolyContactBlock {
        enclosure:     rule(100, "licon.15"),
        implant_space: rule(110, "licon.9"),
    }),
    met1_width:                 rule(140, "m1.1"),
    met1_space:                 rule(140, "m1.2"),
    met1_cut_enclosure_end:     rule(60,  "m1.5"),
    via1:                       rule(150, "via.1a"),
    via1_space:                 rule(170, "via.2"),
    met1_via1_enclosure_end:    rule(85,  "via.5a"),
    met2_width:                 rule(140, "m2.1"),
    met2_space:                 rule(140, "m2.2"),
    met2_via1_enclosure_end:    rule(85,  "m2.5"),
    met2_area:                  rule(67600, "m2.6"),
    via2:                       rule(200, "via2.1a"),
    via2_space:                 rule(200, "via2.2"),
    met2_via2_enclosure_end:    rule(85,  "via2.5"),
    met3_width:                 rule(300, "m3.1"),
    met3_space:                 rule(300, "m3.2"),
    met3_via2_enclosure:        rule(65,  "m3.4"),
    implants:                   Implants { n: Some(Layer::Nimplant), p: Some(Layer::Pimplant) },
    implant_diff_enclosure:     rule(125, "nsd.5a"),
    implant_width:              rule(380, "nsdm.2"),
    implant_space:              rule(380, "nsdm.1"),
    nwell_width:                rule(840, "nwell.1"),
    nwell_space:                rule(1270, "nwell.2a"),
    nwell_pdiff_enclosure:      rule(180, "difftap.8"),
    nwell_ndiff_space:          rule(340, "difftap.9"),
    mim:                        MIM,
};

// The space of a bottom plate to an unrelated capm is Magic's capm.11, which
// is wider than the 0.5 um of the KLayout deck. Metal4 keeps the 0.4 um of
// wide metal, as the C_int plates are over 3 um.
const MIM: MimRules = MimRules {
    top_width:        rule(1000, "capm.1"),
    top_space:        rule(840,  "capm.2a"),
    top_area:         rule(1000000, "capm.1"),
    bottom_enclosure: rule(140,  "capm.3"),
    plate_space:      rule(1200, "capm.2b"),
    unrelated_space:  rule(1340, "capm.11"),
    via_enclosure:    rule(140,  "capm.4"),
    via_off_space:    rule(140,  "capm.5"),
    plate_cut_space:  rule(140,  "capm.8"),
    metal_plate_space: rule(300, "m4.2"),
    plate:     Metal { layer: Layer::Met3, width: rule(300, "m3.1"), space: rule(400, "m3.3cd"), area: rule(240000, "m3.6") },
    top_cut:   Cut { layer: Layer::Via3, size: rule(200, "via3.1"), space: rule(200, "via3.2"), below: rule(90, "via3.5"), above: rule(65, "m4.3") },
    top_metal: Metal { layer: Layer::Met4, width: rule(300, "m4.1"), space: rule(400, "m4.5ab"), area: rule(240000, "m4.4a") },
    plate_cut: Cut { layer: Layer::Via2, size: rule(200, "via2.1a"), space: rule(200, "via2.2"), below: rule(85, "via2.5"), above: rule(85, "via2.5") },
    stub:      Metal { layer: Layer::Met2, width: rule(140, "m2.1"), space: rule(140, "m2.2"), area: rule(67600, "m2.6") },
    track_cut: Cut { layer: Layer::Via1, size: rule(150, "via.1a"), space: rule(170, "via.2"), below: rule(85, "via.5a"), above: rule(85, "m2.5") },
    track:     Metal { layer: Layer::Met1, width: rule(140, "m1.1"), space: rule(140, "m1.2"), area: rule(83000, "m1.6") },
};

// ============================================================================
// Layer map
// ============================================================================

impl Kit for Sky130 {
    fn name(&self) -> &'static str {
        "sky130A"
    }

    fn supply_volts(&self) -> f64 {
        1.8
    }

    fn devices(&self) -> DeviceNames {
        DeviceNames {
            nmos: "sky130_fd_pr__nfet_01v8",
            pmos: "sky130_fd_pr__pfet_01v8",
            mim:  "sky130_fd_pr__cap_mim_m3_1",
        }
    }

    fn layer(&self, layer: Layer, purpose: Purpose) -> Option<(i16, i16)> {
        use Layer::*;
        use Purpose::*;
        let drawn = match layer {
            Diff     => (65, 20),
            Tap      => (65, 44),
            Nwell    => (64, 20),
            Poly     => (66, 20),
            Npc      => (95, 20),
            Nimplant => (93, 44),
            Pimplant => (94, 20),
            Contact  => (66, 44),
            Li       => (67, 20),
            Mcon     => (67, 44),
            Met1     => (68, 20),
            Via1     => (68, 44),
            Met2     => (69, 20),
            Via2     => (69, 44),
            Met3     => (70, 20),
            Via3     => (70, 44),
            Met4     => (71, 20),
            Via4     => (71, 44),
            Met5     => (72, 20),
            MimTop   => (89, 44),
            Boundary => (235, 4),
            TopVia1 | TopMetal1 => return None,
        };
        match purpose {
            Drawing => Some(drawn),
            Pin | Label => {
                let datatype = if purpose == Pin { 16 } else { 5 };
                match layer {
                    Li | Met1 | Met2 | Met3 | Met4 | Met5 => Some((drawn.0, datatype)),
                    _ => None,
                }
            }
        }
    }

    fn rules(&self) -> &Rules {
        &RULES
    }

    fn mim_bottom_plate(&self) -> Layer {
        Layer::Met3
    }

    // sw_cap_mim_ca and sw_cap_mim_dw of the combined model library, at the
    // nom, low and high capacitor corners that sign-off loads.
    fn mim_model(&self, corner: CapCorner) -> MimModel {
        let (area, bias) = match corner {
            CapCorner::Nominal => (2.00, 0.150),
            CapCorner::Low     => (1.78, 0.055),
            CapCorner::High    => (2.23, 0.245),
        };
        MimModel { area_ff_per_um2: area, perimeter_ff_per_um: 0.0, bias_um: bias }
    }

    fn spice_length(&self, nanometres: i64) -> String {
        microns(nanometres)
    }
}

pub fn microns(nanometres: i64) -> String {
    let text = format!("{:.3}", nanometres as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}
