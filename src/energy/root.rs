//! Brent's method for a bracketed root of a scalar function: inverse quadratic interpolation
//! and secant steps where they make progress, bisection where they do not. Used to solve
//! dE/dVdd = 0 on the energy model (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 15) without a grid.

use anyhow::{Result, bail};

/// Why the solver stopped and what it cost.
#[derive(Debug, Clone, PartialEq)]
pub struct RootReport {
    pub root: f64,
    /// f(root)
    pub value: f64,
    pub evaluations: usize,
    pub reason: StopReason,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum StopReason {
    /// the bracket shrank below the tolerance
    BracketBelowTolerance,
    /// f was exactly zero at an iterate
    ExactZero,
}

/// Find x in [a, b] with f(x) = 0, f(a) and f(b) of opposite sign, to within `xtol`.
pub fn brent(mut f: impl FnMut(f64) -> f64, a: f64, b: f64, xtol: f64, max_eval: usize) -> Result<RootReport> {
    let (mut a, mut b) = (a, b);
    let mut fa = f(a);
    let mut fb = f(b);
    let mut evals = 2;
    if !fa.is_finite() || !fb.is_finite() {
        bail!("root finder: f is not finite at the bracket ends ({a}: {fa}, {b}: {fb})");
    }
    if fa == 0.0 {
        return Ok(RootReport { root: a, value: 0.0, evaluations: evals, reason: StopReason::ExactZero });
    }
    if fb == 0.0 {
        return Ok(RootReport { root: b, value: 0.0, evaluations: evals, reason: StopReason::ExactZero });
    }
    if fa.signum() == fb.signum() {
        bail!("root finder: no sign change over [{a}, {b}] (f = {fa}, {fb})");
    }
    let mut c = a;
    let mut fc = fa;
    let mut d = b - a;
    let mut e = d;
    loop {
        if fb.signum() == fc.signum() {
            c = a;
            fc = fa;
            d = b - a;
            e = d;
        }
        if fc.abs() < fb.abs() {
            a = b;
            b = c;
            c = a;
            fa = fb;
            fb = fc;
            fc = fa;
        }
        let tol = 2.0 * f64::EPSILON * b.abs() + 0.5 * xtol;
        let m = 0.5 * (c - b);
        if m.abs() <= tol {
            return Ok(RootReport { root: b, value: fb, evaluations: evals, reason: StopReason::BracketBelowTolerance });
        }
        if fb == 0.0 {
            return Ok(RootReport { root: b, value: fb, evaluations: evals, reason: StopReason::ExactZero });
        }
        if evals >= max_eval {
            bail!("root finder: no convergence after {evals} evaluations (bracket [{b}, {c}])");
        }
        if e.abs() >= tol && fa.abs() > fb.abs() {
            let s = fb / fa;
            let (mut p, mut q);
            if a == c {
                // secant
                p = 2.0 * m * s;
                q = 1.0 - s;
            } else {
                // inverse quadratic interpolation
                let qq = fa / fc;
                let r = fb / fc;
                p = s * (2.0 * m * qq * (qq - r) - (b - a) * (r - 1.0));
                q = (qq - 1.0) * (r - 1.0) * (s - 1.0);
            }
            if p > 0.0 {
                q = -q;
            } else {
                p = -p;
            }
            if 2.0 * p < (3.0 * m * q - (tol * q).abs()).min((e * q).abs()) {
                e = d;
                d = p / q;
            } else {
                d = m;
                e = m;
            }
        } else {
            d = m;
            e = m;
        }
        a = b;
        fa = fb;
        b += if d.abs() > tol { d } else { tol.copysign(m) };
        fb = f(b);
        evals += 1;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn finds_cube_root_of_two() {
        let r = brent(|x| x * x * x - 2.0, 0.0, 2.0, 1e-12, 100).unwrap();
        assert!((r.root - 2f64.cbrt()).abs() < 1e-11, "{r:?}");
        assert!(r.evaluations < 20, "{r:?}");
    }

    #[test]
    fn refuses_a_bracket_without_sign_change() {
        assert!(brent(|x| x * x + 1.0, -1.0, 1.0, 1e-9, 100).is_err());
    }
}
