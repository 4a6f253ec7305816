// ============================================================================
// layout : symbolic placement to geometry
// ============================================================================

pub mod model;
pub mod source;

pub use model::{CellLayout, Layer, Pin, Shape};
pub use source::*;
