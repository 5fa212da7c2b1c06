//! `zetherm compare`: our tables against the kit's shipped tables of the same corner, arc by
//! arc (same pin, related_pin, timing_type, when) and entry by entry at the shared index
//! points. Delay and transition tables: relative error. Constraint tables: absolute error in
//! ps (near-zero setup/hold make relative error meaningless).
//!
//! The gate ([`Comparison::gate`]) judges each cell three ways, with the limits of
//! `spec/limits.toml`: the median |relative error| of its delay entries (cell_rise, cell_fall)
//! and, separately, of its transition entries (rise_transition, fall_transition), each at most
//! `compare.kit_median_plain`; and the median |error| in ps of its constraint entries at most
//! `compare.constraint_median_of_clock_to_output` times the cell's clock-to-output delay in the
//! kit's library ([`crate::fit::verify::clock_to_output_ps`]).
//!
//! Several libraries (the kit's six corners) are judged at once by [`compare_many`] and
//! [`gate_many`]: each against its own reference, the verdict failing when any one library
//! fails, and each failure naming its library.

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
    /// the Liberty name of ours (`sg13g2_zetherm_<corner>_<V>V_<T>C`): it names the point
    pub library: String,
    pub kit: PathBuf,
    pub tables: Vec<TableError>,
    /// arcs of the kit (for our cells) without a counterpart in ours
    pub missing: Vec<String>,
    /// per cell: the three figures the gate judges
    pub cells: Vec<CellFigures>,
    /// per cell: (median relative error of internal-power entries, entries, ours/kit
    /// cell_leakage_power, median relative error of state leakage, states matched) — reported,
    /// no pass mark
    pub power: Vec<(String, f64, usize, f64, f64, usize)>,
}

/// One cell's figures against the kit: what [`Comparison::gate`] judges. A median over no
/// entries is NaN (nothing to judge).
#[derive(Debug, Clone)]
pub struct CellFigures {
    pub cell: String,
    /// median |relative error| over the cell's cell_rise and cell_fall entries
    pub delay_median: f64,
    pub delay_entries: usize,
    /// median |relative error| over the cell's rise_transition and fall_transition entries
    pub transition_median: f64,
    pub transition_entries: usize,
    /// median |error| in ps over the cell's rise_constraint and fall_constraint entries
    pub constraint_median_ps: f64,
    pub constraint_entries: usize,
    /// the cell's clock-to-output delay in the kit's library (ps)
    pub clock_to_output_ps: Option<f64>,
}

/// The limit of the constraint median (ps) for a cell whose clock-to-output delay is `c2o_ps`.
pub fn constraint_limit_ps(c2o_ps: f64) -> f64 {
    crate::spec::limits().compare.constraint_median_of_clock_to_output.value * c2o_ps
}

/// The default limit of the delay and transition medians (plain netlists).
pub fn default_delay_limit() -> f64 {
    crate::spec::limits().compare.kit_median_plain.value
}

impl CellFigures {
    /// The constraint limit in ps, when the cell has a clock-to-output delay in the kit.
    pub fn constraint_limit_ps(&self) -> Option<f64> {
        self.clock_to_output_ps.map(constraint_limit_ps)
    }

    /// Failures of this cell: each names the cell, the kind, the figure and the limit. A kind
    /// with no entries has nothing to judge; a NaN median fails.
    pub fn gate(&self, delay_limit: f64) -> Vec<String> {
        let mut bad = Vec::new();
        for (kind, m, n) in [("delay", self.delay_median, self.delay_entries), ("transition", self.transition_median, self.transition_entries)] {
            if n > 0 && !(m <= delay_limit) {
                bad.push(format!(
                    "{} {kind}: median |error| {:.2}% over {n} entries, above the limit {:.2}%",
                    self.cell,
                    m * 100.0,
                    delay_limit * 100.0
                ));
            }
        }
        if self.constraint_entries > 0 {
            match self.constraint_limit_ps() {
                None => bad.push(format!(
                    "{} constraint: {} constraint entries compared but the kit library has no clock-to-output delay of the cell to set their limit",
                    self.cell, self.constraint_entries
                )),
                Some(l) if !(self.constraint_median_ps <= l) => bad.push(format!(
                    "{} constraint: median |error| {:.3} ps over {} entries, above the limit {:.3} ps ({:.0}% of clock-to-output {:.3} ps)",
                    self.cell,
                    self.constraint_median_ps,
                    self.constraint_entries,
                    l,
                    crate::spec::limits().compare.constraint_median_of_clock_to_output.value * 100.0,
                    self.clock_to_output_ps.unwrap_or(f64::NAN)
                )),
                Some(_) => {}
            }
        }
        bad
    }

    /// One line for stdout.
    pub fn line(&self, delay_limit: f64) -> String {
        let rel = |m: f64, n: usize| if n == 0 { "none compared".to_string() } else { format!("{:.2}% over {n} entries", m * 100.0) };
        let cons = if self.constraint_entries == 0 {
            "none compared".to_string()
        } else {
            match self.constraint_limit_ps() {
                Some(l) => format!("{:.2} ps over {} entries (limit {:.2} ps)", self.constraint_median_ps, self.constraint_entries, l),
                None => format!("{:.2} ps over {} entries (no clock-to-output delay in the kit: no limit)", self.constraint_median_ps, self.constraint_entries),
            }
        };
        format!(
            "{}: median |error| delay {} / transition {} (limit {:.0}%), constraint {}{}",
            self.cell,
            rel(self.delay_median, self.delay_entries),
            rel(self.transition_median, self.transition_entries),
            delay_limit * 100.0,
            cons,
            if self.gate(delay_limit).is_empty() { "" } else { "  FAIL" }
        )
    }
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
    literals(a) == literals(b)
}

/// The literals of a conjunction `when`, sorted: `(!B * A)` -> [A, !B].
fn literals(w: &str) -> Vec<String> {
    let mut v: Vec<String> = w
        .split(|c: char| c == '&' || c == '*')
        .map(|t| t.trim().trim_matches(|c| c == '(' || c == ')').replace(' ', ""))
        .filter(|t| !t.is_empty())
        .collect();
    v.sort();
    v
}

/// Two internal-power `when` strings name the same state: [`same_state`] once the Q_N literals
/// are dropped from both (Q_N is !Q; our input groups name states by Q alone).
pub fn same_power_state(a: &str, b: &str) -> bool {
    let without_qn = |w: &str| literals(w).into_iter().filter(|t| t != "Q_N" && t != "!Q_N").collect::<Vec<_>>();
    without_qn(a) == without_qn(b)
}

fn is_delay_kind(k: &str) -> bool {
    matches!(k, "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition")
}
fn is_transition_kind(k: &str) -> bool {
    matches!(k, "rise_transition" | "fall_transition")
}
fn is_constraint_kind(k: &str) -> bool {
    matches!(k, "rise_constraint" | "fall_constraint")
}

/// Whether `x` is one of the index values `axis` holds (to 1e-9, the writer's rounding).
fn holds(axis: &[f64], x: f64) -> bool {
    axis.iter().any(|a| (a - x).abs() <= 1e-9 * x.abs().max(a.abs()))
}

/// Whether `ours` is written at a sample of the kit's index values (`characterize
/// --sample-axes`): every index value of ours is one of the kit's, and some of the kit's are
/// missing.
pub fn is_sample_of(ours: &Table, kit: &Table) -> bool {
    let sub = |o: &[f64], k: &[f64]| o.iter().all(|&x| holds(k, x));
    sub(&ours.index_1, &kit.index_1)
        && sub(&ours.index_2, &kit.index_2)
        && (ours.index_1.len() < kit.index_1.len() || ours.index_2.len() < kit.index_2.len())
}

/// Entry-wise errors of `ours` against `kit` at the kit's index points (ours interpolated
/// when its axes differ). A table written at a sample of the kit's index values is compared at
/// the entries both hold, never at values interpolated between sampled ones (a CI sample of
/// 3 of 7 values per axis would otherwise be judged on its interpolation error).
pub fn entry_errors(ours: &Table, kit: &Table, relative: bool, time_s: f64) -> Vec<f64> {
    let sample = is_sample_of(ours, kit);
    kit.entries()
        .into_iter()
        .filter(|&(x1, x2, _)| !sample || (holds(&ours.index_1, x1) && (ours.index_2.is_empty() || holds(&ours.index_2, x2))))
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
    let mut cells = Vec::new();
    let mut power = Vec::new();
    for oc in &ours.cells {
        let Some(kc) = kit.cell(&oc.name) else {
            bail!("the kit Liberty {} has no cell {}", kit_path.display(), oc.name)
        };
        let (mut delay, mut transition, mut constraint) = (Vec::new(), Vec::new(), Vec::new());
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
                let into = if !rel {
                    &mut constraint
                } else if is_transition_kind(&kt_tab.kind) {
                    &mut transition
                } else {
                    &mut delay
                };
                into.extend(e.iter().map(|x| x.abs()));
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
        let (delay_entries, transition_entries, constraint_entries) = (delay.len(), transition.len(), constraint.len());
        cells.push(CellFigures {
            cell: oc.name.clone(),
            delay_median: median(&mut delay),
            delay_entries,
            transition_median: median(&mut transition),
            transition_entries,
            constraint_median_ps: median(&mut constraint),
            constraint_entries,
            clock_to_output_ps: crate::fit::verify::clock_to_output_ps(&kit, &oc.name),
        });

        // internal power, matched by pin, related_pin and when (Q_N dropped: ours name states
        // by Q alone); scalars (0) skipped. The kit's unconditioned input groups have no
        // counterpart by design (README, "Internal power"): not listed as missing.
        let mut pe = Vec::new();
        for kp in &kc.pins {
            let Some(op) = oc.pin(&kp.name) else { continue };
            for kg in &kp.internal_power {
                if kg.related_pin.is_none() && kg.when.is_none() {
                    continue;
                }
                let same_when = |a: &Option<String>, b: &Option<String>| match (a, b) {
                    (Some(x), Some(y)) => same_power_state(x, y),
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
    Ok(Comparison { ours: ours_path.to_path_buf(), library: ours.name.clone(), kit: kit_path, tables, missing, cells, power })
}

/// One failure of [`gate_many`]: a failure of one library's gate, with the library it is of.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryFailure {
    /// the Liberty name of the library ([`Comparison::library`])
    pub library: String,
    /// the failure as [`Comparison::gate`] words it (cell, kind, figure, limit)
    pub failure: String,
}

impl std::fmt::Display for LibraryFailure {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}: {}", self.library, self.failure)
    }
}

/// [`compare`] of several of our libraries, each with its own reference (`None`: the kit's
/// Liberty of the library's point), in the order given. A library that cannot be compared is
/// an error naming it.
pub fn compare_many(libs: &[(PathBuf, Option<PathBuf>)]) -> Result<Vec<Comparison>> {
    libs.iter()
        .map(|(ours, kit)| compare(ours, kit.as_deref()).map_err(|e| e.context(format!("comparing {}", ours.display()))))
        .collect()
}

/// The gate over several libraries: every failure of every library's [`Comparison::gate`],
/// each with the library's name. The verdict passes only when this is empty: one library past
/// its limit fails it however well the others do.
pub fn gate_many(comparisons: &[Comparison], delay_limit: f64) -> Vec<LibraryFailure> {
    comparisons
        .iter()
        .flat_map(|c| c.gate(delay_limit).into_iter().map(|failure| LibraryFailure { library: c.library.clone(), failure }))
        .collect()
}

impl Comparison {
    /// Every failure of the gate, over every cell: each names the cell, the kind (delay,
    /// transition, constraint), the figure and the limit. `delay_limit` is the limit of the
    /// delay and transition medians ([`default_delay_limit`] unless overridden).
    pub fn gate(&self, delay_limit: f64) -> Vec<String> {
        self.cells.iter().flat_map(|c| c.gate(delay_limit)).collect()
    }

    pub fn markdown(&self, delay_limit: f64) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "# {} against the kit\n", self.ours.file_name().unwrap_or_default().to_string_lossy());
        let _ = writeln!(s, "Reference: `{}` (read at run time, not copied).\n", self.kit.display());
        let cf = crate::spec::limits().compare.constraint_median_of_clock_to_output.value;
        let _ = writeln!(
            s,
            "Limits: median |relative error| of a cell's delay entries and, separately, of its transition entries at most {:.0}% ({}); median |error| of its constraint entries at most {:.0}% of the cell's clock-to-output delay in the kit's library (spec/limits.toml).\n",
            delay_limit * 100.0,
            if delay_limit == default_delay_limit() { "spec/limits.toml" } else { "--max-median" },
            cf * 100.0
        );
        let _ = writeln!(
            s,
            "| cell | delay median | entries | transition median | entries | constraint median | entries | clock-to-output (kit) | constraint limit | verdict |\n|---|---|---|---|---|---|---|---|---|---|"
        );
        for c in &self.cells {
            let rel = |m: f64, n: usize| if n == 0 { "-".to_string() } else { format!("{:.2}%", m * 100.0) };
            let ps = |x: Option<f64>| x.map_or("-".to_string(), |v| format!("{v:.2} ps"));
            let cons = if c.constraint_entries == 0 { "-".to_string() } else { format!("{:.2} ps", c.constraint_median_ps) };
            let limit = match (c.constraint_entries, c.constraint_limit_ps()) {
                (0, _) => "nothing to judge".to_string(),
                (_, Some(l)) => format!("{l:.2} ps"),
                (_, None) => "no clock-to-output delay in the kit: **error**".to_string(),
            };
            let bad = c.gate(delay_limit);
            let verdict = if bad.is_empty() {
                "pass".to_string()
            } else {
                let kinds: Vec<&str> =
                    ["delay", "transition", "constraint"].into_iter().filter(|k| bad.iter().any(|b| b.starts_with(&format!("{} {k}:", c.cell)))).collect();
                format!("**FAIL** ({})", kinds.join(", "))
            };
            let _ = writeln!(
                s,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                c.cell,
                rel(c.delay_median, c.delay_entries),
                c.delay_entries,
                rel(c.transition_median, c.transition_entries),
                c.transition_entries,
                cons,
                c.constraint_entries,
                if c.constraint_entries == 0 { "-".to_string() } else { ps(c.clock_to_output_ps) },
                limit,
                verdict
            );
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

#[cfg(test)]
mod tests {
    use super::*;

    fn table(i1: &[f64], i2: &[f64], f: impl Fn(f64, f64) -> f64) -> Table {
        Table {
            template: "t".into(),
            index_1: i1.to_vec(),
            index_2: i2.to_vec(),
            values: i1.iter().map(|&x| i2.iter().map(|&y| f(x, y)).collect()).collect(),
        }
    }

    #[test]
    fn a_power_state_named_with_and_without_q_n_is_one_state() {
        assert!(same_power_state("(D * RESET_B * Q * !Q_N)", "(D * RESET_B * Q)"));
        assert!(same_power_state("(!RESET_B * !Q * Q_N)", "!Q&!RESET_B"));
        assert!(!same_power_state("(D * RESET_B * Q * !Q_N)", "(D * RESET_B * !Q)"));
        assert!(!same_power_state("(D * RESET_B * Q)", "(D * Q)"));
    }

    /// A kit table curved along both axes; ours holds the same values at 3 of its 5 index
    /// values per axis: compared at the 9 shared entries, all exact, where interpolating ours
    /// at the other 16 would read errors of several percent.
    #[test]
    fn a_sampled_table_is_compared_at_the_entries_it_holds() {
        let (a1, a2) = ([0.01, 0.02, 0.05, 0.1, 0.3], [0.001, 0.004, 0.01, 0.05, 0.2]);
        let f = |x: f64, y: f64| 0.1 + x.sqrt() + 3.0 * y * y;
        let kit = table(&a1, &a2, f);
        let ours = table(&[0.01, 0.05, 0.3], &[0.001, 0.01, 0.2], f);
        assert!(is_sample_of(&ours, &kit));
        let e = entry_errors(&ours, &kit, true, 1e-9);
        assert_eq!(e.len(), 9);
        assert!(e.iter().all(|x| x.abs() < 1e-12), "{e:?}");
        // ours x2 at one shared entry shows there
        let mut bad = ours.clone();
        bad.values[1][1] *= 2.0;
        let e = entry_errors(&bad, &kit, true, 1e-9);
        assert_eq!(e.iter().filter(|x| (*x - 1.0).abs() < 1e-12).count(), 1);
        // a table on other axes is interpolated at every kit entry, as before
        let other = table(&[0.01, 0.04, 0.3], &[0.001, 0.01, 0.2], f);
        assert!(!is_sample_of(&other, &kit));
        assert_eq!(entry_errors(&other, &kit, true, 1e-9).len(), 25);
        // the full table is no sample of itself
        assert!(!is_sample_of(&kit, &kit));
        assert_eq!(entry_errors(&kit, &kit, true, 1e-9).len(), 25);
    }
}
