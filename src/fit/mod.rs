//! `zetherm fit`, `liberty-from-fit` and `verify`: every number of our Liberty files modelled
//! against supply and temperature, the temperature-inversion voltage of each arc, Liberty
//! written from the fit at points no simulation saw, and the proof against direct runs.

pub mod from_fit;
pub mod inversion;
pub mod lsq;
pub mod model;
pub mod cli;
pub mod data;
pub mod derate;
pub mod fixed_entry;
pub mod plot;
pub mod report;
pub mod train;
pub mod verify;
