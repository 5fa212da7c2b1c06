//! Least-squares fits (nalgebra SVD) of the model's two technology parameters from our own
//! runs: the delay factor eta (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 12: t_p = eta * C_S * Vdd / I_on, its Fig. 5)
//! and the subthreshold slope factor m (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 5-6: I ~ exp(V_gs / (m v_T))), plus the
//! flop bank's lumped leakage factor (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.B). Every fit reports its residuals, the
//! range it was fitted over and the range over which the point-wise value stays within
//! `HOLD_BAND` of the fitted one.

use anyhow::{Result, bail};
use nalgebra::{DMatrix, DVector};

/// A parameter "holds" at a point when its local value is within this relative band of the fit.
pub const HOLD_BAND: f64 = 0.10;

#[derive(Debug, Clone)]
pub struct FitReport {
    pub name: &'static str,
    pub value: f64,
    /// (x, residual) at each fitted point; relative for eta and K, in ln(I) for m
    pub residuals: Vec<(f64, f64)>,
    pub rms_residual: f64,
    pub max_abs_residual: f64,
    /// (x, point-wise value of the parameter) over all supplied points, fitted or not
    pub locals: Vec<(f64, f64)>,
    pub fit_range: (f64, f64),
    /// contiguous x range, containing the fit range's centre, where |local/value - 1| <= HOLD_BAND
    pub holds_range: Option<(f64, f64)>,
    pub points: usize,
    /// how the solver ended: rank of the design matrix and singular values
    pub solver: String,
}

fn lstsq(a: DMatrix<f64>, b: DVector<f64>) -> Result<(DVector<f64>, String)> {
    let cols = a.ncols();
    let svd = a.svd(true, true);
    let smax = svd.singular_values.max();
    let eps = 1e-12 * smax;
    let rank = svd.rank(eps);
    if rank < cols {
        bail!("least squares: design matrix has rank {rank} < {cols} (singular values {:?})", svd.singular_values.as_slice());
    }
    let x = svd.solve(&b, eps).map_err(|e| anyhow::anyhow!("least squares: {e}"))?;
    Ok((x, format!("SVD least squares, full rank {rank}, singular values {:?}", svd.singular_values.as_slice())))
}

fn holds_range(locals: &[(f64, f64)], value: f64, centre: f64) -> Option<(f64, f64)> {
    let ok: Vec<bool> = locals.iter().map(|(_, l)| (l / value - 1.0).abs() <= HOLD_BAND).collect();
    // start from the point nearest the centre
    let i0 = locals
        .iter()
        .enumerate()
        .min_by(|a, b| (a.1.0 - centre).abs().total_cmp(&(b.1.0 - centre).abs()))?
        .0;
    if !ok[i0] {
        return None;
    }
    let (mut lo, mut hi) = (i0, i0);
    while lo > 0 && ok[lo - 1] {
        lo -= 1;
    }
    while hi + 1 < locals.len() && ok[hi + 1] {
        hi += 1;
    }
    Some((locals[lo].0, locals[hi].0))
}

fn finish(
    name: &'static str,
    value: f64,
    residuals: Vec<(f64, f64)>,
    mut locals: Vec<(f64, f64)>,
    fit_range: (f64, f64),
    solver: String,
) -> FitReport {
    locals.sort_by(|a, b| a.0.total_cmp(&b.0));
    let n = residuals.len();
    let rms = (residuals.iter().map(|r| r.1 * r.1).sum::<f64>() / n as f64).sqrt();
    let max = residuals.iter().map(|r| r.1.abs()).fold(0.0, f64::max);
    let holds = holds_range(&locals, value, 0.5 * (fit_range.0 + fit_range.1));
    FitReport { name, value, residuals, rms_residual: rms, max_abs_residual: max, locals, fit_range, holds_range: holds, points: n, solver }
}

/// One measured chain point for the eta fit.
#[derive(Debug, Clone, Copy)]
pub struct DelayPoint {
    pub vdd: f64,
    /// measured stage delay (s)
    pub t_p: f64,
    /// switched capacitance per stage (F)
    pub c_s: f64,
    /// mean on-current of the inverter's two devices at V_gs = V_ds = Vdd (A)
    pub i_on: f64,
}

/// eta from t_p = eta * C_S * Vdd / I_on (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 12), fitted through the origin over
/// `range` with relative residuals (minimises sum ((t_p - eta X) / t_p)^2).
pub fn fit_eta(points: &[DelayPoint], range: (f64, f64)) -> Result<FitReport> {
    let x = |p: &DelayPoint| p.c_s * p.vdd / p.i_on;
    let sel: Vec<&DelayPoint> = points.iter().filter(|p| p.vdd >= range.0 - 1e-9 && p.vdd <= range.1 + 1e-9).collect();
    if sel.len() < 2 {
        bail!("eta fit: {} points in {:?} V, need at least 2", sel.len(), range);
    }
    let a = DMatrix::from_iterator(sel.len(), 1, sel.iter().map(|p| x(p) / p.t_p));
    let b = DVector::from_element(sel.len(), 1.0);
    let (sol, solver) = lstsq(a, b)?;
    let eta = sol[0];
    let residuals = sel.iter().map(|p| (p.vdd, (p.t_p - eta * x(p)) / p.t_p)).collect();
    let locals = points.iter().map(|p| (p.vdd, p.t_p / x(p))).collect();
    Ok(finish("eta", eta, residuals, locals, range, solver))
}

/// m from ln I = c + V_g / (m v_T) over `range` of gate voltage (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 5-6).
/// `curve` holds (V_g, I) with I > 0.
pub fn fit_slope_factor(curve: &[(f64, f64)], vt: f64, range: (f64, f64)) -> Result<FitReport> {
    let sel: Vec<&(f64, f64)> = curve.iter().filter(|p| p.0 >= range.0 - 1e-9 && p.0 <= range.1 + 1e-9).collect();
    if sel.len() < 3 {
        bail!("slope-factor fit: {} points in {:?} V, need at least 3", sel.len(), range);
    }
    if let Some(p) = sel.iter().find(|p| p.1.is_nan() || p.1 <= 0.0) {
        bail!("slope-factor fit: non-positive current {} A at V_g = {} V", p.1, p.0);
    }
    let mut a = DMatrix::zeros(sel.len(), 2);
    for (i, p) in sel.iter().enumerate() {
        a[(i, 0)] = 1.0;
        a[(i, 1)] = p.0;
    }
    let b = DVector::from_iterator(sel.len(), sel.iter().map(|p| p.1.ln()));
    let (sol, solver) = lstsq(a, b)?;
    let slope = sol[1];
    if slope <= 0.0 {
        bail!("slope-factor fit: ln I falls with V_g (slope {slope} /V)");
    }
    let m = 1.0 / (slope * vt);
    let residuals = sel.iter().map(|p| (p.0, p.1.ln() - (sol[0] + slope * p.0))).collect();
    // point-wise m from the central difference of ln I
    let mut locals = Vec::new();
    for w in curve.windows(3) {
        let d = (w[2].1.ln() - w[0].1.ln()) / (w[2].0 - w[0].0);
        if d > 0.0 {
            locals.push((w[1].0, 1.0 / (d * vt)));
        }
    }
    Ok(finish("m", m, residuals, locals, range, solver))
}

/// The lumped leakage factor K of E = A V^2 (1 + K exp(-V / (m v_T))): from the measured split,
/// ln(E_leak / E_active) + V / (m v_T) = ln K, fitted over `range` (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.B, where a
/// block's leakage and depth are lumped into an equivalent stage count). Residuals are relative.
/// `points` holds (V, E_active, E_leak).
pub fn fit_leak_factor(points: &[(f64, f64, f64)], m: f64, vt: f64, range: (f64, f64)) -> Result<FitReport> {
    let y = |p: &(f64, f64, f64)| (p.2 / p.1).ln() + p.0 / (m * vt);
    let sel: Vec<&(f64, f64, f64)> = points.iter().filter(|p| p.0 >= range.0 - 1e-9 && p.0 <= range.1 + 1e-9).collect();
    if sel.len() < 2 {
        bail!("leakage-factor fit: {} points in {:?} V, need at least 2", sel.len(), range);
    }
    let a = DMatrix::from_element(sel.len(), 1, 1.0);
    let b = DVector::from_iterator(sel.len(), sel.iter().map(|p| y(p)));
    let (sol, solver) = lstsq(a, b)?;
    let k = sol[0].exp();
    let residuals = sel.iter().map(|p| (p.0, (y(p) - sol[0]).exp() - 1.0)).collect();
    let locals = points.iter().map(|p| (p.0, y(p).exp())).collect();
    Ok(finish("K", k, residuals, locals, range, solver))
}

/// Vertex of the least-squares parabola through (x, y): the sweep's minimum between grid points.
pub fn parabola_vertex(points: &[(f64, f64)]) -> Result<f64> {
    if points.len() < 3 {
        bail!("parabola fit needs 3 points, got {}", points.len());
    }
    let x0 = points.iter().map(|p| p.0).sum::<f64>() / points.len() as f64;
    let y0 = points.iter().map(|p| p.1).fold(f64::INFINITY, f64::min);
    let mut a = DMatrix::zeros(points.len(), 3);
    for (i, p) in points.iter().enumerate() {
        let u = p.0 - x0;
        a[(i, 0)] = 1.0;
        a[(i, 1)] = u;
        a[(i, 2)] = u * u;
    }
    let b = DVector::from_iterator(points.len(), points.iter().map(|p| p.1 / y0));
    let (c, _) = lstsq(a, b)?;
    if c[2] <= 0.0 {
        bail!("parabola through the sweep's lowest points opens downwards: no minimum there");
    }
    Ok(x0 - c[1] / (2.0 * c[2]))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slope_factor_of_a_pure_exponential() {
        let vt = 0.025852;
        let curve: Vec<(f64, f64)> = (0..40).map(|i| {
            let v = i as f64 * 0.01;
            (v, 1e-12 * (v / (1.35 * vt)).exp())
        }).collect();
        let f = fit_slope_factor(&curve, vt, (0.0, 0.3)).unwrap();
        assert!((f.value - 1.35).abs() < 1e-9, "{}", f.value);
        assert!(f.rms_residual < 1e-9);
        assert_eq!(f.holds_range, Some((0.01, 0.38)));
    }

    #[test]
    fn eta_through_the_origin() {
        let pts: Vec<DelayPoint> = [0.2, 0.25, 0.3]
            .iter()
            .map(|&v| DelayPoint { vdd: v, t_p: 0.8 * 2e-15 * v / (1e-9 * v), c_s: 2e-15, i_on: 1e-9 * v })
            .collect();
        let f = fit_eta(&pts, (0.2, 0.3)).unwrap();
        assert!((f.value - 0.8).abs() < 1e-12);
    }

    #[test]
    fn vertex_of_a_parabola() {
        let pts: Vec<(f64, f64)> = (0..7).map(|i| {
            let x = 0.19 + 0.005 * i as f64;
            (x, 1e-14 * (1.0 + 30.0 * (x - 0.2013).powi(2)))
        }).collect();
        assert!((parabola_vertex(&pts).unwrap() - 0.2013).abs() < 1e-9);
    }
}
