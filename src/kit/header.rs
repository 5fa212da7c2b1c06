//! The kit Liberty's header conventions: measurement thresholds, slew derate, units and table
//! templates. Our Liberty copies these conventions (not values of any table) so that it is read
//! the same way by a timing tool and compares index point by index point with the kit's.

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use super::liberty_tree::{Group, parse_numbers};

/// Threshold percentages as written in the header (`input_threshold_pct_rise : 50;` etc.).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// Units, each as the Liberty string and its SI scale.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Units {
    pub time: String,
    pub time_s: f64,
    pub voltage: String,
    pub voltage_v: f64,
    pub current: String,
    pub current_a: f64,
    pub leakage_power: String,
    pub leakage_power_w: f64,
    pub pulling_resistance: String,
    /// `capacitive_load_unit (1,pf)` as its two arguments
    pub cap_args: (String, String),
    pub cap_f: f64,
}

impl Units {
    /// Internal energy unit implied by the header: capacitance unit times voltage unit squared
    /// (pF * V^2 = pJ for this kit).
    pub fn energy_j(&self) -> f64 {
        self.cap_f * self.voltage_v * self.voltage_v
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TableTemplate {
    /// `lu_table_template` or `power_lut_template`
    pub group: String,
    pub name: String,
    pub variables: Vec<String>,
    pub indices: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LibertyHeader {
    pub thresholds: Thresholds,
    pub units: Units,
    pub templates: Vec<TableTemplate>,
    pub delay_model: String,
}

fn num(g: &Group, name: &str) -> Result<f64> {
    let v = g.attr(name).ok_or_else(|| anyhow!("kit Liberty header lacks '{name}'"))?;
    v.trim().parse::<f64>().with_context(|| format!("'{name}' is not a number: {v}"))
}

fn text(g: &Group, name: &str) -> Result<String> {
    g.attr(name).map(str::to_string).ok_or_else(|| anyhow!("kit Liberty header lacks '{name}'"))
}

/// "1ns" -> 1e-9, "1pW" -> 1e-12, "1uA" -> 1e-6, "1V" -> 1.
pub fn unit_scale(s: &str) -> Result<f64> {
    let s = s.trim();
    let split = s.find(|c: char| c.is_ascii_alphabetic()).ok_or_else(|| anyhow!("unit without a name: {s}"))?;
    let (n, u) = s.split_at(split);
    let n: f64 = if n.is_empty() { 1.0 } else { n.parse().with_context(|| format!("unit {s}"))? };
    let prefix = |p: &str| -> Result<f64> {
        Ok(match p {
            "" => 1.0,
            "m" => 1e-3,
            "u" => 1e-6,
            "n" => 1e-9,
            "p" => 1e-12,
            "f" => 1e-15,
            "k" => 1e3,
            _ => bail!("unknown unit prefix '{p}' in {s}"),
        })
    };
    let lower = u.to_ascii_lowercase();
    for base in ["ohm", "s", "v", "a", "w", "f"] {
        if let Some(p) = lower.strip_suffix(base) {
            // keep the prefix's case from the original (m vs M do not occur in this kit)
            return Ok(n * prefix(&u[..p.len()])?);
        }
    }
    bail!("unknown unit '{s}'")
}

impl LibertyHeader {
    /// Read only the library header of a Liberty file (everything before its first cell),
    /// which is all a characterisation run needs and a fraction of the kit file's size.
    pub fn from_file(path: &std::path::Path) -> Result<LibertyHeader> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading kit Liberty {}", path.display()))?;
        let head = match text.find("\n  cell (").or_else(|| text.find("\ncell (")) {
            Some(i) => format!("{}\n}}\n", &text[..i]),
            None => text,
        };
        let tree = super::liberty_tree::parse_str(&head, &path.display().to_string())?;
        LibertyHeader::from_library(&tree).with_context(|| format!("reading the header of {}", path.display()))
    }

    pub fn from_library(lib: &Group) -> Result<LibertyHeader> {
        let thresholds = Thresholds {
            input_rise: num(lib, "input_threshold_pct_rise")?,
            input_fall: num(lib, "input_threshold_pct_fall")?,
            output_rise: num(lib, "output_threshold_pct_rise")?,
            output_fall: num(lib, "output_threshold_pct_fall")?,
            slew_lower_rise: num(lib, "slew_lower_threshold_pct_rise")?,
            slew_upper_rise: num(lib, "slew_upper_threshold_pct_rise")?,
            slew_lower_fall: num(lib, "slew_lower_threshold_pct_fall")?,
            slew_upper_fall: num(lib, "slew_upper_threshold_pct_fall")?,
            slew_derate: num(lib, "slew_derate_from_library")?,
        };
        let cap = lib
            .complex("capacitive_load_unit")
            .ok_or_else(|| anyhow!("kit Liberty header lacks capacitive_load_unit"))?;
        if cap.len() != 2 {
            bail!("capacitive_load_unit needs two arguments, found {cap:?}");
        }
        let cap_f = cap[0].parse::<f64>()? * unit_scale(&format!("1{}", cap[1]))?;
        let units = Units {
            time_s: unit_scale(&text(lib, "time_unit")?)?,
            time: text(lib, "time_unit")?,
            voltage_v: unit_scale(&text(lib, "voltage_unit")?)?,
            voltage: text(lib, "voltage_unit")?,
            current_a: unit_scale(&text(lib, "current_unit")?)?,
            current: text(lib, "current_unit")?,
            leakage_power_w: unit_scale(&text(lib, "leakage_power_unit")?)?,
            leakage_power: text(lib, "leakage_power_unit")?,
            pulling_resistance: text(lib, "pulling_resistance_unit")?,
            cap_args: (cap[0].clone(), cap[1].clone()),
            cap_f,
        };
        let mut templates = Vec::new();
        for g in lib.all_groups() {
            if g.kind != "lu_table_template" && g.kind != "power_lut_template" {
                continue;
            }
            let mut variables = Vec::new();
            let mut indices = Vec::new();
            for k in 1..=3 {
                if let Some(v) = g.attr(&format!("variable_{k}")) {
                    variables.push(v.to_string());
                    let idx = g
                        .complex(&format!("index_{k}"))
                        .and_then(|a| a.first())
                        .ok_or_else(|| anyhow!("template {} has variable_{k} but no index_{k}", g.name()))?;
                    indices.push(parse_numbers(idx).map_err(|e| anyhow!("template {}: {e}", g.name()))?);
                }
            }
            templates.push(TableTemplate { group: g.kind.clone(), name: g.name().to_string(), variables, indices });
        }
        if templates.is_empty() {
            bail!("kit Liberty header has no table templates");
        }
        Ok(LibertyHeader { thresholds, units, templates, delay_model: text(lib, "delay_model")? })
    }

    pub fn template(&self, name: &str) -> Result<&TableTemplate> {
        self.templates.iter().find(|t| t.name == name).ok_or_else(|| anyhow!("kit has no table template '{name}'"))
    }

    /// The 2-D delay template (input_net_transition x total_output_net_capacitance).
    pub fn delay_template(&self) -> Result<&TableTemplate> {
        self.templates
            .iter()
            .find(|t| {
                t.group == "lu_table_template"
                    && t.variables == ["input_net_transition", "total_output_net_capacitance"]
            })
            .ok_or_else(|| anyhow!("kit has no input_net_transition x total_output_net_capacitance template"))
    }
    /// The 2-D constraint template (constrained_pin_transition x related_pin_transition).
    pub fn constraint_template(&self) -> Result<&TableTemplate> {
        self.templates
            .iter()
            .find(|t| t.variables == ["constrained_pin_transition", "related_pin_transition"])
            .ok_or_else(|| anyhow!("kit has no constrained_pin_transition x related_pin_transition template"))
    }
    pub fn mpw_template(&self) -> Result<&TableTemplate> {
        self.templates
            .iter()
            .find(|t| t.variables == ["constrained_pin_transition"] && t.group == "lu_table_template")
            .ok_or_else(|| anyhow!("kit has no 1-D constrained_pin_transition template"))
    }
    pub fn power_template(&self) -> Result<&TableTemplate> {
        self.templates
            .iter()
            .find(|t| t.group == "power_lut_template" && t.variables.len() == 2)
            .ok_or_else(|| anyhow!("kit has no 2-D power template"))
    }
    pub fn passive_power_template(&self) -> Result<&TableTemplate> {
        self.templates
            .iter()
            .find(|t| t.group == "power_lut_template" && t.variables == ["input_transition_time"])
            .ok_or_else(|| anyhow!("kit has no 1-D input_transition_time power template"))
    }
}
