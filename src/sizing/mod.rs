// ----------------------------------------------------------------------------
// mod.rs    noise transfer function and capacitor sizing
// ----------------------------------------------------------------------------

pub mod capacitors;
pub mod ntf;
pub mod report;
