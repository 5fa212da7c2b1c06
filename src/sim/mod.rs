//! Runs ngspice: one process per deck, many decks at once, results cached on disk under a key
//! that hashes the deck text, every file it includes and the ngspice version.

pub mod cache;
pub mod ledger;
pub mod pool;

pub use cache::{CacheKey, DeckInputs};
pub use pool::{DeckJob, DeckOutcome, RunStats, run_decks, run_decks_each};
