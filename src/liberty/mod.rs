//! Liberty: the model, its writer and its reader.
pub mod model;
pub mod read;
pub mod write;

pub use model::*;
