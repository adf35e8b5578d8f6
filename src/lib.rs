// ----------------------------------------------------------------------------
// lib.rs    pisgen crate root and error type
// ----------------------------------------------------------------------------

pub mod block;
pub mod cell;
pub mod device;
pub mod export;
pub mod geom;
pub mod kit;
pub mod netlist;
pub mod prim;
pub mod route;
pub mod sizing;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    UnknownKit { name: String, accepted: Vec<&'static str> },
    TooSmall { what: String, value_nm: i64, minimum_nm: i64, rule: &'static str },
    Fingers { fingers: u32, ratio: u32, reason: String },
    OffGrid { what: String, value_nm: i64, grid_nm: i64 },
    Invalid(String),
    Output { path: String, reason: String },
}

impl fmt::Display for Error {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::UnknownKit { name, accepted } => {
                write!(out, "unknown kit '{}'; accepted kits are {}", name, accepted.join(", "))
            }
            Error::TooSmall { what, value_nm, minimum_nm, rule } => write!(
                out,
                "{} of {} nm is under the kit minimum of {} nm ({})",
                what, value_nm, minimum_nm, rule
            ),
            Error::Fingers { fingers, ratio, reason } => write!(
                out,
                "{} fingers a unit at ratio 1:{} cannot form the common-centroid pattern: {}",
                fingers, ratio, reason
            ),
            Error::OffGrid { what, value_nm, grid_nm } => {
                write!(out, "{} of {} nm is off the {} nm grid", what, value_nm, grid_nm)
            }
            Error::Invalid(text) => write!(out, "{}", text),
            Error::Output { path, reason } => write!(out, "cannot write {}: {}", path, reason),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
