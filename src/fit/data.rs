//! Training data: every number of a set of our Liberty files, addressed by cell, group (the
//! arc as `Timing::key` names it, a power group, a pin), table kind and position, and
//! collected per process corner over the (V, T) points the files were characterised at.

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::liberty::read::read_library;
use crate::liberty::{Library, NamedTable};
use crate::point::{OperatingPoint, ProcessCorner};
use crate::validate::compare::point_of;

/// Where in a table or pin a number sits.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Pos {
    Scalar,
    Index1(usize),
    Index2(usize),
    Value(usize, usize),
}

/// What a number is, which decides its model and how its error is measured.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Class {
    /// cell_rise, cell_fall
    Delay,
    /// rise_transition, fall_transition
    Transition,
    /// rise_constraint, fall_constraint (setup, hold, recovery, removal, min_pulse_width)
    Constraint,
    /// internal_power tables
    Power,
    /// cell_leakage_power, leakage_power
    Leakage,
    /// input pin capacitances
    Capacitance,
    /// transition-time axes (index_1 of delay tables, both axes of constraint tables) and
    /// max_transition: they scale with the cell's own output transition
    SlewAxis,
    /// load axes and capacitance limits: the kit's, constant today
    LoadAxis,
}

impl Class {
    /// Classes whose error is judged relative to the entry itself.
    pub fn relative(&self) -> bool {
        !matches!(self, Class::Constraint | Class::Power)
    }
    pub fn name(&self) -> &'static str {
        match self {
            Class::Delay => "delay",
            Class::Transition => "transition",
            Class::Constraint => "constraint",
            Class::Power => "power",
            Class::Leakage => "leakage",
            Class::Capacitance => "capacitance",
            Class::SlewAxis => "slew axis",
            Class::LoadAxis => "load axis",
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct NumberId {
    pub cell: String,
    /// the arc (`CLK->Q rising_edge`), `internal_power <pin> related <pin> when ..`, `pin <name>`
    /// or `leakage`
    pub group: String,
    /// table kind or attribute name: cell_rise, rise_transition, capacitance, when-string ...
    pub kind: String,
    pub pos: Pos,
    pub class: Class,
}

impl NumberId {
    /// The table this number belongs to (position dropped).
    pub fn table_key(&self) -> (String, String, String) {
        (self.cell.clone(), self.group.clone(), self.kind.clone())
    }
}

impl std::fmt::Display for NumberId {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} {} {}", self.cell, self.group, self.kind)?;
        match self.pos {
            Pos::Scalar => Ok(()),
            Pos::Index1(i) => write!(f, " index_1[{i}]"),
            Pos::Index2(j) => write!(f, " index_2[{j}]"),
            Pos::Value(i, j) => write!(f, " [{i}][{j}]"),
        }
    }
}

/// The class of a table kind's values (None: a kind the fit does not model).
pub fn value_class(kind: &str) -> Option<Class> {
    if kind.starts_with("cell_") {
        Some(Class::Delay)
    } else if kind.ends_with("_transition") {
        Some(Class::Transition)
    } else if kind.ends_with("_constraint") {
        Some(Class::Constraint)
    } else if kind.ends_with("_power") {
        Some(Class::Power)
    } else {
        None
    }
}

/// Visit every number of `lib` that depends on the operating point, with its address. The same
/// walk reads numbers (training) and replaces them (Liberty from the fit). Header templates
/// stay as the skeleton holds them; numbers under an unknown table kind are an error.
pub fn walk(lib: &mut Library, f: &mut dyn FnMut(&NumberId, &mut f64)) -> Result<()> {
    for cell in &mut lib.cells {
        let c = cell.name.clone();
        let id = |group: &str, kind: &str, pos: Pos, class: Class| NumberId {
            cell: c.clone(),
            group: group.to_string(),
            kind: kind.to_string(),
            pos,
            class,
        };
        if let Some(x) = cell.cell_leakage_power.as_mut() {
            f(&id("leakage", "cell_leakage_power", Pos::Scalar, Class::Leakage), x);
        }
        for l in &mut cell.leakage_power {
            f(&id("leakage", &format!("when {}", l.when), Pos::Scalar, Class::Leakage), &mut l.value);
        }
        for pin in &mut cell.pins {
            let g = format!("pin {}", pin.name);
            for (kind, v, class) in [
                ("capacitance", &mut pin.capacitance, Class::Capacitance),
                ("rise_capacitance", &mut pin.rise_capacitance, Class::Capacitance),
                ("fall_capacitance", &mut pin.fall_capacitance, Class::Capacitance),
                ("max_transition", &mut pin.max_transition, Class::SlewAxis),
                ("min_capacitance", &mut pin.min_capacitance, Class::LoadAxis),
                ("max_capacitance", &mut pin.max_capacitance, Class::LoadAxis),
            ] {
                if let Some(x) = v.as_mut() {
                    f(&id(&g, kind, Pos::Scalar, class), x);
                }
            }
            let pin_name = pin.name.clone();
            for t in &mut pin.timings {
                let group = t.key(&pin_name).to_string();
                for nt in &mut t.tables {
                    walk_table(nt, &group, &id, f)?;
                }
            }
            for ip in &mut pin.internal_power {
                let mut group = format!("internal_power {pin_name}");
                if let Some(r) = &ip.related_pin {
                    group.push_str(&format!(" related {r}"));
                }
                if let Some(w) = &ip.when {
                    group.push_str(&format!(" when {w}"));
                }
                for nt in &mut ip.tables {
                    walk_table(nt, &group, &id, f)?;
                }
            }
        }
    }
    Ok(())
}

fn walk_table(
    nt: &mut NamedTable,
    group: &str,
    id: &dyn Fn(&str, &str, Pos, Class) -> NumberId,
    f: &mut dyn FnMut(&NumberId, &mut f64),
) -> Result<()> {
    let class = value_class(&nt.kind).ok_or_else(|| anyhow!("{group}: table kind {} has no model", nt.kind))?;
    let t = &mut nt.table;
    // index_1 is a transition time in every table we write; index_2 is a load, except in
    // constraint tables, where it is the related pin's transition
    for (i, x) in t.index_1.iter_mut().enumerate() {
        f(&id(group, &nt.kind, Pos::Index1(i), Class::SlewAxis), x);
    }
    let c2 = if class == Class::Constraint { Class::SlewAxis } else { Class::LoadAxis };
    for (j, x) in t.index_2.iter_mut().enumerate() {
        f(&id(group, &nt.kind, Pos::Index2(j), c2), x);
    }
    for (i, row) in t.values.iter_mut().enumerate() {
        for (j, x) in row.iter_mut().enumerate() {
            f(&id(group, &nt.kind, Pos::Value(i, j), class), x);
        }
    }
    Ok(())
}

/// One table of a library with its address (the same group names as [`walk`]).
#[derive(Debug, Clone)]
pub struct TableRef {
    pub cell: String,
    pub group: String,
    /// the arc, for timing tables
    pub key: Option<crate::liberty::ArcKey>,
    pub kind: String,
    pub class: Class,
    pub table: crate::liberty::Table,
}

pub fn tables(lib: &Library) -> Vec<TableRef> {
    let mut out = Vec::new();
    for cell in &lib.cells {
        for pin in &cell.pins {
            for t in &pin.timings {
                let key = t.key(&pin.name);
                for nt in &t.tables {
                    if let Some(class) = value_class(&nt.kind) {
                        out.push(TableRef {
                            cell: cell.name.clone(),
                            group: key.to_string(),
                            key: Some(key.clone()),
                            kind: nt.kind.clone(),
                            class,
                            table: nt.table.clone(),
                        });
                    }
                }
            }
            for ip in &pin.internal_power {
                let mut group = format!("internal_power {}", pin.name);
                if let Some(r) = &ip.related_pin {
                    group.push_str(&format!(" related {r}"));
                }
                if let Some(w) = &ip.when {
                    group.push_str(&format!(" when {w}"));
                }
                for nt in &ip.tables {
                    if let Some(class) = value_class(&nt.kind) {
                        out.push(TableRef { cell: cell.name.clone(), group: group.clone(), key: None, kind: nt.kind.clone(), class, table: nt.table.clone() });
                    }
                }
            }
        }
    }
    out
}

/// Every number of a library, in walk order.
pub fn numbers(lib: &Library) -> Result<Vec<(NumberId, f64)>> {
    let mut l = lib.clone();
    let mut out = Vec::new();
    walk(&mut l, &mut |id, x| out.push((id.clone(), *x)))?;
    Ok(out)
}

/// The training set of one process corner.
#[derive(Debug, Clone)]
pub struct CornerData {
    pub corner: ProcessCorner,
    pub points: Vec<OperatingPoint>,
    pub files: Vec<PathBuf>,
    /// the library the fit's Liberty is built on (structure only; its numbers are replaced)
    pub skeleton: Library,
    /// every number, one value per point
    pub series: Vec<(NumberId, Vec<f64>)>,
    /// per table (cell, group, kind): mean |value| per point, the scale of constraint and
    /// power residuals
    pub table_scale: BTreeMap<(String, String, String), Vec<f64>>,
}

/// Our Liberty files in `dir` (`sg13g2_zetherm_*.lib`), grouped by corner. Every file of a
/// corner must hold the same cells, arcs and tables.
pub fn load_dir(dir: &Path) -> Result<Vec<CornerData>> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| {
            p.extension().is_some_and(|e| e == "lib")
                && p.file_name().is_some_and(|n| n.to_string_lossy().starts_with("sg13g2_zetherm_"))
        })
        .collect();
    files.sort();
    if files.is_empty() {
        bail!("no sg13g2_zetherm_*.lib in {}: characterise a grid of points first", dir.display());
    }
    let mut by_corner: BTreeMap<ProcessCorner, Vec<(OperatingPoint, PathBuf, Library)>> = BTreeMap::new();
    for f in files {
        let lib = read_library(&f)?;
        if crate::liberty::write::made_from_fit(&lib.comment) {
            bail!("{} was made from a fit, not characterised: a fit trains on characterisations only", f.display());
        }
        let p = point_of(&lib).with_context(|| format!("in {}", f.display()))?;
        by_corner.entry(p.corner).or_default().push((p, f, lib));
    }
    by_corner.into_values().map(corner_data).collect()
}

pub fn corner_data(mut libs: Vec<(OperatingPoint, PathBuf, Library)>) -> Result<CornerData> {
    libs.sort_by(|a, b| (a.0.vdd, a.0.temp).partial_cmp(&(b.0.vdd, b.0.temp)).unwrap());
    for w in libs.windows(2) {
        if (w[0].0.vdd - w[1].0.vdd).abs() < 1e-9 && (w[0].0.temp - w[1].0.temp).abs() < 1e-9 {
            bail!("two libraries of the same point {}: {} and {}", w[0].0, w[0].1.display(), w[1].1.display());
        }
    }
    let (_, skel_path, skeleton) = &libs[0];
    let base = numbers(skeleton)?;
    let mut series: Vec<(NumberId, Vec<f64>)> = base.iter().map(|(id, _)| (id.clone(), Vec::new())).collect();
    for (_, path, lib) in &libs {
        let nums = numbers(lib)?;
        if nums.len() != base.len() || nums.iter().zip(&base).any(|(a, b)| a.0 != b.0) {
            let missing = base
                .iter()
                .find(|(id, _)| !nums.iter().any(|(i, _)| i == id))
                .map(|(id, _)| format!("{id} is missing"))
                .or_else(|| nums.iter().find(|(id, _)| !base.iter().any(|(i, _)| i == id)).map(|(id, _)| format!("{id} is extra")))
                .unwrap_or_else(|| "same numbers in another order".into());
            bail!(
                "{} and {} describe different cells, arcs or tables ({missing}); fit files made by one zetherm version",
                skel_path.display(),
                path.display()
            );
        }
        for (k, (_, x)) in nums.into_iter().enumerate() {
            series[k].1.push(x);
        }
    }
    let mut table_scale: BTreeMap<(String, String, String), Vec<f64>> = BTreeMap::new();
    for (id, vals) in &series {
        if matches!(id.pos, Pos::Value(..)) {
            let e = table_scale.entry(id.table_key()).or_insert_with(|| vec![0.0; vals.len()]);
            for (k, v) in vals.iter().enumerate() {
                e[k] += v.abs();
            }
        }
    }
    let counts: BTreeMap<_, usize> = series.iter().filter(|(id, _)| matches!(id.pos, Pos::Value(..))).fold(BTreeMap::new(), |mut m, (id, _)| {
        *m.entry(id.table_key()).or_insert(0) += 1;
        m
    });
    for (k, v) in table_scale.iter_mut() {
        let n = counts[k] as f64;
        v.iter_mut().for_each(|x| *x /= n);
    }
    Ok(CornerData {
        corner: libs[0].0.corner,
        points: libs.iter().map(|l| l.0).collect(),
        files: libs.iter().map(|l| l.1.clone()).collect(),
        skeleton: libs[0].2.clone(),
        series,
        table_scale,
    })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::kit::header::LibertyHeader;
    use crate::liberty::{Cell, Pin, Table, Timing};

    /// A one-cell library with one 2x2 delay table whose values follow `f(V,T)`.
    pub fn tiny_library(v: f64, t: f64, f: &dyn Fn(f64, f64, usize, usize) -> f64) -> Library {
        let header = LibertyHeader::from_file(&Kit::from_env().unwrap().typical_liberty()).unwrap();
        let vals: Vec<Vec<f64>> = (0..2).map(|i| (0..2).map(|j| f(v, t, i, j)).collect()).collect();
        let trans: Vec<Vec<f64>> = vals.iter().map(|r| r.iter().map(|x| 0.8 * x).collect()).collect();
        let tab = |values| Table { template: "TIMING_DELAY_7x7ds1".into(), index_1: vec![0.0186, 0.0966], index_2: vec![0.001, 0.0234], values };
        let timing = Timing {
            related_pin: "CLK".into(),
            timing_type: "rising_edge".into(),
            tables: vec![
                NamedTable { kind: "cell_rise".into(), table: tab(vals) },
                NamedTable { kind: "rise_transition".into(), table: tab(trans) },
            ],
            ..Default::default()
        };
        let q = Pin { name: "Q".into(), direction: "output".into(), timings: vec![timing], max_capacitance: Some(0.3), ..Default::default() };
        let clk = Pin { name: "CLK".into(), direction: "input".into(), capacitance: Some(0.002 * (1.0 + 0.1 * v)), ..Default::default() };
        let p = OperatingPoint::new(ProcessCorner::Tt, v, t).unwrap();
        Library {
            name: p.library_name(),
            header,
            comment: vec![],
            nom_process: 1.0,
            nom_voltage: v,
            nom_temperature: t,
            cells: vec![Cell { name: "sg13g2_x".into(), area: 1.0, pins: vec![q, clk], ..Default::default() }],
        }
    }

    #[test]
    fn walk_addresses_every_number_once_and_classifies_it() {
        let lib = tiny_library(1.2, 25.0, &|_, _, i, j| 0.1 + 0.01 * (i * 2 + j) as f64);
        let n = numbers(&lib).unwrap();
        // per table 2 + 2 axis values and 4 entries; max_capacitance, capacitance
        assert_eq!(n.len(), 18);
        let count = |c: Class| n.iter().filter(|(id, _)| id.class == c).count();
        assert_eq!((count(Class::Delay), count(Class::Transition), count(Class::SlewAxis), count(Class::LoadAxis), count(Class::Capacitance)), (4, 4, 4, 5, 1));
        let e = n.iter().find(|(id, _)| id.pos == Pos::Value(1, 0)).unwrap();
        assert!((e.1 - 0.12).abs() < 1e-15, "{}", e.1);
        assert_eq!(e.0.group, "CLK->Q rising_edge");
        // the same walk writes: doubling every number doubles what is read back
        let mut l2 = lib.clone();
        walk(&mut l2, &mut |_, x| *x *= 2.0).unwrap();
        for ((a, x), (b, y)) in n.iter().zip(numbers(&l2).unwrap()) {
            assert_eq!(*a, b);
            assert_eq!(2.0 * x, y);
        }
    }

    #[test]
    fn libraries_that_differ_in_arcs_are_refused() {
        let a = tiny_library(1.2, 25.0, &|_, _, _, _| 0.1);
        let mut b = tiny_library(1.0, 25.0, &|_, _, _, _| 0.1);
        b.cells[0].pins[0].timings[0].timing_type = "falling_edge".into();
        let pa = OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap();
        let pb = OperatingPoint::new(ProcessCorner::Tt, 1.0, 25.0).unwrap();
        let e = corner_data(vec![(pa, "a.lib".into(), a.clone()), (pb, "b.lib".into(), b)]).unwrap_err().to_string();
        assert!(e.contains("different cells, arcs or tables") && e.contains("missing"), "{e}");
        let e = corner_data(vec![(pa, "a.lib".into(), a.clone()), (pa, "c.lib".into(), a)]).unwrap_err().to_string();
        assert!(e.contains("two libraries of the same point"), "{e}");
    }
}
