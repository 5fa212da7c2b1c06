//! A check of the energy-integral method on a circuit with a closed-form answer: a linear ramp
//! source charging C through R (templates/energy_rc.sp integrates it the way the chain deck
//! integrates its supply).

use anyhow::{Result, bail};
use serde::Serialize;
use std::path::Path;

use super::rows;
use crate::deck::{render, sp};
use crate::kit::Kit;
use crate::sim::{DeckInputs, DeckJob, run_decks};

/// Energy delivered by a source ramping linearly from 0 to `v` in `tr` (then holding) into R
/// in series with C, until fully settled:
/// E = C v^2 / 2 (stored) + R I0^2 [tr - 2 tau (1 - e^-a) + tau/2 (1 - e^-2a)] (dissipated during
/// the ramp, i = I0 (1 - e^(-t/tau)), I0 = C v / tr) + C/2 (R i(tr))^2 (dissipated as the
/// remaining difference decays), tau = R C, a = tr / tau. For tr -> 0 it tends to C v^2.
pub fn rc_ramp_energy(r: f64, c: f64, v: f64, tr: f64) -> f64 {
    let tau = r * c;
    let a = tr / tau;
    let i0 = c * v / tr;
    let ramp = r * i0 * i0 * (tr + 2.0 * tau * (-a).exp_m1() - 0.5 * tau * (-2.0 * a).exp_m1());
    let vr = -r * i0 * (-a).exp_m1();
    0.5 * c * v * v + ramp + 0.5 * c * vr * vr
}

#[derive(Serialize)]
struct Ctx {
    r: String,
    c: String,
    v: String,
    t0: String,
    t1: String,
    tend: String,
    nsteps: usize,
    conv_tol: String,
    max_halvings: usize,
}

/// Simulate the RC circuit and return (energy at the finest step, at twice that step, divisions).
/// The ramp starts at 0.1 tau; the window ends at 30 tau after the ramp.
pub fn rc_ramp_energy_spice(kit: &Kit, cache: &Path, r: f64, c: f64, v: f64, tr: f64) -> Result<(f64, f64, f64)> {
    let tau = r * c;
    let ctx = Ctx {
        r: sp(r),
        c: sp(c),
        v: sp(v),
        t0: sp(0.1 * tau),
        t1: sp(0.1 * tau + tr),
        tend: sp(0.1 * tau + tr + 30.0 * tau),
        nsteps: super::chain::BASE_STEPS,
        conv_tol: sp(super::chain::CONV_TOL),
        max_halvings: super::chain::MAX_HALVINGS,
    };
    let text = render("energy_rc.sp", &ctx)?;
    let inputs = DeckInputs::new(vec![])?;
    let job = DeckJob { label: "energy RC check".into(), key: inputs.key(&text), text, expected_points: 1 };
    let (outs, _) = run_decks(kit, cache, &[job], 1, "energy RC check")?;
    let r = rows(&outs[0], "R")?;
    if r.len() != 1 {
        bail!("RC check: {} result lines in {}", r.len(), outs[0].deck_path().display());
    }
    Ok((r[0][0], r[0][1], r[0][2]))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn closed_form_tends_to_cv2_for_a_step_and_to_cv2_over_2_for_a_slow_ramp() {
        let (r, c, v) = (1e3, 1e-12, 1.0);
        // a ramp of 1e-4 tau: within 1e-4 of a step's C v^2
        assert!((rc_ramp_energy(r, c, v, 1e-13) / (c * v * v) - 1.0).abs() < 1e-4);
        // adiabatic limit: dissipation ~ (tau/tr) C v^2
        let e = rc_ramp_energy(r, c, v, 1e-6);
        assert!((e / (c * v * v) - 0.5 - 1e-9 / 1e-6).abs() < 1e-5, "{e}");
    }
}
