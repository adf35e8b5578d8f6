// ----------------------------------------------------------------------------
// sg13g2.rs    ihp-sg13g2 layer map, rules and device names
// ----------------------------------------------------------------------------

use super::{rule, CapCorner, Cut, DeviceNames, Implants, Kit, Layer, Metal, MimModel, MimRules, Purpose, Rules};

pub struct Sg13g2;

// ============================================================================
// Rules
// ============================================================================

// Values and names are those of the kit's layout rules, as its KLayout DRC
// deck gives them. Cont lands on Metal1 directly, and n+ is every Activ
// outside pSD. The implant enclosure is pSD.i, the enclosure of a PFET gate,
// which is wider than pSD.c and so also keeps pSD.j at NMOS gates beside a
// substrate tie.
pub const RULES: Rules = Rules {
    grid:                       rule(5,   "OffGrid"),
    mos_width:                  rule(150, "Act.a"),
    mos_length:                 rule(130, "Gat.a1"),
    diff_width:                 rule(150, "Act.a"),
    diff_space:                 rule(210, "Act.b"),
    poly_width:                 rule(130, "Gat.a"),
    poly_space:                 rule(180, "Gat.b"),
    poly_diff_space:            rule(70,  "Gat.d"),
    poly_endcap:                rule(180, "Gat.c"),
    diff_extension:             rule(230, "Act.c"),
    contact:                    rule(160, "Cnt.a"),
    contact_space:              rule(180, "Cnt.b"),
    contact_diff_enclosure:     rule(70,  "Cnt.c"),
    contact_diff_enclosure_end: rule(70,  "Cnt.c"),
    contact_tap_enclosure_end:  rule(70,  "Cnt.c"),
    contact_gate_space:         rule(110, "Cnt.f"),
    contact_poly_enclosure:     rule(70,  "Cnt.d"),
    contact_poly_enclosure_end: rule(70,  "Cnt.d"),
    poly_contact_diff_space:    rule(140, "Cnt.e"),
    local:                      None,
    poly_contact_block:         None,
    met1_width:                 rule(160, "M1.a"),
    met1_space:                 rule(180, "M1.b"),
    met1_cut_enclosure_end:     rule(50,  "M1.c1"),
    via1:                       rule(190, "V1.a"),
    via1_space:                 rule(220, "V1.b"),
    met1_via1_enclosure_end:    rule(50,  "V1.c1"),
    met2_width:                 rule(200, "M2.a"),
    met2_space:                 rule(210, "M2.b"),
    met2_via1_enclosure_end:    rule(50,  "M2.c1"),
    met2_area:                  rule(144000, "M2.d"),
    via2:                       rule(190, "V2.a"),
    via2_space:                 rule(220, "V2.b"),
    met2_via2_enclosure_end:    rule(50,  "V2.c1"),
    met3_width:                 rule(200, "M3.a"),
    met3_space:                 rule(210, "M3.b"),
    met3_via2_enclosure:        rule(50,  "M3.c1"),
    implants:                   Implants { n: None, p: Some(Layer::Pimplant) },
    implant_diff_enclosure:     rule(300, "pSD.i"),
    implant_width:              rule(310, "pSD.a"),
    implant_space:              rule(310, "pSD.b"),
    nwell_width:                rule(620, "NW.a"),
    nwell_space:                rule(620, "NW.b"),
    nwell_pdiff_enclosure:      rule(310, "NW.c"),
    nwell_ndiff_space:          rule(310, "NW.d"),
    mim:                        MIM,
};

// Via4 keeps 0.81 um from the MIM, and a TopVia1 off the MIM keeps clear of
// the one on it, as Magic's rule deck for the kit asks (MIM.i and its
// TopVia1 spacing). The KLayout deck does not check either. Every Metal5
// bottom plate is wider than 0.39 um and faces its neighbour over more than
// 1.0 um, so the plates keep the 0.24 um of M5.e, not the 0.21 um of M5.b.
const MIM: MimRules = MimRules {
    top_width:        rule(1140,    "MIM.a"),
    top_space:        rule(600,     "MIM.b"),
    top_area:         rule(1300000, "MIM.f"),
    bottom_enclosure: rule(600,     "MIM.c"),
    plate_space:      rule(240,     "M5.e"),
    unrelated_space:  rule(600,     "MIM.c"),
    via_enclosure:    rule(360,     "MIM.d"),
    via_off_space:    rule(1170,    "MIM.c + MIM.d + M5.b"),
    plate_cut_space:  rule(810,     "MIM.i"),
    metal_plate_space: rule(600,    "MIM.e"),
    plate:     Metal { layer: Layer::Met5, width: rule(200, "M5.a"), space: rule(240, "M5.e"), area: rule(144000, "M5.d") },
    top_cut:   Cut { layer: Layer::TopVia1, size: rule(420, "TV1.a"), space: rule(420, "TV1.b"), below: rule(100, "TV1.c"), above: rule(420, "TV1.d") },
    top_metal: Metal { layer: Layer::TopMetal1, width: rule(1640, "TM1.a"), space: rule(1640, "TM1.b"), area: rule(2689600, "TM1.a") },
    plate_cut: Cut { layer: Layer::Via4, size: rule(190, "V4.a"), space: rule(220, "V4.b"), below: rule(50, "V4.c1"), above: rule(50, "M5.c1") },
    stub:      Metal { layer: Layer::Met4, width: rule(200, "M4.a"), space: rule(210, "M4.b"), area: rule(144000, "M4.d") },
    track_cut: Cut { layer: Layer::Via3, size: rule(190, "V3.a"), space: rule(220, "V3.b"), below: rule(50, "V3.c1"), above: rule(50, "M4.c1") },
    track:     Metal { layer: Layer::Met3, width: rule(200, "M3.a"), space: rule(210, "M3.b"), area: rule(144000, "M3.d") },
};

// ============================================================================
// Layer map
// ============================================================================

impl Kit for Sg13g2 {
    fn name(&self) -> &'static str {
        "ihp-sg13g2"
    }

    fn supply_volts(&self) -> f64 {
        1.2
    }

    fn devices(&self) -> DeviceNames {
        DeviceNames { nmos: "sg13_lv_nmos", pmos: "sg13_lv_pmos", mim: "cap_cmim" }
    }

    fn layer(&self, layer: Layer, purpose: Purpose) -> Option<(i16, i16)> {
        use Layer::*;
        use Purpose::*;
        let number = match layer {
            Diff | Tap => 1,
            Nwell      => 31,
            Poly       => 5,
            Nimplant   => 7,
            Pimplant   => 14,
            Contact    => 6,
            Met1       => 8,
            Via1       => 19,
            Met2       => 10,
            Via2       => 29,
            Met3       => 30,
            Via3       => 49,
            Met4       => 50,
            Via4       => 66,
            Met5       => 67,
            MimTop     => 36,
            TopVia1    => 125,
            TopMetal1  => 126,
            Boundary   => 189,
            Npc | Li | Mcon => return None,
        };
        match (purpose, layer) {
            (Drawing, Boundary) => Some((number, 4)),
            (Drawing, _) => Some((number, 0)),
            (Pin, Met1 | Met2 | Met3 | Met4 | Met5 | TopMetal1) => Some((number, 2)),
            (Label, Met1 | Met2 | Met3 | Met4 | Met5 | TopMetal1) => Some((number, 25)),
            _ => None,
        }
    }

    fn rules(&self) -> &Rules {
        &RULES
    }

    fn mim_bottom_plate(&self) -> Layer {
        Layer::Met5
    }

    // cap_carea of the cap_typ, cap_bcs and cap_wcs corners, and CJSW of the
    // cmim_core model card, which no corner changes.
    fn mim_model(&self, corner: CapCorner) -> MimModel {
        let area = match corner {
            CapCorner::Nominal => 1.50,
            CapCorner::Low     => 0.9 * 1.50,
            CapCorner::High    => 1.1 * 1.50,
        };
        MimModel { area_ff_per_um2: area, perimeter_ff_per_um: 0.04, bias_um: 0.0 }
    }

    fn spice_length(&self, nanometres: i64) -> String {
        format!("{}u", super::sky130::microns(nanometres))
    }
}
