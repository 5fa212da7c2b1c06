//! The temperature-inversion voltage of an arc: the supply at which its delay does not depend
//! on temperature, dD/dT = 0 at 25 C, found on the fitted model and given a standard error by
//! propagating the fit's parameter covariance (delta method). Also reported: the supply at
//! which the -40 C and 125 C delays cross (the model's and, fit-free, the training data's).

use std::collections::BTreeMap;
use std::fmt::Write as _;

use super::data::{Class, Pos};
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

fn roots_of(f: &dyn Fn(f64) -> f64, lo: f64, hi: f64) -> Vec<f64> {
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

/// Fit-free crossover from the training data: the supply where ln(D(-40 C) / D(125 C))
/// changes sign, interpolated linearly between the supplies characterised at both.
pub fn data_crossover(points: &[(f64, f64)], vals: &[f64]) -> Option<f64> {
    let at = |t: f64| -> BTreeMap<i64, f64> {
        points
            .iter()
            .zip(vals)
            .filter(|(p, _)| (p.1 - t).abs() < 1e-9)
            .map(|(p, y)| ((p.0 * 1e6).round() as i64, *y))
            .collect()
    };
    let (cold, hot) = (at(cold_hot().0), at(cold_hot().1));
    let pairs: Vec<(f64, f64)> = cold
        .iter()
        .filter_map(|(k, c)| hot.get(k).filter(|h| **h > 0.0 && *c > 0.0).map(|h| (*k as f64 * 1e-6, (c / h).ln())))
        .collect();
    pairs.windows(2).find(|w| w[0].1 * w[1].1 < 0.0).map(|w| w[0].0 + (w[1].0 - w[0].0) * w[0].1 / (w[0].1 - w[1].1))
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
}

pub fn arc_inversions(c: &CornerFit, train: &BTreeMap<String, Vec<f64>>) -> Vec<ArcInversion> {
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
        let data_crossover = train.get(&mid.id.to_string()).and_then(|v| data_crossover(&c.points, v));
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
        });
    }
    out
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
                format!("{v:.3} V ± {:.3} V{more}", self.at_middle.sigma)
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
        "Inversion voltage: the supply where dD/dT = 0 at {T_REF} C on the fitted model, at the middle table entry, with its \
         standard error from the fit's parameter covariance. Crossover: the supply where the {} C and {} C values \
         are equal (model; and fit-free, interpolated between training supplies). Spread: the inversion voltage over every \
         entry of the table. Fit range {:.2}-{:.2} V, {}-{} C, {} training points.\n",
        cold_hot().0,
        cold_hot().1,
        c.vdd_range.0,
        c.vdd_range.1,
        c.temp_range.0,
        c.temp_range.1,
        c.points.len()
    );
    let _ = writeln!(s, "| cell | arc | table | inversion voltage (middle entry) | crossover -40/125 C, model | crossover, data | spread over the table | entries with one |");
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
    let mut s = String::from("corner,cell,arc,table,entry,inversion_v,sigma_v,other_roots,low_side_slower,crossover_model_v,crossover_data_v,spread_min_v,spread_max_v,entries_with_root,entries\n");
    for r in rows {
        let _ = writeln!(
            s,
            "{},{},\"{}\",{},{}x{},{},{},{},{},{},{},{},{},{},{}",
            c.corner,
            r.cell,
            r.arc,
            r.kind,
            r.middle.0,
            r.middle.1,
            r.at_middle.roots.first().map(|v| format!("{v:.4}")).unwrap_or_default(),
            r.at_middle.roots.first().map(|_| format!("{:.4}", r.at_middle.sigma)).unwrap_or_default(),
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
        };
        let inv = inversion(&n, (0.45, 1.32), (-40.0, 150.0));
        let v = inv.roots[0];
        assert!(inv.sigma > 0.0 && inv.sigma < 0.05, "sigma {}", inv.sigma);
        assert!((v - v_true[0]).abs() < 4.0 * inv.sigma, "{v} vs {} (sigma {})", v_true[0], inv.sigma);
        assert_eq!(inv.low_sign, -1.0, "cold is slower at low supply");
        // the data crossover of the noise-free series lies near the model's crossover
        let vals: Vec<f64> = pts.iter().map(|&(v, t)| truth.eval(v, t)).collect();
        let dc = data_crossover(&pts, &vals).unwrap();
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
        };
        let inv = inversion(&n, (0.45, 1.32), (-40.0, 150.0));
        assert!(inv.roots.is_empty(), "{:?}", inv.roots);
        assert_eq!(inv.low_sign, 1.0);
    }
}
