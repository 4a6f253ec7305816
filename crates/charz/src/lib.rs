// ============================================================================
// charz : ngspice job runner and measurements
// ============================================================================

pub mod arcs;
pub mod bench;
pub mod cell;
pub mod corner;
pub mod deck;
pub mod flop;
pub mod grid;
pub mod jobs;
pub mod measure;
pub mod pool;
pub mod record;
pub mod run;
pub mod session;

pub use arcs::{Arc, Edge, Sense};
pub use cell::Cell;
pub use corner::Corner;
pub use run::{characterise, csv_path, Setup, Summary};
