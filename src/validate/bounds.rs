//! `zetherm constraint-bounds`: the absolute bound each constraint table is compared with the
//! kit under, set from a measured reason: the bisection's resolution (max(1 ps x the cell's
//! delay over 100 ps, 1% of the value), as in templates/constraint.sp) plus the spread between
//! the constraints found with a 5% and a 15% pushout criterion. Setup and hold near zero make
//! a relative error meaningless, so the comparison is in picoseconds.

use anyhow::{Result, anyhow};
use std::fmt::Write as _;
use std::path::Path;

use super::compare::{entry_errors, median, point_of};
use crate::kit::Kit;
use crate::liberty::read::read_library;
use crate::liberty::{Cell, Table};

/// The cell's smallest clock-to-output (or data-to-output) delay, the scale of its bisection
/// resolution.
fn delay_scale(c: &Cell, time_s: f64) -> f64 {
    c.arcs()
        .filter_map(|(_, t)| t.table("cell_rise").or(t.table("cell_fall")))
        .map(|t| t.values[0][0] * time_s)
        .fold(f64::INFINITY, f64::min)
}

fn table_of<'a>(c: &'a Cell, pin: &str, key: &crate::liberty::ArcKey, kind: &str) -> Option<&'a Table> {
    c.arcs().find(|(p, t)| p.name == pin && t.key(&p.name) == *key).and_then(|(_, t)| t.table(kind))
}

pub fn report(lib: &Path, low: &Path, high: &Path, kit_lib: Option<&Path>) -> Result<(String, usize, usize)> {
    let ours = read_library(lib)?;
    let lo = read_library(low)?;
    let hi = read_library(high)?;
    let kit_path = match kit_lib {
        Some(p) => p.to_path_buf(),
        None => Kit::from_env()?.liberty_for(&point_of(&ours)?).ok_or_else(|| anyhow!("no kit Liberty at this point: name one"))?,
    };
    let kit = read_library(&kit_path)?;
    let ts = ours.header.units.time_s;
    let ps = |x: f64| x * ts / 1e-12;
    let mut s = String::new();
    let _ = writeln!(s, "# Constraint tables against the kit, in ps, with measured bounds\n");
    let _ = writeln!(s, "Ours: `{}` (pushout 10%); spread from `{}` (5%) and `{}` (15%); kit: `{}`.\n", lib.display(), low.display(), high.display(), kit_path.display());
    let _ = writeln!(s, "Bound = bisection resolution (max(1 ps x delay/100 ps, 1% of the value)) + the largest |x(15%) - x(5%)| of the table.\n");
    let _ = writeln!(s, "| cell | arc | table | resolution ps | 5%-15% spread ps | bound ps | kit median abs error ps | kit worst ps | median within bound |\n|---|---|---|---|---|---|---|---|---|");
    let (mut n, mut within) = (0, 0);
    for c in &ours.cells {
        let (Some(cl), Some(ch), Some(ck)) = (lo.cell(&c.name), hi.cell(&c.name), kit.cell(&c.name)) else { continue };
        let dscale = delay_scale(c, ts);
        for (pin, t) in c.arcs() {
            let key = t.key(&pin.name);
            for nt in t.tables.iter().filter(|n| n.kind.ends_with("_constraint")) {
                let (Some(tl), Some(th)) = (table_of(cl, &pin.name, &key, &nt.kind), table_of(ch, &pin.name, &key, &nt.kind)) else { continue };
                let Some(kt) = ck.arcs().find(|(kp, kt)| kt.key(&kp.name) == key).and_then(|(_, kt)| kt.table(&nt.kind)) else { continue };
                let spread = nt
                    .table
                    .entries()
                    .iter()
                    .map(|(x1, x2, _)| ps((th.lookup(*x1, *x2) - tl.lookup(*x1, *x2)).abs()))
                    .fold(0.0, f64::max);
                let res = nt
                    .table
                    .entries()
                    .iter()
                    .map(|(_, _, v)| (1.0 * (dscale / 100e-12).max(1.0)).max(0.01 * ps(v.abs())))
                    .fold(0.0, f64::max);
                let bound = res + spread;
                let mut e: Vec<f64> = entry_errors(&nt.table, kt, false, ts).into_iter().map(f64::abs).collect();
                let worst = e.iter().cloned().fold(0.0, f64::max);
                let m = median(&mut e);
                n += 1;
                if m <= bound {
                    within += 1;
                }
                let _ = writeln!(
                    s,
                    "| {} | {} | {} | {res:.1} | {spread:.1} | {bound:.1} | {m:.1} | {worst:.1} | {} |",
                    c.name,
                    key,
                    nt.kind,
                    if m <= bound { "yes" } else { "no" }
                );
            }
        }
    }
    let _ = writeln!(s, "\n{within} of {n} constraint tables have their median error against the kit within the bound.");
    Ok((s, n, within))
}
