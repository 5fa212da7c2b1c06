//! `zetherm energy ffbank`: a bank of sg13g2_dfrbpq_1 flops clocked with a data pattern of set
//! activity; energy per clock cycle against Vdd, split into clock, data and leakage energy.
//!
//! The clock period follows the flops: T = period_factor * clk->Q at each (Vdd, T). One deck
//! run per point gives, per cycle (templates/energy_ffbank.sp):
//!   E_A     = energy per cycle with the clock running and the data static
//!   E_B     = energy per cycle with the clock running and the data pattern applied (the total)
//!   E_leak  = Vdd * (static current of all three supplies, clock low) * T
//!   E_clock = E_A - E_leak,   E_data = E_B - E_A.
//! The model is the chain's form E = A Vdd^2 (1 + K exp(-Vdd/(m v_T))) (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.B: a block's
//! leakage, depth and activity lumped into one equivalent stage count), with m from the
//! inverter's devices and K fitted on the measured E_leak / (E_clock + E_data).

use anyhow::{Result, bail};
use serde::Serialize;

use super::fit::{FitReport, fit_leak_factor};
use super::model::{EnergyModel, thermal_voltage};
use super::sweep::{SweepMin, refine_grid, sweep_minimum};
use super::{list_num, RunConfig, chunks, round_v, rows, steps};
use crate::deck::{guess_delay, render, sp};
use crate::sim::{DeckInputs, DeckJob, RunStats, run_decks};

pub const CONV_TOL: f64 = 1e-3;
/// Maximum step of the first integral: T / BASE_STEPS.
pub const BASE_STEPS: usize = 50;
/// Up to T/1600. With the deck's old trtol=1 the 0.40 V pattern integral never converged (1.0e-3
/// from T/400 to T/800, 1.25e-3 from T/800 to T/1600): the edges were set by the loose
/// truncation-error control, not by the maximum step. At trtol=0.05 it converges at T/100.
pub const MAX_HALVINGS: usize = 5;
/// Clock cycles with the data static and with the pattern.
pub const QUIET_CYCLES: usize = 3;
pub const ACTIVE_CYCLES: usize = 8;
/// Supply range of the K fit (V).
pub const K_RANGE: (f64, f64) = (0.15, 0.40);

#[derive(Debug, Clone)]
pub struct BankOptions {
    pub flops: usize,
    /// fraction of (flop, cycle) slots whose D toggles
    pub activity: f64,
    /// clock period in units of clk->Q
    pub period_factor: f64,
}

impl Default for BankOptions {
    fn default() -> Self {
        BankOptions { flops: 8, activity: 0.5, period_factor: 10.0 }
    }
}

/// The data pattern: per flop its initial D and its D after each active cycle's data event.
/// Exactly round(activity * flops * cycles) toggles, flop 0 toggling first (clk->Q is measured
/// on it), the rest placed by a fixed pseudo-random order so that runs are reproducible.
pub fn pattern(flops: usize, cycles: usize, activity: f64) -> Result<Vec<Vec<u8>>> {
    if flops < 1 || !(activity > 0.0 && activity <= 1.0) {
        bail!("flop bank needs at least one flop and an activity in (0, 1], got {flops} flops, {activity}");
    }
    let slots = flops * cycles;
    let toggles = ((activity * slots as f64).round() as usize).max(1);
    // slot 0 = (flop 0, cycle 0) first, then a fixed LCG shuffle of the others
    let mut order: Vec<usize> = (1..slots).collect();
    let mut s: u64 = 0x2545_f491_4f6c_dd1d;
    for i in (1..order.len()).rev() {
        s = s.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        let j = ((s >> 33) as usize) % (i + 1);
        order.swap(i, j);
    }
    let mut toggle = vec![false; slots];
    toggle[0] = true;
    for &k in order.iter().take(toggles - 1) {
        toggle[k] = true;
    }
    let mut rows = Vec::new();
    for f in 0..flops {
        let mut d = (f % 2) as u8;
        let mut r = vec![d];
        for c in 0..cycles {
            if toggle[c * flops + f] {
                d ^= 1;
            }
            r.push(d);
        }
        rows.push(r);
    }
    Ok(rows)
}

/// The schedule in units of T (see the template's header).
struct Schedule {
    idle: (f64, f64),
    a: (f64, f64),
    b: (f64, f64),
    cq: f64,
    tstop: f64,
    clock: Vec<(f64, f64)>,
}

const RAMP: f64 = 0.02;

fn schedule() -> Schedule {
    let ka = 4usize;
    let kb = ka + QUIET_CYCLES;
    let kend = kb + ACTIVE_CYCLES;
    let mut pts = vec![(0.0, 0.0)];
    let cycles: Vec<usize> = [0usize, 1].into_iter().chain(ka..=kend).collect();
    for k in cycles {
        let r = k as f64 + 0.05;
        let f = k as f64 + 0.55;
        pts.extend([(r, 0.0), (r + RAMP, 1.0), (f, 1.0), (f + RAMP, 0.0)]);
    }
    Schedule {
        idle: (2.5, ka as f64),
        a: (ka as f64 + 0.5, kb as f64 + 0.5),
        b: (kb as f64 + 0.5, kend as f64 + 0.5),
        cq: kb as f64 + 1.0,
        tstop: kend as f64 + 0.6,
        clock: pts,
    }
}

fn wave(name: String, pts: &[(f64, f64)]) -> Wave {
    Wave {
        name,
        v0: pts[0].1.to_string(),
        times: pts.iter().map(|p| format!("{:.4}", p.0)).collect(),
        values: pts.iter().map(|p| p.1.to_string()).collect(),
    }
}

fn data_wave(row: &[u8]) -> Vec<(f64, f64)> {
    let kb = 4 + QUIET_CYCLES;
    let mut pts = vec![(0.0, row[0] as f64)];
    for (c, w) in row.windows(2).enumerate() {
        if w[0] != w[1] {
            let t = (kb + c) as f64 + 0.75;
            pts.push((t, w[0] as f64));
            pts.push((t + RAMP, w[1] as f64));
        }
    }
    pts.push((1e3, *row.last().unwrap() as f64));
    pts
}

#[derive(Serialize)]
struct Flop {
    i: usize,
}

/// A PWL stimulus in units of T
#[derive(Serialize)]
struct Wave {
    name: String,
    v0: String,
    times: Vec<String>,
    values: Vec<String>,
}

#[derive(Serialize)]
struct Ctx {
    nff: usize,
    flops: Vec<Flop>,
    waves: Vec<Wave>,
    corner: String,
    cell_netlist: String,
    vdd0: String,
    vdd_list: Vec<String>,
    temp_list: Vec<String>,
    guess_cq: Vec<String>,
    q_final: Vec<String>,
    idle0: String,
    idle1: String,
    a0: String,
    a1: String,
    b0: String,
    b1: String,
    cq_t: String,
    tstop_t: String,
    period_factor: String,
    scout_factor: String,
    scout_steps: usize,
    nsteps: usize,
    conv_tol: String,
    max_halvings: usize,
    max_tries: usize,
}

pub fn render_bank_deck(cfg: &RunConfig, o: &BankOptions, pts: &[(f64, f64)]) -> Result<String> {
    let pat = pattern(o.flops, ACTIVE_CYCLES, o.activity)?;
    let s = schedule();
    let ctx = Ctx {
        nff: o.flops,
        flops: (0..o.flops).map(|i| Flop { i }).collect(),
        waves: std::iter::once(wave("ck".into(), &s.clock))
            .chain(pat.iter().enumerate().map(|(i, r)| wave(format!("d{i}"), &data_wave(r))))
            .collect(),
        corner: cfg.corner.name().into(),
        cell_netlist: cfg.kit.stdcell_spice().display().to_string(),
        vdd0: sp(pts[0].0),
        vdd_list: pts.iter().map(|p| list_num(p.0)).collect(),
        temp_list: pts.iter().map(|p| list_num(p.1)).collect(),
        guess_cq: pts.iter().map(|p| list_num(guess_delay(p.0, p.1))).collect(),
        q_final: pat.iter().map(|r| r.last().unwrap().to_string()).collect(),
        idle0: s.idle.0.to_string(),
        idle1: s.idle.1.to_string(),
        a0: s.a.0.to_string(),
        a1: s.a.1.to_string(),
        b0: s.b.0.to_string(),
        b1: s.b.1.to_string(),
        cq_t: s.cq.to_string(),
        tstop_t: s.tstop.to_string(),
        period_factor: sp(o.period_factor),
        scout_factor: sp(4.0 * o.period_factor),
        scout_steps: 20,
        nsteps: BASE_STEPS,
        conv_tol: sp(CONV_TOL),
        max_halvings: MAX_HALVINGS,
        max_tries: 10,
    };
    render("energy_ffbank.sp", &ctx)
}

/// One simulated bank point, energies per clock cycle.
#[derive(Debug, Clone, Copy, Serialize)]
pub struct BankPoint {
    pub vdd: f64,
    pub temp: f64,
    pub period: f64,
    pub t_cq: f64,
    pub e_total: f64,
    pub e_clock: f64,
    pub e_data: f64,
    pub e_leak: f64,
    /// clock-buffer and data-buffer parts of E_B (J per cycle)
    pub e_clock_buffer: f64,
    pub e_data_buffer: f64,
    /// relative change of E_A and E_B on the last step halving
    pub conv_a: f64,
    pub conv_b: f64,
    pub steps_per_cycle: f64,
}

impl BankPoint {
    pub fn e_dynamic(&self) -> f64 {
        self.e_clock + self.e_data
    }
}

pub fn simulate(cfg: &RunConfig, o: &BankOptions, pts: &[(f64, f64)], what: &str) -> Result<(Vec<BankPoint>, RunStats)> {
    let inputs = DeckInputs::new(cfg.kit.model_files()?)?;
    let groups = chunks(pts, 2);
    let mut jobs = Vec::new();
    for g in &groups {
        let text = render_bank_deck(cfg, o, g)?;
        jobs.push(DeckJob {
            label: format!("energy ffbank {}x sg13g2_dfrbpq_1 {} {}", o.flops, cfg.corner, g.iter().map(|p| format!("{}V/{}C", p.0, p.1)).collect::<Vec<_>>().join(",")),
            key: inputs.key(&text),
            text,
            expected_points: g.len(),
        });
    }
    let (outs, stats) = run_decks(&cfg.kit, &cfg.cache, &jobs, cfg.jobs, what)?;
    let mut res = Vec::new();
    for (out, g) in outs.iter().zip(&groups) {
        let r = rows(out, "R")?;
        if r.len() != g.len() {
            bail!("{} of {} flop-bank points in {}", r.len(), g.len(), out.deck_path().display());
        }
        for x in r {
            // R ipt vv tt per tcq qa qb qac qbc qad qbd ia ic id qaprev qbprev nst (supply currents negative)
            let (v, t, per, tcq) = (x[1], x[2], x[3], x[4]);
            let (qa, qb, qbc, qbd) = (-x[5], -x[6], -x[8], -x[10]);
            let ist = -(x[11] + x[12] + x[13]);
            let (qaprev, qbprev) = (-x[14], -x[15]);
            let e_a = v * qa / QUIET_CYCLES as f64;
            let e_b = v * qb / ACTIVE_CYCLES as f64;
            let e_leak = v * ist * per;
            let p = BankPoint {
                vdd: round_v(v),
                temp: t,
                period: per,
                t_cq: tcq,
                e_total: e_b,
                e_clock: e_a - e_leak,
                e_data: e_b - e_a,
                e_leak,
                e_clock_buffer: v * qbc / ACTIVE_CYCLES as f64,
                e_data_buffer: v * qbd / ACTIVE_CYCLES as f64,
                conv_a: ((qa - qaprev) / qa).abs(),
                conv_b: ((qb - qbprev) / qb).abs(),
                steps_per_cycle: x[16],
            };
            if !(p.e_clock > 0.0 && p.e_data > 0.0 && p.e_leak > 0.0) {
                bail!("implausible flop-bank split {p:?} from {}", out.deck_path().display());
            }
            res.push(p);
        }
    }
    Ok((res, stats))
}

#[derive(Debug, Clone)]
pub struct BankTemp {
    pub temp: f64,
    pub points: Vec<BankPoint>,
    pub k: FitReport,
    /// A of the model: mean of E_dynamic / Vdd^2 over K_RANGE (J/V^2)
    pub a: f64,
    pub m: f64,
    pub model_vmin: Option<f64>,
    pub sweep: SweepMin,
}

impl BankTemp {
    pub fn model(&self) -> EnergyModel {
        EnergyModel { a: self.a, k: self.k.value, m: self.m, vt: thermal_voltage(self.temp) }
    }
}

pub struct BankOutcome {
    pub opts: BankOptions,
    pub temps: Vec<BankTemp>,
    pub stats: Vec<(String, RunStats)>,
}

pub fn coarse_grid(quick: bool) -> Vec<f64> {
    if quick {
        vec![0.18, 0.22, 0.26, 0.30, 0.35, 0.40, 0.60, 0.90, 1.20]
    } else {
        let mut v = steps(0.16, 0.40, 0.02);
        v.extend(steps(0.45, 0.60, 0.05));
        v.extend(steps(0.70, 1.20, 0.10));
        v
    }
}

/// Run the bank, refine around its minimum, fit K (with m from the inverter's devices at the
/// same temperature, `m_of`) and solve the model.
pub fn run(cfg: &RunConfig, o: &BankOptions, m_of: &dyn Fn(f64) -> Result<f64>) -> Result<BankOutcome> {
    let grid = coarse_grid(cfg.quick);
    let pts: Vec<(f64, f64)> = cfg.temps.iter().flat_map(|&t| grid.iter().map(move |&v| (v, t))).collect();
    let mut stats = Vec::new();
    eprintln!("energy ffbank: {} flops, activity {}, T = {} clk->Q: {} coarse points", o.flops, o.activity, o.period_factor, pts.len());
    let (mut all, s) = simulate(cfg, o, &pts, "energy ffbank (coarse)")?;
    stats.push(("flop bank coarse sweep".to_string(), s));
    let (half, step) = if cfg.quick { (0.02, 0.01) } else { (0.02, 0.005) };
    for round in 1..=super::chain::MAX_REFINE_ROUNDS {
        let mut extra = Vec::new();
        for &t in &cfg.temps {
            let low = all.iter().filter(|p| p.temp == t).min_by(|a, b| a.e_total.total_cmp(&b.e_total)).unwrap().vdd;
            for v in refine_grid(low, half, step, 0.12) {
                if !all.iter().any(|p| p.temp == t && (p.vdd - v).abs() < 1e-6) {
                    extra.push((v, t));
                }
            }
        }
        if extra.is_empty() {
            break;
        }
        eprintln!("energy ffbank: refinement round {round}: {} points around the minimum", extra.len());
        let (more, s) = simulate(cfg, o, &extra, &format!("energy ffbank (refined, round {round})"))?;
        all.extend(more);
        stats.push((format!("flop bank refined sweep, round {round}"), s));
    }
    all.sort_by(|a, b| a.temp.total_cmp(&b.temp).then(a.vdd.total_cmp(&b.vdd)));
    let mut temps = Vec::new();
    for &t in &cfg.temps {
        let points: Vec<BankPoint> = all.iter().filter(|p| p.temp == t).copied().collect();
        let m = m_of(t)?;
        let vt = thermal_voltage(t);
        let split: Vec<(f64, f64, f64)> = points.iter().map(|p| (p.vdd, p.e_dynamic(), p.e_leak)).collect();
        let k = fit_leak_factor(&split, m, vt, K_RANGE)?;
        let in_range: Vec<&BankPoint> = points.iter().filter(|p| p.vdd >= K_RANGE.0 - 1e-9 && p.vdd <= K_RANGE.1 + 1e-9).collect();
        let a = in_range.iter().map(|p| p.e_dynamic() / (p.vdd * p.vdd)).sum::<f64>() / in_range.len() as f64;
        let model = EnergyModel { a, k: k.value, m, vt };
        let model_vmin = model.vmin()?.map(|r| r.root);
        let curve: Vec<(f64, f64)> = points.iter().map(|p| (p.vdd, p.e_total)).collect();
        let sweep = sweep_minimum(&curve, 0.01).map_err(|e| anyhow::anyhow!("flop-bank sweep at {t} C: {e}"))?;
        temps.push(BankTemp { temp: t, points, k, a, m, model_vmin, sweep });
    }
    Ok(BankOutcome { opts: o.clone(), temps, stats })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pattern_has_the_set_activity_and_starts_with_flop_0() {
        let p = pattern(8, 8, 0.5).unwrap();
        let toggles: usize = p.iter().map(|r| r.windows(2).filter(|w| w[0] != w[1]).count()).sum();
        assert_eq!(toggles, 32);
        assert_ne!(p[0][0], p[0][1]);
        assert_eq!(pattern(8, 8, 0.5).unwrap(), p);
    }
}
