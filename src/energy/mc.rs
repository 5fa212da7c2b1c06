//! `zetherm mc`: Monte Carlo of the 50-stage sg13g2_inv_1 chain with the kit's statistical
//! sections of cornerMOSlv.lib, and the statistical minimum-energy supply of the subthreshold design overview, Sec. IV.
//!
//! How the kit varies its devices (read from the kit, see README "zetherm mc"):
//! - `mos_tt_mismatch` includes `sg13g2_moslv_mod_mismatch.lib`, whose `sg13_lv_nmos`/`_pmos`
//!   subcircuits give every instance its own `agauss()` draws of w, l (sigma `*_dw_mm` 4 nm,
//!   `*_dl_mm` 2 nm), delvto (sigma `*_delvto_mm / sqrt(m l w / um^2)`, 3.9 mV um nmos,
//!   2.2 mV um pmos) and factuo (0.5% / 0.33% um), enabled by the instance parameter `mm_ok = 1`.
//!   This is local (within-die) random variation: the RDF the paper's Sec. IV treats.
//! - `mos_tt_stat` (tt only) includes `sg13g2_moslv_stat.lib`: one `gauss(norm, sigma,
//!   num_sigmas)` draw per model parameter (vfbo, ctl, muew, dphib*, thesat*, toxo, cj*) shared
//!   by every device of the deck: global (die-to-die) variation.
//!
//! ngspice evaluates these random functions when it reads the netlist. The deck seeds the
//! generator once (`setseed`) and calls `mc_source` at the head of every sample, which re-reads
//! the netlist and draws fresh values; everything else (supply, temperature, saves) is set
//! again after it. Samples are cut into decks of [`CHUNK`] with seed `seed * 101 + chunk`, so a
//! given (seed, sample index) is the same die whatever N is and however many processes run.
//!
//! The statistics (the subthreshold design overview, Sec. IV, equations rebuilt from its text):
//! - the circuit is p identical chains of n stages, N = p n gates; path delays are lognormal
//!   (the text: V_th normal => subthreshold current and delay lognormal). The circuit delay is
//!   t_dm = max(t_d1 .. t_dp) (eq. 5); we take its worst case t_dly as the quantile of t_dm at
//!   Phi(3) = 99.865% ("3 sigma"): for p iid lognormal paths that is
//!   exp(mu + z sigma) with z = Phi^-1(Phi(3)^(1/p)) (exact for the max of iid paths, in place
//!   of the Clark moment matching of the paper's [10]).
//! - worst-case leakage I_leak,M: the 3-sigma point of the sum of p independent chain
//!   leakages, p mu_L + 3 sqrt(p) sigma_L.
//! - A_stat = I_leak,M t_dly / (N I_leak0 t_d,nom) (the equation after eq. 6), with I_leak0 the
//!   nominal leakage per gate and t_d,nom the nominal chain delay, both from a deck on the
//!   plain section (`mos_tt`), so N I_leak0 = p I_chain,nom.
//! - Vmin,stat: eq. 3 with n multiplied by A_stat, i.e. the leakage factor K of
//!   [`EnergyModel`] multiplied by A_stat, solved for dE/dVdd = 0 with the same Brent root
//!   finder (`model.rs`, `root.rs`); C_S, eta and m come from `energy chain` at the same
//!   temperature (`fit.rs`). A_stat depends on Vdd; Vmin,stat is the fixed point
//!   V = Vmin(A_stat(V)) with ln A_stat interpolated linearly between measured supplies.

use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;

use super::chain::{self, STAGES};
use super::model::EnergyModel;
use super::root::brent;
use super::{RunConfig, list_num, rows};
use crate::deck::{guess_delay, render, sp};
use crate::sim::{DeckInputs, DeckJob, RunStats, run_decks};

/// Samples per deck (fixed: it fixes which seed a sample gets).
pub const CHUNK: usize = 10;
/// Maximum step of the transient: window / STEPS.
pub const STEPS: usize = 1000;
/// Logic depths of the sigma/mean table.
pub const DEPTHS: [usize; 6] = [1, 2, 5, 10, 20, 50];
/// Bootstrap resamples for the confidence intervals.
pub const BOOT: usize = 2000;
/// The worst-case level: Phi(3).
pub const WORST_SIGMA: f64 = 3.0;

/// Refuse sample counts outside the specification's 50 to 200 (spec/limits.toml `mc`).
pub fn check_samples(n: usize) -> Result<()> {
    let m = &crate::spec::limits().mc;
    let (lo, hi) = (m.samples_min.value, m.samples_max.value);
    if !(lo..=hi).contains(&(n as f64)) {
        bail!("--samples {n} refused: zetherm mc takes {lo} to {hi} samples");
    }
    Ok(())
}

/// The repeatability gate: a run of a fixed seed must repeat the reference report byte for
/// byte (spec/limits.toml `mc.repeat_differing_bytes`). The error names the first line that
/// differs.
pub fn check_repeat(report: &str, reference: &str, reference_path: &std::path::Path) -> Result<()> {
    let allowed = crate::spec::limits().mc.repeat_differing_bytes.value as usize;
    let differing = report.bytes().zip(reference.bytes()).filter(|(a, b)| a != b).count() + report.len().abs_diff(reference.len());
    if differing <= allowed {
        return Ok(());
    }
    let line = report.lines().zip(reference.lines()).position(|(a, b)| a != b).unwrap_or(report.lines().count().min(reference.lines().count()));
    bail!(
        "the report differs from {} in {differing} bytes, first at line {}: the same seed must repeat every number",
        reference_path.display(),
        line + 1
    )
}

/// Which statistical section of cornerMOSlv.lib.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
pub enum Variation {
    /// per-instance mismatch (`mos_<corner>_mismatch`)
    Mismatch,
    /// global model-parameter variation (`mos_tt_stat`, tt only)
    Global,
}

impl Variation {
    pub fn parse(s: &str) -> Result<Variation> {
        match s {
            "mismatch" | "local" => Ok(Variation::Mismatch),
            "stat" | "global" => Ok(Variation::Global),
            _ => bail!("--variation '{s}' refused: mismatch (per device) or global (the kit's mos_tt_stat)"),
        }
    }
    pub fn section(&self, corner: &str) -> Result<String> {
        match self {
            Variation::Mismatch => Ok(format!("mos_{corner}_mismatch")),
            Variation::Global if corner == "tt" => Ok("mos_tt_stat".into()),
            Variation::Global => bail!("the kit has a statistical section for tt only (mos_tt_stat), not {corner}"),
        }
    }
}

#[derive(Debug, Clone)]
pub struct McOptions {
    pub samples: usize,
    pub seed: u32,
    pub vdds: Vec<f64>,
    pub temp: f64,
    pub variation: Variation,
    /// paths p of the circuit
    pub paths: Vec<usize>,
    /// skip the energy-model fit (no Vmin,stat)
    pub no_vmin: bool,
}

/// Seed of chunk `c`.
pub fn chunk_seed(seed: u32, c: usize) -> u64 {
    seed as u64 * 101 + c as u64
}

#[derive(Serialize)]
struct Ctx {
    n: usize,
    stages: Vec<usize>,
    nodes: Vec<usize>,
    section: String,
    mc: bool,
    seed: u64,
    samples: usize,
    cell_netlist: String,
    vdd0: String,
    vdd_list: Vec<String>,
    guess_tp: Vec<String>,
    temp: String,
    steps: usize,
    max_tries: usize,
    final_level: usize,
}

/// `guess_tp`: the stage-delay guess per supply that sets the window (the nominal deck's own
/// result for the Monte Carlo decks, so that no sample needs a widened retry).
pub fn render_mc_deck(cfg: &RunConfig, section: &str, mc: bool, seed: u64, samples: usize, vdds: &[f64], guess_tp: &[f64], temp: f64) -> Result<String> {
    let ctx = Ctx {
        n: STAGES,
        stages: (1..=STAGES).collect(),
        nodes: (0..=STAGES).collect(),
        section: section.into(),
        mc,
        seed,
        samples,
        cell_netlist: cfg.kit.stdcell_spice().display().to_string(),
        vdd0: sp(vdds[0]),
        vdd_list: vdds.iter().map(|&v| list_num(v)).collect(),
        guess_tp: guess_tp.iter().map(|&g| list_num(g)).collect(),
        temp: list_num(temp),
        steps: STEPS,
        max_tries: 6,
        final_level: if STAGES % 2 == 0 { 1 } else { 0 },
    };
    render("mc_chain.sp", &ctx)
}

/// One sample at one supply.
#[derive(Debug, Clone, Serialize)]
pub struct Sample {
    pub index: usize,
    pub vdd: f64,
    /// static supply current of the chain before the edge (A, positive)
    pub i_leak: f64,
    /// 50% crossing time of n0 .. n50 (s)
    pub cross: Vec<f64>,
}

impl Sample {
    pub fn chain_delay(&self) -> f64 {
        self.cross[STAGES] - self.cross[0]
    }
    /// delay through the first `n` stages
    pub fn depth_delay(&self, n: usize) -> f64 {
        self.cross[n] - self.cross[0]
    }
    pub fn stage_delays(&self) -> Vec<f64> {
        self.cross.windows(2).map(|w| w[1] - w[0]).collect()
    }
}

fn parse_samples(o: &crate::sim::DeckOutcome, offset: usize) -> Result<Vec<Sample>> {
    let mut v = Vec::new();
    for r in rows(o, "R")? {
        if r.len() != 4 + STAGES + 1 {
            bail!("result line with {} fields in {}", r.len(), o.deck_path().display());
        }
        let s = Sample { index: offset + r[0] as usize, vdd: super::round_v(r[1]), i_leak: -r[3], cross: r[4..].to_vec() };
        if !(s.i_leak > 0.0) || s.stage_delays().iter().any(|d| !(*d > 0.0)) {
            bail!("implausible sample {} at {} V (leakage {:e}, non-increasing crossings) in {}", s.index, s.vdd, s.i_leak, o.deck_path().display());
        }
        v.push(s);
    }
    Ok(v)
}

/// Inverse of the standard normal CDF (Acklam's rational approximation, refined by one
/// Halley step on erfc; relative error below 1e-12).
pub fn inv_phi(p: f64) -> f64 {
    assert!(p > 0.0 && p < 1.0, "inv_phi({p})");
    const A: [f64; 6] = [-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02, 1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00];
    const B: [f64; 5] = [-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02, 6.680131188771972e+01, -1.328068155288572e+01];
    const C: [f64; 6] = [-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00, -2.549732539343734e+00, 4.374664141464968e+00, 2.938163982698783e+00];
    const D: [f64; 4] = [7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00, 3.754408661907416e+00];
    let pl = 0.02425;
    let x = if p < pl {
        let q = (-2.0 * p.ln()).sqrt();
        (((((C[0] * q + C[1]) * q + C[2]) * q + C[3]) * q + C[4]) * q + C[5]) / ((((D[0] * q + D[1]) * q + D[2]) * q + D[3]) * q + 1.0)
    } else if p <= 1.0 - pl {
        let q = p - 0.5;
        let r = q * q;
        (((((A[0] * r + A[1]) * r + A[2]) * r + A[3]) * r + A[4]) * r + A[5]) * q / (((((B[0] * r + B[1]) * r + B[2]) * r + B[3]) * r + B[4]) * r + 1.0)
    } else {
        let q = (-2.0 * (1.0 - p).ln()).sqrt();
        -(((((C[0] * q + C[1]) * q + C[2]) * q + C[3]) * q + C[4]) * q + C[5]) / ((((D[0] * q + D[1]) * q + D[2]) * q + D[3]) * q + 1.0)
    };
    let e = phi(x) - p;
    let u = e * (2.0 * std::f64::consts::PI).sqrt() * (x * x / 2.0).exp();
    x - u / (1.0 + x * u / 2.0)
}

/// Standard normal CDF.
pub fn phi(x: f64) -> f64 {
    0.5 * erfc(-x / std::f64::consts::SQRT_2)
}

/// Complementary error function (W. J. Cody's rational approximations via the
/// Numerical-Recipes erfc Chebyshev form; relative error below 1.2e-7 is refined by the
/// Halley step in inv_phi to the accuracy needed here).
fn erfc(x: f64) -> f64 {
    let z = x.abs();
    let t = 1.0 / (1.0 + 0.5 * z);
    let r = t * (-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277))))))))).exp();
    if x >= 0.0 { r } else { 2.0 - r }
}

fn mean_sd(x: &[f64]) -> (f64, f64) {
    let n = x.len() as f64;
    let m = x.iter().sum::<f64>() / n;
    let v = x.iter().map(|a| (a - m) * (a - m)).sum::<f64>() / (n - 1.0);
    (m, v.sqrt())
}

/// Sigma multiple z of the worst-case of the max of p iid normal variables at level Phi(3).
pub fn max_sigma_multiple(p: usize) -> f64 {
    inv_phi(phi(WORST_SIGMA).powf(1.0 / p as f64))
}

/// Nominal reference: chain delay and chain leakage of the plain section.
#[derive(Debug, Clone, Copy, Serialize)]
pub struct Nominal {
    pub t_d: f64,
    pub i_chain: f64,
}

/// A_stat and its parts for p paths.
#[derive(Debug, Clone, Copy, Serialize)]
pub struct AStat {
    pub p: usize,
    pub n_gates: usize,
    pub z_delay: f64,
    pub t_dly: f64,
    pub i_leak_m: f64,
    pub a_stat: f64,
}

/// the subthreshold design overview, Sec. IV: A_stat = I_leak,M t_dly / (N I_leak0 t_d,nom), N = p n, I_leak0 = I_chain,nom / n.
pub fn a_stat_formula(i_leak_m: f64, t_dly: f64, n_gates: usize, i_leak0: f64, t_d_nom: f64) -> f64 {
    i_leak_m * t_dly / (n_gates as f64 * i_leak0 * t_d_nom)
}

/// A_stat from chain delays and chain leakages of the samples.
pub fn a_stat(delays: &[f64], leaks: &[f64], nom: Nominal, p: usize) -> AStat {
    let ln: Vec<f64> = delays.iter().map(|d| d.ln()).collect();
    let (mu, s) = mean_sd(&ln);
    let z = max_sigma_multiple(p);
    let t_dly = (mu + z * s).exp();
    let (ml, sl) = mean_sd(leaks);
    let pf = p as f64;
    let i_leak_m = pf * ml + WORST_SIGMA * pf.sqrt() * sl;
    let n_gates = p * STAGES;
    let i_leak0 = nom.i_chain / STAGES as f64;
    AStat { p, n_gates, z_delay: z, t_dly, i_leak_m, a_stat: a_stat_formula(i_leak_m, t_dly, n_gates, i_leak0, nom.t_d) }
}

/// splitmix64: the bootstrap's own deterministic generator.
pub struct SplitMix(pub u64);
impl SplitMix {
    pub fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^ (z >> 31)
    }
    pub fn below(&mut self, n: usize) -> usize {
        (self.next() % n as u64) as usize
    }
}

/// 95% percentile bootstrap interval of A_stat (resampling dies: delay and leakage together).
pub fn a_stat_interval(delays: &[f64], leaks: &[f64], nom: Nominal, p: usize, seed: u64) -> (f64, f64) {
    let mut rng = SplitMix(seed ^ 0x5EED);
    let n = delays.len();
    let mut v = Vec::with_capacity(BOOT);
    let (mut d, mut l) = (vec![0.0; n], vec![0.0; n]);
    for _ in 0..BOOT {
        for i in 0..n {
            let k = rng.below(n);
            d[i] = delays[k];
            l[i] = leaks[k];
        }
        v.push(a_stat(&d, &l, nom, p).a_stat);
    }
    v.sort_by(|a, b| a.total_cmp(b));
    (v[(BOOT as f64 * 0.025) as usize], v[(BOOT as f64 * 0.975) as usize - 1])
}

/// Results at one supply.
#[derive(Debug, Clone, Serialize)]
pub struct SupplyStats {
    pub vdd: f64,
    pub nominal: Nominal,
    pub delay_mean: f64,
    pub delay_sd: f64,
    pub leak_mean: f64,
    pub leak_sd: f64,
    /// per-stage delay: mean and sd over all stages and samples
    pub stage_mean: f64,
    pub stage_sd: f64,
    /// sigma/mean of the delay through the first n stages, for n in DEPTHS
    pub depth_cv: Vec<(usize, f64)>,
    /// (A_stat, 95% interval) per p
    pub a_stat: Vec<(AStat, (f64, f64))>,
}

#[derive(Debug, Clone, Serialize)]
pub struct VminStat {
    pub p: usize,
    /// Vmin of the model at A_stat of each measured supply: (Vdd of A_stat, A_stat, Vmin)
    pub per_supply: Vec<(f64, f64, Option<f64>)>,
    /// the fixed point V = Vmin(A_stat(V)), if the measured supplies bracket it
    pub fixed_point: Option<(f64, f64)>,
    /// the same at the ends of the 95% interval of A_stat (lower, upper)
    pub fixed_point_band: (Option<f64>, Option<f64>),
}

pub struct McOutcome {
    pub samples: Vec<Sample>,
    pub supplies: Vec<SupplyStats>,
    pub model: Option<(EnergyModel, f64)>,
    pub vmin_stat: Vec<VminStat>,
    pub stats: Vec<(String, RunStats)>,
    pub section: String,
}

/// Run the nominal and Monte Carlo decks and evaluate.
pub fn run(cfg: &RunConfig, o: &McOptions) -> Result<McOutcome> {
    check_samples(o.samples)?;
    if o.vdds.is_empty() {
        bail!("no supply given");
    }
    let (vlo, vhi) = (crate::spec::limits().mc.vdd_min.value, crate::point::vdd_range().1);
    for &v in &o.vdds {
        if !(vlo..=vhi).contains(&v) {
            bail!("supply {v} V refused: zetherm mc takes {vlo} V to {vhi} V");
        }
    }
    let (tlo, thi) = crate::point::temp_range();
    if !(tlo..=thi).contains(&o.temp) {
        bail!("temperature {} C refused: {tlo} C to {thi} C", o.temp);
    }
    let section = o.variation.section(cfg.corner.name())?;
    let inputs = DeckInputs::new(cfg.kit.model_files()?)?;
    let mut stats = Vec::new();

    // nominal reference on the plain section
    let nom_text = render_mc_deck(cfg, &format!("mos_{}", cfg.corner.name()), false, 0, 1, &o.vdds, &o.vdds.iter().map(|&v| guess_delay(v, o.temp) / 5.0).collect::<Vec<_>>(), o.temp)?;
    let nom_job = DeckJob { label: format!("mc nominal chain mos_{} {} C", cfg.corner, o.temp), key: inputs.key(&nom_text), text: nom_text, expected_points: o.vdds.len() };
    let (nom_out, s) = run_decks(&cfg.kit, &cfg.cache, &[nom_job], 1, "mc nominal")?;
    stats.push(("nominal chain".to_string(), s));
    let nom_samples = parse_samples(&nom_out[0], 0)?;
    if nom_samples.len() != o.vdds.len() {
        bail!("{} of {} nominal points in {}", nom_samples.len(), o.vdds.len(), nom_out[0].deck_path().display());
    }

    // the nominal stage delay, rounded to 3 digits so that the deck text (and its cache key)
    // does not depend on the last digits of the nominal run
    let guess: Vec<f64> = nom_samples.iter().map(|s| format!("{:.2e}", s.chain_delay() / STAGES as f64).parse().unwrap()).collect();
    let nchunks = o.samples.div_ceil(CHUNK);
    let mut jobs = Vec::new();
    for c in 0..nchunks {
        let k = CHUNK.min(o.samples - c * CHUNK);
        let text = render_mc_deck(cfg, &section, true, chunk_seed(o.seed, c), k, &o.vdds, &guess, o.temp)?;
        jobs.push(DeckJob {
            label: format!("mc chain {section} seed {} samples {}..{}", o.seed, c * CHUNK, c * CHUNK + k - 1),
            key: inputs.key(&text),
            text,
            expected_points: k * o.vdds.len(),
        });
    }
    let (outs, s) = run_decks(&cfg.kit, &cfg.cache, &jobs, cfg.jobs, "mc chain")?;
    stats.push((format!("{} Monte Carlo samples, {} supplies", o.samples, o.vdds.len()), s));
    let mut samples = Vec::new();
    for (c, out) in outs.iter().enumerate() {
        let k = CHUNK.min(o.samples - c * CHUNK);
        let v = parse_samples(out, c * CHUNK)?;
        if v.len() != k * o.vdds.len() {
            bail!("{} of {} sample points in {}", v.len(), k * o.vdds.len(), out.deck_path().display());
        }
        samples.extend(v);
    }

    let mut supplies = Vec::new();
    for (iv, &vdd) in o.vdds.iter().enumerate() {
        let vdd = super::round_v(vdd);
        let ns = &nom_samples[iv];
        let nominal = Nominal { t_d: ns.chain_delay(), i_chain: ns.i_leak };
        let at: Vec<&Sample> = samples.iter().filter(|s| s.vdd == vdd).collect();
        supplies.push(supply_stats(vdd, nominal, &at, &o.paths, o.seed)?);
    }

    let mut model = None;
    let mut vmin_stat = Vec::new();
    if !o.no_vmin {
        let mcfg = RunConfig { temps: vec![o.temp], quick: true, ..cfg.clone() };
        let ch = chain::run(&mcfg).context("energy chain run for the model's C_S, eta and m")?;
        stats.extend(ch.stats.clone());
        let t = ch.temps.first().ok_or_else(|| anyhow!("energy chain returned no temperature"))?;
        let m = t.model(1.0);
        let v0 = m.vmin()?.map(|r| r.root).ok_or_else(|| anyhow!("the nominal model has no minimum at {} C", o.temp))?;
        model = Some((m, v0));
        for (ip, &p) in o.paths.iter().enumerate() {
            vmin_stat.push(vmin_stat_for(&m, &supplies, ip, p)?);
        }
    }
    Ok(McOutcome { samples, supplies, model, vmin_stat, stats, section })
}

fn supply_stats(vdd: f64, nominal: Nominal, at: &[&Sample], paths: &[usize], seed: u32) -> Result<SupplyStats> {
    if at.len() < 2 {
        bail!("fewer than two samples at {vdd} V");
    }
    let delays: Vec<f64> = at.iter().map(|s| s.chain_delay()).collect();
    let leaks: Vec<f64> = at.iter().map(|s| s.i_leak).collect();
    let stages: Vec<f64> = at.iter().flat_map(|s| s.stage_delays()).collect();
    let (dm, ds) = mean_sd(&delays);
    let (lm, ls) = mean_sd(&leaks);
    let (sm, ss) = mean_sd(&stages);
    let depth_cv = DEPTHS
        .iter()
        .map(|&n| {
            let d: Vec<f64> = at.iter().map(|s| s.depth_delay(n)).collect();
            let (m, s) = mean_sd(&d);
            (n, s / m)
        })
        .collect();
    let a_stat = paths
        .iter()
        .map(|&p| (a_stat(&delays, &leaks, nominal, p), a_stat_interval(&delays, &leaks, nominal, p, seed as u64 * 7919 + p as u64)))
        .collect();
    Ok(SupplyStats { vdd, nominal, delay_mean: dm, delay_sd: ds, leak_mean: lm, leak_sd: ls, stage_mean: sm, stage_sd: ss, depth_cv, a_stat })
}

/// Vmin of the model with its leakage factor multiplied by `a`.
pub fn vmin_with(m: &EnergyModel, a: f64) -> Result<Option<f64>> {
    let ms = EnergyModel { k: m.k * a, ..*m };
    Ok(ms.vmin()?.map(|r| r.root))
}

/// ln A interpolated linearly in V between the points (clamped at the ends).
pub fn interp_ln(pts: &[(f64, f64)], v: f64) -> f64 {
    let mut p: Vec<(f64, f64)> = pts.to_vec();
    p.sort_by(|a, b| a.0.total_cmp(&b.0));
    if v <= p[0].0 {
        return p[0].1.ln();
    }
    if v >= p[p.len() - 1].0 {
        return p[p.len() - 1].1.ln();
    }
    for w in p.windows(2) {
        if v <= w[1].0 {
            let f = (v - w[0].0) / (w[1].0 - w[0].0);
            return w[0].1.ln() * (1.0 - f) + w[1].1.ln() * f;
        }
    }
    unreachable!()
}

/// The fixed point V = Vmin(A(V)) over the measured supply range, if bracketed.
pub fn fixed_point(m: &EnergyModel, pts: &[(f64, f64)]) -> Result<Option<(f64, f64)>> {
    let lo = pts.iter().map(|p| p.0).fold(f64::INFINITY, f64::min);
    let hi = pts.iter().map(|p| p.0).fold(f64::NEG_INFINITY, f64::max);
    let g = |v: f64| -> f64 {
        match vmin_with(m, interp_ln(pts, v).exp()) {
            Ok(Some(x)) => x - v,
            _ => f64::NAN,
        }
    };
    if pts.len() < 2 {
        return Ok(None);
    }
    let (ga, gb) = (g(lo), g(hi));
    if !(ga.is_finite() && gb.is_finite()) || ga.signum() == gb.signum() {
        return Ok(None);
    }
    let r = brent(g, lo, hi, 1e-6, 200)?;
    Ok(Some((r.root, interp_ln(pts, r.root).exp())))
}

fn vmin_stat_for(m: &EnergyModel, sup: &[SupplyStats], ip: usize, p: usize) -> Result<VminStat> {
    let mut per_supply = Vec::new();
    for s in sup {
        let a = s.a_stat[ip].0.a_stat;
        per_supply.push((s.vdd, a, vmin_with(m, a)?));
    }
    let pts: Vec<(f64, f64)> = sup.iter().map(|s| (s.vdd, s.a_stat[ip].0.a_stat)).collect();
    let lo: Vec<(f64, f64)> = sup.iter().map(|s| (s.vdd, s.a_stat[ip].1.0)).collect();
    let hi: Vec<(f64, f64)> = sup.iter().map(|s| (s.vdd, s.a_stat[ip].1.1)).collect();
    Ok(VminStat {
        p,
        per_supply,
        fixed_point: fixed_point(m, &pts)?,
        fixed_point_band: (fixed_point(m, &lo)?.map(|x| x.0), fixed_point(m, &hi)?.map(|x| x.0)),
    })
}

/// Markdown report.
pub fn markdown(o: &McOutcome, opt: &McOptions, corner: &str) -> String {
    use std::fmt::Write as _;
    let mut s = String::new();
    let _ = writeln!(s, "# zetherm mc: 50 x sg13g2_inv_1, {} ({}), {} C\n", o.section, corner, opt.temp);
    let _ = writeln!(s, "samples {}, seed {}, variation {:?}, supplies {:?} V\n", opt.samples, opt.seed, opt.variation, opt.vdds);
    let (mlo, mhi) = crate::point::model_temp_range();
    if !(mlo..=mhi).contains(&opt.temp) {
        let _ = writeln!(s, "EXTRAPOLATED: {} C lies outside the models' qualified {mlo} C to {mhi} C.\n", opt.temp);
    }
    let _ = writeln!(s, "Worst case: delay = quantile Phi(3) = 99.865% of the max of p lognormal chain delays (sigma multiple z in ln t); leakage = p mu + 3 sqrt(p) sigma of chain leakage. A_stat interval: 95% bootstrap ({BOOT} resamples of dies).\n");
    let _ = writeln!(s, "## Per supply\n");
    let _ = writeln!(s, "| Vdd (V) | t_d,nom (s) | delay mean (s) | sigma/mean | stage delay mean (s) | stage sigma/mean | I_chain,nom (pA) | leak mean (pA) | leak sigma/mean |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|");
    for u in &o.supplies {
        let _ = writeln!(
            s,
            "| {} | {:.4e} | {:.4e} | {:.4} | {:.4e} | {:.4} | {:.3} | {:.3} | {:.4} |",
            u.vdd,
            u.nominal.t_d,
            u.delay_mean,
            u.delay_sd / u.delay_mean,
            u.stage_mean,
            u.stage_sd / u.stage_mean,
            u.nominal.i_chain * 1e12,
            u.leak_mean * 1e12,
            u.leak_sd / u.leak_mean
        );
    }
    let _ = writeln!(s, "\n## A_stat\n");
    let _ = writeln!(s, "| Vdd (V) | p | N | z (delay) | t_dly / t_d,nom | I_leak,M / (N I_leak0) | A_stat | 95% interval |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|");
    for u in &o.supplies {
        for (a, (lo, hi)) in &u.a_stat {
            let _ = writeln!(
                s,
                "| {} | {} | {} | {:.3} | {:.4} | {:.4} | {:.4} | {:.4} - {:.4} |",
                u.vdd,
                a.p,
                a.n_gates,
                a.z_delay,
                a.t_dly / u.nominal.t_d,
                a.i_leak_m / (a.p as f64 * u.nominal.i_chain),
                a.a_stat,
                lo,
                hi
            );
        }
    }
    let _ = writeln!(s, "\n## Sigma/mean of delay against logic depth n (first n stages)\n");
    let _ = write!(s, "| n |");
    for u in &o.supplies {
        let _ = write!(s, " {} V |", u.vdd);
    }
    let _ = write!(s, "\n|---|");
    for _ in &o.supplies {
        let _ = write!(s, "---|");
    }
    let _ = writeln!(s);
    for (i, n) in DEPTHS.iter().enumerate() {
        let _ = write!(s, "| {n} |");
        for u in &o.supplies {
            let _ = write!(s, " {:.4} |", u.depth_cv[i].1);
        }
        let _ = writeln!(s);
    }
    if let Some((m, v0)) = &o.model {
        let _ = writeln!(s, "\n## Vmin,stat (alpha = 1, n = 50)\n");
        let _ = writeln!(s, "Model of `energy chain --quick` at {} C: C_S {:.4e} F, K = 2 eta n {:.1}, m {:.4}. Nominal Vmin (A_stat = 1): **{:.1} mV**.\n", opt.temp, 2.0 * m.a / STAGES as f64, m.k, m.m, v0 * 1e3);
        let _ = writeln!(s, "| p | A_stat from Vdd (V) | A_stat | Vmin with it (mV) |");
        let _ = writeln!(s, "|---|---|---|---|");
        for vs in &o.vmin_stat {
            for (v, a, r) in &vs.per_supply {
                let _ = writeln!(s, "| {} | {} | {:.4} | {} |", vs.p, v, a, r.map(|x| format!("{:.1}", x * 1e3)).unwrap_or("none".into()));
            }
        }
        let _ = writeln!(s, "\n| p | Vmin,stat fixed point (mV) | A_stat there | from the 95% ends of A_stat (mV) | Vmin,stat - Vmin (mV) |");
        let _ = writeln!(s, "|---|---|---|---|---|");
        for vs in &o.vmin_stat {
            let f = |x: Option<f64>| x.map(|x| format!("{:.1}", x * 1e3)).unwrap_or("not bracketed".into());
            match vs.fixed_point {
                Some((v, a)) => {
                    let _ = writeln!(s, "| {} | {:.1} | {:.4} | {} .. {} | {:+.1} |", vs.p, v * 1e3, a, f(vs.fixed_point_band.0), f(vs.fixed_point_band.1), (v - v0) * 1e3);
                }
                None => {
                    let _ = writeln!(s, "| {} | not bracketed by the supplies run | - | {} .. {} | - |", vs.p, f(vs.fixed_point_band.0), f(vs.fixed_point_band.1));
                }
            }
        }
    }
    s
}

/// Wall and CPU times of the run (apart from the report, which must repeat bit for bit).
pub fn timings(o: &McOutcome) -> String {
    let mut s = String::new();
    for (w, r) in &o.stats {
        s.push_str(&format!("- {w}: {} decks run, {} cached, wall {:.1} s, ngspice CPU {:.1} s\n", r.decks_run, r.decks_cached, r.wall_s, r.ngspice_cpu_s));
    }
    s
}

/// Per-sample CSV: index, vdd, leakage, chain delay, then the 50 stage delays.
pub fn csv(o: &McOutcome) -> String {
    let mut s = String::from("sample,vdd,i_leak,chain_delay");
    for k in 1..=STAGES {
        s.push_str(&format!(",d{k}"));
    }
    s.push('\n');
    for x in &o.samples {
        s.push_str(&format!("{},{},{:e},{:e}", x.index, x.vdd, x.i_leak, x.chain_delay()));
        for d in x.stage_delays() {
            s.push_str(&format!(",{d:e}"));
        }
        s.push('\n');
    }
    s
}

/// sigma/mean of delay against logic depth, one line per supply (log n axis).
pub fn cv_plot(path: &std::path::Path, title: &str, sup: &[SupplyStats]) -> Result<()> {
    use plotters::prelude::*;
    let ymax = sup.iter().flat_map(|u| u.depth_cv.iter().map(|c| c.1)).fold(0.0, f64::max) * 1.1;
    let draw = |root: DrawingArea<SVGBackend, plotters::coord::Shift>| -> Result<()> {
        let e = |e: &dyn std::fmt::Debug| anyhow!("{e:?}");
        root.fill(&WHITE).map_err(|x| e(&x))?;
        let mut ch = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 18))
            .margin(12)
            .x_label_area_size(40)
            .y_label_area_size(60)
            .build_cartesian_2d((1f64..60f64).log_scale(), 0f64..ymax)
            .map_err(|x| e(&x))?;
        ch.configure_mesh().x_desc("logic depth n").y_desc("sigma / mean of delay").draw().map_err(|x| e(&x))?;
        const P: [RGBColor; 6] = [RGBColor(31, 119, 180), RGBColor(214, 39, 40), RGBColor(44, 160, 44), RGBColor(148, 103, 189), RGBColor(255, 127, 14), RGBColor(127, 127, 127)];
        for (i, u) in sup.iter().enumerate() {
            let c = P[i % P.len()];
            let pts: Vec<(f64, f64)> = u.depth_cv.iter().map(|(n, v)| (*n as f64, *v)).collect();
            ch.draw_series(LineSeries::new(pts.clone(), c.stroke_width(2)))
                .map_err(|x| e(&x))?
                .label(format!("{} V", u.vdd))
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 16, y)], c.stroke_width(2)));
            ch.draw_series(pts.into_iter().map(|p| Circle::new(p, 3, c.filled()))).map_err(|x| e(&x))?;
        }
        ch.configure_series_labels().background_style(WHITE.mix(0.85)).border_style(BLACK).position(SeriesLabelPosition::UpperRight).draw().map_err(|x| e(&x))?;
        root.present().map_err(|x| e(&x))?;
        Ok(())
    };
    let mut s = String::new();
    draw(SVGBackend::with_string(&mut s, (760, 480)).into_drawing_area())?;
    super::write_atomic(path, &s)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn past_limit_mc_samples_are_refused() {
        assert!(check_samples(49).is_err());
        assert!(check_samples(201).is_err());
        assert!(check_samples(0).is_err());
        assert!(check_samples(50).is_ok() && check_samples(200).is_ok());
        let e = check_samples(10).unwrap_err().to_string();
        assert!(e.contains("50 to 200"), "{e}");
    }

    #[test]
    fn within_limit_mc_samples_are_accepted() {
        assert!(check_samples(50).is_ok() && check_samples(200).is_ok());
    }

    /// The committed reference report with one digit changed fails the repeatability gate;
    /// the report itself passes.
    #[test]
    fn past_limit_mc_repeat_one_changed_digit_fails() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mc_tt_n50_s1.md");
        let reference = std::fs::read_to_string(&path).unwrap();
        let i = reference.find(|c: char| c.is_ascii_digit() && c != '9').unwrap();
        let mut changed = reference.clone().into_bytes();
        changed[i] += 1;
        let e = check_repeat(std::str::from_utf8(&changed).unwrap(), &reference, &path).unwrap_err().to_string();
        assert!(e.contains("1 bytes"), "{e}");
        let shorter = &reference[..reference.len() - 1];
        assert!(check_repeat(shorter, &reference, &path).is_err());
    }

    #[test]
    fn within_limit_mc_repeat_identical_report_passes() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mc_tt_n50_s1.md");
        let reference = std::fs::read_to_string(&path).unwrap();
        assert!(check_repeat(&reference.clone(), &reference, &path).is_ok());
    }

    #[test]
    fn a_stat_on_known_numbers() {
        // I_leak,M = 3 nA over N = 100 gates of 10 pA each: 3x; t_dly 2 ns over 1 ns: 2x
        let a = a_stat_formula(3e-9, 2e-9, 100, 10e-12, 1e-9);
        assert!((a - 6.0).abs() < 1e-12, "{a}");
        // no spread: A_stat = mean/nominal of both
        let nom = Nominal { t_d: 1e-9, i_chain: 50e-12 };
        let r = a_stat(&[1.1e-9; 5], &[60e-12; 5], nom, 1);
        assert!((r.a_stat - 1.1 * 1.2).abs() < 1e-9, "{r:?}");
        let r4 = a_stat(&[1.1e-9; 5], &[60e-12; 5], nom, 4);
        assert_eq!(r4.n_gates, 200);
        assert!((r4.a_stat - 1.1 * 1.2).abs() < 1e-9, "{r4:?}");
    }

    #[test]
    fn a_stat_grows_with_spread_and_paths() {
        let nom = Nominal { t_d: 1e-9, i_chain: 50e-12 };
        let d: Vec<f64> = (0..100).map(|i| 1e-9 * (1.0 + 0.1 * ((i as f64) * 0.7).sin())).collect();
        let l: Vec<f64> = (0..100).map(|i| 50e-12 * (1.0 + 0.2 * ((i as f64) * 1.3).cos())).collect();
        let a1 = a_stat(&d, &l, nom, 1).a_stat;
        assert!(a1 > 1.0, "{a1}");
        // more paths: a later worst case of the delay; the summed leakage averages out instead
        let r1 = a_stat(&d, &l, nom, 1);
        let r100 = a_stat(&d, &l, nom, 100);
        assert!(r100.t_dly > r1.t_dly, "{r1:?} {r100:?}");
        assert!(r100.i_leak_m / 100.0 < r1.i_leak_m, "{r1:?} {r100:?}");
        // no leakage spread: more paths can only raise A_stat
        let flat = vec![50e-12; 100];
        assert!(a_stat(&d, &flat, nom, 100).a_stat > a_stat(&d, &flat, nom, 1).a_stat);
    }

    #[test]
    fn normal_quantiles() {
        assert!((inv_phi(0.5)).abs() < 1e-7);
        assert!((inv_phi(phi(3.0)) - 3.0).abs() < 1e-6, "{}", inv_phi(phi(3.0)));
        assert!((inv_phi(0.975) - 1.959964).abs() < 1e-5);
        assert!((max_sigma_multiple(1) - 3.0).abs() < 1e-6);
        // max of 100 iid normals at Phi(3): Phi^-1(0.99865^(1/100)) ~ 4.2
        let z = max_sigma_multiple(100);
        assert!(z > 4.1 && z < 4.3, "{z}");
    }

    #[test]
    fn chunk_seeds_are_distinct_and_independent_of_n() {
        assert_ne!(chunk_seed(1, 0), chunk_seed(0, 101 - 1));
        assert_eq!(chunk_seed(5, 3), 5 * 101 + 3);
    }

    #[test]
    fn higher_a_stat_raises_vmin() {
        let m = EnergyModel { a: 1e-15, k: 2.0 * 1.37 * 50.0, m: 1.48, vt: 0.0257 };
        let v1 = vmin_with(&m, 1.0).unwrap().unwrap();
        let v2 = vmin_with(&m, 2.0).unwrap().unwrap();
        assert!(v2 > v1, "{v1} {v2}");
        // constant A: the fixed point is that Vmin
        let fp = fixed_point(&m, &[(0.15, 2.0), (0.35, 2.0)]).unwrap().unwrap();
        assert!((fp.0 - v2).abs() < 1e-5, "{fp:?} {v2}");
    }

    #[test]
    fn bootstrap_is_deterministic() {
        let nom = Nominal { t_d: 1e-9, i_chain: 50e-12 };
        let d: Vec<f64> = (0..60).map(|i| 1e-9 * (1.0 + 0.1 * ((i as f64) * 0.7).sin())).collect();
        let l: Vec<f64> = (0..60).map(|i| 50e-12 * (1.0 + 0.2 * ((i as f64) * 1.3).cos())).collect();
        let a = a_stat_interval(&d, &l, nom, 1, 9);
        assert_eq!(a, a_stat_interval(&d, &l, nom, 1, 9));
        let c = a_stat(&d, &l, nom, 1).a_stat;
        assert!(a.0 < c && c < a.1, "{a:?} {c}");
    }

    /// Two runs of the same two-sample deck (fresh caches) give identical result files, and
    /// the two samples differ: mc_source really redraws the kit's agauss() values. About 10 s.
    #[test]
    fn same_seed_gives_identical_samples() {
        let cfg = RunConfig {
            kit: crate::kit::Kit::from_env().expect("the kit must be installed for the test suite"),
            corner: crate::point::ProcessCorner::Tt,
            temps: vec![25.0],
            out: "unused".into(),
            cache: "unused".into(),
            jobs: 2,
            quick: true,
        };
        let text = render_mc_deck(&cfg, "mos_tt_mismatch", true, chunk_seed(3, 0), 2, &[1.2], &[10e-12], 25.0).unwrap();
        assert!(text.contains("setseed 303\n") && text.contains("mc_source"), "{text}");
        let inputs = DeckInputs::new(cfg.kit.model_files().unwrap()).unwrap();
        let job = DeckJob { label: "mc determinism".into(), key: inputs.key(&text), text, expected_points: 2 };
        let (d1, d2) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
        let (o1, _) = run_decks(&cfg.kit, d1.path(), std::slice::from_ref(&job), 1, "mc test").unwrap();
        let (o2, _) = run_decks(&cfg.kit, d2.path(), std::slice::from_ref(&job), 1, "mc test").unwrap();
        assert!(!o1[0].cached && !o2[0].cached);
        assert_eq!(o1[0].results, o2[0].results);
        let s = parse_samples(&o1[0], 0).unwrap();
        assert_eq!(s.len(), 2);
        assert_ne!(s[0].i_leak, s[1].i_leak);
        assert_ne!(s[0].chain_delay(), s[1].chain_delay());
    }
}
