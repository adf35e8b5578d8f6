// ----------------------------------------------------------------------------
// ntf.rs    hybrid EF and CIFF noise transfer function
// ----------------------------------------------------------------------------

use std::f64::consts::PI;
use std::ops::{Add, Mul, Sub};

use crate::{Error, Result};

// ============================================================================
// Complex arithmetic
// ============================================================================

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn unit(angle: f64) -> Complex {
        Complex::new(angle.cos(), angle.sin())
    }

    pub fn norm_sqr(&self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    pub fn abs(&self) -> f64 {
        self.norm_sqr().sqrt()
    }

    pub fn arg(&self) -> f64 {
        self.im.atan2(self.re)
    }

    pub fn scale(&self, factor: f64) -> Complex {
        Complex::new(self.re * factor, self.im * factor)
    }

    pub fn divide(&self, other: Complex) -> Complex {
        let denominator = other.norm_sqr();
        Complex::new(
            (self.re * other.re + self.im * other.im) / denominator,
            (self.im * other.re - self.re * other.im) / denominator,
        )
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

// ============================================================================
// Loop parameters
// ============================================================================

// The error-feedback FIR is K_EF (z^-1 - tap_ratio z^-2), with tap_ratio the
// drawn C_R2 / C_R1, which is 0.5 for the 12 Cu and 6 Cu taps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Loop {
    pub beta: f64,
    pub a_rs: f64,
    pub g: f64,
    pub k_ef: f64,
    pub tap_ratio: f64,
}

fn finite(name: &str, value: f64) -> Result<f64> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(Error::Invalid(format!("{name} is {value}, not a finite number")))
    }
}

pub fn check_beta(beta: f64) -> Result<f64> {
    if finite("beta", beta)? > 0.0 && beta < 1.0 {
        Ok(beta)
    } else {
        Err(Error::Invalid(format!("beta is {beta}, outside (0, 1)")))
    }
}

pub fn check_positive(name: &str, value: f64) -> Result<f64> {
    if finite(name, value)? > 0.0 {
        Ok(value)
    } else {
        Err(Error::Invalid(format!("{name} is {value}, not positive")))
    }
}

impl Loop {
    pub fn new(beta: f64, a_rs: f64, g: f64, k_ef: f64, tap_ratio: f64) -> Result<Loop> {
        check_beta(beta)?;
        check_positive("a_rs", a_rs)?;
        check_positive("g", g)?;
        if finite("k_ef", k_ef)? < 0.0 {
            return Err(Error::Invalid(format!("k_ef is {k_ef}, negative")));
        }
        check_positive("tap_ratio", tap_ratio)?;
        Ok(Loop { beta, a_rs, g, k_ef, tap_ratio })
    }

    pub fn pole(&self) -> f64 {
        (1.0 - self.beta) - self.beta * self.g * self.a_rs
    }

    pub fn ciff_zero(&self) -> f64 {
        1.0 - self.beta
    }

    // Roots of z^2 - K_EF z + tap_ratio K_EF, the first with the larger
    // imaginary part, or the larger real part when both are real.
    pub fn ef_zeros(&self) -> [Complex; 2] {
        let half = self.k_ef / 2.0;
        let discriminant = half * half - self.tap_ratio * self.k_ef;
        if discriminant < 0.0 {
            let imaginary = (-discriminant).sqrt();
            [Complex::new(half, imaginary), Complex::new(half, -imaginary)]
        } else {
            let root = discriminant.sqrt();
            [Complex::new(half + root, 0.0), Complex::new(half - root, 0.0)]
        }
    }

    // NTF at z, from the closed form.
    pub fn ntf(&self, z: Complex) -> Complex {
        let one = Complex::new(1.0, 0.0);
        let delay = one.divide(z);
        let fir = delay - (delay * delay).scale(self.tap_ratio);
        let ef = one - fir.scale(self.k_ef);
        let ciff_zero = one - delay.scale(self.ciff_zero());
        let pole = one - delay.scale(self.pole());
        (ef * ciff_zero).divide(pole)
    }

    // Mean |NTF|^2 over the band from DC to fs / (2 OSR), against the flat
    // spectrum of an unshaped quantiser, in dB.
    pub fn suppression_db(&self, osr: f64) -> Result<f64> {
        if finite("osr", osr)? < 1.0 {
            return Err(Error::Invalid(format!("osr is {osr}, under 1")));
        }
        let pole = self.pole();
        if pole.abs() >= 1.0 {
            return Err(Error::Invalid(format!(
                "the pole at z = {pole} is on or outside the unit circle, so the loop is unstable and has no suppression"
            )));
        }
        let edge = PI / osr;
        let power = |angle: f64| self.ntf(Complex::unit(angle)).norm_sqr();
        Ok(-10.0 * (simpson(power, 0.0, edge, SIMPSON_INTERVALS) / edge).log10())
    }
}

// |NTF|^2 is smooth over the band, so 4096 Simpson intervals leave an error far
// below 1e-9 of the mean.
const SIMPSON_INTERVALS: usize = 4096;

fn simpson(function: impl Fn(f64) -> f64, start: f64, end: f64, intervals: usize) -> f64 {
    let step = (end - start) / intervals as f64;
    let mut sum = function(start) + function(end);
    for index in 1..intervals {
        let weight = if index % 2 == 1 { 4.0 } else { 2.0 };
        sum += weight * function(start + step * index as f64);
    }
    sum * step / 3.0
}

// ============================================================================
// Placement of pole and zeros
// ============================================================================

pub fn c_int_ratio(beta: f64) -> Result<f64> {
    check_beta(beta)?;
    Ok((1.0 - beta) / beta)
}

// Gain ratio that puts the pole at the origin.
pub fn g_for_origin(beta: f64, a_rs: f64) -> Result<f64> {
    check_beta(beta)?;
    check_positive("a_rs", a_rs)?;
    Ok((1.0 - beta) / (a_rs * beta))
}

// Residue-sampling gain that puts the pole at the given place for ratio g.
pub fn a_rs_for_pole(beta: f64, g: f64, pole: f64) -> Result<f64> {
    check_beta(beta)?;
    check_positive("g", g)?;
    let a_rs = ((1.0 - beta) - finite("pole", pole)?) / (beta * g);
    if a_rs > 0.0 {
        Ok(a_rs)
    } else {
        Err(Error::Invalid(format!(
            "no positive a_rs puts the pole at z = {pole} with beta = {beta}; the pole must lie below 1 - beta"
        )))
    }
}

// Largest modulus of a set of zeros.
pub fn radius(zeros: &[Complex]) -> f64 {
    zeros.iter().map(Complex::abs).fold(0.0, f64::max)
}

// Frequency of the EF notch, as a fraction of fs.
pub fn notch_fs(zero: Complex) -> f64 {
    zero.arg().abs() / (2.0 * PI)
}
