// ----------------------------------------------------------------------------
// mod.rs    blocks built from primitives
// ----------------------------------------------------------------------------

pub mod comparator;

use crate::cell::Cell;
use crate::kit::{Kit, MosKind};
use crate::prim::{cap_array, current_mirror, guard_ring, matched_pair, switch};
use crate::Result;

// Every cell that sign-off lists, at its test size.
pub fn all(kit: &dyn Kit) -> Result<Vec<Cell>> {
    Ok(vec![
        matched_pair::test_cell(kit, "matched_pair", &matched_pair::test_pair(4, 4))?,
        switch::cell(kit, "switch", &switch::test_switch())?,
        guard_ring::test_cell(kit)?,
        comparator::comparator(kit, &comparator::sized(kit))?,
        current_mirror::test_cell(kit, "current_mirror", &current_mirror::test_mirror(MosKind::N, 4, 4))?,
        current_mirror::test_cell(kit, "current_mirror_p", &current_mirror::test_mirror(MosKind::P, 4, 4))?,
        cap_array::cell(kit, "cap_array", &cap_array::test_array(kit))?,
        cap_array::cell(kit, "cint_array", &cap_array::test_int_array())?,
    ])
}
