// ----------------------------------------------------------------------------
// capacitors.rs    drawn capacitor plan of the quantiser
// ----------------------------------------------------------------------------

use crate::kit::{sky130::Sky130, CapCorner, Kit, MimModel};
use crate::{Error, Result};

use super::ntf;

// ============================================================================
// Design point
// ============================================================================

pub const BETA:  f64 = 0.285;
pub const GAIN:  f64 = 4.0;
pub const POLE:  f64 = -0.3;
pub const K_EF:  f64 = 1.85;
pub const OSR:   f64 = 8.0;

// ============================================================================
// Drawn units
// ============================================================================

// bits 9 to 2, in Cu
pub const MSB_UNITS:    [u32; 8] = [128, 64, 32, 16, 8, 4, 2, 1];
// bits 1 and 0, behind the bridge
pub const LSB_UNITS:    [u32; 2] = [2, 1];
pub const BRIDGE_UNITS: u32 = 1;
pub const DITHER_UNITS: u32 = 1;
pub const R1_UNITS:     u32 = 12;
pub const R2_UNITS:     u32 = 6;

pub const SKY130_UNIT_NM: i64 = 2000;
pub const INT_UNIT_NM:    i64 = 4000;

// Unit sides are whole multiples of 10 nm, so that a plate centred on a grid
// point keeps its edges on the 5 nm grid.
const SIDE_STEP_NM: i64 = 10;

#[derive(Debug, Clone, PartialEq)]
pub struct CapacitorPlan {
    pub kit: &'static str,
    pub corner: CapCorner,
    pub unit_nm: i64,
    pub int_unit_nm: i64,
    pub unit_ff: f64,
    pub int_unit_ff: f64,
    pub msb_units: [u32; 8],
    pub lsb_units: [u32; 2],
    pub bridge_units: u32,
    pub dither_units: u32,
    pub r1_units: u32,
    pub r2_units: u32,
    pub int_units: u32,
}

// Side of the DAC unit: 2 x 2 um on sky130A, and elsewhere the square whose
// nominal capacitance is nearest to that of the sky130A unit.
pub fn unit_side_nm(kit: &dyn Kit) -> i64 {
    let target = Sky130.mim_model(CapCorner::Nominal).capacitance_ff(SKY130_UNIT_NM, SKY130_UNIT_NM);
    nearest_side_nm(&kit.mim_model(CapCorner::Nominal), target)
}

// Of two sides equally near, the smaller is taken.
pub fn nearest_side_nm(model: &MimModel, target_ff: f64) -> i64 {
    let error = |side: i64| (model.capacitance_ff(side, side) - target_ff).abs();
    (SIDE_STEP_NM..=4 * SKY130_UNIT_NM)
        .step_by(SIDE_STEP_NM as usize)
        .min_by(|left, right| error(*left).total_cmp(&error(*right)).then(left.cmp(right)))
        .expect("the range of sides is not empty")
}

impl CapacitorPlan {
    // The drawn plan of a kit: C_int is the nearest whole number of its units
    // to (1 - beta) / beta times C_DAC at the nominal corner.
    pub fn for_kit(kit: &dyn Kit) -> Result<CapacitorPlan> {
        let unit_nm = unit_side_nm(kit);
        let mut plan = CapacitorPlan {
            kit: kit.name(),
            corner: CapCorner::Nominal,
            unit_nm,
            int_unit_nm: INT_UNIT_NM,
            unit_ff: 0.0,
            int_unit_ff: 0.0,
            msb_units: MSB_UNITS,
            lsb_units: LSB_UNITS,
            bridge_units: BRIDGE_UNITS,
            dither_units: DITHER_UNITS,
            r1_units: R1_UNITS,
            r2_units: R2_UNITS,
            int_units: 0,
        };
        plan.set_corner(kit.mim_model(CapCorner::Nominal), CapCorner::Nominal);
        let units = ntf::c_int_ratio(BETA)? * plan.c_dac_ff() / plan.int_unit_ff;
        plan.int_units = units.round() as u32;
        Ok(plan)
    }

    // The same drawing with the capacitances of another corner.
    pub fn at_corner(&self, kit: &dyn Kit, corner: CapCorner) -> Result<CapacitorPlan> {
        if kit.name() != self.kit {
            return Err(Error::Invalid(format!("the plan is drawn for {}, not {}", self.kit, kit.name())));
        }
        let mut plan = self.clone();
        plan.set_corner(kit.mim_model(corner), corner);
        Ok(plan)
    }

    fn set_corner(&mut self, model: MimModel, corner: CapCorner) {
        self.corner = corner;
        self.unit_ff = model.capacitance_ff(self.unit_nm, self.unit_nm);
        self.int_unit_ff = model.capacitance_ff(self.int_unit_nm, self.int_unit_nm);
    }

    // ========================================================================
    // Top plate
    // ========================================================================

    pub fn lsb_section_units(&self) -> u32 {
        self.lsb_units.iter().sum()
    }

    // The LSB section and the bridge in series, as seen from the top plate,
    // which is the sum of the two bridged weights.
    pub fn bridged_units(&self) -> f64 {
        self.bit_weights_units()[8..].iter().sum()
    }

    pub fn top_plate_units(&self) -> f64 {
        let msb: u32 = self.msb_units.iter().sum();
        msb as f64 + self.bridged_units() + (self.dither_units + self.r1_units + self.r2_units) as f64
    }

    pub fn c_dac_ff(&self) -> f64 {
        self.top_plate_units() * self.unit_ff
    }

    pub fn c_int_ff(&self) -> f64 {
        self.int_units as f64 * self.int_unit_ff
    }

    // ========================================================================
    // Bit weights
    // ========================================================================

    // Charge at the top plate, in Cu, for 1 V on each bit's plate with every
    // other plate held, bit 9 first. A bridged bit sees the bridge node load
    // of its section plus the bridge.
    pub fn bit_weights_units(&self) -> [f64; 10] {
        let mut weights = [0.0; 10];
        for (index, units) in self.msb_units.iter().enumerate() {
            weights[index] = *units as f64;
        }
        let node = (self.lsb_section_units() + self.bridge_units) as f64;
        for (index, units) in self.lsb_units.iter().enumerate() {
            weights[8 + index] = self.bridge_units as f64 * *units as f64 / node;
        }
        weights
    }

    pub fn lsb_weight_units(&self) -> f64 {
        self.bit_weights_units()[9]
    }

    // ========================================================================
    // Loop gains
    // ========================================================================

    pub fn beta(&self) -> f64 {
        self.c_dac_ff() / (self.c_dac_ff() + self.c_int_ff())
    }

    pub fn a_cs(&self) -> f64 {
        self.r1_units as f64 / self.top_plate_units()
    }

    pub fn tap_ratio(&self) -> f64 {
        self.r2_units as f64 / self.r1_units as f64
    }

    // Residue-amplifier gain that trims K_EF = A_RS G_RA A_CS.
    pub fn g_ra(&self, a_rs: f64, k_ef: f64) -> Result<f64> {
        ntf::check_positive("a_rs", a_rs)?;
        Ok(k_ef / (a_rs * self.a_cs()))
    }
}
