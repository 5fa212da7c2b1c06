//! The fitted inversion voltages at a fixed slew and load (`fit::inversion::fixed_inversion`)
//! against a direct sweep of the same arc (`zetherm direct-sweep`, spot decks that share no
//! template with the characterisation): each supply where dD/dT = 0 at 25 C and where the cold
//! and hot delays cross must lie within the uncertainty the fit states beside it.

use anyhow::{Result, bail};
use std::fmt::Write as _;

use super::sweep::TableFigures;
use crate::fit::inversion::FixedInversion;

/// One figure of one table: the fit's supply and stated uncertainty against the sweep's.
#[derive(Debug, Clone, PartialEq)]
pub struct RootCheck {
    pub cell: String,
    pub arc: String,
    pub table: String,
    /// "dD/dT = 0" or "crossing"
    pub figure: &'static str,
    /// the fit's root and stated uncertainty (V); None: the fit has no root in its range
    pub fit: Option<(f64, f64)>,
    /// the direct sweep's root nearest to the fit's (V); None: no root in the sweep
    pub direct: Option<f64>,
    pub pass: bool,
    pub why: String,
}

/// Judge one figure. Each fitted root must have a direct root within its stated uncertainty; a
/// direct root inside the range the fit covers must have a fitted root; no root on either side
/// agrees. `covered` is the supply range both the fit and the sweep cover.
pub fn judge_roots(fit: &[(f64, f64)], direct: &[f64], covered: (f64, f64)) -> Vec<(Option<(f64, f64)>, Option<f64>, bool, String)> {
    let inside = |v: f64| v >= covered.0 - 1e-9 && v <= covered.1 + 1e-9;
    let mut out = Vec::new();
    for &(r, u) in fit.iter().filter(|(r, _)| inside(*r)) {
        let near = direct.iter().copied().filter(|&d| inside(d)).min_by(|a, b| (a - r).abs().total_cmp(&(b - r).abs()));
        let (pass, why) = match near {
            None => (false, format!("the fit has {r:.4} V, the direct sweep none in {:.3}-{:.3} V", covered.0, covered.1)),
            Some(_) if !u.is_finite() => (false, format!("the fit's uncertainty at {r:.4} V is not determined")),
            Some(d) => {
                let e = (r - d).abs();
                (e <= u, format!("{:+.1} mV against ± {:.1} mV", 1e3 * (r - d), 1e3 * u))
            }
        };
        out.push((Some((r, u)), near, pass, why));
    }
    for d in direct.iter().copied().filter(|&d| inside(d)) {
        let matched = fit.iter().any(|(r, u)| inside(*r) && (r - d).abs() <= if u.is_finite() { u.max(0.0) } else { 0.0 });
        let claimed = fit.iter().any(|(r, _)| inside(*r));
        if !claimed {
            out.push((None, Some(d), false, format!("the direct sweep has {d:.4} V, the fit none")));
        } else if !matched && !out.iter().any(|o| o.1 == Some(d)) {
            out.push((None, Some(d), false, format!("the direct sweep's {d:.4} V has no fitted root near it")));
        }
    }
    if out.is_empty() {
        out.push((None, None, true, format!("none in {:.3}-{:.3} V on either side", covered.0, covered.1)));
    }
    out
}

/// Every figure of every fitted table the sweeps hold. Errors when a sweep's slew or load is
/// not the fit's, or a swept table is not in the fit.
pub fn check(fixed: &[FixedInversion], sweeps: &[TableFigures], time_unit_ns: f64, cap_unit_pf: f64) -> Result<Vec<RootCheck>> {
    let mut out = Vec::new();
    for s in sweeps {
        let Some(f) = fixed.iter().find(|f| f.cell == s.cell && f.arc == s.arc && f.kind == s.table) else {
            bail!("the sweep's {} {} {} is not a fitted table", s.cell, s.arc, s.table)
        };
        let (fs, fl) = (f.slew * time_unit_ns, f.load * cap_unit_pf);
        if (fs - s.slew_ns).abs() > 1e-6 * fs || (fl - s.load_pf).abs() > 1e-6 * fl.max(1e-12) {
            bail!(
                "the sweep of {} {} {} is at {} ns, {} pF; the fit's figures at {fs:.4} ns, {fl:.4} pF: give the sweep's --slew and --load",
                s.cell,
                s.arc,
                s.table,
                s.slew_ns,
                s.load_pf
            );
        }
        let Some((a, b)) = f.inside else {
            bail!("{} {} {}: {fs:.4} ns, {fl:.4} pF lies outside the fitted table at every supply", s.cell, s.arc, s.table)
        };
        let (lo, hi) = (s.supplies.first().copied().unwrap_or(f64::NAN), s.supplies.last().copied().unwrap_or(f64::NAN));
        let covered = (a.max(lo), b.min(hi));
        for (figure, fitted, direct) in [("dD/dT = 0", &f.dddt, &s.slope), ("crossing", &f.cross, &s.crossover)] {
            let direct: Vec<f64> = match direct {
                Ok(c) => c.roots.iter().map(|r| r.vdd).collect(),
                Err(e) => bail!("{} {} {}: the sweep gives no {figure} figure: {e}", s.cell, s.arc, s.table),
            };
            for (fit, d, pass, why) in judge_roots(fitted, &direct, covered) {
                out.push(RootCheck { cell: s.cell.clone(), arc: s.arc.clone(), table: s.table.clone(), figure, fit, direct: d, pass, why });
            }
        }
    }
    Ok(out)
}

pub fn markdown(rows: &[RootCheck]) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "| cell | arc | table | figure | fit | direct sweep | verdict |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    for r in rows {
        let fit = r.fit.map(|(v, u)| format!("{v:.4} V ± {u:.4}")).unwrap_or_else(|| "none".into());
        let d = r.direct.map(|v| format!("{v:.4} V")).unwrap_or_else(|| "none".into());
        let _ = writeln!(s, "| {} | {} | {} | {} | {} | {} | {} ({}) |", r.cell, r.arc, r.table, r.figure, fit, d, if r.pass { "IN" } else { "OUT" }, r.why);
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    const RANGE: (f64, f64) = (0.6, 1.32);

    fn verdicts(fit: &[(f64, f64)], direct: &[f64]) -> Vec<bool> {
        judge_roots(fit, direct, RANGE).into_iter().map(|x| x.2).collect()
    }

    #[test]
    fn a_root_within_its_stated_uncertainty_passes_and_just_past_it_fails_on_each_side() {
        let u = 0.01;
        assert_eq!(verdicts(&[(1.2, u)], &[1.2 + 0.9999 * u]), vec![true]);
        assert_eq!(verdicts(&[(1.2, u)], &[1.2 - 0.9999 * u]), vec![true]);
        assert_eq!(verdicts(&[(1.2, u)], &[1.2 + 1.0001 * u]), vec![false]);
        assert_eq!(verdicts(&[(1.2, u)], &[1.2 - 1.0001 * u]), vec![false]);
    }

    #[test]
    fn a_root_on_one_side_only_or_an_undetermined_uncertainty_fails() {
        assert_eq!(verdicts(&[(1.2, 0.01)], &[]), vec![false]);
        assert_eq!(verdicts(&[], &[1.2]), vec![false]);
        assert_eq!(verdicts(&[(1.2, f64::NAN)], &[1.2]), vec![false]);
        // none on either side agrees; a root outside the covered range is not judged
        assert_eq!(verdicts(&[], &[]), vec![true]);
        assert_eq!(verdicts(&[(1.4, 0.01)], &[0.5]), vec![true]);
    }

    #[test]
    fn one_root_of_two_outside_its_uncertainty_fails_alone() {
        let v = judge_roots(&[(0.9, 0.01), (1.2, 0.01)], &[0.905, 1.22], RANGE);
        assert_eq!(v.iter().map(|x| x.2).collect::<Vec<_>>(), vec![true, false]);
        assert!(v[1].3.contains("+20.0 mV") || v[1].3.contains("-20.0 mV"), "{}", v[1].3);
    }
}
