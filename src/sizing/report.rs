// ----------------------------------------------------------------------------
// report.rs    options and printed figures of pisgen ntf
// ----------------------------------------------------------------------------

use crate::kit::{self, CapCorner};
use crate::{Error, Result};

use super::capacitors::{self, CapacitorPlan};
use super::ntf::{self, Loop};

pub const USAGE: &str = "\
usage: pisgen ntf [--kit KIT [--corner nominal|low|high]] [--beta B]
                  [--a-rs A | --pole P] [--g G] [--k-ef K] [--osr N]

  --kit     figures of the drawn capacitor plan of the kit
  --corner  capacitor corner of the plan (nominal)
  --beta    charge-sharing ratio C_DAC / (C_DAC + C_int) (0.285, or the plan's)
  --a-rs    residue-sampling gain
  --pole    pole placed at the design ratio g = 4 through A_RS (-0.3)
  --g       integrator to signal gain ratio of the comparator (4)
  --k-ef    error-feedback gain (1.85)
  --osr     oversampling ratio (8)";

const NUMBERS: [&str; 6] = ["--beta", "--a-rs", "--pole", "--g", "--k-ef", "--osr"];
const WORDS:   [&str; 2] = ["--kit", "--corner"];

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Request {
    pub kit: Option<String>,
    pub corner: Option<String>,
    pub beta: Option<f64>,
    pub a_rs: Option<f64>,
    pub pole: Option<f64>,
    pub g: Option<f64>,
    pub k_ef: Option<f64>,
    pub osr: Option<f64>,
}

// ============================================================================
// Options
// ============================================================================

impl Request {
    pub fn parse(arguments: &[String]) -> Result<Request> {
        let mut request = Request::default();
        let mut given: Vec<&str> = Vec::new();
        let mut rest = arguments.iter();
        while let Some(name) = rest.next() {
            let name = name.as_str();
            if !NUMBERS.contains(&name) && !WORDS.contains(&name) {
                return Err(Error::Invalid(format!("unknown option '{name}'\n{USAGE}")));
            }
            if given.contains(&name) {
                return Err(Error::Invalid(format!("option {name} is given twice")));
            }
            given.push(name);
            let value = rest.next().ok_or_else(|| Error::Invalid(format!("option {name} needs a value")))?;
            if WORDS.contains(&name) {
                let slot = if name == "--kit" { &mut request.kit } else { &mut request.corner };
                *slot = Some(value.clone());
                continue;
            }
            let number: f64 = value
                .parse()
                .map_err(|_| Error::Invalid(format!("option {name} takes a number, not '{value}'")))?;
            let slot = match name {
                "--beta" => &mut request.beta,
                "--a-rs" => &mut request.a_rs,
                "--pole" => &mut request.pole,
                "--g" => &mut request.g,
                "--k-ef" => &mut request.k_ef,
                _ => &mut request.osr,
            };
            *slot = Some(number);
        }
        if request.a_rs.is_some() && request.pole.is_some() {
            return Err(Error::Invalid("options --a-rs and --pole exclude each other".into()));
        }
        if request.corner.is_some() && request.kit.is_none() {
            return Err(Error::Invalid("option --corner needs --kit".into()));
        }
        if request.corner.is_some() && request.beta.is_some() {
            return Err(Error::Invalid("options --corner and --beta exclude each other".into()));
        }
        Ok(request)
    }
}

// ============================================================================
// Figures
// ============================================================================

pub type Figures = Vec<(String, String)>;

fn number(figures: &mut Figures, name: &str, value: f64) {
    figures.push((name.to_string(), format!("{value:.12}")));
}

fn count(figures: &mut Figures, name: &str, value: u32) {
    figures.push((name.to_string(), value.to_string()));
}

fn plan_figures(figures: &mut Figures, plan: &CapacitorPlan) {
    number(figures, "unit_side_um", plan.unit_nm as f64 / 1000.0);
    number(figures, "unit_ff", plan.unit_ff);
    number(figures, "int_unit_side_um", plan.int_unit_nm as f64 / 1000.0);
    number(figures, "int_unit_ff", plan.int_unit_ff);
    for (index, units) in plan.msb_units.iter().chain(plan.lsb_units.iter()).enumerate() {
        count(figures, &format!("units_bit{}", 9 - index), *units);
    }
    count(figures, "units_bridge", plan.bridge_units);
    count(figures, "units_dither", plan.dither_units);
    count(figures, "units_r1", plan.r1_units);
    count(figures, "units_r2", plan.r2_units);
    count(figures, "int_units", plan.int_units);
    let lsb = plan.lsb_weight_units();
    for (index, weight) in plan.bit_weights_units().iter().enumerate() {
        number(figures, &format!("weight_bit{}_lsb", 9 - index), weight / lsb);
    }
    number(figures, "top_plate_units", plan.top_plate_units());
    number(figures, "c_dac_ff", plan.c_dac_ff());
    number(figures, "c_int_ff", plan.c_int_ff());
    number(figures, "a_cs", plan.a_cs());
}

// Every figure of a request, in print order. The pole is placed through A_RS
// at the nominal beta, so a capacitor corner moves beta and the pole with it.
pub fn figures(request: &Request) -> Result<Figures> {
    let mut figures = Figures::new();
    let mut plan = None;
    let (nominal_beta, beta) = match &request.kit {
        Some(name) => {
            let kit = kit::by_name(name)?;
            let corner = CapCorner::by_name(request.corner.as_deref().unwrap_or("nominal"))?;
            let nominal = CapacitorPlan::for_kit(kit.as_ref())?;
            let drawn = nominal.at_corner(kit.as_ref(), corner)?;
            plan_figures(&mut figures, &drawn);
            let betas = (request.beta.unwrap_or(nominal.beta()), request.beta.unwrap_or(drawn.beta()));
            plan = Some(drawn);
            betas
        }
        None => (request.beta.unwrap_or(capacitors::BETA), request.beta.unwrap_or(capacitors::BETA)),
    };
    let a_rs = match request.a_rs {
        Some(a_rs) => a_rs,
        None => ntf::a_rs_for_pole(nominal_beta, capacitors::GAIN, request.pole.unwrap_or(capacitors::POLE))?,
    };
    let drawn_ratio = capacitors::R2_UNITS as f64 / capacitors::R1_UNITS as f64;
    let tap_ratio = plan.as_ref().map_or(drawn_ratio, CapacitorPlan::tap_ratio);
    let shaping = Loop::new(
        beta,
        a_rs,
        request.g.unwrap_or(capacitors::GAIN),
        request.k_ef.unwrap_or(capacitors::K_EF),
        tap_ratio,
    )?;
    let osr = request.osr.unwrap_or(capacitors::OSR);
    let suppression = shaping.suppression_db(osr)?;

    if let Some(plan) = &plan {
        number(&mut figures, "g_ra", plan.g_ra(a_rs, shaping.k_ef)?);
    }
    number(&mut figures, "beta", shaping.beta);
    number(&mut figures, "a_rs", shaping.a_rs);
    number(&mut figures, "g", shaping.g);
    number(&mut figures, "k_ef", shaping.k_ef);
    number(&mut figures, "tap_ratio", shaping.tap_ratio);
    number(&mut figures, "osr", osr);
    number(&mut figures, "pole", shaping.pole());
    number(&mut figures, "ciff_zero", shaping.ciff_zero());
    let zeros = shaping.ef_zeros();
    for (index, zero) in zeros.iter().enumerate() {
        number(&mut figures, &format!("ef_zero{}_re", index + 1), zero.re);
        number(&mut figures, &format!("ef_zero{}_im", index + 1), zero.im);
    }
    number(&mut figures, "ef_zero_radius", ntf::radius(&zeros));
    number(&mut figures, "ef_notch_fs", ntf::notch_fs(zeros[0]));
    number(&mut figures, "g_origin", ntf::g_for_origin(shaping.beta, shaping.a_rs)?);
    number(&mut figures, "c_int_ratio", ntf::c_int_ratio(shaping.beta)?);
    number(&mut figures, "suppression_db", suppression);
    Ok(figures)
}

pub fn text(figures: &Figures) -> String {
    figures.iter().map(|(name, value)| format!("{name} = {value}\n")).collect()
}
