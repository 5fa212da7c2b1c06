//! Cell descriptions: one TOML file per cell under `cells/`, holding everything that is
//! particular to the cell: pins and their functions, the storage group, the stimuli that set
//! its state and make each measured edge, and which timing groups are built from which
//! measurement. The Rust code knows kinds of measurement, never particular cells.

pub mod function;

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Input levels: pin -> 0 or 1.
pub type Levels = BTreeMap<String, u8>;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinSpec {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    #[serde(default)]
    pub clock: bool,
    /// Further Liberty attributes, value in Liberty syntax (`'"data"'`, `"true"`).
    #[serde(default)]
    pub attrs: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StorageSpec {
    pub group: String,
    pub args: Vec<String>,
    #[serde(default)]
    pub attrs: BTreeMap<String, String>,
    pub table: Option<String>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Probe {
    pub pin: String,
    /// `rise` or `fall`: the output edge expected after the measured input edge.
    pub edge: String,
}

/// A delay stimulus: from `init` (the DC operating point), each entry of `steps` is applied one
/// slot after the other at the table's smallest slew; then `edge` (a single pin) switches at the
/// table entry's slew and load, and the delay and transition of every probe are measured.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DelayStimulus {
    pub name: String,
    pub init: Levels,
    #[serde(default)]
    pub steps: Vec<Levels>,
    pub edge: Levels,
    pub probes: Vec<Probe>,
}

impl DelayStimulus {
    /// The pin whose edge is measured and its new level.
    pub fn related(&self) -> Result<(&str, u8)> {
        if self.edge.len() != 1 {
            bail!("stimulus {}: `edge` must name exactly one pin", self.name);
        }
        let (p, v) = self.edge.iter().next().unwrap();
        Ok((p.as_str(), *v))
    }
}

/// A constraint search: from `init` and `steps`, the last slot holds the `reference` edge (the
/// related pin) and the `constrained` edge, placed `x` before (`relation = "before"`: setup,
/// recovery, non_seq_setup) or after (`"after"`: hold, removal, non_seq_hold, and
/// min_pulse_width when both edges are on the same pin) the reference. The constraint is the
/// smallest `x` that passes `check`:
/// - `pushout`: the probe's transition happens, its delay from the `delay_from` edge is at most
///   (1 + pushout) x the relaxed value, and the probe ends at its new level;
/// - `stay`: the probe never makes its (wrong) transition.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintSpec {
    pub name: String,
    pub init: Levels,
    #[serde(default)]
    pub steps: Vec<Levels>,
    pub reference: Levels,
    pub constrained: Levels,
    pub relation: String,
    pub probe: Probe,
    pub check: String,
    #[serde(default = "default_delay_from")]
    pub delay_from: String,
}

fn default_delay_from() -> String {
    "reference".into()
}

fn single(l: &Levels, what: &str) -> Result<(String, u8)> {
    if l.len() != 1 {
        bail!("{what} must name exactly one pin");
    }
    let (p, v) = l.iter().next().unwrap();
    Ok((p.clone(), *v))
}

impl ConstraintSpec {
    pub fn reference_edge(&self) -> Result<(String, u8)> {
        single(&self.reference, &format!("constraint {}: reference", self.name))
    }
    pub fn constrained_edge(&self) -> Result<(String, u8)> {
        single(&self.constrained, &format!("constraint {}: constrained", self.name))
    }
    /// Both edges on one pin: a pulse width, searched as a 1-D table.
    pub fn same_pin(&self) -> Result<bool> {
        Ok(self.reference_edge()?.0 == self.constrained_edge()?.0)
    }
}

/// A state in which to measure an input pin's capacitance: after `init` and `steps` the pin
/// switches once each way while no output moves.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapacitanceCase {
    pub pin: String,
    pub init: Levels,
    #[serde(default)]
    pub steps: Vec<Levels>,
}

/// An input pin's internal power in one state: after `init` and `steps` the pin switches away
/// and back at each slew of the power table. `switching` names the edge ("rise"/"fall") that
/// moves an output: its energy is in the output's internal_power, so it is written as 0 here.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputPowerCase {
    pub pin: String,
    pub when: String,
    pub init: Levels,
    #[serde(default)]
    pub steps: Vec<Levels>,
    #[serde(default)]
    pub switching: Option<String>,
}

/// A leakage state: `when` names it in Liberty; `init` and `steps` drive the cell into it.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeakageCase {
    pub when: String,
    pub init: Levels,
    #[serde(default)]
    pub steps: Vec<Levels>,
}

/// The level a pin is left at by `init` then `steps`.
pub fn level_after(pin: &str, init: &Levels, steps: &[Levels]) -> Option<u8> {
    let mut l = *init.get(pin)?;
    for s in steps {
        if let Some(v) = s.get(pin) {
            l = *v;
        }
    }
    Some(l)
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TimingSpec {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// `"<stimulus>.<probe pin>"` giving cell_rise and rise_transition
    pub cell_rise: Option<String>,
    /// `"<stimulus>.<probe pin>"` giving cell_fall and fall_transition
    pub cell_fall: Option<String>,
    /// constraint search giving rise_constraint
    pub rise_constraint: Option<String>,
    /// constraint search giving fall_constraint
    pub fall_constraint: Option<String>,
}

/// A scan cell's `test_cell` group: its pins (function and signal_type only) and the
/// storage group of its non-scan behaviour.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TestCellSpec {
    pub pins: Vec<PinSpec>,
    pub storage: Vec<StorageSpec>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    pub cell: String,
    /// ff, latch, clock_gate or combinational: documentation and sanity checks
    pub kind: String,
    pub pins: Vec<PinSpec>,
    #[serde(default)]
    pub storage: Vec<StorageSpec>,
    #[serde(default)]
    pub stimulus: Vec<DelayStimulus>,
    #[serde(default)]
    pub timing: Vec<TimingSpec>,
    #[serde(default)]
    pub capacitance: Vec<CapacitanceCase>,
    #[serde(default)]
    pub constraint: Vec<ConstraintSpec>,
    #[serde(default)]
    pub input_power: Vec<InputPowerCase>,
    #[serde(default)]
    pub leakage: Vec<LeakageCase>,
    #[serde(default)]
    pub cell_attrs: BTreeMap<String, String>,
    pub test_cell: Option<TestCellSpec>,
}

/// A reference `"stim.PIN"` split into the stimulus and the probe it names.
pub fn split_ref(r: &str) -> Result<(&str, &str)> {
    r.split_once('.').ok_or_else(|| anyhow!("measurement reference '{r}' must read <stimulus>.<pin>"))
}

impl CellSpec {
    pub fn load(path: &Path) -> Result<CellSpec> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading cell file {}", path.display()))?;
        let spec: CellSpec = toml::from_str(&text).with_context(|| format!("in cell file {}", path.display()))?;
        spec.check().with_context(|| format!("in cell file {}", path.display()))?;
        Ok(spec)
    }

    /// Load a cell file of a cells folder, which must be named after its cell: a copied file
    /// left unedited would write the wrong cell, or one cell twice.
    pub fn load_named(path: &Path) -> Result<CellSpec> {
        let spec = CellSpec::load(path)?;
        let stem = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
        if spec.cell != stem {
            bail!("cell file {} describes cell '{}': a cell file is named after its cell ({}.toml)", path.display(), spec.cell, spec.cell);
        }
        Ok(spec)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &PinSpec> {
        self.pins.iter().filter(|p| p.direction == "input")
    }
    pub fn outputs(&self) -> impl Iterator<Item = &PinSpec> {
        self.pins.iter().filter(|p| p.direction == "output")
    }
    pub fn pin(&self, name: &str) -> Option<&PinSpec> {
        self.pins.iter().find(|p| p.name == name)
    }
    pub fn stimulus(&self, name: &str) -> Result<&DelayStimulus> {
        self.stimulus
            .iter()
            .find(|s| s.name == name)
            .ok_or_else(|| anyhow!("cell {}: no stimulus named '{name}'", self.cell))
    }

    pub fn constraint(&self, name: &str) -> Result<&ConstraintSpec> {
        self.constraint
            .iter()
            .find(|s| s.name == name)
            .ok_or_else(|| anyhow!("cell {}: no constraint named '{name}'", self.cell))
    }

    /// Consistency: every stimulus sets every input, probes are outputs, references resolve.
    pub fn check(&self) -> Result<()> {
        let inputs: Vec<&str> = self.inputs().map(|p| p.name.as_str()).collect();
        for s in &self.stimulus {
            for i in &inputs {
                if !s.init.contains_key(*i) {
                    bail!("stimulus {}: `init` does not set input {i}", s.name);
                }
            }
            for lv in s.steps.iter().chain([&s.init, &s.edge]) {
                for (p, v) in lv {
                    if !inputs.contains(&p.as_str()) {
                        bail!("stimulus {}: {p} is not an input of {}", s.name, self.cell);
                    }
                    if *v > 1 {
                        bail!("stimulus {}: level of {p} must be 0 or 1", s.name);
                    }
                }
            }
            s.related()?;
            for pr in &s.probes {
                if self.outputs().all(|o| o.name != pr.pin) {
                    bail!("stimulus {}: probe {} is not an output", s.name, pr.pin);
                }
                if pr.edge != "rise" && pr.edge != "fall" {
                    bail!("stimulus {}: probe edge must be rise or fall", s.name);
                }
            }
        }
        for c in &self.constraint {
            for i in &inputs {
                if !c.init.contains_key(*i) {
                    bail!("constraint {}: `init` does not set input {i}", c.name);
                }
            }
            let (r, _) = c.reference_edge()?;
            let (k, _) = c.constrained_edge()?;
            for p in [&r, &k] {
                if !inputs.contains(&p.as_str()) {
                    bail!("constraint {}: {p} is not an input", c.name);
                }
            }
            if !["before", "after"].contains(&c.relation.as_str()) {
                bail!("constraint {}: relation must be before or after", c.name);
            }
            if !["pushout", "stay"].contains(&c.check.as_str()) {
                bail!("constraint {}: check must be pushout or stay", c.name);
            }
            if !["reference", "constrained"].contains(&c.delay_from.as_str()) {
                bail!("constraint {}: delay_from must be reference or constrained", c.name);
            }
            if c.same_pin()? && c.relation != "after" {
                bail!("constraint {}: a pulse (both edges on {r}) needs relation = after", c.name);
            }
        }
        for t in &self.timing {
            for r in [&t.rise_constraint, &t.fall_constraint].into_iter().flatten() {
                let c = self.constraint(r)?;
                if c.reference_edge()?.0 != t.related_pin || c.constrained_edge()?.0 != t.pin {
                    bail!("timing {} {}: constraint {r} does not constrain {} against {}", t.pin, t.timing_type, t.pin, t.related_pin);
                }
            }
        }
        for c in &self.input_power {
            if !inputs.contains(&c.pin.as_str()) {
                bail!("input_power case {}: not an input", c.pin);
            }
            for i in &inputs {
                if !c.init.contains_key(*i) {
                    bail!("input_power case {} when {}: `init` does not set input {i}", c.pin, c.when);
                }
            }
            if let Some(sw) = &c.switching {
                if sw != "rise" && sw != "fall" {
                    bail!("input_power case {} when {}: switching must be rise or fall", c.pin, c.when);
                }
            }
        }
        for c in &self.leakage {
            for i in &inputs {
                if !c.init.contains_key(*i) {
                    bail!("leakage state {}: `init` does not set input {i}", c.when);
                }
            }
        }
        for i in &inputs {
            if !self.capacitance.iter().any(|c| c.pin == *i) {
                bail!("input {i} has no [[capacitance]] case");
            }
        }
        for t in &self.timing {
            for (r, want) in [(&t.cell_rise, "rise"), (&t.cell_fall, "fall")] {
                if let Some(r) = r {
                    let (st, pin) = split_ref(r)?;
                    let s = self.stimulus(st)?;
                    let pr = s
                        .probes
                        .iter()
                        .find(|p| p.pin == pin)
                        .ok_or_else(|| anyhow!("timing {}: stimulus {st} has no probe {pin}", t.pin))?;
                    if pr.edge != want || pin != t.pin {
                        bail!("timing {} {}: '{r}' is a {} edge of {}, not a {want} of {}", t.pin, t.timing_type, pr.edge, pin, t.pin);
                    }
                    if s.related()?.0 != t.related_pin {
                        bail!("timing {} {}: stimulus {st} switches {}, not {}", t.pin, t.timing_type, s.related()?.0, t.related_pin);
                    }
                }
            }
        }
        Ok(())
    }
}

/// The folder of cell files: `$ZETHERM_CELLS`, else `cells/` of this source tree.
pub fn cells_dir() -> PathBuf {
    std::env::var_os("ZETHERM_CELLS")
        .map(PathBuf::from)
        .unwrap_or_else(|| Path::new(env!("CARGO_MANIFEST_DIR")).join("cells"))
}

/// Load a cell by name; an unknown cell is an error that lists the known ones.
pub fn load_cell(name: &str) -> Result<CellSpec> {
    let dir = cells_dir();
    let path = dir.join(format!("{name}.toml"));
    if !path.is_file() {
        let known = known_cells()?;
        bail!("unknown cell '{name}': zetherm describes {} (files in {})", known.join(", "), dir.display());
    }
    CellSpec::load_named(&path)
}

pub fn known_cells() -> Result<Vec<String>> {
    let dir = cells_dir();
    let mut v: Vec<String> = std::fs::read_dir(&dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .filter_map(|e| e.ok())
        .map(|e| e.path())
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .filter_map(|p| p.file_stem().map(|s| s.to_string_lossy().to_string()))
        .collect();
    v.sort();
    if v.is_empty() {
        bail!("no cell file (*.toml) in {}: nothing to characterise", dir.display());
    }
    Ok(v)
}
