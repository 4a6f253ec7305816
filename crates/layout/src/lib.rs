// ============================================================================
// layout : symbolic placement to geometry
// ============================================================================

pub mod expr;
pub mod checks;
pub mod generate;
pub mod invariants;
pub mod model;
pub mod source;

pub use generate::{generate, GenError, Template};
pub use model::{CellLayout, Layer, Pin, Shape};
pub use source::*;
