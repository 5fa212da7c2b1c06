//! `zetherm verify`: characterise directly at points the fit never saw, write the fit's
//! Liberty at the same points, and measure the fit's error per arc and table entry, next to
//! the errors of k-factor derating and corner interpolation from the kit's tables.

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::data::{Class, Pos, TableRef, numbers, tables};
use super::derate::{KitCorners, Method, baseline_table};
use super::from_fit::library_at;
use super::train::{CornerFit, FitFile};
use crate::characterize::{self, Faults};
use crate::kit::Kit;
use crate::liberty::read::read_library;
use crate::liberty::{Library, Table};
use crate::point::{OperatingPoint, ProcessCorner};

/// One compared number.
#[derive(Debug, Clone)]
pub struct EntryError {
    pub vdd: f64,
    pub temp: f64,
    pub cell: String,
    pub group: String,
    pub kind: String,
    pub class: Class,
    pub pos: Pos,
    pub direct: f64,
    pub fit: f64,
    /// relative error (fit - direct) / direct for transition, axes, capacitance, leakage, and
    /// for delay in the entry's delay scale (its |value|, or near zero a fraction of its
    /// transition: `train::delay_scale`); (fit - direct) in ps for constraints; relative to the table's mean |value|
    /// for power
    pub err: f64,
    /// constraints: the absolute bound (ps) this entry is held to
    pub bound: Option<f64>,
    /// constraints: |direct - independent| (ps) where a second, independent search of the same
    /// entry was given (`--independent-from`): how well the reference itself is known
    pub repeat: Option<f64>,
    /// the baselines' values and errors (same metric), where the kit has the arc
    pub baselines: Vec<(Method, f64, f64)>,
}

impl EntryError {
    /// Is this entry inside its tolerance? Delay and transition entries: 5%. Constraints: the
    /// larger of 5% and the absolute bound. Others are reported, not judged.
    pub fn judged(&self) -> Option<bool> {
        match self.class {
            Class::Delay | Class::Transition => Some(self.err.abs() <= tol_rel()),
            Class::Constraint => Some(self.err.abs() <= self.allowed_ps()),
            _ => None,
        }
    }
    /// The error a constraint entry is allowed from its own run (ps): the larger of its
    /// absolute bound and 5% of its value.
    pub fn own_allowed_ps(&self) -> f64 {
        self.bound.unwrap_or(0.0).max(tol_rel() * self.direct.abs())
    }
    /// [`EntryError::own_allowed_ps`], or where an independent search was given the two
    /// references' difference if larger (a fit cannot be held closer to a reference than the
    /// reference is to itself).
    pub fn allowed_ps(&self) -> f64 {
        self.own_allowed_ps().max(self.repeat.unwrap_or(0.0))
    }
}

/// The requirement: worst error over unseen points at most 5% (spec/limits.toml).
pub fn tol_rel() -> f64 {
    crate::spec::limits().verify.unseen_worst.value
}

#[derive(Debug, Clone)]
pub struct Verification {
    pub corner: ProcessCorner,
    pub points: Vec<(f64, f64)>,
    pub direct: Vec<PathBuf>,
    pub fitted: Vec<PathBuf>,
    pub entries: Vec<EntryError>,
    /// tables present on one side only
    pub unmatched: Vec<String>,
    pub kit_files: Vec<String>,
    pub wall_characterize_s: f64,
    pub direct_from: Option<PathBuf>,
}

impl Verification {
    /// The verdict over every unseen point: every table matched, and every judged entry of every
    /// point inside its tolerance (one point out fails it, however well the others do).
    pub fn passed(&self) -> bool {
        self.unmatched.is_empty() && self.entries.iter().all(|e| e.judged() != Some(false))
    }
    /// The points (V, C) with an entry out of tolerance, each once, in the order of `points`.
    pub fn failing_points(&self) -> Vec<(f64, f64)> {
        let at = |e: &EntryError, &(v, t): &(f64, f64)| (e.vdd - v).abs() < 1e-9 && (e.temp - t).abs() < 1e-9;
        self.points.iter().filter(|p| self.entries.iter().any(|e| e.judged() == Some(false) && at(e, p))).copied().collect()
    }
}

fn same_axis(a: &[f64], b: &[f64]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-6 * x.abs().max(y.abs()).max(1e-12))
}

/// Fit table value at the direct table's index point (i, j): the entry itself when the axes
/// agree, otherwise the bilinear look-up a timing tool would make.
fn fit_value(fit: &Table, direct: &Table, i: usize, j: usize) -> f64 {
    if same_axis(&fit.index_1, &direct.index_1) && same_axis(&fit.index_2, &direct.index_2) {
        fit.values[i][j]
    } else if fit.index_2.is_empty() && fit.values.len() == 1 {
        // a 1-D table as Liberty writes it: one row of values along index_1
        interp(&fit.index_1, &fit.values[0], direct.index_1[j])
    } else {
        fit.lookup(direct.index_1[i], direct.index_2.get(j).copied().unwrap_or(0.0))
    }
}

/// Piecewise-linear interpolation (linear extrapolation at the ends).
fn interp(x: &[f64], y: &[f64], at: f64) -> f64 {
    if x.len() < 2 {
        return y[0];
    }
    let mut k = 0;
    while k + 2 < x.len() && at > x[k + 1] {
        k += 1;
    }
    y[k] + (y[k + 1] - y[k]) * (at - x[k]) / (x[k + 1] - x[k])
}

/// Bisection resolution of a constraint at a point (templates/constraint.sp): the bracket is
/// closed when narrower than max(1 ps x d/100 ps, 1% of the value), d the point's
/// clock-to-output delay. We take d as the cell's smallest edge-triggered delay entry at the
/// point (its fastest CLK->Q), which makes the bound the smallest the deck allows.
pub fn constraint_resolution_ps(direct: &Library, cell: &str, value_ps: f64) -> f64 {
    let time_ps = direct.header.units.time_s / 1e-12;
    let d_ps = direct
        .cell(cell)
        .map(|c| {
            c.arcs()
                .filter(|(_, t)| t.timing_type.ends_with("_edge"))
                .flat_map(|(_, t)| t.tables.iter().filter(|nt| nt.kind.starts_with("cell_")))
                .flat_map(|nt| nt.table.values.iter().flatten().copied())
                .fold(f64::INFINITY, f64::min)
                * time_ps
        })
        .filter(|d| d.is_finite())
        .unwrap_or(100.0);
    let c = &crate::spec::limits().constraint;
    let floor = c.bisection_floor_ps.value;
    (floor * d_ps / 100.0).max(floor).max(c.bisection_fraction.value * value_ps.abs())
}

/// The cell's clock-to-output delay at a point, in ps: the middle entry of its fastest
/// edge-triggered delay table (a clock gate has none: its fastest delay table). None when the
/// library holds no delay tables of the cell (a `--constraints-only` run).
pub fn clock_to_output_ps(direct: &Library, cell: &str) -> Option<f64> {
    let time_ps = direct.header.units.time_s / 1e-12;
    let c = direct.cell(cell)?;
    let mid = |edge_only: bool| {
        c.arcs()
            .filter(|(_, t)| !edge_only || t.timing_type.ends_with("_edge"))
            .flat_map(|(_, t)| t.tables.iter().filter(|nt| nt.kind.starts_with("cell_")))
            .filter_map(|nt| nt.table.values.get(nt.table.values.len() / 2).and_then(|r| r.get(r.len() / 2)).copied())
            .fold(f64::INFINITY, f64::min)
    };
    let edge = mid(true);
    let d = if edge.is_finite() { edge } else { mid(false) };
    d.is_finite().then_some(d * time_ps)
}

/// The absolute bound (ps) a constraint entry is held to, besides 5% of its value: the larger
/// of twice the deck's bisection resolution and 5% of the cell's clock-to-output delay at the
/// point. Why the second: a setup or hold error of e ps moves a path's slack by e ps, exactly
/// as a clock-to-output error of e ps does, and clock-to-output entries are held to 5%; a
/// near-zero hold has no relative error to speak of, so it gets the same slack budget as the
/// delay of the cell it belongs to. `clock_to_output` is [`clock_to_output_ps`] of the cell,
/// found once per table by the caller.
pub fn constraint_bound_ps(direct: &Library, cell: &str, value_ps: f64, clock_to_output: Option<f64>) -> f64 {
    let v = &crate::spec::limits().verify;
    let resolution = v.constraint_resolution_multiple.value * constraint_resolution_ps(direct, cell, value_ps);
    clock_to_output.map_or(resolution, |d| resolution.max(v.constraint_clock_to_output.value * d))
}

/// Compare the fit's library with a direct run's at one point.
pub fn compare_libs(
    direct: &Library,
    fitted: &Library,
    kit: Option<&KitCorners>,
    vdd: f64,
    temp: f64,
    unmatched: &mut Vec<String>,
    constraints_only: bool,
) -> Result<Vec<EntryError>> {
    let time_ps = direct.header.units.time_s / 1e-12;
    let ft: BTreeMap<(String, String, String), TableRef> =
        tables(fitted).into_iter().map(|t| ((t.cell.clone(), t.group.clone(), t.kind.clone()), t)).collect();
    let mut out = Vec::new();
    let dtabs = tables(direct);
    // a fit trained on a --constraints-only grid is compared on constraint tables alone
    let compared = |c: Class| !constraints_only || c == Class::Constraint;
    for d in dtabs.iter().filter(|d| compared(d.class)) {
        let Some(f) = ft.get(&(d.cell.clone(), d.group.clone(), d.kind.clone())) else {
            unmatched.push(format!("{} {} {}: in the direct run, not in the fit", d.cell, d.group, d.kind));
            continue;
        };
        let dt = &d.table;
        // a table written as a scalar on one side and as an indexed table on the other (an
        // input-power group that is 0 at some points) has no entry-by-entry comparison
        if dt.index_1.is_empty() != f.table.index_1.is_empty() || dt.index_2.is_empty() != f.table.index_2.is_empty() {
            unmatched.push(format!("{} {} {}: a scalar on one side, a table on the other", d.cell, d.group, d.kind));
            continue;
        }
        let cq = if d.class == Class::Constraint { clock_to_output_ps(direct, &d.cell) } else { None };
        // a delay entry's scale: its |value|, or a fraction of the output transition at the
        // same entry where the delay is near zero (train::delay_scale)
        let transition = crate::fit::train::transition_kind(&d.kind)
            .and_then(|k| dtabs.iter().find(|t| t.cell == d.cell && t.group == d.group && t.kind == k))
            .map(|t| &t.table);
        if d.class == Class::Delay && transition.is_none() {
            unmatched.push(format!("{} {} {}: no transition table beside it in the direct run", d.cell, d.group, d.kind));
            continue;
        }
        let scale = dt.values.iter().flatten().map(|x| x.abs()).sum::<f64>() / dt.values.iter().flatten().count().max(1) as f64;
        let base = match (kit, &d.key) {
            // 2-D tables only: `Table::lookup` reads a 1-D table (min_pulse_width) as a column,
            // while Liberty files hold it as one row
            (Some(k), Some(key)) if matches!(d.class, Class::Delay | Class::Transition | Class::Constraint) && !dt.index_2.is_empty() => {
                baseline_table(k, &d.cell, key, &d.kind, dt, vdd, temp).ok()
            }
            _ => None,
        };
        for (i, row) in dt.values.iter().enumerate() {
            for (j, &y) in row.iter().enumerate() {
                let x = fit_value(&f.table, dt, i, j);
                let metric = |z: f64| match d.class {
                    Class::Constraint => (z - y) * time_ps,
                    Class::Power => (z - y) / scale.max(1e-300),
                    Class::Delay => (z - y) / crate::fit::train::delay_scale(y, transition.map(|t| t.values[i][j]).unwrap_or(0.0)),
                    _ => (z - y) / y,
                };
                let baselines = base
                    .as_ref()
                    .map(|b| b.iter().map(|(m, v)| (*m, v[i][j], metric(v[i][j]))).collect())
                    .unwrap_or_default();
                let bound = (d.class == Class::Constraint).then(|| constraint_bound_ps(direct, &d.cell, y * time_ps, cq));
                out.push(EntryError {
                    vdd,
                    temp,
                    cell: d.cell.clone(),
                    group: d.group.clone(),
                    kind: d.kind.clone(),
                    class: d.class,
                    pos: Pos::Value(i, j),
                    direct: if d.class == Class::Constraint { y * time_ps } else { y },
                    fit: if d.class == Class::Constraint { x * time_ps } else { x },
                    err: metric(x),
                    bound,
                    repeat: None,
                    baselines,
                });
            }
            let _ = i;
        }
        // slew axes: how well the fit predicts them (they are 1x the kit's today)
        for (i, (a, b)) in dt.index_1.iter().zip(&f.table.index_1).enumerate() {
            out.push(EntryError {
                vdd,
                temp,
                cell: d.cell.clone(),
                group: d.group.clone(),
                kind: d.kind.clone(),
                class: Class::SlewAxis,
                pos: Pos::Index1(i),
                direct: *a,
                fit: *b,
                err: (b - a) / a,
                bound: None,
                repeat: None,
                baselines: vec![],
            });
        }
    }
    for f in ft.values().filter(|f| compared(f.class)) {
        if !dtabs.iter().any(|d| d.cell == f.cell && d.group == f.group && d.kind == f.kind) {
            unmatched.push(format!("{} {} {}: in the fit, not in the direct run", f.cell, f.group, f.kind));
        }
    }
    // scalars: capacitance, leakage
    let fs: BTreeMap<_, f64> = numbers(fitted)?.into_iter().filter(|(id, _)| id.pos == Pos::Scalar && !constraints_only).collect();
    for (id, y) in numbers(direct)?.into_iter().filter(|(id, _)| id.pos == Pos::Scalar) {
        if let Some(x) = fs.get(&id) {
            if y != 0.0 {
                out.push(EntryError {
                    vdd,
                    temp,
                    cell: id.cell.clone(),
                    group: id.group.clone(),
                    kind: id.kind.clone(),
                    class: id.class,
                    pos: id.pos,
                    direct: y,
                    fit: *x,
                    err: (x - y) / y,
                    bound: None,
                    repeat: None,
                    baselines: vec![],
                });
            }
        }
    }
    Ok(out)
}

pub struct VerifyOptions {
    pub fit: PathBuf,
    pub corner: ProcessCorner,
    pub points: Vec<(f64, f64)>,
    pub out: PathBuf,
    pub jobs: usize,
    pub cache: PathBuf,
    /// constraint pushout criterion; must be the one the training libraries were made with
    pub pushout: f64,
    /// read the direct libraries from this folder (made by `characterize` at exactly these
    /// points) instead of characterising again
    pub direct_from: Option<PathBuf>,
    /// compare constraint tables only (a fit trained on a --constraints-only grid)
    pub constraints_only: bool,
    /// libraries of some of the points found by an independent search (`characterize
    /// --process-per-point`): each constraint entry there is also held to the two searches'
    /// difference
    pub independent_from: Option<PathBuf>,
}

/// Check the points before anything runs: inside the fit's range, and not training points.
pub fn check_points(c: &CornerFit, points: &[(f64, f64)]) -> Result<()> {
    if points.is_empty() {
        bail!("no point given to verify");
    }
    for &(v, t) in points {
        OperatingPoint::new(c.corner, v, t)?;
        c.check_range(v, t)?;
        if c.points.iter().any(|p| (p.0 - v).abs() < 1e-9 && (p.1 - t).abs() < 1e-9) {
            bail!("{v} V {t} C is one of the fit's training points; verify needs points the fit never saw");
        }
    }
    Ok(())
}

pub fn run(o: &VerifyOptions) -> Result<Verification> {
    let ff = FitFile::load(&o.fit)?;
    let c = ff.corner(o.corner)?;
    check_points(c, &o.points)?;
    let fit_name = o.fit.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    let points: Vec<OperatingPoint> = o.points.iter().map(|&(v, t)| OperatingPoint::new(c.corner, v, t)).collect::<Result<_>>()?;
    let cells: Vec<String> = c.skeleton.cells.iter().map(|c| c.name.clone()).collect();
    let t0 = std::time::Instant::now();
    let direct = match &o.direct_from {
        Some(dir) => points
            .iter()
            .map(|p| {
                let f = dir.join(format!("{}.lib", p.library_name()));
                if f.is_file() { Ok(f) } else { bail!("--direct-from {}: no {} for {p}", dir.display(), f.display()) }
            })
            .collect::<Result<Vec<_>>>()?,
        None => characterize_points(o, &points, &cells)?,
    };
    let wall = t0.elapsed().as_secs_f64();
    let kit = KitCorners::load(&Kit::from_env()?).ok();
    let mut fitted = Vec::new();
    let mut fitted_libs = Vec::new();
    for p in &points {
        let fl = library_at(c, &fit_name, p.vdd, p.temp)?;
        let fpath = o.out.join("fit").join(format!("{}.lib", fl.name));
        crate::liberty::write::write_library(&fl, &fpath)?;
        fitted.push(fpath);
        fitted_libs.push(fl);
    }
    let mut unmatched = Vec::new();
    let entries = compare_points(&points, &direct, &fitted_libs, kit.as_ref(), o.constraints_only, o.independent_from.as_deref(), &mut unmatched)?;
    Ok(Verification {
        corner: c.corner,
        points: o.points.clone(),
        direct,
        fitted,
        entries,
        unmatched,
        kit_files: kit.map(|k| k.files).unwrap_or_default(),
        wall_characterize_s: wall,
        direct_from: o.direct_from.clone(),
    })
}

/// The entries of every unseen point: the direct library of each point (read from its file,
/// which must be a library of that point) against the fit's library at the same point, in the
/// order of `points`. Tables on one side only go to `unmatched` (sorted, each once). With
/// `independent_from`, a constraint entry also gets its `repeat` where that folder holds the
/// point's library.
pub fn compare_points(
    points: &[OperatingPoint],
    direct: &[PathBuf],
    fitted: &[Library],
    kit: Option<&KitCorners>,
    constraints_only: bool,
    independent_from: Option<&Path>,
    unmatched: &mut Vec<String>,
) -> Result<Vec<EntryError>> {
    if direct.len() != points.len() || fitted.len() != points.len() {
        bail!("{} points, {} direct and {} fitted libraries: one of each per point", points.len(), direct.len(), fitted.len());
    }
    let mut entries = Vec::new();
    for ((p, path), fl) in points.iter().zip(direct).zip(fitted) {
        let direct = read_library(path)?;
        if crate::validate::compare::point_of(&direct)? != *p {
            bail!("{} is not a library of {p}", path.display());
        }
        let mut at = compare_libs(&direct, fl, kit, p.vdd, p.temp, unmatched, constraints_only)?;
        if let Some(dir) = independent_from {
            let f = dir.join(format!("{}.lib", p.library_name()));
            if f.is_file() {
                add_repeatability(&mut at, &direct, &read_library(&f)?).with_context(|| format!("independent reference {}", f.display()))?;
            }
        }
        entries.extend(at);
    }
    unmatched.sort();
    unmatched.dedup();
    Ok(entries)
}

/// Set each constraint entry's `repeat`: |direct - independent| in ps, the same entry found by
/// a second search that shares nothing with the first (its own process, calibration and
/// bracket). Measured at 0.55 V -40 C on the six cells: median 44 ps, worst 20.5 ns
/// (sg13g2_dlhq_1 GATE->D setup_falling rise_constraint [3][3]: 47.8 ns and 27.2 ns, both
/// brackets closed by a passing and a failing run: the pass/fail boundary is not unique there).
pub fn add_repeatability(entries: &mut [EntryError], direct: &Library, independent: &Library) -> Result<()> {
    let time_ps = direct.header.units.time_s / 1e-12;
    let other: BTreeMap<(String, String, String), Table> =
        tables(independent).into_iter().filter(|t| t.class == Class::Constraint).map(|t| ((t.cell, t.group, t.kind), t.table)).collect();
    for e in entries.iter_mut().filter(|e| e.class == Class::Constraint) {
        let Pos::Value(i, j) = e.pos else { continue };
        let t = other
            .get(&(e.cell.clone(), e.group.clone(), e.kind.clone()))
            .ok_or_else(|| anyhow::anyhow!("no {} {} {} in the independent run", e.cell, e.group, e.kind))?;
        let y = t.values.get(i).and_then(|r| r.get(j)).ok_or_else(|| anyhow::anyhow!("{} {} {}: no entry [{i}][{j}]", e.cell, e.group, e.kind))?;
        e.repeat = Some((y * time_ps - e.direct).abs());
    }
    Ok(())
}

/// One `characterize::run` per point (its decks cover that point only, so a point already
/// run on its own comes from the cache), several points at once.
fn characterize_points(o: &VerifyOptions, points: &[OperatingPoint], cells: &[String]) -> Result<Vec<PathBuf>> {
    // one characterisation per point (its decks cover that point only, so a point already run
    // on its own comes from the cache), several points at once
    let per = 4usize.min(o.jobs.max(1));
    let at_once = (o.jobs / per).max(1);
    let next = std::sync::atomic::AtomicUsize::new(0);
    let libs: std::sync::Mutex<Vec<Option<Result<PathBuf>>>> = std::sync::Mutex::new((0..points.len()).map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..at_once {
            s.spawn(|| {
                loop {
                    let k = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                    let Some(p) = points.get(k) else { break };
                    let r = characterize::run(&characterize::Options {
                        cells: cells.to_vec(),
                        points: vec![*p],
                        out: o.out.join("direct"),
                        jobs: per,
                        cache: o.cache.clone(),
                        netlist: None,
                        faults: Faults::default(),
                        axes: None,
                        sample_axes: None,
                        pushout: o.pushout,
                        cell_dir: None,
                        process_per_point: false,
        delay_only: false,
        constraints_only: false,
                    })
                    .and_then(|out| out.libraries.into_iter().next().ok_or_else(|| anyhow::anyhow!("no library written")))
                    .with_context(|| format!("characterising {p} directly"));
                    libs.lock().unwrap()[k] = Some(r);
                }
            });
        }
    });
    libs.into_inner().unwrap().into_iter().map(|r| r.expect("every point run")).collect()
}

/// Entry errors of our own libraries at the kit's corners against the kit's tables (the
/// `compare` metric: relative for delay and transition), for the kit-comparison histograms.
pub fn kit_comparison(libs: &[&Path]) -> Result<Vec<(OperatingPoint, String, String, String, f64)>> {
    let kit = Kit::from_env()?;
    let mut out = Vec::new();
    for path in libs {
        let ours = read_library(path)?;
        let p = crate::validate::compare::point_of(&ours)?;
        let Some(kp) = kit.liberty_for(&p) else { continue };
        let k = read_library(&kp)?;
        for t in tables(&ours) {
            if !matches!(t.class, Class::Delay | Class::Transition) {
                continue;
            }
            let Some(key) = &t.key else { continue };
            let Some(kt) = k.cell(&t.cell).and_then(|c| c.arcs().find(|(pp, tt)| tt.key(&pp.name) == *key)).and_then(|(_, tt)| tt.table(&t.kind)) else {
                continue;
            };
            for e in crate::validate::compare::entry_errors(&t.table, kt, true, k.header.units.time_s) {
                out.push((p, t.cell.clone(), t.group.clone(), t.kind.clone(), e));
            }
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::data::tests::tiny_library;

    #[test]
    fn entry_errors_are_relative_for_timing_and_tables_missing_on_one_side_are_listed() {
        let direct = tiny_library(0.8, 60.0, &|_, _, i, j| 0.1 * (1 + i + j) as f64);
        let mut fitted = tiny_library(0.8, 60.0, &|_, _, i, j| 0.1 * (1 + i + j) as f64 * if (i, j) == (1, 0) { 1.04 } else { 1.0 });
        let mut un = Vec::new();
        let e = compare_libs(&direct, &fitted, None, 0.8, 60.0, &mut un, false).unwrap();
        let d: Vec<&EntryError> = e.iter().filter(|x| x.class == Class::Delay).collect();
        assert_eq!(d.len(), 4);
        let w = d.iter().find(|x| x.pos == Pos::Value(1, 0)).unwrap();
        assert!((w.err - 0.04).abs() < 1e-12, "{}", w.err);
        assert_eq!(w.judged(), Some(true));
        assert!(un.is_empty());
        // a 6% error fails the 5% limit
        fitted.cells[0].pins[0].timings[0].tables[0].table.values[0][0] *= 1.06;
        let e = compare_libs(&direct, &fitted, None, 0.8, 60.0, &mut un, false).unwrap();
        assert!(e.iter().any(|x| x.judged() == Some(false)));
        // a table the fit lacks is reported
        fitted.cells[0].pins[0].timings[0].tables.pop();
        compare_libs(&direct, &fitted, None, 0.8, 60.0, &mut un, false).unwrap();
        assert!(un.iter().any(|u| u.contains("rise_transition") && u.contains("not in the fit")), "{un:?}");
    }

    #[test]
    fn a_constraint_is_held_to_five_percent_of_its_cells_clock_to_output_or_twice_the_resolution() {
        // CLK->Q middle entry [1][1] = 0.3 ns (time unit 1 ns): 5% of it is 15 ps
        let lib = tiny_library(0.8, 60.0, &|_, _, i, j| 0.1 * (1 + i + j) as f64);
        assert!((clock_to_output_ps(&lib, "sg13g2_x").unwrap() - 300.0).abs() < 1e-9);
        let cq = clock_to_output_ps(&lib, "sg13g2_x");
        assert!((constraint_bound_ps(&lib, "sg13g2_x", 2.0, cq) - 15.0).abs() < 1e-9);
        // a 1 ns constraint: twice its 1% resolution (20 ps) is the larger
        assert!((constraint_bound_ps(&lib, "sg13g2_x", 1000.0, cq) - 20.0).abs() < 1e-9);
        // without delay tables (a constraints-only run) the resolution alone
        let mut c = lib.clone();
        c.cells[0].pins[0].timings.clear();
        assert_eq!(clock_to_output_ps(&c, "sg13g2_x"), None);
        assert!((constraint_bound_ps(&c, "sg13g2_x", 2.0, clock_to_output_ps(&c, "sg13g2_x")) - 2.0).abs() < 1e-9);
    }

    #[test]
    fn an_independent_search_widens_a_constraint_bound_by_the_references_difference() {
        let e = |err: f64, repeat: Option<f64>| EntryError {
            vdd: 0.55,
            temp: -40.0,
            cell: "sg13g2_x".into(),
            group: "CLK->D setup_rising".into(),
            kind: "rise_constraint".into(),
            class: Class::Constraint,
            pos: Pos::Value(0, 0),
            direct: 200.0,
            fit: 200.0 + err,
            err,
            bound: Some(15.0),
            repeat,
            baselines: vec![],
        };
        // 5% of 200 ps is 10 ps, the bound 15 ps: 30 ps is out
        assert_eq!(e(30.0, None).allowed_ps(), 15.0);
        assert_eq!(e(30.0, None).judged(), Some(false));
        // the two references differ by 40 ps: the fit cannot be held closer than that
        assert_eq!(e(30.0, Some(40.0)).judged(), Some(true));
        assert_eq!(e(-41.0, Some(40.0)).judged(), Some(false));
        // a difference smaller than the bound changes nothing
        assert_eq!(e(30.0, Some(5.0)).judged(), Some(false));
    }
}
