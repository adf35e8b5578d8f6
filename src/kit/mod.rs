// ----------------------------------------------------------------------------
// mod.rs    Kit trait, layers, rules and kit lookup
// ----------------------------------------------------------------------------

pub mod sg13g2;
pub mod sky130;

use crate::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Diff,
    Tap,
    Nwell,
    Poly,
    Npc,
    Nimplant,
    Pimplant,
    Contact,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    MimTop,
    TopVia1,
    TopMetal1,
    Boundary,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum MosKind {
    N,
    P,
}

// A rule's value is in nanometres, or in square nanometres for an area.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rule {
    pub value: i64,
    pub name: &'static str,
}

const fn rule(value: i64, name: &'static str) -> Rule {
    Rule { value, name }
}

// The rules that the drawing code uses, each with the kit's own rule name.
// The contact is the cut from diffusion or poly to the first conductor: licon
// on sky130A, under its local interconnect, and Cont on ihp-sg13g2, under
// Metal1.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Rules {
    pub grid: Rule,
    pub mos_width: Rule,
    pub mos_length: Rule,
    pub diff_width: Rule,
    pub diff_space: Rule,
    pub poly_width: Rule,
    pub poly_space: Rule,
    pub poly_diff_space: Rule,
    pub poly_endcap: Rule,
    pub diff_extension: Rule,
    pub contact: Rule,
    pub contact_space: Rule,
    pub contact_diff_enclosure: Rule,
    pub contact_diff_enclosure_end: Rule,
    pub contact_tap_enclosure_end: Rule,
    pub contact_gate_space: Rule,
    pub contact_poly_enclosure: Rule,
    pub contact_poly_enclosure_end: Rule,
    pub poly_contact_diff_space: Rule,
    pub local: Option<Local>,
    pub poly_contact_block: Option<PolyContactBlock>,
    pub met1_width: Rule,
    pub met1_space: Rule,
    pub met1_cut_enclosure_end: Rule,
    pub via1: Rule,
    pub via1_space: Rule,
    pub met1_via1_enclosure_end: Rule,
    pub met2_width: Rule,
    pub met2_space: Rule,
    pub met2_via1_enclosure_end: Rule,
    pub met2_area: Rule,
    pub via2: Rule,
    pub via2_space: Rule,
    pub met2_via2_enclosure_end: Rule,
    pub met3_width: Rule,
    pub met3_space: Rule,
    pub met3_via2_enclosure: Rule,
    pub implants: Implants,
    pub implant_diff_enclosure: Rule,
    pub implant_width: Rule,
    pub implant_space: Rule,
    pub nwell_width: Rule,
    pub nwell_space: Rule,
    pub nwell_pdiff_enclosure: Rule,
    pub nwell_ndiff_space: Rule,
    pub mim: MimRules,
}

// A metal level and the cut to the level above it, with the enclosure of
// the cut by the metal below and by the metal above.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Metal {
    pub layer: Layer,
    pub width: Rule,
    pub space: Rule,
    pub area: Rule,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Cut {
    pub layer: Layer,
    pub size: Rule,
    pub space: Rule,
    pub below: Rule,
    pub above: Rule,
}

impl Cut {
    pub fn pad_below(&self) -> i64 {
        self.size.value + 2 * self.below.value
    }

    pub fn pad_above(&self) -> i64 {
        self.size.value + 2 * self.above.value
    }
}

// The MIM capacitor with the metal stack that wires it. The top plate is
// reached from the top metal through top_cut, the bottom plate leaves
// downward through plate_cut to a vertical stub, and the stubs meet
// horizontal tracks through track_cut.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MimRules {
    pub top_width:        Rule,
    pub top_space:        Rule,
    pub top_area:         Rule,
    pub bottom_enclosure: Rule,
    pub plate_space:      Rule,
    pub unrelated_space:  Rule,
    pub via_enclosure:    Rule,
    pub via_off_space:    Rule,
    pub plate_cut_space:  Rule,
    pub metal_plate_space: Rule,
    pub plate:            Metal,
    pub top_cut:          Cut,
    pub top_metal:        Metal,
    pub plate_cut:        Cut,
    pub stub:             Metal,
    pub track_cut:        Cut,
    pub track:            Metal,
}

// Local interconnect between the contacts and Metal1, with its own cut
// (mcon) up to Metal1. sky130A has it; ihp-sg13g2 contacts Metal1 directly.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Local {
    pub width: Rule,
    pub space: Rule,
    pub contact_enclosure: Rule,
    pub cut: Rule,
    pub cut_space: Rule,
}

// A layer that must cover every poly contact (sky130A's npc), with its
// enclosure of the contact and the space that a diffusion implant keeps from
// a poly contact.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PolyContactBlock {
    pub enclosure: Rule,
    pub implant_space: Rule,
}

// Implant layers drawn over diffusion of each type. ihp-sg13g2 makes n+
// wherever its pSD layer is absent, so it draws no n implant.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Implants {
    pub n: Option<Layer>,
    pub p: Option<Layer>,
}

impl Implants {
    // The implant of n diffusion (NMOS and n-tap) or of p diffusion.
    pub fn over(&self, n_type: bool) -> Option<Layer> {
        if n_type {
            self.n
        } else {
            self.p
        }
    }
}

// ============================================================================
// MIM capacitor model
// ============================================================================

// Passive corner of the kit's capacitor models. Low is sky130A's low and
// ihp-sg13g2's bcs, high is sky130A's high and ihp-sg13g2's wcs.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum CapCorner {
    Low,
    Nominal,
    High,
}

impl CapCorner {
    pub fn by_name(name: &str) -> Result<CapCorner> {
        match name {
            "nominal" => Ok(CapCorner::Nominal),
            "low" => Ok(CapCorner::Low),
            "high" => Ok(CapCorner::High),
            _ => Err(Error::Invalid(format!("unknown capacitor corner '{name}'; accepted corners are nominal, low, high"))),
        }
    }
}

// C = area (W + bias) (L + bias) + perimeter 2 (W + L), in fF with W and L in µm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimModel {
    pub area_ff_per_um2: f64,
    pub perimeter_ff_per_um: f64,
    pub bias_um: f64,
}

impl MimModel {
    pub fn capacitance_ff(&self, width_nm: i64, length_nm: i64) -> f64 {
        let width = width_nm as f64 / 1000.0;
        let length = length_nm as f64 / 1000.0;
        self.area_ff_per_um2 * (width + self.bias_um) * (length + self.bias_um)
            + self.perimeter_ff_per_um * 2.0 * (width + length)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct DeviceNames {
    pub nmos: &'static str,
    pub pmos: &'static str,
    pub mim: &'static str,
}

pub trait Kit {
    fn name(&self) -> &'static str;

    fn supply_volts(&self) -> f64;

    fn devices(&self) -> DeviceNames;

    fn layer(&self, layer: Layer, purpose: Purpose) -> Option<(i16, i16)>;

    fn rules(&self) -> &Rules;

    fn mim_bottom_plate(&self) -> Layer;

    fn mim_model(&self, corner: CapCorner) -> MimModel;

    // Widths and lengths of sky130 device lines are in microns under the kit's
    // scale option, those of ihp-sg13g2 carry the unit suffix.
    fn spice_length(&self, nanometres: i64) -> String;

    fn mos_model(&self, kind: MosKind) -> &'static str {
        match kind {
            MosKind::N => self.devices().nmos,
            MosKind::P => self.devices().pmos,
        }
    }
}

pub const ACCEPTED: [&str; 4] = ["sky130A", "sky130", "ihp-sg13g2", "sg13g2"];

pub fn by_name(name: &str) -> Result<Box<dyn Kit>> {
    match name {
        "sky130A" | "sky130" => Ok(Box::new(sky130::Sky130)),
        "ihp-sg13g2" | "sg13g2" => Ok(Box::new(sg13g2::Sg13g2)),
        _ => Err(Error::UnknownKit { name: name.to_string(), accepted: ACCEPTED.to_vec() }),
    }
}

pub fn short_name(kit: &dyn Kit) -> &'static str {
    match kit.name() {
        "sky130A" => "sky130",
        _ => "sg13g2",
    }
}

// LEF names of the routing layers, where the kit has them.
pub fn lef_layer(kit: &dyn Kit, layer: Layer) -> Option<&'static str> {
    let sky130 = kit.name() == "sky130A";
    Some(match (layer, sky130) {
        (Layer::Li, true) => "li1",
        (Layer::Met1, true) => "met1",
        (Layer::Met2, true) => "met2",
        (Layer::Met3, true) => "met3",
        (Layer::Met4, true) => "met4",
        (Layer::Met5, true) => "met5",
        (Layer::Met1, false) => "Metal1",
        (Layer::Met2, false) => "Metal2",
        (Layer::Met3, false) => "Metal3",
        (Layer::Met4, false) => "Metal4",
        (Layer::Met5, false) => "Metal5",
        (Layer::TopMetal1, false) => "TopMetal1",
        _ => return None,
    })
}

pub fn finger_keyword(kit: &dyn Kit) -> &'static str {
    if kit.name() == "sky130A" {
        "nf"
    } else {
        "ng"
    }
}
