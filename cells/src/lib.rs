// ============================================================================
// lib.rs : the library's cell sources
// ============================================================================

use layout::CellSource;

pub mod be_detff_1;
pub mod be_detff_tg_1;
pub mod be_fa_1;
pub mod be_xor3_1;

/// Every cell of the library, in the plan's order of work.
pub fn all() -> Vec<CellSource> {
    vec![be_detff_tg_1::cell(), be_fa_1::cell(), be_xor3_1::cell()]
}

/// Cells whose schematic is settled but whose layout is not: `bedge draw`
/// takes them by name for their CDL, and --all, the merge and the library's
/// tests leave them out.
pub fn drafts() -> Vec<CellSource> {
    vec![be_detff_1::cell()]
}
