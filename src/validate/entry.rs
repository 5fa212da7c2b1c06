//! One written Liberty entry against an independent simulation of it, and what `check` reports
//! per entry type: the worst error and the margins by which a planted x2 (or x0.5) and a swap
//! (the other edge's, sense's or state's value written here) would fall outside the tolerance.
//! Every entry-type check of `check` (constraints, pulse widths, power, leakage, capacitance)
//! builds [`Compared`] values and turns them into rows with [`rows`].

use std::collections::BTreeMap;
use std::fmt::Write as _;

use super::check::ArcCheck;

/// How far a written value may be from its reference.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Tolerance {
    /// |lib - ref| <= fraction x |ref|
    Relative(f64),
    /// |lib - ref| <= max(abs, fraction x |ref|), abs in the library's unit of the entry
    Absolute { abs: f64, fraction: f64 },
}

/// One entry compared.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub cell: String,
    /// the arc or group as check names it (`CLK->Q rising_edge`, `pin D when !RESET_B`, ...)
    pub arc: String,
    /// the entry type (`setup_rising rise_constraint`, `min_pulse_width`, `rise_power`,
    /// `fall_power`, `input internal_power`, `leakage_power`, `cell_leakage_power`,
    /// `rise_capacitance`, ...): one summary line per type
    pub entry_type: String,
    /// where in the group (`[1][2]`, a `when` state)
    pub at: String,
    /// the written value (the library's unit)
    pub lib: f64,
    /// the independent simulation's value (same unit)
    pub reference: f64,
    /// the value a swap fault would write here (the other edge's or state's entry), if any
    pub swapped: Option<f64>,
    pub tolerance: Tolerance,
    /// unit shown in reports (`ns`, `pJ`, `pW`, `pF`)
    pub unit: &'static str,
}

impl Compared {
    /// The error of a value written here: relative (fraction) or absolute (unit).
    pub fn error_of(&self, written: f64) -> f64 {
        match self.tolerance {
            Tolerance::Relative(_) => (written - self.reference) / self.reference,
            Tolerance::Absolute { .. } => written - self.reference,
        }
    }
    pub fn error(&self) -> f64 {
        self.error_of(self.lib)
    }
    /// The allowed |error| (same measure as [`Compared::error`]).
    pub fn allowed(&self) -> f64 {
        match self.tolerance {
            Tolerance::Relative(f) => f,
            Tolerance::Absolute { abs, fraction } => abs.max(fraction * self.reference.abs()),
        }
    }
    /// In tolerance? NaN is out.
    pub fn pass(&self) -> bool {
        self.error().abs() <= self.allowed()
    }
    /// By how much a value written here would fall outside the tolerance (positive: caught).
    pub fn margin_of(&self, written: f64) -> f64 {
        self.error_of(written).abs() - self.allowed()
    }
    /// The smaller of the margins of the value written twice and written halved.
    pub fn scale_margin(&self) -> f64 {
        self.margin_of(2.0 * self.lib).min(self.margin_of(0.5 * self.lib))
    }
    pub fn swap_margin(&self) -> Option<f64> {
        self.swapped.map(|s| self.margin_of(s))
    }
    fn show(&self, e: f64) -> String {
        match self.tolerance {
            // tolerances under 0.1% (leakage) are shown to the digits they judge
            Tolerance::Relative(f) if f < 1e-3 => format!("{:+.4}%", e * 100.0),
            Tolerance::Relative(_) => format!("{:+.2}%", e * 100.0),
            Tolerance::Absolute { .. } => format!("{:+.4} {}", e, self.unit),
        }
    }
    fn show_allowed(&self) -> String {
        match self.tolerance {
            Tolerance::Relative(f) if f < 1e-3 => format!("{:.4}%", f * 100.0),
            Tolerance::Relative(f) if f < 1e-2 => format!("{:.2}%", f * 100.0),
            Tolerance::Relative(f) => format!("{:.1}%", f * 100.0),
            Tolerance::Absolute { .. } => format!("{:.4} {}", self.allowed(), self.unit),
        }
    }
}

/// One row per compared entry, reference "independent".
pub fn rows(v: &[Compared]) -> Vec<ArcCheck> {
    v.iter()
        .map(|c| ArcCheck {
            cell: c.cell.clone(),
            arc: c.arc.clone(),
            what: c.entry_type.clone(),
            reference: "independent",
            figure: format!("{} error {} ({:.6} vs {:.6} {})", c.at, c.show(c.error()), c.lib, c.reference, c.unit),
            tolerance: c.show_allowed(),
            pass: c.pass(),
        })
        .collect()
}

/// Per entry type: entries, out of tolerance, worst error, and the smallest margins of a x2/x0.5
/// and of a swap (positive: every such fault would be caught).
#[derive(Debug, Clone, PartialEq)]
pub struct TypeSummary {
    pub entry_type: String,
    pub entries: usize,
    pub out: usize,
    pub worst: String,
    pub scale_margin: String,
    pub swap_margin: String,
    /// every x2, x0.5 and swap of this type would be caught
    pub faults_caught: bool,
}

pub fn summaries(v: &[Compared]) -> Vec<TypeSummary> {
    let mut by: BTreeMap<&str, Vec<&Compared>> = BTreeMap::new();
    for c in v {
        by.entry(c.entry_type.as_str()).or_default().push(c);
    }
    by.into_iter()
        .map(|(t, cs)| {
            let worst = cs.iter().max_by(|a, b| (a.error().abs() / a.allowed()).total_cmp(&(b.error().abs() / b.allowed()))).unwrap();
            let scale = cs.iter().min_by(|a, b| a.scale_margin().total_cmp(&b.scale_margin())).unwrap();
            let swaps: Vec<&&Compared> = cs.iter().filter(|c| c.swapped.is_some()).collect();
            let swap = swaps.iter().min_by(|a, b| a.swap_margin().unwrap().total_cmp(&b.swap_margin().unwrap()));
            let caught = scale.scale_margin() > 0.0 && swap.is_none_or(|s| s.swap_margin().unwrap() > 0.0);
            TypeSummary {
                entry_type: t.to_string(),
                entries: cs.len(),
                out: cs.iter().filter(|c| !c.pass()).count(),
                worst: format!("{} ({} {} {}; tolerance {})", worst.show(worst.error()), worst.cell, worst.arc, worst.at, worst.show_allowed()),
                scale_margin: format!("{} ({} {} {})", scale.show(scale.scale_margin()), scale.cell, scale.arc, scale.at),
                swap_margin: swap.map_or("no swap partner".into(), |s| format!("{} ({} {} {})", s.show(s.swap_margin().unwrap()), s.cell, s.arc, s.at)),
                faults_caught: caught,
            }
        })
        .collect()
}

/// The per-type table of the check report.
pub fn summary_markdown(v: &[Compared]) -> String {
    let mut s = String::new();
    let _ = writeln!(
        s,
        "| entry type | entries | out | worst error | smallest margin of a x2 or x0.5 | smallest margin of a swap |\n|---|---|---|---|---|---|"
    );
    for t in summaries(v) {
        let _ = writeln!(s, "| {} | {} | {} | {} | {} | {} |", t.entry_type, t.entries, t.out, t.worst, t.scale_margin, t.swap_margin);
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    fn c(lib: f64, reference: f64, swapped: Option<f64>, tolerance: Tolerance) -> Compared {
        Compared { cell: "c".into(), arc: "a".into(), entry_type: "t".into(), at: "[0][0]".into(), lib, reference, swapped, tolerance, unit: "pJ" }
    }

    #[test]
    fn relative_entries_judge_and_give_margins() {
        let x = c(1.04, 1.0, Some(1.5), Tolerance::Relative(0.05));
        assert!(x.pass());
        assert!((x.scale_margin() - (0.48 - 0.05)).abs() < 1e-12, "{}", x.scale_margin());
        assert!((x.swap_margin().unwrap() - 0.45).abs() < 1e-12);
        assert!(!c(1.0501, 1.0, None, Tolerance::Relative(0.05)).pass());
    }

    #[test]
    fn absolute_entries_use_the_larger_of_floor_and_fraction() {
        let t = Tolerance::Absolute { abs: 0.002, fraction: 0.05 };
        assert!(c(0.0115, 0.010, None, t).pass());
        assert!(!c(0.0121, 0.010, None, t).pass());
        assert!(c(1.049, 1.0, None, t).pass());
        assert!(!c(f64::NAN, 1.0, None, t).pass());
    }

    #[test]
    fn a_type_whose_swap_lands_inside_is_not_all_caught() {
        let v = vec![c(1.0, 1.0, Some(1.01), Tolerance::Relative(0.05)), c(2.0, 2.0, Some(3.0), Tolerance::Relative(0.05))];
        let s = summaries(&v);
        assert_eq!(s.len(), 1);
        assert!(!s[0].faults_caught);
        assert_eq!(s[0].entries, 2);
    }
}
