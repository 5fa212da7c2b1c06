//! A delay table of a fitted corner as a function of supply and temperature, read at a fixed
//! physical input slew and load, as a timing tool reads every library at the slew and load a
//! design gives it. Away from the kit's corners our slew axes are the kit's scaled by the
//! cell's own transition ratio, so an entry number ([3][3]) is a different slew at every
//! point: a figure "at the middle entry" mixes the arc's temperature sensitivity with its
//! input slew's. These functions hold the slew and load fixed instead.

use anyhow::{Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet};

use super::data::{Class, CornerData, NumberId, Pos};
use super::model::Model;
use super::train::{CornerFit, NumberFit, refit, transition_kind};
use crate::liberty::Table;

/// One delay table of a corner's fit: its entries' and axes' models.
#[derive(Debug, Clone)]
pub struct TableFit {
    pub cell: String,
    /// the arc (`Timing::key`)
    pub group: String,
    /// cell_rise or cell_fall
    pub kind: String,
    /// entries [i][j]
    pub values: Vec<Vec<Model>>,
    pub index_1: Vec<Model>,
    pub index_2: Vec<Model>,
}

/// Where a fixed (slew, load) falls outside a table's axes at a point (a timing tool would
/// extrapolate there).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Outside;

impl TableFit {
    /// Every delay table of a fitted corner, in the fit's order.
    pub fn of_corner(c: &CornerFit) -> Vec<TableFit> {
        let mut by: BTreeMap<(String, String, String), Vec<&NumberFit>> = BTreeMap::new();
        let mut order = Vec::new();
        for n in &c.numbers {
            if !matches!(n.id.class, Class::Delay | Class::SlewAxis | Class::LoadAxis) || transition_kind(&n.id.kind).is_none() {
                continue;
            }
            let k = n.id.table_key();
            if !by.contains_key(&k) {
                order.push(k.clone());
            }
            by.entry(k).or_default().push(n);
        }
        order
            .into_iter()
            .filter_map(|k| {
                let ns = &by[&k];
                let (mut ni, mut nj) = (0, 0);
                for n in ns {
                    if let Pos::Value(i, j) = n.id.pos {
                        ni = ni.max(i + 1);
                        nj = nj.max(j + 1);
                    }
                }
                let get = |p: Pos| ns.iter().find(|n| n.id.pos == p).map(|n| n.model.clone());
                let values: Option<Vec<Vec<Model>>> = (0..ni).map(|i| (0..nj).map(|j| get(Pos::Value(i, j))).collect()).collect();
                let index_1: Option<Vec<Model>> = (0..ni).map(|i| get(Pos::Index1(i))).collect();
                let index_2: Option<Vec<Model>> = (0..nj).map(|j| get(Pos::Index2(j))).collect();
                // scalar delays (no axes) have no slew to hold fixed
                (ni > 1 && nj > 1).then_some(())?;
                Some(TableFit { cell: k.0, group: k.1, kind: k.2, values: values?, index_1: index_1?, index_2: index_2? })
            })
            .collect()
    }

    /// The table at (V, T) (library units).
    pub fn table_at(&self, v: f64, t: f64) -> Table {
        Table {
            template: String::new(),
            index_1: self.index_1.iter().map(|m| m.eval(v, t)).collect(),
            index_2: self.index_2.iter().map(|m| m.eval(v, t)).collect(),
            values: self.values.iter().map(|r| r.iter().map(|m| m.eval(v, t)).collect()).collect(),
        }
    }

    /// The delay at (V, T) for a physical input slew and load (library units), by the
    /// bilinear look-up a timing tool makes; Outside where the slew or load lies beyond the
    /// table's axes at that point.
    pub fn at(&self, v: f64, t: f64, slew: f64, load: f64) -> Result<f64, Outside> {
        let tab = self.table_at(v, t);
        lookup_inside(&tab, slew, load)
    }

    /// The delay at (V, T) read with a curved look-up along the slew axis: a quadratic through
    /// the two bracketing entries and the nearer next one, linear along the load as before.
    /// Its difference from [`TableFit::at`] measures what the bilinear look-up misses between
    /// the entries (the slew axis moves with (V, T), so a fixed slew falls at a different place
    /// between two entries at each point).
    pub fn at_curved(&self, v: f64, t: f64, slew: f64, load: f64) -> Result<f64, Outside> {
        let tab = self.table_at(v, t);
        lookup_inside(&tab, slew, load)?;
        let x = &tab.index_1;
        if x.len() < 3 {
            return lookup_inside(&tab, slew, load);
        }
        let i = segment(x, slew);
        let k = if i == 0 {
            i + 2
        } else if i + 2 >= x.len() || (slew - x[i - 1]).abs() < (x[i + 2] - slew).abs() {
            i - 1
        } else {
            i + 2
        };
        let idx = [i, i + 1, k];
        let along = |col: usize| -> f64 {
            let mut y = 0.0;
            for (a, &ia) in idx.iter().enumerate() {
                let mut w = 1.0;
                for (b, &ib) in idx.iter().enumerate() {
                    if a != b {
                        w *= (slew - x[ib]) / (x[ia] - x[ib]);
                    }
                }
                y += w * tab.values[ia][col];
            }
            y
        };
        let z = &tab.index_2;
        let j = segment(z, load);
        if z.len() < 2 {
            return Ok(along(0));
        }
        let f = (load - z[j]) / (z[j + 1] - z[j]);
        Ok(along(j) * (1.0 - f) + along(j + 1) * f)
    }

    /// The (row, column) entries the look-up at (slew, load) reads at (V, T) with a weight
    /// other than zero (a load on an index value reads one column).
    pub fn touched(&self, v: f64, t: f64, slew: f64, load: f64) -> Vec<(usize, usize)> {
        let tab = self.table_at(v, t);
        let (i, j) = (segment(&tab.index_1, slew), segment(&tab.index_2, load));
        let w = |ax: &[f64], k: usize, x: f64| (x - ax[k]) / (ax[k + 1] - ax[k]);
        let (fi, fj) = (w(&tab.index_1, i, slew), w(&tab.index_2, j, load));
        let rows: Vec<usize> = [(i, 1.0 - fi), (i + 1, fi)].iter().filter(|(_, w)| w.abs() > 1e-12).map(|(k, _)| *k).collect();
        let cols: Vec<usize> = [(j, 1.0 - fj), (j + 1, fj)].iter().filter(|(_, w)| w.abs() > 1e-12).map(|(k, _)| *k).collect();
        rows.iter().flat_map(|&r| cols.iter().map(move |&c| (r, c))).collect()
    }
}

fn segment(idx: &[f64], x: f64) -> usize {
    let mut i = 0;
    while i + 2 < idx.len() && x > idx[i + 1] {
        i += 1;
    }
    i
}

/// A table's bilinear look-up where (slew, load) lies inside its axes (within 1e-9 relative).
pub fn lookup_inside(tab: &Table, slew: f64, load: f64) -> Result<f64, Outside> {
    let inside = |ax: &[f64], x: f64| {
        let (a, b) = (ax[0], ax[ax.len() - 1]);
        x >= a * (1.0 - 1e-9) && x <= b * (1.0 + 1e-9)
    };
    if !inside(&tab.index_1, slew) || !inside(&tab.index_2, load) {
        return Err(Outside);
    }
    Ok(tab.lookup(slew, load))
}

/// A training table at each training point of a corner, from its series (fit-free).
pub fn training_tables(d: &CornerData, cell: &str, group: &str, kind: &str) -> Result<Vec<Table>> {
    let mut entries: BTreeMap<Pos, &Vec<f64>> = BTreeMap::new();
    for (id, vals) in &d.series {
        if id.cell == cell && id.group == group && id.kind == kind {
            entries.insert(id.pos, vals);
        }
    }
    let (mut ni, mut nj) = (0, 0);
    for p in entries.keys() {
        if let Pos::Value(i, j) = p {
            ni = ni.max(i + 1);
            nj = nj.max(j + 1);
        }
    }
    if ni == 0 {
        bail!("no training table {cell} {group} {kind}");
    }
    let get = |p: Pos, k: usize| entries.get(&p).map(|v| v[k]).ok_or_else(|| anyhow!("training table {cell} {group} {kind} lacks {p:?}"));
    (0..d.points.len())
        .map(|k| {
            Ok(Table {
                template: String::new(),
                index_1: (0..ni).map(|i| get(Pos::Index1(i), k)).collect::<Result<_>>()?,
                index_2: (0..nj).map(|j| get(Pos::Index2(j), k)).collect::<Result<_>>()?,
                values: (0..ni).map(|i| (0..nj).map(|j| get(Pos::Value(i, j), k)).collect::<Result<_>>()).collect::<Result<_>>()?,
            })
        })
        .collect()
}

/// The table refitted without each row of the training grid in turn, only the numbers a
/// look-up at (slew, load) reads anywhere on `probe` (V, T) points: the others keep the full fit's models. One table per row left out ([`left_out_rows`]).
pub fn jackknife_tables(tf: &TableFit, c: &CornerFit, d: &CornerData, slew: f64, load: f64, probe: &[(f64, f64)]) -> Result<Vec<(String, TableFit)>> {
    let mut rows: BTreeSet<usize> = BTreeSet::new();
    let mut cols: BTreeSet<usize> = BTreeSet::new();
    for &(v, t) in probe {
        for (i, j) in tf.touched(v, t, slew, load) {
            rows.insert(i);
            cols.insert(j);
        }
    }
    let series: BTreeMap<&NumberId, &Vec<f64>> = d.series.iter().map(|(id, v)| (id, v)).collect();
    let fits: BTreeMap<&NumberId, &NumberFit> = c.numbers.iter().map(|n| (&n.id, n)).collect();
    let time_floor = 1e-12 / d.skeleton.header.units.time_s;
    let mut ids: Vec<NumberId> = Vec::new();
    let id = |pos: Pos, class: Class| NumberId { cell: tf.cell.clone(), group: tf.group.clone(), kind: tf.kind.clone(), pos, class };
    for &i in &rows {
        ids.push(id(Pos::Index1(i), Class::SlewAxis));
        for &j in &cols {
            ids.push(id(Pos::Value(i, j), Class::Delay));
        }
    }
    for &j in &cols {
        ids.push(id(Pos::Index2(j), Class::LoadAxis));
    }
    let pts: Vec<(f64, f64)> = d.points.iter().map(|p| (p.vdd, p.temp)).collect();
    let scale = d.table_scale.get(&(tf.cell.clone(), tf.group.clone(), tf.kind.clone()));
    let mut out = Vec::new();
    for (label, keep) in left_out_rows(&pts) {
        let sub = |x: &Vec<f64>| keep.iter().map(|&k| x[k]).collect::<Vec<f64>>();
        let kpts: Vec<(f64, f64)> = keep.iter().map(|&k| pts[k]).collect();
        let mut t = tf.clone();
        for nid in &ids {
            let (Some(n), Some(vals)) = (fits.get(nid), series.get(nid)) else { bail!("the fit or its training data lacks {nid}") };
            let tr = transition_kind(&nid.kind).and_then(|k| series.get(&NumberId { kind: k.to_string(), class: Class::Transition, ..nid.clone() }));
            let m = refit(n, &kpts, &sub(vals), scale.map(sub).as_ref(), tr.map(|x| sub(x)).as_ref(), time_floor)?;
            match nid.pos {
                Pos::Value(i, j) => t.values[i][j] = m,
                Pos::Index1(i) => t.index_1[i] = m,
                Pos::Index2(j) => t.index_2[j] = m,
                Pos::Scalar => {}
            }
        }
        out.push((label, t));
    }
    Ok(out)
}

/// The training rows the jackknife leaves out, one at a time: every supply (all its
/// temperatures) and every temperature between the coldest and the hottest (all its
/// supplies); each with a label and the indices of the points kept. The end temperatures stay:
/// without one the cold/hot crossing would rest on an extrapolation the fit is never used for.
pub fn left_out_rows(pts: &[(f64, f64)]) -> Vec<(String, Vec<usize>)> {
    let distinct = |f: fn(&(f64, f64)) -> f64| {
        let mut v: Vec<f64> = pts.iter().map(f).collect();
        v.sort_by(|a, b| a.total_cmp(b));
        v.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
        v
    };
    let (supplies, temps) = (distinct(|p| p.0), distinct(|p| p.1));
    let mut out = Vec::new();
    for &v in &supplies {
        out.push((format!("{v} V"), (0..pts.len()).filter(|&k| (pts[k].0 - v).abs() > 1e-9).collect()));
    }
    for &t in temps.iter().skip(1).take(temps.len().saturating_sub(2)) {
        out.push((format!("{t} C"), (0..pts.len()).filter(|&k| (pts[k].1 - t).abs() > 1e-9).collect()));
    }
    out
}

/// One fitted number refitted without each training row in turn ([`left_out_rows`]).
pub fn jackknife_number(n: &NumberFit, d: &CornerData) -> Result<Vec<Model>> {
    let series: BTreeMap<&NumberId, &Vec<f64>> = d.series.iter().map(|(id, v)| (id, v)).collect();
    let Some(vals) = series.get(&n.id) else { bail!("the training data lacks {}", n.id) };
    let tr = transition_kind(&n.id.kind).and_then(|k| series.get(&NumberId { kind: k.to_string(), class: Class::Transition, ..n.id.clone() }));
    let scale = d.table_scale.get(&n.id.table_key());
    let time_floor = 1e-12 / d.skeleton.header.units.time_s;
    let pts: Vec<(f64, f64)> = d.points.iter().map(|p| (p.vdd, p.temp)).collect();
    left_out_rows(&pts)
        .into_iter()
        .map(|(_, keep)| {
            let sub = |x: &Vec<f64>| keep.iter().map(|&k| x[k]).collect::<Vec<f64>>();
            let kpts: Vec<(f64, f64)> = keep.iter().map(|&k| pts[k]).collect();
            refit(n, &kpts, &sub(vals), scale.map(sub).as_ref(), tr.map(|x| sub(x)).as_ref(), time_floor)
        })
        .collect()
}

/// Jackknife standard error of an estimate from its leave-one-out values:
/// sqrt((n-1)/n * sum (x_i - mean)^2).
pub fn jackknife_se(xs: &[f64]) -> f64 {
    let n = xs.len() as f64;
    if xs.len() < 2 {
        return f64::NAN;
    }
    let m = xs.iter().sum::<f64>() / n;
    ((n - 1.0) / n * xs.iter().map(|x| (x - m) * (x - m)).sum::<f64>()).sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_lookup_outside_the_axes_is_refused_and_inside_it_is_bilinear() {
        let tab = Table { template: String::new(), index_1: vec![0.1, 0.3], index_2: vec![0.01, 0.03], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] };
        assert_eq!(lookup_inside(&tab, 0.2, 0.02), Ok(2.5));
        assert_eq!(lookup_inside(&tab, 0.3, 0.01), Ok(3.0));
        assert_eq!(lookup_inside(&tab, 0.09, 0.02), Err(Outside));
        assert_eq!(lookup_inside(&tab, 0.2, 0.031), Err(Outside));
    }

    #[test]
    fn the_curved_look_up_is_exact_for_a_quadratic_in_slew_where_the_bilinear_one_is_not() {
        let q = |s: f64| 1.0 + 2.0 * s + 3.0 * s * s;
        let x = [0.1, 0.2, 0.4, 0.8];
        let m = |y: f64| Model::Constant { value: y };
        let tf = TableFit {
            cell: "c".into(),
            group: "a".into(),
            kind: "cell_rise".into(),
            values: x.iter().map(|&s| vec![m(q(s)), m(q(s))]).collect(),
            index_1: x.iter().map(|&s| m(s)).collect(),
            index_2: vec![m(0.01), m(0.02)],
        };
        for s in [0.15, 0.3, 0.55, 0.8] {
            assert!((tf.at_curved(1.0, 25.0, s, 0.015).unwrap() - q(s)).abs() < 1e-12, "{s}");
        }
        // between the entries the bilinear look-up reads the chord: 0.3 gives 1.90 against 1.87
        assert!((tf.at(1.0, 25.0, 0.3, 0.015).unwrap() - 1.90).abs() < 1e-12);
        assert_eq!(tf.at_curved(1.0, 25.0, 0.05, 0.015), Err(Outside));
    }

    #[test]
    fn jackknife_standard_error_of_a_mean_is_the_usual_one() {
        // for the mean, the jackknife SE equals s / sqrt(n)
        let x = [1.0, 2.0, 4.0, 7.0, 11.0];
        let n = x.len() as f64;
        let m = x.iter().sum::<f64>() / n;
        let s = (x.iter().map(|v| (v - m) * (v - m)).sum::<f64>() / (n - 1.0)).sqrt();
        let loo: Vec<f64> = (0..x.len()).map(|i| (x.iter().sum::<f64>() - x[i]) / (n - 1.0)).collect();
        assert!((jackknife_se(&loo) - s / n.sqrt()).abs() < 1e-12, "{} vs {}", jackknife_se(&loo), s / n.sqrt());
        assert!(jackknife_se(&[1.0]).is_nan());
    }
}
