//! Fills the ngspice control-script templates in `templates/` for one cell, one stimulus and
//! one process corner, covering a list of operating points. The template holds the control
//! logic; this module only supplies names, stimulus events and number lists.

pub mod stimulus;

use anyhow::{Context, Result};
use minijinja::{Environment, path_loader};
use serde::Serialize;
use std::path::{Path, PathBuf};

use crate::point::ProcessCorner;

/// The folder of deck templates: `$ZETHERM_TEMPLATES`, else `templates/` of this source tree.
pub fn templates_dir() -> PathBuf {
    std::env::var_os("ZETHERM_TEMPLATES")
        .map(PathBuf::from)
        .unwrap_or_else(|| Path::new(env!("CARGO_MANIFEST_DIR")).join("templates"))
}

/// Render `templates/<name>` with `ctx`.
pub fn render(name: &str, ctx: &impl Serialize) -> Result<String> {
    let mut env = Environment::new();
    env.set_loader(path_loader(templates_dir()));
    env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    let tpl = env
        .get_template(name)
        .with_context(|| format!("loading deck template {}", templates_dir().join(name).display()))?;
    tpl.render(minijinja::Value::from(minijinja::value::Serde(ctx))).with_context(|| format!("filling deck template {name}"))
}

/// SPICE number with enough digits to survive the round trip.
pub fn sp(x: f64) -> String {
    format!("{x:.6e}")
}

/// A number for a `compose ... values` list: negative values in parentheses, because the
/// control language reads `values -40 -40` as the expression -40 - 40 (one value, -80).
pub fn list_num(x: f64) -> String {
    if x < 0.0 { format!("({x})") } else { format!("{x}") }
}

/// One operating point as a deck sees it: SI units throughout.
#[derive(Debug, Clone, PartialEq)]
pub struct DeckPoint {
    pub vdd: f64,
    /// Temperature as written into the deck (Celsius; a planted fault may write kelvin).
    pub temp: f64,
    /// Multiplies the base slew axis at this point (1 at the kit's corners).
    pub slew_scale: f64,
    /// Starting guess for the scouts' time scale (s); the deck widens it when too short.
    pub guess_delay: f64,
}

/// Starting guess for delay at a point: ~50 ps at nominal supply, growing as the supply
/// approaches and drops below threshold. Only the scouts' first window depends on it; a low
/// guess costs retries, never accuracy.
pub fn guess_delay(vdd: f64, temp: f64) -> f64 {
    let vt = 0.45 + 0.001 * (25.0 - temp);
    let phi_t = 8.617e-5 * (temp + 273.15);
    let over = (vt + 0.15 - vdd).max(0.0);
    50e-12 * (1.2 / vdd) * (over / (1.4 * phi_t)).exp().min(1e5)
}

pub fn corner_section(c: ProcessCorner) -> String {
    c.name().to_string()
}
