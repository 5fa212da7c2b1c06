//! The minimum-energy model of the subthreshold design overview, Sec. II and The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, rebuilt from the quantities
//! the text defines (the equations were images and are missing from our copies).
//!
//! Per clock cycle an n-stage chain with activity alpha spends (the subthreshold design overview, Sec. II, eq. 2)
//!
//!   E = E_active + E_leak = alpha * n * (1/2) * C_S * Vdd^2 + (n * Vdd * I_leak) * (n * t_p)
//!
//! with the stage delay (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 12)   t_p = eta * C_S * Vdd / I_on.
//! In subthreshold both currents follow (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 5)
//!   I = I_0 * exp((V_gs - V_th) / (m * v_T)) * (1 - exp(-V_ds / v_T)),
//! so at V_ds = Vdd the ratio I_leak / I_on (V_gs = 0 against V_gs = Vdd) is exp(-Vdd / (m v_T)):
//! V_th and the drain factor cancel (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 13-14). Hence (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 14, the subthreshold design overview, Sec. II, eq. 3)
//!
//!   E(Vdd) = alpha * n * (C_S / 2) * Vdd^2 * (1 + 2 * eta * n_eff * exp(-Vdd / (m v_T))),   n_eff = n / alpha
//!
//! which is `A * Vdd^2 * (1 + K * exp(-Vdd / (m v_T)))` with A = alpha n C_S / 2 and
//! K = 2 eta n_eff. Setting dE/dVdd = 0 (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 15) with x = Vdd / (m v_T) gives
//!   K * exp(-x) * (x - 2) = 2,
//! an exponential against a straight line: a minimum exists only when K > 2 e^3 (the curve's
//! peak at x = 3 reaches the line), and it is the larger root, x > 3.
//! The flop bank uses the same form with its own A and K (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.B, eq. 18-23: a block's
//! leakage and logic depth lumped into an equivalent stage count).

use anyhow::{Result, bail};

use super::root::{RootReport, brent};

/// Boltzmann constant over the elementary charge (V/K).
pub const K_OVER_Q: f64 = 8.617_333_262e-5;

/// Thermal voltage kT/q at `temp_c` Celsius.
pub fn thermal_voltage(temp_c: f64) -> f64 {
    K_OVER_Q * (temp_c + 273.15)
}

/// E(V) = a * V^2 * (1 + k * exp(-V / (m * vt))).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EnergyModel {
    /// Active-energy prefactor (J/V^2): alpha * n * C_S / 2 for the chain
    pub a: f64,
    /// Leakage-to-active factor: 2 * eta * n_eff for the chain
    pub k: f64,
    /// Subthreshold slope factor
    pub m: f64,
    /// Thermal voltage (V)
    pub vt: f64,
}

impl EnergyModel {
    /// The inverter chain of The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 14.
    pub fn chain(n: f64, alpha: f64, c_s: f64, eta: f64, m: f64, temp_c: f64) -> EnergyModel {
        let n_eff = n / alpha;
        EnergyModel { a: alpha * n * c_s / 2.0, k: 2.0 * eta * n_eff, m, vt: thermal_voltage(temp_c) }
    }
    pub fn active(&self, v: f64) -> f64 {
        self.a * v * v
    }
    pub fn leak(&self, v: f64) -> f64 {
        self.a * v * v * self.k * (-v / (self.m * self.vt)).exp()
    }
    pub fn energy(&self, v: f64) -> f64 {
        self.active(v) + self.leak(v)
    }
    /// dE/dVdd, analytic
    pub fn slope(&self, v: f64) -> f64 {
        let mv = self.m * self.vt;
        let ex = (-v / mv).exp();
        self.a * (2.0 * v * (1.0 + self.k * ex) - v * v * self.k * ex / mv)
    }
    /// The supply of minimum energy: the root of dE/dVdd = 0 above x = 3 (see the module text).
    /// None when the model has no minimum (K <= 2 e^3: energy falls all the way down).
    pub fn vmin(&self) -> Result<Option<RootReport>> {
        if !(self.a > 0.0 && self.k > 0.0 && self.m > 0.0 && self.vt > 0.0) {
            bail!("energy model with non-positive parameters: {self:?}");
        }
        if self.k <= 2.0 * 3f64.exp() {
            return Ok(None);
        }
        let mv = self.m * self.vt;
        // dE/dV < 0 at x = 3 (K > 2e^3) and > 0 far above: exp(-x) x K falls below 2
        let lo = 3.0 * mv;
        let mut hi = 6.0 * mv;
        while self.slope(hi) <= 0.0 {
            hi *= 2.0;
            if hi > 1e3 * mv {
                bail!("energy model: no sign change of dE/dV up to {hi} V: {self:?}");
            }
        }
        // scale so that the solver sees O(1) values
        let s = 1.0 / (self.a * mv);
        Ok(Some(brent(|v| self.slope(v) * s, lo, hi, 1e-7, 200)?))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slope_matches_a_finite_difference() {
        let m = EnergyModel { a: 1e-15, k: 3000.0, m: 1.4, vt: 0.0257 };
        for v in [0.1, 0.2, 0.35, 0.8] {
            let h = 1e-6;
            let fd = (m.energy(v + h) - m.energy(v - h)) / (2.0 * h);
            assert!((fd - m.slope(v)).abs() < 1e-6 * fd.abs().max(1e-20), "{v}: {fd} vs {}", m.slope(v));
        }
    }

    #[test]
    fn minimum_satisfies_the_transcendental_condition() {
        let m = EnergyModel { a: 1e-15, k: 3000.0, m: 1.4, vt: 0.0257 };
        let r = m.vmin().unwrap().unwrap();
        let x = r.root / (m.m * m.vt);
        assert!((m.k * (-x).exp() * (x - 2.0) - 2.0).abs() < 1e-5, "x = {x}");
        assert!(x > 3.0);
    }

    #[test]
    fn no_minimum_when_leakage_is_too_small() {
        let m = EnergyModel { a: 1e-15, k: 30.0, m: 1.4, vt: 0.0257 };
        assert!(m.vmin().unwrap().is_none());
    }
}
