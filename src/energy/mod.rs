//! `zetherm energy`: the minimum-energy supply (Vmin) of a 50-stage sg13g2_inv_1 chain and of
//! a bank of sg13g2_dfrbpq_1 flops, measured by ngspice sweeps and predicted by the model of
//! the subthreshold design overview, Sec. II / The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A with eta and m fitted from our own runs.
//!
//! One module per job: `chain` and `ffbank` plan and run their decks and split the energy,
//! `device` measures the transistor currents the fits need, `fit` fits eta, m and the flop
//! bank's leakage factor, `model` holds E(Vdd) and its dE/dVdd = 0 root (`root`: Brent),
//! `sweep` finds the minimum of the SPICE points, `report` and `plot` write the results.

pub mod chain;
pub mod cli;
pub mod device;
pub mod ffbank;
pub mod fit;
pub mod integral;
pub mod mc;
pub mod mc_cli;
pub mod model;
pub mod plot;
pub mod report;
pub mod root;
pub mod sweep;

use anyhow::{Result, bail};
use std::path::{Path, PathBuf};

use crate::kit::Kit;
use crate::point::ProcessCorner;
use crate::sim::DeckOutcome;

/// What every energy run needs.
#[derive(Debug, Clone)]
pub struct RunConfig {
    pub kit: Kit,
    pub corner: ProcessCorner,
    pub temps: Vec<f64>,
    pub out: PathBuf,
    pub cache: PathBuf,
    pub jobs: usize,
    /// the CI sample: fewer supplies, one temperature
    pub quick: bool,
}

/// The activities reported for the chain (0.01: the deep-sleep domain).
pub const ALPHAS: [f64; 3] = [1.0, 0.1, 0.01];

/// Rows of one tag ("R", "I", ...) from a deck's results, as numbers. A FAIL line or a
/// malformed row is an error naming the deck.
pub fn rows(o: &DeckOutcome, tag: &str) -> Result<Vec<Vec<f64>>> {
    let mut v = Vec::new();
    for l in o.results.lines() {
        if l.starts_with("FAIL") {
            bail!("ngspice run failed or did not converge: {l} (deck {})", o.deck_path().display());
        }
        let mut it = l.split_whitespace();
        if it.next() != Some(tag) {
            continue;
        }
        let r: Result<Vec<f64>, _> = it.map(|t| t.parse::<f64>()).collect();
        match r {
            Ok(r) if r.iter().all(|x| x.is_finite()) => v.push(r),
            _ => bail!("malformed result line '{l}' in {}", o.dir.join("results.txt").display()),
        }
    }
    Ok(v)
}

/// A number for a `compose ... values` list: ngspice reads `-40 -40` in such a list as the
/// expression -40 - 40, so negative values go in parentheses.
pub fn list_num(x: f64) -> String {
    if x < 0.0 { format!("({})", crate::deck::sp(x)) } else { crate::deck::sp(x) }
}

/// Round to 0.1 mV so that grid points computed two ways compare equal.
pub fn round_v(v: f64) -> f64 {
    (v * 1e4).round() / 1e4
}

/// Evenly spaced values from `a` to `b` inclusive.
pub fn steps(a: f64, b: f64, step: f64) -> Vec<f64> {
    let n = ((b - a) / step + 1e-6).floor() as usize;
    (0..=n).map(|i| round_v(a + step * i as f64)).collect()
}

/// Write `text` to `path` through a temporary name.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    crate::liberty::write::write_atomic(path, text)
}

/// Cut `items` into chunks of at most `size`.
pub fn chunks<T: Clone>(items: &[T], size: usize) -> Vec<Vec<T>> {
    items.chunks(size.max(1)).map(|c| c.to_vec()).collect()
}
