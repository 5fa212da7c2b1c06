//! Cell descriptions: one TOML file per cell under `cells/`, holding everything that is
//! particular to the cell: pins and their functions, the storage group, the stimuli that set
//! its state and make each measured edge, and which timing groups are built from which
//! measurement. The Rust code knows kinds of measurement, never particular cells.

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
    pub cell_attrs: BTreeMap<String, String>,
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
    CellSpec::load(&path)
}

pub fn known_cells() -> Result<Vec<String>> {
    let dir = cells_dir();
    let mut v: Vec<String> = std::fs::read_dir(&dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .filter_map(|e| e.ok())
        .filter_map(|e| e.path().file_stem().map(|s| s.to_string_lossy().to_string()))
        .collect();
    v.sort();
    Ok(v)
}
