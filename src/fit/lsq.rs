//! Least squares: linear (nalgebra SVD) for the bases that are linear in their coefficients,
//! and variable projection for the drive model: the Levenberg-Marquardt solver of the
//! `levenberg-marquardt` crate moves only the nonlinear device parameters, and for each of
//! its trials the linear amplitudes are solved exactly. Every fit reports why it stopped.
//!
//! The crate is built on nalgebra 0.34 while zetherm uses 0.35; the solver's types are
//! confined to this file (as `nalgebra034`) and everything outside sees plain `Vec<f64>`.

use anyhow::{Result, bail};
use levenberg_marquardt::{LeastSquaresProblem, LevenbergMarquardt};
use nalgebra::{DMatrix, DVector};
use nalgebra034 as na;
use serde::{Deserialize, Serialize};

use super::model::{Device, LinearBasis, Model, drive_row};

/// One training value: y at (V, T). Residuals are (model - y) / scale, so `scale = |y|` makes
/// them relative errors and a table-wide scale makes them errors relative to that table.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub v: f64,
    pub t: f64,
    pub y: f64,
    pub scale: f64,
}

/// How a fit went: the solver's stopping reason, its evaluations, and the residuals (in units
/// of each sample's scale) it left.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FitReport {
    pub stop: String,
    pub evaluations: usize,
    /// samples and parameters
    pub n: usize,
    pub p: usize,
    pub rms: f64,
    pub max: f64,
    /// starting points tried (drive fits)
    pub starts: usize,
    /// guarded drive fits: how far the model strays between training points, in units of the
    /// samples' scale ([`interpolation_excess`]); 0 when not judged
    #[serde(default)]
    pub stray: f64,
}

#[derive(Debug, Clone)]
pub struct FitOutcome {
    pub model: Model,
    pub report: FitReport,
    /// covariance of `model.params()`, row-major, from s^2 (J^T J)^+; empty for constants
    pub covariance: Vec<f64>,
}

/// Weighted linear least squares by SVD with normalised columns. Returns the coefficients.
pub fn solve_linear(rows: &[Vec<f64>], samples: &[Sample]) -> Option<Vec<f64>> {
    let n = rows.len();
    let k = rows.first()?.len();
    let mut a = DMatrix::<f64>::zeros(n, k);
    let mut b = DVector::<f64>::zeros(n);
    for (i, (r, s)) in rows.iter().zip(samples).enumerate() {
        for (j, x) in r.iter().enumerate() {
            a[(i, j)] = x / s.scale;
        }
        b[i] = s.y / s.scale;
    }
    let mut norms = vec![1.0; k];
    for j in 0..k {
        let c = a.column(j).norm();
        if !c.is_finite() {
            return None;
        }
        if c > 0.0 {
            norms[j] = c;
            a.column_mut(j).scale_mut(1.0 / c);
        }
    }
    let svd = a.svd(true, true);
    let x = svd.solve(&b, 1e-12).ok()?;
    let out: Vec<f64> = (0..k).map(|j| x[j] / norms[j]).collect();
    out.iter().all(|v| v.is_finite()).then_some(out)
}

fn residuals_of(model: &Model, samples: &[Sample]) -> Vec<f64> {
    samples.iter().map(|s| (model.eval(s.v, s.t) - s.y) / s.scale).collect()
}

fn stats(r: &[f64]) -> (f64, f64) {
    let n = r.len().max(1) as f64;
    ((r.iter().map(|x| x * x).sum::<f64>() / n).sqrt(), r.iter().fold(0.0f64, |m, x| m.max(x.abs())))
}

/// Covariance s^2 (J^T J)^+ of every parameter of `model` (numeric J, central differences).
pub fn covariance(model: &Model, samples: &[Sample], steps: &[f64]) -> Vec<f64> {
    let p0 = model.params();
    let np = p0.len();
    let n = samples.len();
    let mut j = DMatrix::<f64>::zeros(n, np);
    for k in 0..np {
        let mut pp = p0.clone();
        let mut pm = p0.clone();
        pp[k] += steps[k];
        pm[k] -= steps[k];
        let rp = residuals_of(&model.with_params(&pp), samples);
        let rm = residuals_of(&model.with_params(&pm), samples);
        for i in 0..n {
            j[(i, k)] = (rp[i] - rm[i]) / (2.0 * steps[k]);
        }
    }
    let r = residuals_of(model, samples);
    let dof = (n as f64 - np as f64).max(1.0);
    let s2 = r.iter().map(|x| x * x).sum::<f64>() / dof;
    // columns scaled to each parameter's size, so the pseudo-inverse's cut-off is relative
    let d: Vec<f64> = steps.iter().map(|h| h / 1e-6).collect();
    for k in 0..np {
        j.column_mut(k).scale_mut(d[k]);
    }
    let jtj = j.transpose() * &j;
    let tol = 1e-12 * jtj.norm();
    let mut c = jtj.pseudo_inverse(tol).unwrap_or_else(|_| DMatrix::zeros(np, np)) * s2;
    for a in 0..np {
        for b in 0..np {
            c[(a, b)] *= d[a] * d[b];
        }
    }
    c.as_slice().to_vec() // symmetric, so column-major equals row-major
}

/// Fit a fixed linear basis. A log basis fits ln(y) (its residuals are relative errors).
pub fn fit_linear(basis: LinearBasis, samples: &[Sample]) -> Result<FitOutcome> {
    let work: Vec<Sample> = if basis.is_log() {
        if let Some(s) = samples.iter().find(|s| !(s.y > 0.0)) {
            bail!("a log-basis fit needs positive values; got {} at {} V {} C", s.y, s.v, s.t);
        }
        samples.iter().map(|s| Sample { y: s.y.ln(), scale: 1.0, ..*s }).collect()
    } else {
        samples.to_vec()
    };
    let rows: Vec<Vec<f64>> = work.iter().map(|s| basis.eval(s.v, s.t)).collect();
    let Some(c) = solve_linear(&rows, &work) else { bail!("linear least squares failed (non-finite basis)") };
    let model = Model::Linear { basis, c };
    let r = residuals_of(&model, samples);
    let (rms, max) = stats(&r);
    let p = model.params().len();
    let steps: Vec<f64> = model.params().iter().map(|x| 1e-6 * x.abs().max(1e-12)).collect();
    let covariance = covariance(&model, samples, &steps);
    Ok(FitOutcome {
        model,
        report: FitReport { stop: "linear least squares (SVD)".into(), evaluations: 1, n: samples.len(), p, rms, max, starts: 1, stray: 0.0 },
        covariance,
    })
}

/// Variable projection: the parameters are the devices' nonlinear ones; the amplitudes are
/// solved linearly inside every residual evaluation.
struct VarPro<'a> {
    samples: &'a [Sample],
    nd: usize,
    theta: na::DVector<f64>,
    /// the best finite point the solver has evaluated (sum of squares, parameters): a step
    /// into an overflowing current ends the solver where the residuals are not finite
    /// (dllrq_1 hold, two devices, 24 points: every start), and the fit keeps this instead
    best_seen: std::cell::RefCell<Option<(f64, Vec<f64>)>>,
}

impl VarPro<'_> {
    fn devices(&self, th: &[f64]) -> Vec<Device> {
        (0..self.nd).map(|k| Device::from_slice(&th[k * Device::NPAR..])).collect()
    }
    fn solve(&self, th: &[f64]) -> Option<(Vec<f64>, Vec<f64>)> {
        let devs = self.devices(th);
        let rows: Vec<Vec<f64>> = self.samples.iter().map(|s| drive_row(&devs, s.v, s.t)).collect();
        let a = solve_linear(&rows, self.samples)?;
        let r: Vec<f64> = rows
            .iter()
            .zip(self.samples)
            .map(|(row, s)| (row.iter().zip(&a).map(|(x, c)| x * c).sum::<f64>() - s.y) / s.scale)
            .collect();
        r.iter().all(|x| x.is_finite()).then_some((a, r))
    }
}

fn theta_step(th: &[f64], k: usize) -> f64 {
    1e-6 * th[k].abs().max(0.05)
}

impl LeastSquaresProblem<f64, na::Dyn, na::Dyn> for VarPro<'_> {
    type ResidualStorage = na::storage::Owned<f64, na::Dyn>;
    type JacobianStorage = na::storage::Owned<f64, na::Dyn, na::Dyn>;
    type ParameterStorage = na::storage::Owned<f64, na::Dyn>;

    fn set_params(&mut self, x: &na::DVector<f64>) {
        self.theta.copy_from(x);
    }
    fn params(&self) -> na::DVector<f64> {
        self.theta.clone()
    }
    fn residuals(&self) -> Option<na::DVector<f64>> {
        let (_, r) = self.solve(self.theta.as_slice())?;
        let ssr: f64 = r.iter().map(|x| x * x).sum();
        let mut b = self.best_seen.borrow_mut();
        if b.as_ref().is_none_or(|(s, _)| ssr < *s) {
            *b = Some((ssr, self.theta.as_slice().to_vec()));
        }
        drop(b);
        Some(na::DVector::from_vec(r))
    }
    fn jacobian(&self) -> Option<na::DMatrix<f64>> {
        let th = self.theta.as_slice().to_vec();
        let n = self.samples.len();
        let mut j = na::DMatrix::<f64>::zeros(n, th.len());
        for k in 0..th.len() {
            let h = theta_step(&th, k);
            let mut tp = th.clone();
            let mut tm = th.clone();
            tp[k] += h;
            tm[k] -= h;
            let (_, rp) = self.solve(&tp)?;
            let (_, rm) = self.solve(&tm)?;
            for i in 0..n {
                j[(i, k)] = (rp[i] - rm[i]) / (2.0 * h);
            }
        }
        Some(j)
    }
}

/// Starting points for `nd` devices: thresholds spread over the range where the kit's
/// devices sit, with textbook slope, alpha and mobility exponents.
pub fn default_starts(nd: usize) -> Vec<Vec<Device>> {
    let d = |vth0: f64, kappa_mv: f64| Device { vth0, kappa_mv, s: 1.5, alpha: 1.5, m: 1.5 };
    match nd {
        1 => vec![vec![d(0.3, 0.8)], vec![d(0.45, 1.0)], vec![d(0.6, 1.2)]],
        _ => vec![
            (0..nd).map(|k| d(0.3 + 0.2 * k as f64 / (nd - 1) as f64, 1.0)).collect(),
            (0..nd).map(|k| d(0.35 + 0.25 * k as f64 / (nd - 1) as f64, 0.7 + 0.6 * k as f64 / (nd - 1) as f64)).collect(),
            (0..nd).map(|k| d(0.5 - 0.15 * k as f64 / (nd - 1) as f64, 1.0)).collect(),
        ],
    }
}

/// How far a model strays between the training points, in units of the samples' scale: at the
/// middle of every pair of neighbouring training points along V (same T) and along T (same V),
/// and at the centre of every grid cell whose four corners were trained, the model's value
/// should lie within the values at those points, widened by half their spread. Returns the
/// worst excess (0 when the model stays inside everywhere).
///
/// Why: with two or three devices and signed amplitudes the drive model can pass through every
/// training value while two large terms cancel, and swing between the points. Measured on the
/// six cells' constraint grid (24 points): sg13g2_sdfbbp_1 CLK->SCE setup_rising
/// rise_constraint [1][2] grows smoothly from 0.14 to 8.6 ns over the grid, yet the fit with the
/// least training residual gave -2.69 ns at 0.85 V -20 C (direct 0.38 ns).
pub fn interpolation_excess(model: &Model, samples: &[Sample]) -> f64 {
    let key = |x: f64| (x * 1e6).round() as i64;
    let mut at: std::collections::BTreeMap<(i64, i64), &Sample> = std::collections::BTreeMap::new();
    for s in samples {
        at.insert((key(s.v), key(s.t)), s);
    }
    let vs: Vec<i64> = at.keys().map(|k| k.0).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    let ts: Vec<i64> = at.keys().map(|k| k.1).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    let mut worst = 0.0f64;
    let mut judge = |corners: &[&Sample]| {
        let n = corners.len() as f64;
        let (v, t) = (corners.iter().map(|s| s.v).sum::<f64>() / n, corners.iter().map(|s| s.t).sum::<f64>() / n);
        let lo = corners.iter().map(|s| s.y).fold(f64::INFINITY, f64::min);
        let hi = corners.iter().map(|s| s.y).fold(f64::NEG_INFINITY, f64::max);
        let scale = corners.iter().map(|s| s.scale).sum::<f64>() / n;
        let slack = 0.5 * (hi - lo);
        let y = model.eval(v, t);
        let excess = if y.is_finite() { ((lo - slack) - y).max(y - (hi + slack)).max(0.0) / scale } else { f64::INFINITY };
        worst = worst.max(excess);
    };
    // neighbours along V at each T, and along T at each V (trained points only)
    for &t in &ts {
        let row: Vec<&Sample> = vs.iter().filter_map(|&v| at.get(&(v, t)).copied()).collect();
        row.windows(2).for_each(&mut judge);
    }
    for &v in &vs {
        let col: Vec<&Sample> = ts.iter().filter_map(|&t| at.get(&(v, t)).copied()).collect();
        col.windows(2).for_each(&mut judge);
    }
    for vw in vs.windows(2) {
        for tw in ts.windows(2) {
            let c: Vec<&Sample> = [(vw[0], tw[0]), (vw[0], tw[1]), (vw[1], tw[0]), (vw[1], tw[1])].iter().filter_map(|k| at.get(k).copied()).collect();
            if c.len() == 4 {
                judge(&c);
            }
        }
    }
    worst
}

/// The most a guarded fit may stray between training points, in units of the samples' scale.
pub const MAX_INTERPOLATION_EXCESS: f64 = 0.02;

/// Fit the drive model with `nd` devices from each starting point (the caller's first, e.g. a
/// neighbouring table entry's solution) and keep the one of least training residual.
pub fn fit_drive(samples: &[Sample], nd: usize, extra_starts: &[Vec<Device>]) -> Result<FitOutcome> {
    fit_drive_guarded(samples, nd, extra_starts, false)
}

/// [`fit_drive`]; with `guard`, fits with fewer devices compete too, and the one kept is the
/// solution of least training residual among those that stay between the training points
/// ([`interpolation_excess`] at most [`MAX_INTERPOLATION_EXCESS`]), or if none does, the one
/// that strays least.
pub fn fit_drive_guarded(samples: &[Sample], nd: usize, extra_starts: &[Vec<Device>], guard: bool) -> Result<FitOutcome> {
    let np = nd * Device::NPAR + nd + 1;
    if samples.len() <= np {
        bail!("{} training points cannot fit a {}-parameter drive model", samples.len(), np);
    }
    let mut starts: Vec<Vec<Device>> = extra_starts.iter().filter(|s| s.len() == nd).cloned().collect();
    starts.extend(default_starts(nd));
    if guard {
        // fewer devices have less room to swing between the points
        for k in 1..nd {
            starts.extend(extra_starts.iter().filter(|s| s.len() == k).cloned());
            starts.extend(default_starts(k));
        }
    }
    fit_drive_starts(samples, &starts, guard)
}

/// The drive model refitted from one starting point only (e.g. a full fit's solution, to
/// refit it on a subset of its training points), guarded as [`fit_drive_guarded`] is.
pub fn fit_drive_from(samples: &[Sample], start: &[Device], guard: bool) -> Result<FitOutcome> {
    let np = start.len() * Device::NPAR + start.len() + 1;
    if samples.len() <= np {
        bail!("{} training points cannot fit a {}-parameter drive model", samples.len(), np);
    }
    fit_drive_starts(samples, &[start.to_vec()], guard)
}

fn fit_drive_starts(samples: &[Sample], starts: &[Vec<Device>], guard: bool) -> Result<FitOutcome> {
    // (sum of squares, devices' parameters, why the solver stopped, excess between points)
    let mut candidates: Vec<(f64, Vec<f64>, String, f64)> = Vec::new();
    let mut evaluations = 0;
    for st in starts {
        let th: Vec<f64> = st.iter().flat_map(|d| d.to_vec()).collect();
        let prob = VarPro { samples, nd: st.len(), theta: na::DVector::from_vec(th), best_seen: Default::default() };
        if prob.solve(prob.theta.as_slice()).is_none() {
            continue;
        }
        let (prob, rep) = LevenbergMarquardt::new().with_patience(200).minimize(prob);
        evaluations += rep.number_of_evaluations;
        let mut th = prob.theta.as_slice().to_vec();
        if prob.solve(&th).is_none() {
            let Some((_, seen)) = prob.best_seen.borrow().clone() else { continue };
            th = seen;
        }
        let Some((a, r)) = prob.solve(&th) else { continue };
        let ssr: f64 = r.iter().map(|x| x * x).sum();
        let excess = if guard { interpolation_excess(&Model::Drive { devices: prob.devices(&th), a }, samples) } else { 0.0 };
        candidates.push((ssr, th, format!("{:?}", rep.termination), excess));
    }
    let stays = candidates.iter().filter(|c| c.3 <= MAX_INTERPOLATION_EXCESS).min_by(|a, b| a.0.total_cmp(&b.0));
    let best = stays.or_else(|| candidates.iter().min_by(|a, b| a.3.total_cmp(&b.3).then(a.0.total_cmp(&b.0))));
    let Some((_, th, stop, stray)) = best.cloned() else { bail!("no starting point gave a finite drive-model fit") };
    let nd = th.len() / Device::NPAR;
    let np = nd * Device::NPAR + nd + 1;
    let prob = VarPro { samples, nd, theta: na::DVector::from_vec(th.clone()), best_seen: Default::default() };
    let (a, r) = prob.solve(&th).expect("checked above");
    let model = Model::Drive { devices: prob.devices(&th), a };
    let (rms, max) = stats(&r);
    let p = model.params();
    let steps: Vec<f64> = p
        .iter()
        .enumerate()
        .map(|(k, x)| if k < th.len() { theta_step(&th, k) } else { 1e-6 * x.abs().max(1e-30) })
        .collect();
    let covariance = covariance(&model, samples, &steps);
    Ok(FitOutcome {
        model,
        report: FitReport { stop, evaluations, n: samples.len(), p: np, rms, max, starts: starts.len(), stray },
        covariance,
    })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::fit::model::Device;

    /// Deterministic pseudo-random numbers (xorshift), so the tests do not need a crate.
    pub struct Rng(u64);
    impl Rng {
        pub fn new(seed: u64) -> Rng {
            Rng(seed.max(1))
        }
        pub fn uniform(&mut self) -> f64 {
            self.0 ^= self.0 << 13;
            self.0 ^= self.0 >> 7;
            self.0 ^= self.0 << 17;
            (self.0 >> 11) as f64 / (1u64 << 53) as f64
        }
        /// standard normal (Box-Muller)
        pub fn normal(&mut self) -> f64 {
            let u1 = self.uniform().max(1e-300);
            let u2 = self.uniform();
            (-2.0 * u1.ln()).sqrt() * (2.0 * std::f64::consts::PI * u2).cos()
        }
    }

    pub fn grid() -> Vec<(f64, f64)> {
        let mut g = Vec::new();
        for v in [0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.32] {
            for t in [-40.0, 0.0, 25.0, 60.0, 100.0, 125.0, 150.0] {
                g.push((v, t));
            }
        }
        g
    }

    #[test]
    fn recovers_one_device_from_noisy_synthetic_data() {
        let truth = Model::Drive {
            devices: vec![Device { vth0: 0.42, kappa_mv: 0.9, s: 1.35, alpha: 1.3, m: 1.6 }],
            a: vec![2e-12, 4e-11],
        };
        let mut rng = Rng::new(7);
        let sigma = 0.003; // 0.3% relative noise, about ngspice's measurement scatter
        let samples: Vec<Sample> = grid()
            .iter()
            .map(|&(v, t)| {
                let y = truth.eval(v, t) * (1.0 + sigma * rng.normal());
                Sample { v, t, y, scale: y }
            })
            .collect();
        let f = fit_drive(&samples, 1, &[]).unwrap();
        assert!(f.report.rms < 1.5 * sigma && f.report.rms > 0.5 * sigma, "rms {}", f.report.rms);
        let Model::Drive { devices, a } = &f.model else { panic!() };
        let d = devices[0];
        let p = f.model.params();
        let sd = |k: usize| f.covariance[k * p.len() + k].sqrt();
        // every parameter within 4 standard errors of the truth, and the errors are small
        for (k, (got, want, tol)) in [(d.vth0, 0.42, 0.02), (d.kappa_mv, 0.9, 0.05), (d.s, 1.35, 0.05), (d.alpha, 1.3, 0.05), (d.m, 1.6, 0.1)]
            .into_iter()
            .enumerate()
        {
            assert!((got - want).abs() < 4.0 * sd(k).max(1e-9), "param {k}: {got} vs {want} (sd {})", sd(k));
            assert!(sd(k) < tol, "param {k} sd {}", sd(k));
        }
        assert!((a[1] / 4e-11 - 1.0).abs() < 0.1, "a1 {}", a[1]);
        // and it predicts unseen points to well within 1%
        for (v, t) in [(0.55, -40.0), (0.75, 150.0), (1.05, 85.0)] {
            let e = f.model.eval(v, t) / truth.eval(v, t) - 1.0;
            assert!(e.abs() < 0.01, "{v} V {t} C: {e}");
        }
    }

    #[test]
    fn interpolation_excess_sees_a_swing_between_training_points() {
        // a smooth one-device model stays between its own training values
        let smooth = Model::Drive { devices: vec![Device { vth0: 0.42, kappa_mv: 0.9, s: 1.35, alpha: 1.3, m: 1.6 }], a: vec![0.0, 1.0] };
        let grid: Vec<(f64, f64)> = [0.5, 0.6, 0.8, 1.0, 1.32].iter().flat_map(|&v| [-40.0, 25.0, 150.0].map(|t| (v, t))).collect();
        let own: Vec<Sample> = grid.iter().map(|&(v, t)| Sample { v, t, y: smooth.eval(v, t), scale: smooth.eval(v, t) }).collect();
        assert_eq!(interpolation_excess(&smooth, &own), 0.0);
        // 1 + k (V - 0.5)(V - 0.6) passes through 1 at both training supplies and dips to
        // 1 - 0.0025 k half way: with k = 40 it leaves the band by 0.1 of the scale
        let k = 40.0;
        let dip = Model::Linear { basis: LinearBasis::Capacitance, c: vec![1.0 + 0.3 * k, -1.1 * k, k, 0.0, 0.0] };
        let flat: Vec<Sample> = [0.5, 0.6].iter().flat_map(|&v| [-40.0, 25.0].map(|t| Sample { v, t, y: 1.0, scale: 1.0 })).collect();
        for s in &flat {
            assert!((dip.eval(s.v, s.t) - 1.0).abs() < 1e-12);
        }
        let e = interpolation_excess(&dip, &flat);
        assert!((e - 0.1).abs() < 1e-9, "{e}");
        assert!(e > MAX_INTERPOLATION_EXCESS);
    }

    #[test]
    fn a_guarded_fit_strays_less_between_the_points() {
        // sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint [1][2] over the 24-point grid
        // (V, T, value in ns), judged relative to each value: the least-residual two-device fit
        // strays 4.7% between the points, the guarded one keeps a solution that strays less,
        // and both must predict the unseen 0.85 V -20 C (direct 0.380 ns)
        let d: Vec<(f64, f64, f64)> = vec![
            (0.5, -40.0, 8.6249), (0.6, -40.0, 1.39493), (0.7, -40.0, 0.616962), (0.8, -40.0, 0.41322), (1.0, -40.0, 0.255872), (1.32, -40.0, 0.143014),
            (0.5, 25.0, 5.27757), (0.6, 25.0, 1.41431), (0.7, 25.0, 0.725987), (0.8, 25.0, 0.490871), (1.0, 25.0, 0.276735), (1.32, 25.0, 0.155939),
            (0.5, 85.0, 3.33069), (0.6, 85.0, 1.31075), (0.7, 85.0, 0.757837), (0.8, 85.0, 0.499369), (1.0, 85.0, 0.285318), (1.32, 85.0, 0.166478),
            (0.5, 150.0, 2.07655), (0.6, 150.0, 1.0621), (0.7, 150.0, 0.674022), (0.8, 150.0, 0.468455), (1.0, 150.0, 0.283128), (1.32, 150.0, 0.175331),
        ];
        let s: Vec<Sample> = d.iter().map(|&(v, t, y)| Sample { v, t, y, scale: y.abs() }).collect();
        let free = fit_drive(&s, 2, &[]).unwrap();
        let guarded = fit_drive_guarded(&s, 2, &[], true).unwrap();
        let stray_free = interpolation_excess(&free.model, &s);
        assert!(stray_free > MAX_INTERPOLATION_EXCESS, "{stray_free}");
        assert!(guarded.report.stray < stray_free, "{} vs {stray_free}", guarded.report.stray);
        assert!((interpolation_excess(&guarded.model, &s) - guarded.report.stray).abs() < 1e-12);
        for m in [&free.model, &guarded.model] {
            let y = m.eval(0.85, -20.0);
            assert!((y / 0.379697 - 1.0).abs() < 0.05, "{y} ns at 0.85 V -20 C, direct 0.380 ns");
        }
    }

    #[test]
    fn linear_basis_recovers_coefficients() {
        let c = vec![1e-15, 2e-15, 5e-16, -1e-16, 3e-17];
        let truth = Model::Linear { basis: LinearBasis::Capacitance, c: c.clone() };
        let samples: Vec<Sample> = grid()
            .iter()
            .map(|&(v, t)| {
                let y = truth.eval(v, t);
                Sample { v, t, y, scale: y }
            })
            .collect();
        let f = fit_linear(LinearBasis::Capacitance, &samples).unwrap();
        let Model::Linear { c: got, .. } = &f.model else { panic!() };
        for (g, w) in got.iter().zip(&c) {
            assert!((g - w).abs() < 1e-6 * w.abs(), "{g} vs {w}");
        }
        let bad = vec![Sample { v: 1.0, t: 25.0, y: -1.0, scale: 1.0 }];
        assert!(fit_linear(LinearBasis::LogLeakage, &bad).unwrap_err().to_string().contains("positive"));
    }
    #[test]
    fn a_solver_that_ends_on_an_overflowing_step_keeps_its_best_finite_point() {
        // sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint [0][1] over our 24-point
        // constraint grid (V, T, value, table mean |value| as scale; ns): with two devices
        // every default start used to end where the currents overflow
        let d: Vec<(f64, f64, f64, f64)> = vec![
            (0.5, -40.0, 10.3018, 29.27891875), (0.5, 25.0, 4.26764, 11.561459375), (0.5, 85.0, 2.08198, 5.33175875),
            (0.5, 150.0, 0.996629, 2.4855285625), (0.6, -40.0, 2.17048, 5.8230154375000005), (0.6, 25.0, 1.32206, 3.4118693749999993),
            (0.6, 85.0, 0.817312, 1.9961698749999999), (0.6, 150.0, 0.454032, 1.1458762687500001), (0.7, -40.0, 0.803436, 2.053206625),
            (0.7, 25.0, 0.574778, 1.4017579375), (0.7, 85.0, 0.388684, 0.9403676375000001), (0.7, 150.0, 0.238762, 0.6750581375000001),
            (0.8, -40.0, 0.388167, 0.9621648749999998), (0.8, 25.0, 0.295511, 0.7438926250000001), (0.8, 85.0, 0.206913, 0.50174280625),
            (0.8, 150.0, 0.132822, 0.38157436875), (1.0, -40.0, 0.131154, 0.29868624375), (1.0, 25.0, 0.0984121, 0.24713703687499997),
            (1.0, 85.0, 0.0721591, 0.21470910624999998), (1.0, 150.0, 0.0469568, 0.19119555000000005), (1.32, -40.0, 0.0298997, 0.10329555625),
            (1.32, 25.0, 0.0190934, 0.097674550625), (1.32, 85.0, 0.0114959, 0.09678766250000001), (1.32, 150.0, 0.00530664, 0.09800502750000001),
        ];
        let s: Vec<Sample> = d.iter().map(|&(v, t, y, scale)| Sample { v, t, y, scale }).collect();
        let o = fit_drive(&s, 2, &[]).unwrap();
        assert!(o.report.rms < 0.02, "rms {}", o.report.rms);
    }
}
