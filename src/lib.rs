//! zetherm: re-characterises IHP SG13G2 standard cells with ngspice at the supply and
//! temperature points its user names, and writes Liberty.

pub mod cell;
pub mod characterize;
pub mod deck;
pub mod fit;
pub mod energy;
pub mod kit;
pub mod liberty;
pub mod measure;
pub mod point;
pub mod sim;
pub mod spec;
pub mod validate;
