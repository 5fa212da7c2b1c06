//! The one place for every pass/fail limit and spec value: `spec/limits.toml`, compiled in.
//! Every check reads its limit from here; `tests/spec.rs` holds each value to its source (the
//! specification, the README, the SDC files, the kit's header) so that editing either side alone fails.

use anyhow::{Result, anyhow};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::sync::OnceLock;

/// The file's text, as compiled in.
pub const LIMITS_TOML: &str = include_str!("../spec/limits.toml");

/// One limit: its value in the unit the code uses, how its source writes it, and where it
/// comes from (a quoted source, or a measured reason of our own).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limit {
    pub value: f64,
    pub text: String,
    #[serde(default)]
    pub source: Option<String>,
    #[serde(default)]
    pub quote: Option<String>,
    #[serde(default)]
    pub reason: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Compare {
    pub kit_median_plain: Limit,
    pub kit_median_extracted: Limit,
    pub constraint_median_of_clock_to_output: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Check {
    pub kit_table_median: Limit,
    pub spot_worst: Limit,
    /// leakage_power per state and cell_leakage_power against a DC operating point
    pub leakage: Limit,
    /// rise/fall pin capacitance against the charge a plain voltage source delivers
    pub capacitance: Limit,
    pub constraint_abs_ps: Limit,
    pub constraint_fraction: Limit,
    pub power_output: Limit,
    pub power_output_floor_ff: Limit,
    pub power_input: Limit,
    pub power_input_floor_ff: Limit,
    pub power_tail_multiple: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Verify {
    pub unseen_worst: Limit,
    pub constraint_resolution_multiple: Limit,
    pub constraint_clock_to_output: Limit,
    pub delay_floor_of_transition: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Inversion {
    pub root_se_multiple: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constraint {
    pub bisection_floor_ps: Limit,
    pub bisection_fraction: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Playback {
    pub path_worst: Limit,
    /// OpenSTA's report_power of the scan design against a transistor-level run of the same
    /// vectors (`zetherm power-playback`)
    pub power_total: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Energy {
    pub vmin_agreement_v: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mc {
    pub samples_min: Limit,
    pub samples_max: Limit,
    pub repeat_differing_bytes: Limit,
    pub vdd_min: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Points {
    pub vdd_min: Limit,
    pub vdd_max: Limit,
    pub temp_min: Limit,
    pub temp_max: Limit,
    pub model_temp_min: Limit,
    pub model_temp_max: Limit,
    pub kit_vdd_min: Limit,
    pub kit_vdd_max: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pushout {
    pub default: Limit,
    pub min: Limit,
    pub max: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tools {
    pub warnings: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ci {
    pub minutes: Limit,
    pub cores: Limit,
    pub time_points: Limit,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Derate {
    pub slew_derate_from_library: Limit,
    pub timing_derates: Limit,
}

/// The constraints of one SDC file under tests/cases.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sdc {
    pub file: String,
    pub clock_period_ns: f64,
    pub input_transition_ns: f64,
    pub input_delay_ns: f64,
    pub output_delay_ns: f64,
    pub output_load_pf: f64,
    pub reason: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub compare: Compare,
    pub check: Check,
    pub verify: Verify,
    pub inversion: Inversion,
    pub constraint: Constraint,
    pub playback: Playback,
    pub energy: Energy,
    pub mc: Mc,
    pub points: Points,
    pub pushout: Pushout,
    pub tools: Tools,
    pub ci: Ci,
    pub derate: Derate,
    pub sdc: BTreeMap<String, Sdc>,
    /// process corner -> the RC extraction rules it is timed with
    pub rc_corners: BTreeMap<String, String>,
}

/// Parse a limits file (the compiled-in one, or a test's edited copy).
pub fn parse(text: &str) -> Result<Limits> {
    toml::from_str(text).map_err(|e| anyhow!("spec/limits.toml: {e}"))
}

/// The project's limits.
pub fn limits() -> &'static Limits {
    static L: OnceLock<Limits> = OnceLock::new();
    L.get_or_init(|| parse(LIMITS_TOML).expect("spec/limits.toml parses (tests/spec.rs)"))
}

/// A value by its dotted key (`ci.minutes`), for scripts (`zetherm spec KEY`).
pub fn lookup(key: &str) -> Result<String> {
    let v: toml::Value = toml::from_str(LIMITS_TOML)?;
    let mut cur = &v;
    for part in key.split('.') {
        cur = cur.get(part).ok_or_else(|| anyhow!("spec/limits.toml has no key {key}"))?;
    }
    let cur = cur.get("value").unwrap_or(cur);
    Ok(match cur {
        toml::Value::String(s) => s.clone(),
        toml::Value::Integer(i) => i.to_string(),
        toml::Value::Float(f) => f.to_string(),
        other => other.to_string(),
    })
}

/// The default constraint criterion (`--pushout`).
pub fn default_pushout() -> f64 {
    limits().pushout.default.value
}

/// Refuse a pushout criterion outside the accepted range.
pub fn check_pushout(p: f64) -> Result<()> {
    let l = &limits().pushout;
    if (l.min.value..=l.max.value).contains(&p) {
        Ok(())
    } else {
        Err(anyhow!("--pushout {p} is out of range: give a fraction between {} and {}", l.min.value, l.max.value))
    }
}

/// The CI budget gate, by count: the ngspice time points a run accepted (summed over every
/// analysis of every deck it simulated, `sim::ledger`) against `ci.time_points`. Wall time
/// moves with what else the machine does; the count is a property of the sample.
pub fn ci_time_points_within(points: u64) -> Result<()> {
    let l = &limits().ci.time_points;
    if points as f64 <= l.value {
        Ok(())
    } else {
        Err(anyhow!("the run accepted {points} ngspice time points, over the CI budget of {} ({})", l.value, l.text))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_compiled_in_file_parses() {
        assert!(limits().compare.kit_median_plain.value > 0.0);
    }

    #[test]
    fn lookup_finds_values_by_dotted_key() {
        assert_eq!(lookup("ci.minutes").unwrap(), "60");
        assert_eq!(lookup("rc_corners.tt").unwrap(), "rcx_patterns.rules");
        assert!(lookup("ci.nokit").unwrap_err().to_string().contains("ci.nokit"));
    }

    #[test]
    fn past_limit_pushout_is_refused() {
        let l = &limits().pushout;
        assert!(check_pushout(l.min.value - 1e-4).is_err());
        assert!(check_pushout(l.max.value + 1e-4).is_err());
    }

    #[test]
    fn within_limit_pushout_is_accepted() {
        let l = &limits().pushout;
        for p in [l.min.value + 1e-4, l.max.value - 1e-4, default_pushout()] {
            assert!(check_pushout(p).is_ok(), "{p}");
        }
    }

    #[test]
    fn past_limit_ci_time_points_fails() {
        let n = limits().ci.time_points.value as u64;
        let e = ci_time_points_within(n + 1).unwrap_err().to_string();
        assert!(e.contains(&format!("{} ngspice time points", n + 1)), "{e}");
    }

    #[test]
    fn within_limit_ci_time_points_passes() {
        let n = limits().ci.time_points.value as u64;
        assert!(ci_time_points_within(n).is_ok());
        assert!(ci_time_points_within(0).is_ok());
    }
}
