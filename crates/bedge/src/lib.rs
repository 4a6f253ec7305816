// ============================================================================
// lib.rs : the bedge tool's library
// ============================================================================

pub mod bench;
pub mod char;
pub mod draw;
pub mod kit;
pub mod liberty;
pub mod merge;
pub mod options;
pub mod plan;
pub mod sheet;
pub mod verilog;
