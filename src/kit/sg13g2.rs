// ----------------------------------------------------------------------------
// sg13g2.rs    ihp-sg13g2 layer map and device names
// ----------------------------------------------------------------------------

use super::{CapCorner, DeviceNames, Kit, Layer, MimModel, Purpose, Rules};
use crate::{Error, Result};

pub struct Sg13g2;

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
            Licon      => 6,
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
            Boundary   => 189,
            Npc | Li | Mcon => return None,
        };
        match (purpose, layer) {
            (Drawing, Boundary) => Some((number, 4)),
            (Drawing, _) => Some((number, 0)),
            (Pin, Met1 | Met2 | Met3 | Met4 | Met5) => Some((number, 2)),
            (Label, Met1 | Met2 | Met3 | Met4 | Met5) => Some((number, 25)),
            _ => None,
        }
    }

    fn rules(&self) -> Result<&Rules> {
        Err(Error::NoRules { kit: "ihp-sg13g2" })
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
