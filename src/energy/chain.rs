//! `zetherm energy chain`: a 50-stage sg13g2_inv_1 chain, one rising edge propagated through it
//! (the subthreshold design overview, Sec. II, The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A), at each (Vdd, T). Per point the deck integrates the chain's
//! supply current with gear integration, halving the maximum step until two integrals agree,
//! and integrates the short-circuit current (per stage the smaller of the nmos and pmos
//! channel currents). The energy is split as
//!
//!   E_window = Vdd * integral of I(vdd) over [edge, settled]          (measured)
//!   E_leak   = Vdd * I_static * t_d          (leakage over the propagation time t_d, the subthreshold design overview, Sec. II, eq. 2)
//!   E_active = E_window - Vdd * I_static * (window length)   (the switching charge alone)
//!   E(alpha) = alpha * E_active + E_leak      (one clock cycle lasts t_d; alpha of it switches)
//!
//! The supply grid is refined around each activity's minimum in a second round of decks.

use anyhow::{Result, bail};
use serde::Serialize;
use std::collections::BTreeMap;

use super::device::{DeviceData, tkey};
use super::fit::{DelayPoint, FitReport, fit_eta, fit_slope_factor};
use super::model::{EnergyModel, thermal_voltage};
use super::sweep::{SweepMin, refine_grid, sweep_minimum};
use super::{list_num, ALPHAS, RunConfig, chunks, round_v, rows, steps};
use crate::deck::{guess_delay, render, sp};
use crate::sim::{DeckInputs, DeckJob, RunStats, run_decks};

pub const STAGES: usize = 50;
/// Relative agreement of two successive step-halved integrals.
pub const CONV_TOL: f64 = 1e-3;
/// Maximum step of the first integral: window / BASE_STEPS.
pub const BASE_STEPS: usize = 1000;
pub const MAX_HALVINGS: usize = 4;
/// Rounds of re-centred refinement around the minima.
pub const MAX_REFINE_ROUNDS: usize = 4;
/// Supply range of the eta fit and of the model's C_S (V): the subthreshold region where the
/// minimum lies (the inverter's V_th is about 0.43 V at tt).
pub const ETA_RANGE: (f64, f64) = (0.15, 0.40);
/// Gate-voltage range of the m fit (V): the model needs exp(-Vdd/(m v_T)) = I(0)/I(Vdd) for
/// Vdd up to about the minimum.
pub const M_RANGE: (f64, f64) = (0.0, 0.30);

/// One simulated chain point.
#[derive(Debug, Clone, Copy, Serialize)]
pub struct ChainPoint {
    pub vdd: f64,
    pub temp: f64,
    /// propagation time through the chain, n0 50% to n50 50% (s)
    pub t_d: f64,
    /// length of the integration window (s)
    pub window: f64,
    /// Vdd * integral of the supply current over the window, at the finest step (J)
    pub e_window: f64,
    /// the same at twice that step (J)
    pub e_window_coarser: f64,
    /// max-step divisions of the window of the finest integral
    pub steps: f64,
    /// static supply current of the whole chain before the edge (A)
    pub i_static: f64,
    pub e_active: f64,
    pub e_leak: f64,
    /// short-circuit energy (J)
    pub e_sc: f64,
}

impl ChainPoint {
    pub fn t_p(&self) -> f64 {
        self.t_d / STAGES as f64
    }
    pub fn energy(&self, alpha: f64) -> f64 {
        alpha * self.e_active + self.e_leak
    }
    /// switched capacitance per stage from E_active = n C_S Vdd^2 / 2 (the subthreshold design overview, Sec. II, eq. 2)
    pub fn c_s(&self) -> f64 {
        2.0 * self.e_active / (STAGES as f64 * self.vdd * self.vdd)
    }
    pub fn convergence(&self) -> f64 {
        ((self.e_window - self.e_window_coarser) / self.e_window).abs()
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct VminRow {
    pub alpha: f64,
    pub n_eff: f64,
    pub model: Option<f64>,
    pub model_evaluations: usize,
    pub sweep: f64,
    pub sweep_lowest: (f64, f64),
    pub sweep_points: usize,
    /// SPICE energy at the sweep's lowest point and the model's at its Vmin (J)
    pub e_min_sweep: f64,
    pub e_min_model: Option<f64>,
}

/// Results at one temperature.
#[derive(Debug, Clone)]
pub struct ChainTemp {
    pub temp: f64,
    pub points: Vec<ChainPoint>,
    pub eta: FitReport,
    pub m: FitReport,
    pub m_n: FitReport,
    pub m_p: FitReport,
    /// C_S used by the model: mean over ETA_RANGE (F)
    pub c_s: f64,
    pub vmin: Vec<VminRow>,
    /// (Vdd of the point nearest the sweep Vmin at alpha = 1, E_sc / E_total there, E_sc / E_active there)
    pub sc_at_vmin: (f64, f64, f64),
    /// (Vdd, measured I_leak/I_on, model exp(-Vdd/(m v_T))) on the eta range
    pub ratio_check: Vec<(f64, f64, f64)>,
}

impl ChainTemp {
    pub fn model(&self, alpha: f64) -> EnergyModel {
        EnergyModel::chain(STAGES as f64, alpha, self.c_s, self.eta.value, self.m.value, self.temp)
    }
}

pub struct ChainOutcome {
    pub temps: Vec<ChainTemp>,
    pub stats: Vec<(String, RunStats)>,
}

/// The coarse supply grid: 10 mV steps through the subthreshold region, 50 mV above.
pub fn coarse_grid(quick: bool) -> Vec<f64> {
    if quick {
        vec![0.15, 0.18, 0.21, 0.24, 0.27, 0.30, 0.35, 0.40, 0.60, 0.90, 1.20]
    } else {
        let mut v = steps(0.15, 0.40, 0.01);
        v.extend(steps(0.45, 1.20, 0.05));
        v
    }
}

/// (half width, step) of the refined sweep around a minimum, and the parabola's half window.
fn refine_params(quick: bool) -> (f64, f64, f64) {
    if quick { (0.015, 0.005, 0.010) } else { (0.020, 0.0025, 0.010) }
}

#[derive(Serialize)]
struct Ctx {
    n: usize,
    stages: Vec<usize>,
    corner: String,
    cell_netlist: String,
    vdd0: String,
    vdd_list: Vec<String>,
    temp_list: Vec<String>,
    guess_tp: Vec<String>,
    conv_tol: String,
    nsteps: usize,
    max_halvings: usize,
    max_tries: usize,
    settle_stages: usize,
}

/// Starting guess for an inverter stage delay; the deck widens its window when too short.
fn guess_tp(vdd: f64, temp: f64) -> f64 {
    guess_delay(vdd, temp) / 5.0
}

pub fn render_chain_deck(cfg: &RunConfig, pts: &[(f64, f64)]) -> Result<String> {
    let ctx = Ctx {
        n: STAGES,
        stages: (1..=STAGES).collect(),
        corner: cfg.corner.name().into(),
        cell_netlist: cfg.kit.stdcell_spice().display().to_string(),
        vdd0: sp(pts[0].0),
        vdd_list: pts.iter().map(|p| list_num(p.0)).collect(),
        temp_list: pts.iter().map(|p| list_num(p.1)).collect(),
        guess_tp: pts.iter().map(|p| list_num(guess_tp(p.0, p.1))).collect(),
        conv_tol: sp(CONV_TOL),
        nsteps: BASE_STEPS,
        max_halvings: MAX_HALVINGS,
        max_tries: 8,
        settle_stages: 8,
    };
    render("energy_chain.sp", &ctx)
}

/// Simulate every (Vdd, T) given, a few points per deck.
pub fn simulate(cfg: &RunConfig, pts: &[(f64, f64)], what: &str) -> Result<(Vec<ChainPoint>, RunStats)> {
    let inputs = DeckInputs::new(cfg.kit.model_files()?)?;
    let mut jobs = Vec::new();
    let groups = chunks(pts, 3);
    for g in &groups {
        let text = render_chain_deck(cfg, g)?;
        jobs.push(DeckJob {
            label: format!("energy chain {} {}", cfg.corner, g.iter().map(|p| format!("{}V/{}C", p.0, p.1)).collect::<Vec<_>>().join(",")),
            key: inputs.key(&text),
            text,
            expected_points: g.len(),
        });
    }
    let (outs, stats) = run_decks(&cfg.kit, &cfg.cache, &jobs, cfg.jobs, what)?;
    let mut res = Vec::new();
    for (o, g) in outs.iter().zip(&groups) {
        let r = rows(o, "R")?;
        if r.len() != g.len() {
            bail!("{} of {} chain points in {}", r.len(), g.len(), o.deck_path().display());
        }
        for x in r {
            // R ipt vv tt td t0 tend qw qprev rel nst ist qsc iscst  (currents into the source: negative)
            let (v, t, td, t0, tend) = (x[1], x[2], x[3], x[4], x[5]);
            let (q, qprev, nst, ist, qsc, iscst) = (-x[6], -x[7], x[9], -x[10], x[11], x[12]);
            let window = tend - t0;
            let p = ChainPoint {
                vdd: round_v(v),
                temp: t,
                t_d: td,
                window,
                e_window: v * q,
                e_window_coarser: v * qprev,
                steps: nst,
                i_static: ist,
                e_active: v * (q - ist * window),
                e_leak: v * ist * td,
                e_sc: v * (qsc - iscst * window),
            };
            if !(p.e_active > 0.0 && p.e_leak > 0.0 && p.t_d > 0.0) {
                bail!("implausible chain point {p:?} from {}", o.deck_path().display());
            }
            res.push(p);
        }
    }
    Ok((res, stats))
}

/// Run the chain at every temperature, refine around each minimum, fit and solve.
pub fn run(cfg: &RunConfig) -> Result<ChainOutcome> {
    let grid = coarse_grid(cfg.quick);
    let pts: Vec<(f64, f64)> = cfg.temps.iter().flat_map(|&t| grid.iter().map(move |&v| (v, t))).collect();
    let mut stats = Vec::new();
    eprintln!("energy chain: {} coarse points ({} supplies x {} temperatures)", pts.len(), grid.len(), cfg.temps.len());
    let (mut all, s) = simulate(cfg, &pts, "energy chain (coarse)")?;
    stats.push(("chain coarse sweep".to_string(), s));

    // refined sweep around each activity's minimum, re-centred until the lowest point has
    // refined neighbours on both sides
    let (half, step, _) = refine_params(cfg.quick);
    for round in 1..=MAX_REFINE_ROUNDS {
        let mut extra: Vec<(f64, f64)> = Vec::new();
        for &t in &cfg.temps {
            for &a in &ALPHAS {
                let curve: Vec<(f64, f64)> = all.iter().filter(|p| p.temp == t).map(|p| (p.vdd, p.energy(a))).collect();
                let low = curve.iter().min_by(|x, y| x.1.total_cmp(&y.1)).unwrap().0;
                for v in refine_grid(low, half, step, 0.10) {
                    let have = all.iter().any(|p| p.temp == t && (p.vdd - v).abs() < 1e-6) || extra.contains(&(v, t));
                    if !have {
                        extra.push((v, t));
                    }
                }
            }
        }
        if extra.is_empty() {
            break;
        }
        eprintln!("energy chain: refinement round {round}: {} points around the minima", extra.len());
        let (more, s) = simulate(cfg, &extra, &format!("energy chain (refined, round {round})"))?;
        all.extend(more);
        stats.push((format!("chain refined sweep, round {round}"), s));
    }
    all.sort_by(|a, b| a.temp.total_cmp(&b.temp).then(a.vdd.total_cmp(&b.vdd)));

    let dev = super::device::measure(cfg, &grid, &cfg.temps)?;
    stats.push(("device currents".to_string(), dev.stats.clone()));
    let mut temps = Vec::new();
    for &t in &cfg.temps {
        let points: Vec<ChainPoint> = all.iter().filter(|p| p.temp == t).copied().collect();
        temps.push(analyse(cfg, t, points, &dev, &grid)?);
    }
    Ok(ChainOutcome { temps, stats })
}

fn analyse(cfg: &RunConfig, t: f64, points: Vec<ChainPoint>, dev: &DeviceData, grid: &[f64]) -> Result<ChainTemp> {
    let vt = thermal_voltage(t);
    let curve = dev.mean_curve(t)?;
    let m = fit_slope_factor(&curve, vt, M_RANGE)?;
    let raw = dev.curves.get(&tkey(t)).unwrap();
    let m_n = fit_slope_factor(&raw.iter().map(|c| (c.0, c.1)).collect::<Vec<_>>(), vt, M_RANGE)?;
    let m_p = fit_slope_factor(&raw.iter().map(|c| (c.0, c.2)).collect::<Vec<_>>(), vt, M_RANGE)?;
    // eta on the coarse grid, where the device currents were measured
    let mut dp = Vec::new();
    for p in points.iter().filter(|p| grid.iter().any(|g| (g - p.vdd).abs() < 1e-6)) {
        let d = dev.at(p.vdd, t)?;
        dp.push(DelayPoint { vdd: p.vdd, t_p: p.t_p(), c_s: p.c_s(), i_on: d.i_on() });
    }
    let eta = fit_eta(&dp, ETA_RANGE)?;
    let in_range: Vec<&DelayPoint> = dp.iter().filter(|p| p.vdd >= ETA_RANGE.0 - 1e-9 && p.vdd <= ETA_RANGE.1 + 1e-9).collect();
    let c_s = in_range.iter().map(|p| p.c_s).sum::<f64>() / in_range.len() as f64;
    let mut ratio_check = Vec::new();
    for p in &in_range {
        let d = dev.at(p.vdd, t)?;
        ratio_check.push((p.vdd, d.i_leak() / d.i_on(), (-p.vdd / (m.value * vt)).exp()));
    }

    let (_, _, pw) = refine_params(cfg.quick);
    let mut vmin = Vec::new();
    for &a in &ALPHAS {
        let curve: Vec<(f64, f64)> = points.iter().map(|p| (p.vdd, p.energy(a))).collect();
        let s: SweepMin = sweep_minimum(&curve, pw)
            .map_err(|e| anyhow::anyhow!("chain sweep at {t} C, alpha {a}: {e}"))?;
        let model = EnergyModel::chain(STAGES as f64, a, c_s, eta.value, m.value, t);
        let r = model.vmin()?;
        vmin.push(VminRow {
            alpha: a,
            n_eff: STAGES as f64 / a,
            model: r.as_ref().map(|r| r.root),
            model_evaluations: r.as_ref().map(|r| r.evaluations).unwrap_or(0),
            sweep: s.vmin,
            sweep_lowest: s.lowest,
            sweep_points: s.points,
            e_min_sweep: s.lowest.1,
            e_min_model: r.as_ref().map(|r| model.energy(r.root)),
        });
    }
    let v1 = vmin[0].sweep;
    let near = points.iter().min_by(|a, b| (a.vdd - v1).abs().total_cmp(&(b.vdd - v1).abs())).unwrap();
    let sc_at_vmin = (near.vdd, near.e_sc / near.energy(1.0), near.e_sc / near.e_active);
    Ok(ChainTemp { temp: t, points, eta, m, m_n, m_p, c_s, vmin, sc_at_vmin, ratio_check })
}

/// Per-temperature lookup used by the report.
pub fn by_temp(o: &ChainOutcome) -> BTreeMap<i64, &ChainTemp> {
    o.temps.iter().map(|t| (tkey(t.temp), t)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// ngspice reads `-40 -40` in a compose list as -80: negative temperatures must be
    /// parenthesised, and every list padded.
    #[test]
    fn negative_temperatures_survive_the_compose_list() {
        let cfg = RunConfig {
            kit: crate::kit::Kit::from_env().expect("the kit must be installed for the test suite"),
            corner: crate::point::ProcessCorner::Tt,
            temps: vec![-40.0],
            out: "unused".into(),
            cache: "unused".into(),
            jobs: 1,
            quick: true,
        };
        let d = render_chain_deck(&cfg, &[(0.2, -40.0), (0.3, -40.0)]).unwrap();
        assert!(d.contains("compose tlist values (-4.000000e1) (-4.000000e1) 0\n"), "{d}");
        assert!(d.contains("compose vlist values 2.000000e-1 3.000000e-1 0\n"));
        assert_eq!(d.matches(" sg13g2_inv_1\n").count(), STAGES + 3, "chain, two drivers and the load");
    }
}
