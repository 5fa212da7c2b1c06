//! Checks of our Liberty against independent references: the kit's shipped tables
//! (`compare`), and the timing tools that must read every file we write (`tools`).

pub mod block_inversion;
pub mod bounds;
pub mod check;
pub mod check_leakage;
pub mod check_power;
pub mod check_structure;
pub mod check_constraint;
pub mod compare;
pub mod entry;
pub mod faults;
pub mod inversion_check;
pub mod playback;
pub mod power_playback;
pub mod signoff;
pub mod sweep;
pub mod tools;
pub mod truth;
