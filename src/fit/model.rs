//! The model of one Liberty number (a table entry, an axis value, a capacitance) as a function
//! of supply V and temperature T at one process corner.
//!
//! Timing numbers use a drive-current model. Each of `devices` effective transistors carries
//!
//! ```text
//!   I_d(V,T) = (T/T0)^(-m) * [ b * ln(1 + exp((V - Vth(T)) / b)) ]^alpha
//!   b        = alpha * s * phi_t,   phi_t = k*T/q
//!   Vth(T)   = Vth0 - kappa * (T - T0)
//! ```
//!
//! which is exponential in V below threshold (`exp((V-Vth)/(s*phi_t))`, slope factor s) and
//! the alpha-power law `(V-Vth)^alpha` above it (Sakurai-Newton), joined by the EKV
//! interpolation `ln(1+e^x)`. A delay-like number is
//!
//! ```text
//!   D(V,T) = a0 + sum_d a_d * V / I_d(V,T)
//! ```
//!
//! Falling Vth with T speeds a gate up, falling mobility slows it down: which one wins depends
//! on V, so dD/dT changes sign at the temperature-inversion voltage. The a's enter linearly
//! and are solved by linear least squares for every trial of the nonlinear parameters.
//!
//! Power, leakage and capacitance use fixed linear bases (see [`LinearBasis`]).

use serde::{Deserialize, Serialize};

/// Boltzmann constant over the elementary charge (V/K).
pub const K_OVER_Q: f64 = 8.617333262e-5;
/// Reference temperature of Vth0 and the mobility law (K): 25 C.
pub const T0_K: f64 = 298.15;
pub const ZERO_C_K: f64 = 273.15;

/// Parameters of one effective device. `kappa_mv` is in mV/K so that every parameter has a
/// size near one, which keeps the least-squares problem well scaled.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Device {
    /// threshold voltage at 25 C (V)
    pub vth0: f64,
    /// threshold temperature coefficient (mV/K, Vth falls as T rises when positive)
    pub kappa_mv: f64,
    /// subthreshold slope factor
    pub s: f64,
    /// velocity-saturation (alpha-power) exponent above threshold
    pub alpha: f64,
    /// mobility temperature exponent
    pub m: f64,
}

/// Ranges the evaluation clamps s and alpha to, so that no trial step of the solver can make
/// the current non-finite.
pub const S_RANGE: (f64, f64) = (0.5, 5.0);
pub const ALPHA_RANGE: (f64, f64) = (0.5, 3.0);

fn softplus(x: f64) -> f64 {
    x.max(0.0) + (-x.abs()).exp().ln_1p()
}

impl Device {
    pub const NPAR: usize = 5;
    pub fn from_slice(p: &[f64]) -> Device {
        Device { vth0: p[0], kappa_mv: p[1], s: p[2], alpha: p[3], m: p[4] }
    }
    pub fn to_vec(&self) -> Vec<f64> {
        vec![self.vth0, self.kappa_mv, self.s, self.alpha, self.m]
    }
    pub fn vth(&self, t_c: f64) -> f64 {
        self.vth0 - self.kappa_mv * 1e-3 * (t_c + ZERO_C_K - T0_K)
    }
    /// Drive current in arbitrary units (the a's carry the scale).
    pub fn current(&self, v: f64, t_c: f64) -> f64 {
        let tk = t_c + ZERO_C_K;
        let alpha = self.alpha.clamp(ALPHA_RANGE.0, ALPHA_RANGE.1);
        let s = self.s.clamp(S_RANGE.0, S_RANGE.1);
        let b = alpha * s * K_OVER_Q * tk;
        let x = (v - self.vth(t_c)) / b;
        // (b*softplus(x))^alpha in logs: underflows gracefully deep below threshold
        let ln_i = -self.m * (tk / T0_K).ln() + alpha * (b.ln() + softplus(x).ln());
        ln_i.exp()
    }
    /// The delay basis V / I(V,T).
    pub fn basis(&self, v: f64, t_c: f64) -> f64 {
        v / self.current(v, t_c)
    }
}

/// Fixed bases of the numbers whose physics does not need a drive current.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum LinearBasis {
    /// capacitances and load axes: 1, V, V^2, dT, V*dT with dT = (T-25)/100
    Capacitance,
    /// switching energy: C*V^2 plus short-circuit and temperature terms:
    /// V, V^2, V^3, V*dT, V^2*dT
    Energy,
    /// leakage, fitted as ln(I): subthreshold current exp((eta*V - Vth(T))/(s*phi_t)) times
    /// mobility and phi_t^2 gives 1, 1/T, V/T, ln T, V
    LogLeakage,
}

impl LinearBasis {
    pub fn eval(&self, v: f64, t_c: f64) -> Vec<f64> {
        let dt = (t_c - 25.0) / 100.0;
        let tk = t_c + ZERO_C_K;
        match self {
            LinearBasis::Capacitance => vec![1.0, v, v * v, dt, v * dt],
            LinearBasis::Energy => vec![v, v * v, v * v * v, v * dt, v * v * dt],
            LinearBasis::LogLeakage => vec![1.0, T0_K / tk, v * T0_K / tk, (tk / T0_K).ln(), v],
        }
    }
    pub fn is_log(&self) -> bool {
        matches!(self, LinearBasis::LogLeakage)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "form", rename_all = "snake_case")]
pub enum Model {
    /// the same value at every training point (e.g. the kit's load axis)
    Constant { value: f64 },
    /// D = a[0] + sum_d a[d+1] * V / I_d(V,T)
    Drive { devices: Vec<Device>, a: Vec<f64> },
    /// y = sum_k c_k * basis_k(V,T), or exp of it for a log basis
    Linear { basis: LinearBasis, c: Vec<f64> },
}

impl Model {
    pub fn eval(&self, v: f64, t_c: f64) -> f64 {
        match self {
            Model::Constant { value } => *value,
            Model::Drive { devices, a } => drive_eval(devices, a, v, t_c),
            Model::Linear { basis, c } => {
                let s: f64 = basis.eval(v, t_c).iter().zip(c).map(|(b, c)| b * c).sum();
                if basis.is_log() { s.exp() } else { s }
            }
        }
    }
    /// Every parameter in one vector (nonlinear first), the order [`Model::with_params`] takes.
    pub fn params(&self) -> Vec<f64> {
        match self {
            Model::Constant { value } => vec![*value],
            Model::Drive { devices, a } => devices.iter().flat_map(|d| d.to_vec()).chain(a.iter().cloned()).collect(),
            Model::Linear { c, .. } => c.clone(),
        }
    }
    pub fn with_params(&self, p: &[f64]) -> Model {
        match self {
            Model::Constant { .. } => Model::Constant { value: p[0] },
            Model::Drive { devices, .. } => {
                let nd = devices.len();
                Model::Drive {
                    devices: (0..nd).map(|k| Device::from_slice(&p[k * Device::NPAR..])).collect(),
                    a: p[nd * Device::NPAR..].to_vec(),
                }
            }
            Model::Linear { basis, .. } => Model::Linear { basis: *basis, c: p.to_vec() },
        }
    }
    /// dY/dT by a central difference of 1 K.
    pub fn d_dt(&self, v: f64, t_c: f64) -> f64 {
        (self.eval(v, t_c + 0.5) - self.eval(v, t_c - 0.5)) / 1.0
    }
}

pub fn drive_eval(devices: &[Device], a: &[f64], v: f64, t_c: f64) -> f64 {
    a[0] + devices.iter().zip(&a[1..]).map(|(d, ak)| ak * d.basis(v, t_c)).sum::<f64>()
}

/// The drive basis row [1, V/I_1, V/I_2, ...] at one point.
pub fn drive_row(devices: &[Device], v: f64, t_c: f64) -> Vec<f64> {
    std::iter::once(1.0).chain(devices.iter().map(|d| d.basis(v, t_c))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    fn dev() -> Device {
        Device { vth0: 0.45, kappa_mv: 1.0, s: 1.4, alpha: 1.4, m: 1.5 }
    }
    #[test]
    fn exponential_below_threshold_power_law_above() {
        let d = dev();
        // below threshold, 60 mV more supply multiplies the current by exp(0.06/(s*phi_t))
        let phi = K_OVER_Q * T0_K;
        let r = d.current(0.26, 25.0) / d.current(0.20, 25.0);
        assert!((r.ln() - 0.06 / (1.4 * phi)).abs() < 0.02, "{}", r.ln());
        // far above, I ~ (V - Vth)^alpha
        let r = d.current(3.45, 25.0) / d.current(1.95, 25.0);
        assert!((r.ln() - 1.4 * (3.0f64 / 1.5).ln()).abs() < 0.01, "{}", r.ln());
    }
    #[test]
    fn temperature_inversion_appears() {
        let d = dev();
        let m = Model::Drive { devices: vec![d], a: vec![0.0, 1.0] };
        // near threshold, hot is faster; at high supply, hot is slower
        assert!(m.d_dt(0.5, 25.0) < 0.0);
        assert!(m.d_dt(1.6, 25.0) > 0.0);
    }
    #[test]
    fn params_round_trip() {
        let m = Model::Drive { devices: vec![dev(), dev()], a: vec![0.1, 2.0, 3.0] };
        assert_eq!(m.with_params(&m.params()), m);
        let l = Model::Linear { basis: LinearBasis::LogLeakage, c: vec![1.0, 2.0, 0.0, 0.0, 0.0] };
        assert!((l.eval(0.0, 25.0) - (3.0f64).exp()).abs() < 1e-12);
    }
}
