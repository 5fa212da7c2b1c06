//! The Liberty model zetherm writes and reads back: library -> cells -> pins -> timing and
//! internal_power groups -> tables. Field names are Liberty's own. The kit's shipped Liberty is
//! read into the same model, as a reference to compare against (never written out).

use serde::{Deserialize, Serialize};

use crate::kit::header::LibertyHeader;

/// One lookup table. `values[i][j]` is at (index_1[i], index_2[j]); a 1-D table has an empty
/// `index_2` and one column.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn scalar(v: f64) -> Table {
        Table { template: "scalar".into(), index_1: vec![], index_2: vec![], values: vec![vec![v]] }
    }
    pub fn is_scalar(&self) -> bool {
        self.template == "scalar"
    }
    /// Every (index_1 value, index_2 value, table value); a 1-D table has index_2 = 0.
    pub fn entries(&self) -> Vec<(f64, f64, f64)> {
        let mut v = Vec::new();
        if self.index_2.is_empty() && self.values.len() == 1 {
            for (i, x) in self.index_1.iter().enumerate() {
                v.push((*x, 0.0, self.values[0][i.min(self.values[0].len() - 1)]));
            }
            return v;
        }
        for (i, x) in self.index_1.iter().enumerate() {
            for (j, y) in self.index_2.iter().enumerate() {
                v.push((*x, *y, self.values[i][j]));
            }
        }
        v
    }
    /// Bilinear interpolation (and linear extrapolation) as a timing tool does it.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        fn seg(idx: &[f64], x: f64) -> (usize, f64) {
            if idx.len() < 2 {
                return (0, 0.0);
            }
            let mut i = 0;
            while i + 2 < idx.len() && x > idx[i + 1] {
                i += 1;
            }
            (i, (x - idx[i]) / (idx[i + 1] - idx[i]))
        }
        let (i, fi) = seg(&self.index_1, x1);
        if self.index_2.is_empty() && self.values.len() == 1 {
            // a 1-D table is written as one row over index_1
            let row = &self.values[0];
            let a = row[i.min(row.len() - 1)];
            let b = row[(i + 1).min(row.len() - 1)];
            return a + (b - a) * fi;
        }
        let (j, fj) = seg(&self.index_2, x2);
        let v = |a: usize, b: usize| {
            let row = &self.values[a.min(self.values.len() - 1)];
            row[b.min(row.len() - 1)]
        };
        let r0 = v(i, j) + (v(i, j + 1) - v(i, j)) * fj;
        let r1 = v(i + 1, j) + (v(i + 1, j + 1) - v(i + 1, j)) * fj;
        r0 + (r1 - r0) * fi
    }
}

/// A table group inside `timing` or `internal_power`: `cell_rise`, `rise_transition`,
/// `rise_constraint`, `rise_power`, ...
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NamedTable {
    pub kind: String,
    pub table: Table,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize, Default)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub tables: Vec<NamedTable>,
}

impl Timing {
    pub fn table(&self, kind: &str) -> Option<&Table> {
        self.tables.iter().find(|t| t.kind == kind).map(|t| &t.table)
    }
    /// The key by which an arc is matched between two libraries.
    pub fn key(&self, pin: &str) -> ArcKey {
        ArcKey {
            pin: pin.to_string(),
            related_pin: self.related_pin.clone(),
            timing_type: self.timing_type.clone(),
            when: self.when.clone().unwrap_or_default(),
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct ArcKey {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: String,
}

impl std::fmt::Display for ArcKey {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}->{} {}", self.related_pin, self.pin, self.timing_type)?;
        if !self.when.is_empty() {
            write!(f, " when {}", self.when)?;
        }
        Ok(())
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize, Default)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<NamedTable>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize, Default)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub clock: bool,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub min_capacitance: Option<f64>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    /// Further simple attributes written as given (value already in Liberty syntax, quoted
    /// where Liberty quotes it), e.g. `nextstate_type : "data"`, `clock_gate_enable_pin : true`.
    pub attrs: Vec<(String, String)>,
    pub timings: Vec<Timing>,
    pub internal_power: Vec<InternalPower>,
}

/// `ff (IQ,IQN) {...}`, `latch (...)`, `statetable ("..", "..") {...}` or `test_cell () {...}`,
/// kept as name, arguments and simple attributes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize, Default)]
pub struct StorageGroup {
    pub group: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, String)>,
    /// `statetable`'s `table : "..."` value, written with line continuations.
    pub table: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeakageState {
    pub when: String,
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub voltage_name: String,
    pub pg_type: String,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize, Default)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub attrs: Vec<(String, String)>,
    pub cell_leakage_power: Option<f64>,
    pub leakage_power: Vec<LeakageState>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub storage: Vec<StorageGroup>,
    /// A `test_cell` group: its own pins (function-only) and storage.
    pub test_cell: Option<Box<Cell>>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
    pub fn pin_mut(&mut self, name: &str) -> Option<&mut Pin> {
        self.pins.iter_mut().find(|p| p.name == name)
    }
    /// Every timing group with its pin.
    pub fn arcs(&self) -> impl Iterator<Item = (&Pin, &Timing)> {
        self.pins.iter().flat_map(|p| p.timings.iter().map(move |t| (p, t)))
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub name: String,
    pub header: LibertyHeader,
    pub comment: Vec<String>,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}
