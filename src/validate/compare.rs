//! `zetherm compare`: our tables against the kit's shipped tables of the same corner, arc by
//! arc (same pin, related_pin, timing_type, when) and entry by entry at the shared index
//! points. Delay and transition tables: relative error. Constraint tables: absolute error in
//! ps (near-zero setup/hold make relative error meaningless).

use anyhow::{Result, anyhow, bail};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::kit::Kit;
use crate::liberty::read::read_library;
use crate::liberty::{Library, Table};
use crate::point::{OperatingPoint, ProcessCorner};

#[derive(Debug, Clone)]
pub struct TableError {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    /// "relative" or "abs_ps"
    pub metric: &'static str,
    pub entries: usize,
    pub median: f64,
    pub worst: f64,
    /// signed median (ours - kit): tells fast from slow
    pub bias: f64,
}

#[derive(Debug, Clone)]
pub struct Comparison {
    pub ours: PathBuf,
    pub kit: PathBuf,
    pub tables: Vec<TableError>,
    /// arcs of the kit (for our cells) without a counterpart in ours
    pub missing: Vec<String>,
    /// per cell: median relative error over every delay and transition entry
    pub cell_median: Vec<(String, f64, usize)>,
    /// per cell: (median relative error of internal-power entries, entries, ours/kit
    /// cell_leakage_power, median relative error of state leakage, states matched) — reported,
    /// no pass mark
    pub power: Vec<(String, f64, usize, f64, f64, usize)>,
}

pub fn median(v: &mut [f64]) -> f64 {
    if v.is_empty() {
        return f64::NAN;
    }
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let n = v.len();
    if n % 2 == 1 { v[n / 2] } else { 0.5 * (v[n / 2 - 1] + v[n / 2]) }
}

/// Process corner and point of one of our libraries, from its name and nominal conditions.
pub fn point_of(lib: &Library) -> Result<OperatingPoint> {
    let corner = lib
        .name
        .strip_prefix("sg13g2_zetherm_")
        .and_then(|r| r.split('_').next())
        .ok_or_else(|| anyhow!("library {} is not named sg13g2_zetherm_<corner>_<V>V_<T>C", lib.name))?;
    OperatingPoint::new(ProcessCorner::parse(corner)?, lib.nom_voltage, lib.nom_temperature)
}

/// Two `when` strings name the same state if they hold the same literals, whatever their
/// order or operator spelling (`A&!B` = `!B * A`).
pub fn same_state(a: &str, b: &str) -> bool {
    let lits = |w: &str| {
        let mut v: Vec<String> = w
            .split(|c: char| c == '&' || c == '*')
            .map(|t| t.trim().trim_matches(|c| c == '(' || c == ')').replace(' ', ""))
            .filter(|t| !t.is_empty())
            .collect();
        v.sort();
        v
    };
    lits(a) == lits(b)
}

fn is_delay_kind(k: &str) -> bool {
    matches!(k, "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition")
}
fn is_constraint_kind(k: &str) -> bool {
    matches!(k, "rise_constraint" | "fall_constraint")
}

/// Entry-wise errors of `ours` against `kit` at the kit's index points (ours interpolated
/// when its axes differ).
pub fn entry_errors(ours: &Table, kit: &Table, relative: bool, time_s: f64) -> Vec<f64> {
    kit.entries()
        .into_iter()
        .map(|(x1, x2, k)| {
            let o = ours.lookup(x1, x2);
            if relative { (o - k) / k } else { (o - k) * time_s / 1e-12 }
        })
        .collect()
}

pub fn compare(ours_path: &Path, kit_path: Option<&Path>) -> Result<Comparison> {
    let ours = read_library(ours_path)?;
    let kit_path = match kit_path {
        Some(p) => p.to_path_buf(),
        None => {
            let p = point_of(&ours)?;
            Kit::from_env()?.liberty_for(&p).ok_or_else(|| {
                anyhow!("the kit ships no Liberty at {p}: name one with --kit-lib (kit corners: tt 1.2/1.5 V 25 C, ss 1.08/1.35 V 125 C, ff 1.32/1.65 V -40 C)")
            })?
        }
    };
    let kit = read_library(&kit_path)?;
    let time_s = kit.header.units.time_s;
    let mut tables = Vec::new();
    let mut missing = Vec::new();
    let mut cell_median = Vec::new();
    let mut power = Vec::new();
    for oc in &ours.cells {
        let Some(kc) = kit.cell(&oc.name) else {
            bail!("the kit Liberty {} has no cell {}", kit_path.display(), oc.name)
        };
        let mut all_rel = Vec::new();
        for (kp, kt) in kc.arcs() {
            let key = kt.key(&kp.name);
            let Some((_, ot)) = oc.arcs().find(|(op, ot)| ot.key(&op.name) == key) else {
                missing.push(format!("{} {key}", oc.name));
                continue;
            };
            for kt_tab in &kt.tables {
                let Some(ot_tab) = ot.table(&kt_tab.kind) else {
                    missing.push(format!("{} {key} {}", oc.name, kt_tab.kind));
                    continue;
                };
                let rel = is_delay_kind(&kt_tab.kind);
                if !rel && !is_constraint_kind(&kt_tab.kind) {
                    continue;
                }
                let mut e = entry_errors(ot_tab, &kt_tab.table, rel, time_s);
                if rel {
                    all_rel.extend(e.iter().map(|x| x.abs()));
                }
                let bias = median(&mut e.clone());
                let mut a: Vec<f64> = e.iter().map(|x| x.abs()).collect();
                let worst = a.iter().cloned().fold(0.0, f64::max);
                tables.push(TableError {
                    cell: oc.name.clone(),
                    arc: key.to_string(),
                    kind: kt_tab.kind.clone(),
                    metric: if rel { "relative" } else { "abs_ps" },
                    entries: a.len(),
                    median: median(&mut a),
                    worst,
                    bias,
                });
                e.clear();
            }
        }
        let n = all_rel.len();
        cell_median.push((oc.name.clone(), median(&mut all_rel), n));

        // internal power, matched by pin, related_pin and when; scalars (0) skipped
        let mut pe = Vec::new();
        for kp in &kc.pins {
            let Some(op) = oc.pin(&kp.name) else { continue };
            for kg in &kp.internal_power {
                let same_when = |a: &Option<String>, b: &Option<String>| match (a, b) {
                    (Some(x), Some(y)) => same_state(x, y),
                    (None, None) => true,
                    _ => false,
                };
                let Some(og) = op.internal_power.iter().find(|g| g.related_pin == kg.related_pin && same_when(&g.when, &kg.when)) else {
                    missing.push(format!("{} internal_power pin {} related {:?} when {:?}", oc.name, kp.name, kg.related_pin, kg.when));
                    continue;
                };
                for kt in &kg.tables {
                    if kt.table.is_scalar() {
                        continue;
                    }
                    if let Some(ot) = og.tables.iter().find(|t| t.kind == kt.kind) {
                        if !ot.table.is_scalar() {
                            pe.extend(entry_errors(&ot.table, &kt.table, true, time_s).into_iter().filter(|x| x.is_finite()).map(f64::abs));
                        }
                    }
                }
            }
        }
        let np = pe.len();
        let leak_ratio = match (oc.cell_leakage_power, kc.cell_leakage_power) {
            (Some(o), Some(k)) if k != 0.0 => o / k,
            _ => f64::NAN,
        };
        let mut le: Vec<f64> = kc
            .leakage_power
            .iter()
            .filter_map(|kl| {
                oc.leakage_power.iter().find(|l| same_state(&l.when, &kl.when)).map(|l| ((l.value - kl.value) / kl.value).abs())
            })
            .collect();
        let nl = le.len();
        power.push((oc.name.clone(), median(&mut pe), np, leak_ratio, median(&mut le), nl));
    }
    Ok(Comparison { ours: ours_path.to_path_buf(), kit: kit_path, tables, missing, cell_median, power })
}

impl Comparison {
    pub fn markdown(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "# {} against the kit\n", self.ours.file_name().unwrap_or_default().to_string_lossy());
        let _ = writeln!(s, "Reference: `{}` (read at run time, not copied).\n", self.kit.display());
        let _ = writeln!(s, "| cell | median abs. relative error, delay+transition | entries |\n|---|---|---|");
        for (c, m, n) in &self.cell_median {
            let _ = writeln!(s, "| {c} | {:.1}% | {n} |", m * 100.0);
        }
        let _ = writeln!(s, "\nPower (reported, no pass mark):\n\n| cell | internal power median abs. rel. error | entries | cell_leakage_power ours/kit | state leakage median abs. rel. error | states |\n|---|---|---|---|---|---|");
        for (c, m, n, r, lm, ln) in &self.power {
            let _ = writeln!(s, "| {c} | {:.1}% | {n} | {r:.3} | {:.1}% | {ln} |", m * 100.0, lm * 100.0);
        }
        let _ = writeln!(s, "\n| cell | arc | table | median | worst | signed median (ours-kit) |\n|---|---|---|---|---|---|");
        for t in &self.tables {
            let f = |x: f64| if t.metric == "relative" { format!("{:.1}%", x * 100.0) } else { format!("{x:.1} ps") };
            let _ = writeln!(s, "| {} | {} | {} | {} | {} | {} |", t.cell, t.arc, t.kind, f(t.median), f(t.worst), f(t.bias));
        }
        if !self.missing.is_empty() {
            let _ = writeln!(s, "\nKit arcs without a counterpart in ours:\n");
            for m in &self.missing {
                let _ = writeln!(s, "- {m}");
            }
        }
        s
    }
    pub fn csv(&self) -> String {
        let mut s = String::from("cell,arc,table,metric,entries,median,worst,signed_median\n");
        for t in &self.tables {
            let _ = writeln!(s, "{},\"{}\",{},{},{},{:.6},{:.6},{:.6}", t.cell, t.arc, t.kind, t.metric, t.entries, t.median, t.worst, t.bias);
        }
        s
    }
}
