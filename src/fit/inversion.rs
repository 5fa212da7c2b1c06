//! The temperature-inversion voltage of an arc: the supply at which its delay does not depend
//! on temperature, dD/dT = 0 at 25 C, found on the fitted model and given a standard error by
//! propagating the fit's parameter covariance (delta method). Also reported: the supply at
//! which the -40 C and 125 C delays cross (the model's and, fit-free, the training data's).

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::Result;

use super::data::{Class, CornerData, Pos};
use super::fixed_entry::{TableFit, jackknife_number, jackknife_se, jackknife_tables, lookup_inside, training_tables};
use super::model::Model;
use super::train::{CornerFit, NumberFit};

/// Temperature at which dD/dT is taken (C).
pub const T_REF: f64 = 25.0;
/// Cold and hot ends of the crossover: the kit models' qualified range (spec/limits.toml
/// `points.model_temp_*`).
fn cold_hot() -> (f64, f64) {
    crate::point::model_temp_range()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Inversion {
    /// roots of dD/dT(V, 25 C) = 0 in the fit's supply range, lowest first
    pub roots: Vec<f64>,
    /// standard error of the first root (V)
    pub sigma: f64,
    /// sign of dD/dT at the bottom of the range (-1: hot is faster there)
    pub low_sign: f64,
    /// supply where D(V, -40 C) = D(V, 125 C) on the model
    pub crossover: Option<f64>,
}

/// Every sign change of f over [lo, hi] (400 steps, each bisected); NaN values (a point where
/// f is not defined) are skipped.
pub fn roots_of(f: &dyn Fn(f64) -> f64, lo: f64, hi: f64) -> Vec<f64> {
    let n = 400;
    let mut out = Vec::new();
    let mut x0 = lo;
    let mut f0 = f(lo);
    for k in 1..=n {
        let x1 = lo + (hi - lo) * k as f64 / n as f64;
        let f1 = f(x1);
        if f0 == 0.0 {
            out.push(x0);
        } else if f0 * f1 < 0.0 {
            let (mut a, mut b, mut fa) = (x0, x1, f0);
            for _ in 0..60 {
                let m = 0.5 * (a + b);
                let fm = f(m);
                if fa * fm <= 0.0 {
                    b = m;
                } else {
                    a = m;
                    fa = fm;
                }
            }
            out.push(0.5 * (a + b));
        }
        x0 = x1;
        f0 = f1;
    }
    out
}

/// Find the inversion of one fitted delay (or constraint) entry.
pub fn inversion(n: &NumberFit, vdd_range: (f64, f64), temp_range: (f64, f64)) -> Inversion {
    let m = &n.model;
    let (lo, hi) = vdd_range;
    let h = |v: f64| m.d_dt(v, T_REF);
    let roots = roots_of(&h, lo, hi);
    let (tc, th) = (cold_hot().0.max(temp_range.0), cold_hot().1.min(temp_range.1));
    let cross = roots_of(&|v| m.eval(v, tc) - m.eval(v, th), lo, hi).first().copied();
    let sigma = roots.first().map(|&v0| root_sigma(m, &n.covariance, v0)).unwrap_or(f64::NAN);
    Inversion { roots, sigma, low_sign: h(lo).signum(), crossover: cross }
}

/// sigma_V = sqrt(g' C g) / |d h / dV| with h = dD/dT and g = dh/dparams.
fn root_sigma(m: &Model, cov: &[f64], v0: f64) -> f64 {
    let p = m.params();
    let np = p.len();
    if cov.len() != np * np {
        return f64::NAN;
    }
    let h = |mm: &Model, v: f64| mm.d_dt(v, T_REF);
    let mut g = vec![0.0; np];
    for k in 0..np {
        let step = 1e-5 * p[k].abs().max(if k + 1 < np { 1e-3 } else { 1e-30 });
        let mut pp = p.clone();
        let mut pm = p.clone();
        pp[k] += step;
        pm[k] -= step;
        g[k] = (h(&m.with_params(&pp), v0) - h(&m.with_params(&pm), v0)) / (2.0 * step);
    }
    let mut var = 0.0;
    for a in 0..np {
        for b in 0..np {
            var += g[a] * cov[a * np + b] * g[b];
        }
    }
    let dv = 1e-4;
    let slope = (h(m, v0 + dv) - h(m, v0 - dv)) / (2.0 * dv);
    var.max(0.0).sqrt() / slope.abs()
}

/// The training data's crossover: the supply where D(-40 C) - D(125 C) changes sign, read with
/// the fit's shape between the supplies characterised at both ends: the model's difference
/// plus the data's residual from it, the residual interpolated linearly between those
/// supplies (held at the end values beyond them). Between supplies far apart (1.0 to 1.2 V
/// on the committed grid) a straight line across the data's own values misplaces the root
/// where the difference is curved. `model(v, t)` is the fit (NaN where not defined).
pub fn data_crossover(points: &[(f64, f64)], vals: &[f64], model: &dyn Fn(f64, f64) -> f64, range: (f64, f64)) -> Option<f64> {
    let at = |t: f64| -> BTreeMap<i64, f64> {
        points
            .iter()
            .zip(vals)
            .filter(|(p, y)| (p.1 - t).abs() < 1e-9 && y.is_finite())
            .map(|(p, y)| ((p.0 * 1e6).round() as i64, *y))
            .collect()
    };
    let (tc, th) = cold_hot();
    let (cold, hot) = (at(tc), at(th));
    let resid: Vec<(f64, f64)> = cold
        .iter()
        .filter_map(|(k, c)| {
            let v = *k as f64 * 1e-6;
            let m = model(v, tc) - model(v, th);
            hot.get(k).filter(|_| m.is_finite()).map(|h| (v, (c - h) - m))
        })
        .collect();
    if resid.len() < 2 {
        return None;
    }
    let r = |v: f64| -> f64 {
        if v <= resid[0].0 {
            return resid[0].1;
        }
        for w in resid.windows(2) {
            if v <= w[1].0 {
                return w[0].1 + (w[1].1 - w[0].1) * (v - w[0].0) / (w[1].0 - w[0].0);
            }
        }
        resid[resid.len() - 1].1
    };
    let lo = range.0.max(resid[0].0);
    let hi = range.1.min(resid[resid.len() - 1].0);
    roots_of(&|v| model(v, tc) - model(v, th) + r(v), lo, hi).first().copied()
}

/// One report row: a table (cell, arc, kind).
#[derive(Debug, Clone)]
pub struct ArcInversion {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub middle: (usize, usize),
    pub at_middle: Inversion,
    pub data_crossover: Option<f64>,
    /// first root over all entries that have one: min, max, and how many of how many have one
    pub spread: Option<(f64, f64)>,
    pub with_root: usize,
    pub entries: usize,
    /// the first root's uncertainty, when the training data was given: [`root_se_multiple`]
    /// standard errors of the jackknife's and the form's terms ([`form_terms`]); NaN where a
    /// replicate finds no root near it
    pub jackknife_u: Option<f64>,
}

/// Every table's middle-entry figures. With the training data `d`, the first root's
/// uncertainty is also taken by the jackknife (the middle entry refitted without each training
/// supply in turn); tables are worked in parallel.
pub fn arc_inversions(c: &CornerFit, train: &BTreeMap<String, Vec<f64>>, d: Option<&CornerData>, threads: usize) -> Result<Vec<ArcInversion>> {
    let mut rows = arc_inversions_model(c, train);
    let Some(d) = d else { return Ok(rows) };
    let mids: Vec<Option<&NumberFit>> = rows
        .iter()
        .map(|r| c.numbers.iter().find(|n| n.id.cell == r.cell && n.id.group == r.arc && n.id.kind == r.kind && n.id.pos == Pos::Value(r.middle.0, r.middle.1)))
        .collect();
    let next = std::sync::atomic::AtomicUsize::new(0);
    let us: std::sync::Mutex<Vec<Option<Result<f64>>>> = std::sync::Mutex::new(Vec::new());
    us.lock().unwrap().resize_with(rows.len(), || None);
    std::thread::scope(|s| {
        for _ in 0..threads.max(1) {
            s.spawn(|| {
                loop {
                    let k = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                    if k >= rows.len() {
                        break;
                    }
                    let r = &rows[k];
                    let u = match (mids[k], r.at_middle.roots.first()) {
                        (Some(n), Some(_)) => jackknife_number(n, d).map(|reps| {
                            let rr: Vec<Vec<f64>> = reps.iter().map(|m| roots_of(&|v| m.d_dt(v, T_REF), c.vdd_range.0, c.vdd_range.1)).collect();
                            let se = with_uncertainty(&r.at_middle.roots[..1], &rr)[0].1;
                            // the form's term as at a fixed entry (no table term: the entry is read as it is)
                            let vals = train.get(&n.id.to_string()).cloned().unwrap_or_default();
                            let form = form_terms(&c.points, &vals, &|v, t| n.model.eval(v, t), &r.at_middle.roots[..1], Figure::Dddt)[0];
                            root_se_multiple() * (se * se + form * form).sqrt()
                        }),
                        _ => Ok(f64::NAN),
                    };
                    us.lock().unwrap()[k] = Some(u);
                }
            });
        }
    });
    for (r, u) in rows.iter_mut().zip(us.into_inner().unwrap()) {
        r.jackknife_u = Some(u.expect("every table visited")?);
    }
    Ok(rows)
}

/// [`arc_inversions`] from the models alone (no jackknife).
pub fn arc_inversions_model(c: &CornerFit, train: &BTreeMap<String, Vec<f64>>) -> Vec<ArcInversion> {
    let mut tables: BTreeMap<(String, String, String), Vec<&NumberFit>> = BTreeMap::new();
    for n in &c.numbers {
        if matches!(n.id.class, Class::Delay | Class::Constraint) && matches!(n.id.pos, Pos::Value(..)) {
            tables.entry(n.id.table_key()).or_default().push(n);
        }
    }
    let mut out = Vec::new();
    for ((cell, arc, kind), entries) in tables {
        let (mut ni, mut nj) = (0, 0);
        for e in &entries {
            if let Pos::Value(i, j) = e.id.pos {
                ni = ni.max(i + 1);
                nj = nj.max(j + 1);
            }
        }
        let middle = (ni / 2, nj / 2);
        let mid = entries.iter().find(|e| e.id.pos == Pos::Value(middle.0, middle.1)).unwrap_or(&entries[0]);
        let at_middle = inversion(mid, c.vdd_range, c.temp_range);
        let firsts: Vec<f64> =
            entries.iter().filter_map(|e| inversion(e, c.vdd_range, c.temp_range).roots.first().copied()).collect();
        let spread = (!firsts.is_empty()).then(|| {
            (firsts.iter().cloned().fold(f64::INFINITY, f64::min), firsts.iter().cloned().fold(f64::NEG_INFINITY, f64::max))
        });
        let data_crossover = train.get(&mid.id.to_string()).and_then(|v| data_crossover(&c.points, v, &|x, t| mid.model.eval(x, t), c.vdd_range));
        out.push(ArcInversion {
            cell,
            arc,
            kind,
            middle,
            at_middle,
            data_crossover,
            spread,
            with_root: firsts.len(),
            entries: entries.len(),
            jackknife_u: None,
        });
    }
    out
}

/// Temperature step of the worst-temperature scan (C).
pub const WORST_T_STEP: f64 = 1.0;
/// Supply step of the worst-temperature report (V).
pub const WORST_V_STEP: f64 = 0.025;

/// At one supply, the temperature in the qualified range where an arc's delay at the fixed
/// entry is largest, and by how much that delay exceeds the larger of the two ends'.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WorstTemp {
    pub vdd: f64,
    pub temp: f64,
    /// D(temp) / max(D(cold), D(hot)) - 1: 0 when an end is the worst
    pub excess: f64,
    /// the delays at the cold and hot ends (library units)
    pub cold: f64,
    pub hot: f64,
}

impl WorstTemp {
    /// Is the worst temperature strictly inside the range (the corners alone are optimistic)?
    pub fn inside(&self) -> bool {
        self.excess > 0.0
    }
}

/// The worst temperature at supply v of `d(v, t)` over the qualified range, scanned in
/// [`WORST_T_STEP`] steps; None where d is not defined at some temperature.
pub fn worst_temperature(d: &dyn Fn(f64, f64) -> f64, v: f64) -> Option<WorstTemp> {
    let (tc, th) = cold_hot();
    let n = ((th - tc) / WORST_T_STEP).round() as usize;
    let mut best = (f64::NEG_INFINITY, tc);
    for k in 0..=n {
        let t = tc + (th - tc) * k as f64 / n as f64;
        let y = d(v, t);
        if !y.is_finite() {
            return None;
        }
        if y > best.0 {
            best = (y, t);
        }
    }
    let (cold, hot) = (d(v, tc), d(v, th));
    let ends = cold.max(hot);
    let inside = best.1 > tc && best.1 < th && best.0 > ends;
    Some(WorstTemp { vdd: v, temp: best.1, excess: if inside { best.0 / ends - 1.0 } else { 0.0 }, cold, hot })
}

/// One delay table's inversion figures at a fixed physical input slew and load.
#[derive(Debug, Clone)]
pub struct FixedInversion {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    /// the fixed input slew and load (library units)
    pub slew: f64,
    pub load: f64,
    /// supplies where (slew, load) lies inside the table at the cold end, 25 C and the hot end
    pub inside: Option<(f64, f64)>,
    /// supplies where dD/dT = 0 at 25 C, each with its uncertainty (V; NaN where it cannot be
    /// determined): [`root_se_multiple`] times the root-sum-square of `dddt_parts`
    pub dddt: Vec<(f64, f64)>,
    /// supplies where D(cold) = D(hot), each with its uncertainty
    pub cross: Vec<(f64, f64)>,
    /// each root's three terms (V), each taken as one standard error: the fit's (the jackknife
    /// standard error), the table's (how far the root moves read with [`TableFit::at_curved`]
    /// instead of the bilinear look-up) and the model form's ([`form_terms`])
    pub dddt_parts: Vec<[f64; 3]>,
    pub cross_parts: Vec<[f64; 3]>,
    /// the data's crossover read with the fit's shape ([`data_crossover`])
    pub data_cross: Option<f64>,
    /// which end is slower at the bottom of the inside range: "cold" or "hot"
    pub slower_low: &'static str,
    /// the worst temperature every [`WORST_V_STEP`] over the inside range
    pub worst: Vec<WorstTemp>,
}

/// The uncertainty a stated root carries: this many jackknife standard errors (spec/limits.toml
/// inversion.root_se_multiple).
pub fn root_se_multiple() -> f64 {
    crate::spec::limits().inversion.root_se_multiple.value
}

/// The look-up a figure reads: [`TableFit::at`] (bilinear, as a timing tool) or
/// [`TableFit::at_curved`].
fn look(tf: &TableFit, curved: bool, v: f64, t: f64, slew: f64, load: f64) -> Result<f64, super::fixed_entry::Outside> {
    if curved { tf.at_curved(v, t, slew, load) } else { tf.at(v, t, slew, load) }
}

fn dddt_of(tf: &TableFit, slew: f64, load: f64, curved: bool) -> impl Fn(f64) -> f64 + '_ {
    move |v| match (look(tf, curved, v, T_REF + 0.5, slew, load), look(tf, curved, v, T_REF - 0.5, slew, load)) {
        (Ok(a), Ok(b)) => a - b,
        _ => f64::NAN,
    }
}

fn cross_of(tf: &TableFit, slew: f64, load: f64, curved: bool) -> impl Fn(f64) -> f64 + '_ {
    let (tc, th) = cold_hot();
    move |v| match (look(tf, curved, v, tc, slew, load), look(tf, curved, v, th, slew, load)) {
        (Ok(a), Ok(b)) => a - b,
        _ => f64::NAN,
    }
}

/// Which inversion figure a root is of.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Figure {
    /// dD/dT = 0 at [`T_REF`]
    Dddt,
    /// D(cold) = D(hot)
    Cross,
}

/// The model form's term of each root's uncertainty (V): how well the fit reproduces the very
/// differences the figure is made of, at the training supplies either side of the root. For
/// dD/dT = 0: the larger error of the model's mean slope over each trained temperature step
/// next to [`T_REF`] ((e(T2) - e(T1)) / (T2 - T1), e the model's error at a training point);
/// for the crossing: the error of the cold-hot difference (e(cold) - e(hot)). Either, divided
/// by how fast the figure's quantity changes with the supply at the root, is the supply the
/// root moves by. Why: the jackknife measures how much the fit depends on any one training
/// row, not a bias of its form; sg13g2_inv_1 A->Y cell_fall's dD/dT = 0 at the kit's middle
/// entry was 86 mV below a direct sweep against a jackknife term of 47 mV, its dD/dT there
/// only 0.25 ps/C per V (a 0.3% error of the delay's temperature shape moves it 80 mV).
pub fn form_terms(points: &[(f64, f64)], data: &[f64], model: &dyn Fn(f64, f64) -> f64, roots: &[f64], figure: Figure) -> Vec<f64> {
    let key = |x: f64| (x * 1e6).round() as i64;
    let err: BTreeMap<(i64, i64), f64> = points
        .iter()
        .zip(data)
        .filter(|(_, y)| y.is_finite())
        .map(|(&(v, t), &y)| ((key(v), key(t)), model(v, t) - y))
        .filter(|(_, e)| e.is_finite())
        .collect();
    let mut temps: Vec<f64> = points.iter().map(|p| p.1).collect();
    temps.sort_by(|a, b| a.total_cmp(b));
    temps.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    let mut supplies: Vec<f64> = points.iter().map(|p| p.0).collect();
    supplies.sort_by(|a, b| a.total_cmp(b));
    supplies.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    let (tc, th) = cold_hot();
    let e = |v: f64, t: f64| err.get(&(key(v), key(t))).copied();
    // the figure's error at one training supply (library units of its quantity)
    let at = |v: f64| -> Option<f64> {
        match figure {
            Figure::Dddt => {
                let k = temps.iter().position(|t| (t - T_REF).abs() < 1e-9)?;
                let mut worst: Option<f64> = None;
                for (a, b) in [(k.checked_sub(1), Some(k)), (Some(k), Some(k + 1))] {
                    if let (Some(a), Some(b)) = (a, b) {
                        if let (Some(ta), Some(tb)) = (temps.get(a), temps.get(b)) {
                            let d = (e(v, *tb)? - e(v, *ta)?) / (tb - ta);
                            worst = Some(worst.map_or(d.abs(), |w: f64| w.max(d.abs())));
                        }
                    }
                }
                worst
            }
            Figure::Cross => Some((e(v, tc)? - e(v, th)?).abs()),
        }
    };
    let quantity = |v: f64| match figure {
        Figure::Dddt => model(v, T_REF + 0.5) - model(v, T_REF - 0.5),
        Figure::Cross => model(v, tc) - model(v, th),
    };
    roots
        .iter()
        .map(|&r| {
            let below = supplies.iter().rev().find(|&&v| v <= r + 1e-9 && at(v).is_some());
            let above = supplies.iter().find(|&&v| v >= r - 1e-9 && at(v).is_some());
            let (Some(&a), Some(&b)) = (below, above) else { return f64::NAN };
            let d = at(a).unwrap().max(at(b).unwrap());
            let h = 5e-3;
            let slope = (quantity(r + h) - quantity(r - h)) / (2.0 * h);
            d / slope.abs()
        })
        .collect()
}

/// For each root of `full`, how far the nearest root of `other` lies (NaN when none within
/// [`JACK_WINDOW_V`]).
fn shifts(full: &[f64], other: &[f64]) -> Vec<f64> {
    full.iter()
        .map(|&r| other.iter().map(|o| o - r).filter(|d| d.abs() <= JACK_WINDOW_V).min_by(|a, b| a.abs().total_cmp(&b.abs())).unwrap_or(f64::NAN))
        .collect()
}

/// Each root of `full` with its jackknife standard error from the replicates' roots (the
/// replicate root nearest to it; NaN when a replicate has none within [`JACK_WINDOW_V`]).
fn with_uncertainty(full: &[f64], replicates: &[Vec<f64>]) -> Vec<(f64, f64)> {
    full.iter()
        .map(|&r| {
            let near: Vec<f64> = replicates
                .iter()
                .filter_map(|rs| rs.iter().copied().min_by(|a, b| (a - r).abs().total_cmp(&(b - r).abs())).filter(|x| (x - r).abs() <= JACK_WINDOW_V))
                .collect();
            let u = if near.len() == replicates.len() { jackknife_se(&near) } else { f64::NAN };
            (r, u)
        })
        .collect()
}

/// The fixed-entry inversion figures of one delay table. With training data `d`, each root's
/// uncertainty comes from refitting the table without each training supply in turn.
pub fn fixed_inversion(tf: &TableFit, c: &CornerFit, d: Option<&CornerData>, slew: f64, load: f64) -> Result<FixedInversion> {
    let (tc, th) = cold_hot();
    let (lo, hi) = c.vdd_range;
    let n = 400;
    let grid: Vec<f64> = (0..=n).map(|k| lo + (hi - lo) * k as f64 / n as f64).collect();
    let ok = |v: f64| [tc, T_REF, th].iter().all(|&t| tf.at(v, t, slew, load).is_ok());
    let defined: Vec<f64> = grid.iter().copied().filter(|&v| ok(v)).collect();
    let inside = defined.first().map(|&a| (a, *defined.last().unwrap()));
    let h = dddt_of(tf, slew, load, false);
    let x = cross_of(tf, slew, load, false);
    let dddt_full = roots_of(&h, lo, hi);
    let cross_full = roots_of(&x, lo, hi);
    // what the bilinear look-up misses between the entries: the roots read with a curved one
    let dddt_table = shifts(&dddt_full, &roots_of(&dddt_of(tf, slew, load, true), lo, hi));
    let cross_table = shifts(&cross_full, &roots_of(&cross_of(tf, slew, load, true), lo, hi));
    let (dddt, cross, data_cross, dddt_form, cross_form) = match d {
        Some(d) => {
            // the refits need only the entries read near the roots (within JACK_WINDOW_V)
            let near = |v: f64| dddt_full.iter().chain(&cross_full).any(|r| (v - r).abs() <= JACK_WINDOW_V);
            let probe: Vec<(f64, f64)> = defined.iter().filter(|&&v| near(v)).flat_map(|&v| [(v, tc), (v, T_REF - 0.5), (v, T_REF + 0.5), (v, th)]).collect();
            let reps = jackknife_tables(tf, c, d, slew, load, &probe)?;
            let r_dddt: Vec<Vec<f64>> = reps.iter().map(|(_, t)| roots_of(&dddt_of(t, slew, load, false), lo, hi)).collect();
            let r_cross: Vec<Vec<f64>> = reps.iter().map(|(_, t)| roots_of(&cross_of(t, slew, load, false), lo, hi)).collect();
            let tabs = training_tables(d, &tf.cell, &tf.group, &tf.kind)?;
            let pts: Vec<(f64, f64)> = d.points.iter().map(|p| (p.vdd, p.temp)).collect();
            let vals: Vec<f64> = tabs.iter().map(|t| lookup_inside(t, slew, load).unwrap_or(f64::NAN)).collect();
            let model = |v: f64, t: f64| tf.at(v, t, slew, load).unwrap_or(f64::NAN);
            (
                with_uncertainty(&dddt_full, &r_dddt),
                with_uncertainty(&cross_full, &r_cross),
                data_crossover(&pts, &vals, &model, c.vdd_range),
                form_terms(&pts, &vals, &model, &dddt_full, Figure::Dddt),
                form_terms(&pts, &vals, &model, &cross_full, Figure::Cross),
            )
        }
        None => (
            dddt_full.iter().map(|&r| (r, f64::NAN)).collect::<Vec<_>>(),
            cross_full.iter().map(|&r| (r, f64::NAN)).collect::<Vec<_>>(),
            None,
            vec![f64::NAN; dddt_full.len()],
            vec![f64::NAN; cross_full.len()],
        ),
    };
    let combine = |with_fit: &[(f64, f64)], table: &[f64], form: &[f64]| -> (Vec<(f64, f64)>, Vec<[f64; 3]>) {
        let parts: Vec<[f64; 3]> = with_fit.iter().zip(table).zip(form).map(|((&(_, u), &t), &f)| [u, t.abs(), f]).collect();
        let total = with_fit.iter().zip(&parts).map(|(&(r, _), p)| (r, root_se_multiple() * p.iter().map(|x| x * x).sum::<f64>().sqrt())).collect();
        (total, parts)
    };
    let (dddt, dddt_parts) = combine(&dddt, &dddt_table, &dddt_form);
    let (cross, cross_parts) = combine(&cross, &cross_table, &cross_form);
    let slower_low = match inside {
        Some((a, _)) if x(a) < 0.0 => "hot",
        _ => "cold",
    };
    let mut worst = Vec::new();
    if let Some((a, b)) = inside {
        let k0 = (a / WORST_V_STEP).ceil() as i64;
        let k1 = (b / WORST_V_STEP + 1e-9).floor() as i64;
        for k in k0..=k1 {
            let v = k as f64 * WORST_V_STEP;
            if let Some(w) = worst_temperature(&|v, t| tf.at(v, t, slew, load).unwrap_or(f64::NAN), v) {
                worst.push(w);
            }
        }
    }
    Ok(FixedInversion { cell: tf.cell.clone(), arc: tf.group.clone(), kind: tf.kind.clone(), slew, load, inside, dddt, cross, dddt_parts, cross_parts, data_cross, slower_low, worst })
}

/// The supplies around each root whose look-ups the jackknife refits (V): a replicate's root
/// farther than this from the full fit's is not counted as the same root
/// ([`with_uncertainty`]), so entries read farther away cannot move it.
pub const JACK_WINDOW_V: f64 = 0.1;

/// Every delay table's fixed-entry figures, in parallel over tables.
pub fn fixed_inversions(c: &CornerFit, d: Option<&CornerData>, slew: f64, load: f64, threads: usize) -> Result<Vec<FixedInversion>> {
    let tabs = TableFit::of_corner(c);
    let next = std::sync::atomic::AtomicUsize::new(0);
    let out: std::sync::Mutex<Vec<Option<Result<FixedInversion>>>> = std::sync::Mutex::new(Vec::new());
    out.lock().unwrap().resize_with(tabs.len(), || None);
    std::thread::scope(|s| {
        for _ in 0..threads.max(1) {
            s.spawn(|| {
                loop {
                    let k = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                    let Some(tf) = tabs.get(k) else { break };
                    let r = fixed_inversion(tf, c, d, slew, load);
                    out.lock().unwrap()[k] = Some(r);
                }
            });
        }
    });
    out.into_inner().unwrap().into_iter().map(|r| r.expect("every table visited")).collect()
}

/// Contiguous supply ranges (first, last, worst excess and its (V, T)) where the worst
/// temperature lies inside the range.
pub fn inside_ranges(w: &[WorstTemp]) -> Vec<(f64, f64, WorstTemp)> {
    let mut out: Vec<(f64, f64, WorstTemp)> = Vec::new();
    let mut open = false;
    for x in w {
        if x.inside() {
            match out.last_mut() {
                Some(r) if open => {
                    r.1 = x.vdd;
                    if x.excess > r.2.excess {
                        r.2 = *x;
                    }
                }
                _ => out.push((x.vdd, x.vdd, *x)),
            }
            open = true;
        } else {
            open = false;
        }
    }
    out
}

fn roots_text(r: &[(f64, f64)], parts: &[[f64; 3]], range: Option<(f64, f64)>) -> String {
    if r.is_empty() {
        return match range {
            Some((a, b)) => format!("none in {a:.3}-{b:.3} V"),
            None => "outside the table".into(),
        };
    }
    r.iter()
        .zip(parts.iter().map(Some).chain(std::iter::repeat(None)))
        .map(|((v, u), p)| {
            let p = p.map(|[f, t, m]| format!(" (fit {f:.3}, table {t:.3}, form {m:.3})")).unwrap_or_default();
            if u.is_finite() { format!("{v:.3} V ± {u:.3}{p}") } else { format!("{v:.3} V (± not determined){p}") }
        })
        .collect::<Vec<_>>()
        .join(", ")
}

/// The fixed-entry section of inversion.md: per table both supplies, the data's crossover,
/// and the supplies where the slowest temperature lies between the corners.
pub fn fixed_markdown(c: &CornerFit, rows: &[FixedInversion], time_unit_ns: f64, cap_unit_pf: f64) -> String {
    let mut s = String::new();
    let (tc, th) = cold_hot();
    let Some(r0) = rows.first() else { return s };
    let _ = writeln!(
        s,
        "## At a fixed input slew and load: {:.4} ns, {:.4} pF, corner {}

Every library read at the same physical slew and load (bilinear, as a timing tool reads it), the slew axes being the fit's own at each (V, T). dD/dT = 0: the supply where the delay does not change with temperature at {T_REF} C. Crossing: the supply where the {tc} C and {th} C delays are equal; only the crossing decides which corner is the slower one. ± is {} standard errors, the root-sum-square of three terms each taken as one: the fit's, the jackknife standard error (the entries read refitted without each training supply, and each temperature between the ends, in turn); the table's, how far the root moves when the slew axis is read with a quadratic through the nearest three entries instead of linearly (what a look-up between the entries misses); and the form's, how far the fit's error in the differences the figure is made of (the slope over the trained temperature steps next to 25 C; the cold-hot difference) at the training supplies either side moves it. Data: the training libraries' own crossing, read with the fit's shape between the supplies characterised at both ends. Worst temperature inside: the supplies (every {WORST_V_STEP} V) where the delay is largest at a temperature between the corners, with the largest excess over the slower corner.
",
        r0.slew * time_unit_ns,
        r0.load * cap_unit_pf,
        c.corner,
        root_se_multiple()
    );
    let _ = writeln!(s, "| cell | arc | table | dD/dT = 0 at {T_REF} C | crossing {tc}/{th} C | crossing, data | slower corner at low supply | worst temperature inside the range |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|");
    for r in rows {
        let ins = inside_ranges(&r.worst);
        let worst = if ins.is_empty() {
            "nowhere".to_string()
        } else {
            ins.iter()
                .map(|(a, b, w)| format!("{a:.3}-{b:.3} V (worst {:+.2}% at {:.3} V {:.0} C)", 100.0 * w.excess, w.vdd, w.temp))
                .collect::<Vec<_>>()
                .join("; ")
        };
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {} | {} |",
            r.cell,
            r.arc,
            r.kind,
            roots_text(&r.dddt, &r.dddt_parts, r.inside),
            roots_text(&r.cross, &r.cross_parts, r.inside),
            v3(r.data_cross),
            if r.inside.is_some() { r.slower_low } else { "-" },
            worst
        );
    }
    s
}

/// Every (table, supply) of the worst-temperature scan as CSV.
pub fn worst_csv(c: &CornerFit, rows: &[FixedInversion], time_unit_ns: f64, cap_unit_pf: f64) -> String {
    let mut s = String::from("corner,cell,arc,table,slew_ns,load_pf,vdd,worst_temp,excess,delay_cold_ns,delay_hot_ns\n");
    for r in rows {
        for w in &r.worst {
            let _ = writeln!(
                s,
                "{},{},\"{}\",{},{:.4},{:.4},{:.3},{:.0},{:.5},{:.5},{:.5}",
                c.corner,
                r.cell,
                r.arc,
                r.kind,
                r.slew * time_unit_ns,
                r.load * cap_unit_pf,
                w.vdd,
                w.temp,
                w.excess,
                w.cold * time_unit_ns,
                w.hot * time_unit_ns
            );
        }
    }
    s
}

fn v3(x: Option<f64>) -> String {
    x.map(|v| format!("{v:.3}")).unwrap_or_else(|| "none".into())
}

impl ArcInversion {
    pub fn statement(&self, range: (f64, f64)) -> String {
        match self.at_middle.roots.first() {
            Some(v) => {
                let more = if self.at_middle.roots.len() > 1 {
                    format!(" (also {})", self.at_middle.roots[1..].iter().map(|r| format!("{r:.3} V")).collect::<Vec<_>>().join(", "))
                } else {
                    String::new()
                };
                match self.jackknife_u {
                    Some(u) if u.is_finite() => format!("{v:.3} V ± {u:.3} V{more}"),
                    Some(_) => format!("{v:.3} V (± not determined: a supply left out moves it past 0.1 V){more}"),
                    None => format!("{v:.3} V ± {:.3} V (covariance){more}", self.at_middle.sigma),
                }
            }
            None => format!(
                "no inversion in {:.2}-{:.2} V: {} is slower everywhere",
                range.0,
                range.1,
                if self.at_middle.low_sign > 0.0 { "hot" } else { "cold" }
            ),
        }
    }
}

pub fn markdown(c: &CornerFit, rows: &[ArcInversion]) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "# Temperature-inversion voltages, corner {}\n", c.corner);
    let _ = writeln!(
        s,
        "## Along the cell's own slew: the middle table entry\n\n\
         Away from the kit's corners each slew axis is the kit's scaled by the cell's own transition ratio at the \
         point, so the middle entry is a different input slew at every (V, T): these figures mix the arc's \
         temperature sensitivity with its input slew's (the next section holds the slew fixed). Inversion voltage: \
         the supply where dD/dT = 0 at {T_REF} C on the fitted model, at the middle table entry, ± {} standard \
         errors of two terms, the jackknife's (the entry refitted without each training row in turn) and the form's \
         (as at a fixed entry, below; the fit's parameter covariance alone understated it, see docs/fit.md). Crossover: the supply where the {} C and {} C values are equal \
         (model; and from the training data, read with the fit's shape between the supplies characterised at both \
         ends). Spread: the inversion voltage over every entry of the table. Fit range {:.2}-{:.2} V, {}-{} C, {} \
         training points.\n",
        root_se_multiple(),
        cold_hot().0,
        cold_hot().1,
        c.vdd_range.0,
        c.vdd_range.1,
        c.temp_range.0,
        c.temp_range.1,
        c.points.len()
    );
    let _ = writeln!(s, "| cell | arc | table | dD/dT = 0 at 25 C (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|");
    for r in rows {
        let spread = r.spread.map(|(a, b)| format!("{a:.3}-{b:.3} V")).unwrap_or_else(|| "none".into());
        let _ = writeln!(
            s,
            "| {} | {} | {} [{}][{}] | {} | {} | {} | {} | {}/{} |",
            r.cell,
            r.arc,
            r.kind,
            r.middle.0,
            r.middle.1,
            r.statement(c.vdd_range),
            v3(r.at_middle.crossover),
            v3(r.data_crossover),
            spread,
            r.with_root,
            r.entries
        );
    }
    s
}

pub fn csv(c: &CornerFit, rows: &[ArcInversion]) -> String {
    let mut s = String::from("corner,cell,arc,table,entry,inversion_v,sigma_v,jackknife_u_v,other_roots,low_side_slower,crossover_model_v,crossover_data_v,spread_min_v,spread_max_v,entries_with_root,entries\n");
    for r in rows {
        let _ = writeln!(
            s,
            "{},{},\"{}\",{},{}x{},{},{},{},{},{},{},{},{},{},{},{}",
            c.corner,
            r.cell,
            r.arc,
            r.kind,
            r.middle.0,
            r.middle.1,
            r.at_middle.roots.first().map(|v| format!("{v:.4}")).unwrap_or_default(),
            r.at_middle.roots.first().map(|_| format!("{:.4}", r.at_middle.sigma)).unwrap_or_default(),
            r.jackknife_u.filter(|_| !r.at_middle.roots.is_empty()).map(|u| format!("{u:.4}")).unwrap_or_default(),
            r.at_middle.roots.iter().skip(1).map(|v| format!("{v:.4}")).collect::<Vec<_>>().join(" "),
            if r.at_middle.low_sign > 0.0 { "hot" } else { "cold" },
            r.at_middle.crossover.map(|v| format!("{v:.4}")).unwrap_or_default(),
            r.data_crossover.map(|v| format!("{v:.4}")).unwrap_or_default(),
            r.spread.map(|v| format!("{:.4}", v.0)).unwrap_or_default(),
            r.spread.map(|v| format!("{:.4}", v.1)).unwrap_or_default(),
            r.with_root,
            r.entries
        );
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::data::{NumberId, Pos};
    use crate::fit::lsq::{Sample, fit_drive};
    use crate::fit::model::Device;

    #[test]
    fn finds_the_inversion_of_a_known_model_within_its_error() {
        let truth = Model::Drive {
            devices: vec![Device { vth0: 0.42, kappa_mv: 0.9, s: 1.35, alpha: 1.3, m: 1.6 }],
            a: vec![0.0, 1.0],
        };
        let v_true = roots_of(&|v| truth.d_dt(v, T_REF), 0.45, 1.32);
        assert_eq!(v_true.len(), 1, "{v_true:?}");
        let mut rng = crate::fit::lsq::tests::Rng::new(3);
        let pts = crate::fit::lsq::tests::grid();
        let samples: Vec<Sample> = pts
            .iter()
            .map(|&(v, t)| {
                let y = truth.eval(v, t) * (1.0 + 0.003 * rng.normal());
                Sample { v, t, y, scale: y }
            })
            .collect();
        let f = fit_drive(&samples, 1, &[]).unwrap();
        let n = NumberFit {
            id: NumberId { cell: "c".into(), group: "a".into(), kind: "cell_rise".into(), pos: Pos::Value(0, 0), class: Class::Delay },
            model: f.model,
            report: f.report,
            covariance: f.covariance,
            signed: false,
        };
        let inv = inversion(&n, (0.45, 1.32), (-40.0, 150.0));
        let v = inv.roots[0];
        assert!(inv.sigma > 0.0 && inv.sigma < 0.05, "sigma {}", inv.sigma);
        assert!((v - v_true[0]).abs() < 4.0 * inv.sigma, "{v} vs {} (sigma {})", v_true[0], inv.sigma);
        assert_eq!(inv.low_sign, -1.0, "cold is slower at low supply");
        // the data crossover of the noise-free series lies near the model's crossover
        let vals: Vec<f64> = pts.iter().map(|&(v, t)| truth.eval(v, t)).collect();
        let dc = data_crossover(&pts, &vals, &|v, t| n.model.eval(v, t), (0.45, 1.32)).unwrap();
        let mc = roots_of(&|v| truth.eval(v, -40.0) - truth.eval(v, 125.0), 0.45, 1.32)[0];
        assert!((dc - mc).abs() < 0.03, "{dc} vs {mc}");
    }

    #[test]
    fn says_so_when_there_is_no_inversion() {
        let m = Model::Drive { devices: vec![Device { vth0: 0.2, kappa_mv: 0.1, s: 1.3, alpha: 1.3, m: 1.8 }], a: vec![0.0, 1.0] };
        let n = NumberFit {
            id: NumberId { cell: "c".into(), group: "a".into(), kind: "cell_rise".into(), pos: Pos::Value(0, 0), class: Class::Delay },
            model: m,
            report: crate::fit::lsq::FitReport { stop: String::new(), evaluations: 0, n: 0, p: 0, rms: 0.0, max: 0.0, starts: 0, stray: 0.0 },
            covariance: vec![],
            signed: false,
        };
        let inv = inversion(&n, (0.45, 1.32), (-40.0, 150.0));
        assert!(inv.roots.is_empty(), "{:?}", inv.roots);
        assert_eq!(inv.low_sign, 1.0);
    }

    fn one_device(vth0: f64, kappa_mv: f64, m: f64) -> Model {
        Model::Drive { devices: vec![Device { vth0, kappa_mv, s: 1.35, alpha: 1.3, m }], a: vec![0.0, 1.0] }
    }

    /// A fitted corner of synthetic libraries (the 2x2 tables of `tiny_library`) whose delays
    /// follow `truth` times a factor per entry, with relative noise of `noise`.
    fn synthetic(truth: Model, noise: f64) -> (CornerFit, CornerData) {
        use crate::fit::data::{corner_data, tests::tiny_library};
        use crate::point::{OperatingPoint, ProcessCorner};
        let mut rng = crate::fit::lsq::tests::Rng::new(7);
        let mut libs = Vec::new();
        for v in [0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.32] {
            for t in [-40.0, 25.0, 85.0, 125.0, 150.0] {
                let p = OperatingPoint::new(ProcessCorner::Tt, v, t).unwrap();
                let e: Vec<f64> = (0..4).map(|_| 1.0 + noise * rng.normal()).collect();
                let m = truth.clone();
                let f = move |v: f64, t: f64, i: usize, j: usize| 1e-2 * m.eval(v, t) * (1.0 + 0.3 * i as f64 + 0.5 * j as f64) / m.eval(1.2, 25.0) * e[2 * i + j];
                libs.push((p, std::path::PathBuf::from(format!("{}.lib", p.library_name())), tiny_library(v, t, &f)));
            }
        }
        let d = corner_data(libs).unwrap();
        (crate::fit::train::fit_corner(&d, 1, 2).unwrap(), d)
    }

    #[test]
    fn the_fixed_entry_roots_are_the_models_and_the_jackknife_covers_the_truth() {
        let truth = one_device(0.42, 0.9, 1.6);
        let v_dddt = roots_of(&|v| truth.d_dt(v, T_REF), 0.45, 1.32)[0];
        let v_cross = roots_of(&|v| truth.eval(v, -40.0) - truth.eval(v, 125.0), 0.45, 1.32)[0];
        // noise-free: the fit is the truth, every replicate agrees
        let (c, d) = synthetic(truth.clone(), 0.0);
        let tabs = TableFit::of_corner(&c);
        let rise = tabs.iter().find(|t| t.kind == "cell_rise").unwrap();
        // a slew and load between the entries: the look-up mixes four entries of one shape
        let f = fixed_inversion(rise, &c, Some(&d), 0.05, 0.01).unwrap();
        assert_eq!(f.dddt.len(), 1, "{:?}", f.dddt);
        assert!((f.dddt[0].0 - v_dddt).abs() < 2e-3, "{:?} vs {v_dddt}", f.dddt);
        assert!((f.cross[0].0 - v_cross).abs() < 2e-3, "{:?} vs {v_cross}", f.cross);
        assert!(f.dddt[0].1 < 2e-3 && f.cross[0].1 < 2e-3, "{:?} {:?}", f.dddt, f.cross);
        assert!((f.data_cross.unwrap() - v_cross).abs() < 2e-3, "{:?}", f.data_cross);
        assert_eq!(f.slower_low, "cold");
        // 0.5% noise: the stated interval holds the truth and is not vacuous
        let (c, d) = synthetic(truth, 0.005);
        let tabs = TableFit::of_corner(&c);
        let rise = tabs.iter().find(|t| t.kind == "cell_rise").unwrap();
        let f = fixed_inversion(rise, &c, Some(&d), 0.05, 0.01).unwrap();
        let (r, u) = f.cross[0];
        assert!(u > 1e-4 && u < 0.05, "uncertainty {u}");
        assert!((r - v_cross).abs() <= u, "{r} ± {u} against {v_cross}");
        let (r, u) = f.dddt[0];
        assert!(u > 1e-4 && u < 0.05, "uncertainty {u}");
        assert!((r - v_dddt).abs() <= u, "{r} ± {u} against {v_dddt}");
    }

    #[test]
    fn a_slew_beyond_the_axes_is_outside_the_table() {
        let (c, _) = synthetic(one_device(0.42, 0.9, 1.6), 0.0);
        let tabs = TableFit::of_corner(&c);
        let f = fixed_inversion(&tabs[0], &c, None, 0.5, 0.01).unwrap();
        assert_eq!(f.inside, None);
        assert!(f.dddt.is_empty() && f.cross.is_empty() && f.worst.is_empty());
        assert!(roots_text(&f.cross, &f.cross_parts, f.inside).contains("outside the table"));
    }

    #[test]
    fn the_worst_temperature_inside_the_range_and_its_excess() {
        // a delay largest at 20 C: 1% above the slower end
        let d = |_: f64, t: f64| 1.0 - ((t - 20.0) / 100.0).powi(2);
        let w = worst_temperature(&d, 1.0).unwrap();
        assert_eq!(w.temp, 20.0);
        let ends = d(1.0, -40.0).max(d(1.0, 125.0));
        assert!((w.excess - (1.0 / ends - 1.0)).abs() < 1e-12, "{}", w.excess);
        assert!(w.inside());
        // monotone: the hot end is worst, no excess
        let w = worst_temperature(&|_, t| 1.0 + 1e-3 * t, 1.0).unwrap();
        assert_eq!((w.temp, w.excess, w.inside()), (125.0, 0.0, false));
        // undefined anywhere: no verdict
        assert!(worst_temperature(&|_, t| if t > 50.0 { f64::NAN } else { 1.0 }, 1.0).is_none());
        // ranges: contiguous supplies with an inside worst, each with its largest excess
        let at = |v: f64, e: f64| WorstTemp { vdd: v, temp: if e > 0.0 { 20.0 } else { 125.0 }, excess: e, cold: 1.0, hot: 1.0 };
        let r = inside_ranges(&[at(1.0, 0.0), at(1.025, 0.01), at(1.05, 0.02), at(1.075, 0.0), at(1.1, 0.005)]);
        assert_eq!(r.len(), 2);
        assert_eq!((r[0].0, r[0].1, r[0].2.excess), (1.025, 1.05, 0.02));
        assert_eq!((r[1].0, r[1].1), (1.1, 1.1));
    }

    #[test]
    fn the_data_crossover_follows_the_fits_shape_across_a_gap() {
        // the data's cold-hot difference is curved; training supplies 0.8, 1.0, 1.2 leave a gap
        let truth = |v: f64| (v - 1.13) * (v - 0.5);
        let pts: Vec<(f64, f64)> = [0.8, 1.0, 1.2].iter().flat_map(|&v| [(v, -40.0), (v, 125.0)]).collect();
        let vals: Vec<f64> = pts.iter().map(|&(v, t)| if t < 0.0 { 10.0 + truth(v) } else { 10.0 }).collect();
        // the model has the data's shape but sits 0.01 off: its own root is elsewhere
        let model = |v: f64, t: f64| if t < 0.0 { 10.0 + truth(v) + 0.01 } else { 10.0 };
        let r = data_crossover(&pts, &vals, &model, (0.45, 1.32)).unwrap();
        assert!((r - 1.13).abs() < 1e-6, "{r}");
        // a straight line between the data at 1.0 and 1.2 V misses it by more than 5 mV
        let (a, b) = (truth(1.0), truth(1.2));
        let linear = 1.0 + 0.2 * a / (a - b);
        assert!((linear - 1.13).abs() > 5e-3, "{linear}");
    }

    #[test]
    fn the_form_term_is_how_far_the_models_error_moves_the_root() {
        // data: dD/dT = 0.01 (V - 1.2) per C, so the data's root is 1.2 V; the model adds
        // 0.001 per C: its root is 1.1 V, and the form term says 0.1 V
        let pts: Vec<(f64, f64)> = [1.0, 1.1, 1.2, 1.3].iter().flat_map(|&v| [-40.0, 25.0, 85.0, 125.0].map(|t| (v, t))).collect();
        let data = |v: f64, t: f64| 5.0 + 0.01 * (v - 1.2) * (t - 25.0);
        let vals: Vec<f64> = pts.iter().map(|&(v, t)| data(v, t)).collect();
        let model = |v: f64, t: f64| data(v, t) + 0.001 * (t - 25.0);
        let r = roots_of(&|v| model(v, T_REF + 0.5) - model(v, T_REF - 0.5), 1.0, 1.3);
        assert!((r[0] - 1.1).abs() < 1e-9, "{r:?}");
        let f = form_terms(&pts, &vals, &model, &r, Figure::Dddt);
        assert!((f[0] - 0.1).abs() < 1e-6, "{f:?}");
        // crossing: D(-40) - D(125) = 0.1 (V - 1.2) in the data, the model 0.01 high at -40 C
        let data = |v: f64, t: f64| 5.0 + if t < 0.0 { 0.1 * (v - 1.2) } else { 0.0 };
        let vals: Vec<f64> = pts.iter().map(|&(v, t)| data(v, t)).collect();
        let model = |v: f64, t: f64| data(v, t) + if t < 0.0 { 0.01 } else { 0.0 };
        let r = roots_of(&|v| model(v, -40.0) - model(v, 125.0), 1.0, 1.3);
        assert!((r[0] - 1.1).abs() < 1e-9, "{r:?}");
        let f = form_terms(&pts, &vals, &model, &r, Figure::Cross);
        assert!((f[0] - 0.1).abs() < 1e-6, "{f:?}");
        // a root outside the trained supplies has no term
        assert!(form_terms(&pts, &vals, &model, &[1.35], Figure::Cross)[0].is_nan());
    }
}
