// ----------------------------------------------------------------------------
// mod.rs    primitives drawn from Rules
// ----------------------------------------------------------------------------

pub mod cap_array;
pub mod current_mirror;
pub mod guard_ring;
pub mod matched_pair;
pub mod switch;
