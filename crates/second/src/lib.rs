// ============================================================================
// lib.rs : second simulation of the Liberty figures
// ============================================================================

pub mod bisect;
pub mod circuit;
pub mod constraints;
pub mod detff;
pub mod figures;
pub mod liberty;
pub mod report;
pub mod session;
pub mod wave;
pub mod when;
