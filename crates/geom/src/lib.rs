// ============================================================================
// lib.rs : geom, integer rectangles, regions, booleans and checks
// ============================================================================
//
// Coordinates are database units of 1 nm.

mod check;
mod outline;
mod rect;
mod region;
mod slab;

pub use check::{enclosure_violations, separation_violations, space_violations, width_violations, Violation};
pub use outline::Polygon;
pub use rect::{Coord, Point, Rect};
pub use region::Region;
