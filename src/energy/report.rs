//! Markdown and CSV for the chain and the flop bank. Every number comes from the runs; the
//! text says how each was obtained.

use std::fmt::Write as _;

use super::chain::{self, ChainOutcome, ChainTemp};
use super::ffbank::{self, BankOutcome};
use super::fit::{FitReport, HOLD_BAND};
use super::model::thermal_voltage;
use crate::sim::RunStats;

/// The done-criterion of issue 7: model and sweep Vmin within this (V) at alpha = 1, 25 C
/// (spec/limits.toml `energy`).
pub fn vmin_agreement() -> f64 {
    crate::spec::limits().energy.vmin_agreement_v.value
}

/// The Vmin gate: model and sweep minimum-energy supplies (V) agree within [`vmin_agreement`].
pub fn vmin_agrees(model: f64, sweep: f64) -> bool {
    (model - sweep).abs() <= vmin_agreement()
}

fn mv(v: f64) -> String {
    format!("{:.1}", v * 1e3)
}

fn fj(e: f64) -> String {
    format!("{:.4}", e * 1e15)
}

fn range(r: Option<(f64, f64)>) -> String {
    match r {
        Some((a, b)) => format!("{a:.3}-{b:.3} V"),
        None => "nowhere (the value at the centre of the fit range is outside the band)".into(),
    }
}

fn fit_line(f: &FitReport, label: &str, unit_residual: &str) -> String {
    format!(
        "| {}{label} | {:.4} | {:.3}-{:.3} V ({} points) | {:.3}{u} | {:.3}{u} | {} |",
        f.name,
        f.value,
        f.fit_range.0,
        f.fit_range.1,
        f.points,
        f.rms_residual * if unit_residual == "%" { 100.0 } else { 1.0 },
        f.max_abs_residual * if unit_residual == "%" { 100.0 } else { 1.0 },
        range(f.holds_range),
        u = unit_residual
    )
}

pub fn stats_lines(stats: &[(String, RunStats)]) -> String {
    let mut s = String::from("| run | decks run | decks cached | wall (s) | ngspice CPU (s) |\n|---|---|---|---|---|\n");
    for (n, r) in stats {
        let _ = writeln!(s, "| {n} | {} | {} | {:.1} | {:.1} |", r.decks_run, r.decks_cached, r.wall_s, r.ngspice_cpu_s);
    }
    s
}

/// Does the chain meet the 25 mV criterion at alpha = 1, 25 C? None when 25 C was not run or
/// the model had no minimum there.
pub fn chain_pass(o: &ChainOutcome) -> Option<bool> {
    let t = o.temps.iter().find(|t| (t.temp - 25.0).abs() < 1e-9)?;
    let r = &t.vmin[0];
    r.model.map(|m| vmin_agrees(m, r.sweep))
}

/// Does the flop bank meet the Vmin criterion? Judged at every temperature run where the model
/// has a minimum (UNMET.md holds the bank to the same 25 mV at every temperature); None when
/// there is no such temperature.
pub fn bank_pass(o: &BankOutcome) -> Option<bool> {
    let judged: Vec<bool> = o.temps.iter().filter_map(|t| t.model_vmin.map(|m| vmin_agrees(m, t.sweep.vmin))).collect();
    (!judged.is_empty()).then(|| judged.iter().all(|&p| p))
}

pub fn chain_markdown(o: &ChainOutcome, corner: &str, quick: bool) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "# Minimum-energy supply of a {}-stage sg13g2_inv_1 chain (mos_{corner})\n", chain::STAGES);
    if quick {
        let _ = writeln!(s, "CI sample (`--quick`): coarse grid {:?} V, refined around each minimum.\n", chain::coarse_grid(true));
    }
    let _ = writeln!(
        s,
        "One rising edge propagates through the chain (drivers and load inverter on their own supply). \
         Energy = Vdd x integral of the chain's supply current (gear integration, maximum step window/{} halved until \
         two integrals agree within {:.1e}); E_leak = Vdd x I_static x t_d (t_d: input 50% to output 50%), \
         E_active = the rest of the window's energy with the static part removed; at activity alpha the energy per cycle \
         is alpha E_active + E_leak. Model: The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 14, E = alpha n C_S/2 Vdd^2 (1 + 2 eta n_eff exp(-Vdd/(m v_T))), \
         Vmin from dE/dVdd = 0 by Brent's method; sweep Vmin: vertex of a parabola through the refined points within 10 mV of the lowest.\n",
        chain::BASE_STEPS,
        chain::CONV_TOL
    );
    let _ = writeln!(s, "## Vmin\n");
    let _ = writeln!(s, "| T (C) | alpha | n_eff | Vmin model (mV) | Vmin sweep (mV) | model - sweep (mV) | E at sweep min (fJ) | E model at its Vmin (fJ) |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|");
    for t in &o.temps {
        for r in &t.vmin {
            let (m, d, em) = match (r.model, r.e_min_model) {
                (Some(m), Some(e)) => (mv(m), format!("{:+.1}", (m - r.sweep) * 1e3), fj(e)),
                _ => ("no minimum".into(), "-".into(), "-".into()),
            };
            let _ = writeln!(s, "| {} | {} | {} | {m} | {} | {d} | {} | {em} |", t.temp, r.alpha, r.n_eff, mv(r.sweep), fj(r.e_min_sweep));
        }
    }
    let lim = &crate::spec::limits().energy.vmin_agreement_v.text;
    let _ = match chain_pass(o) {
        Some(true) => writeln!(s, "\nalpha = 1, 25 C: model and sweep agree within {lim}."),
        Some(false) => writeln!(s, "\n**alpha = 1, 25 C: model and sweep differ by more than {lim}.**"),
        None => writeln!(s, "\n(25 C not run or no model minimum: the {lim} check did not apply.)"),
    };
    let _ = writeln!(s, "\n## Fitted parameters\n");
    let _ = writeln!(
        s,
        "eta: t_p = eta C_S Vdd / I_on (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 12), through the origin, relative residuals; C_S = 2 E_active/(n Vdd^2) per point, \
         I_on = mean of the nmos and pmos on-currents of sg13g2_inv_1 (V_gs = V_ds = Vdd, DC). \
         m: ln I = c + V_gs/(m v_T) on the mean of the two devices' currents at |V_ds| = {} V, residuals in ln I. \
         \"Holds\": contiguous range around the fit range where the point-wise value stays within {:.0}% of the fit.\n",
        super::device::VDS_M,
        HOLD_BAND * 100.0
    );
    let _ = writeln!(s, "| T (C) | parameter | value | fitted over | rms residual | max residual | holds |\n|---|---|---|---|---|---|---|");
    for t in &o.temps {
        let _ = writeln!(s, "| {} {}", t.temp, fit_line(&t.eta, "", "%"));
        let _ = writeln!(s, "| {} {}", t.temp, fit_line(&t.m, " (mean current)", ""));
        let _ = writeln!(s, "| {} {}", t.temp, fit_line(&t.m_n, " (nmos)", ""));
        let _ = writeln!(s, "| {} {}", t.temp, fit_line(&t.m_p, " (pmos)", ""));
    }
    let _ = writeln!(s, "\nC_S of the model (mean over {:.2}-{:.2} V): {}.\n", chain::ETA_RANGE.0, chain::ETA_RANGE.1,
        o.temps.iter().map(|t| format!("{:.3} fF at {} C", t.c_s * 1e15, t.temp)).collect::<Vec<_>>().join(", "));
    let _ = writeln!(s, "Point-wise eta (t_p / (C_S Vdd / I_on)) against Vdd, as The limit of dynamic voltage scaling (Zhai et al.), Fig. 5:\n");
    for t in &o.temps {
        let l: Vec<String> = t.eta.locals.iter().filter(|p| p.0 <= 0.45 || (p.0 * 10.0).fract().abs() < 1e-6)
            .map(|(v, e)| format!("{v:.2}: {e:.3}")).collect();
        let _ = writeln!(s, "- {} C: {}", t.temp, l.join(", "));
    }
    let _ = writeln!(s, "\nThe model's leakage-to-on ratio exp(-Vdd/(m v_T)) against the measured inverter I_leak/I_on:\n");
    for t in &o.temps {
        let l: Vec<String> = t.ratio_check.iter().step_by(5).map(|(v, r, m)| format!("{v:.2} V: {:.3e} vs {:.3e}", r, m)).collect();
        let _ = writeln!(s, "- {} C: {}", t.temp, l.join("; "));
    }
    let _ = writeln!(s, "\n## Short-circuit share at Vmin\n");
    let _ = writeln!(
        s,
        "Method: per stage, the short-circuit current is the smaller of the nmos and pmos channel currents (PSP `ids`, \
         saved for all {} stages); its integral over the window, less its static value times the window, is the \
         short-circuit charge. The paper reports under 9% at Vmin (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, the subthreshold design overview, Sec. II); reported here, not checked.\n",
        chain::STAGES
    );
    let _ = writeln!(s, "| T (C) | at Vdd (V) | E_sc / E_total | E_sc / E_active | E_sc / E_total at 1.2 V |\n|---|---|---|---|---|");
    for t in &o.temps {
        let hi = t.points.iter().find(|p| (p.vdd - 1.2).abs() < 1e-6).map(|p| format!("{:.1}%", 100.0 * p.e_sc / p.energy(1.0))).unwrap_or("-".into());
        let _ = writeln!(s, "| {} | {:.4} | {:.1}% | {:.1}% | {hi} |", t.temp, t.sc_at_vmin.0, 100.0 * t.sc_at_vmin.1, 100.0 * t.sc_at_vmin.2);
    }
    let _ = writeln!(s, "\n## Integral convergence\n");
    for t in &o.temps {
        let worst = t.points.iter().max_by(|a, b| a.convergence().total_cmp(&b.convergence())).unwrap();
        let maxst = t.points.iter().map(|p| p.steps).fold(0.0, f64::max);
        let _ = writeln!(
            s,
            "- {} C: {} points; largest change on the last halving {:.2e} (at {:.3} V); finest maximum step window/{} at most",
            t.temp,
            t.points.len(),
            worst.convergence(),
            worst.vdd,
            maxst
        );
    }
    let _ = writeln!(s, "\n## Energy per operation (alpha = 1)\n");
    for t in &o.temps {
        let _ = writeln!(s, "{} C:\n\n| Vdd (V) | t_p (s) | E_active (fJ) | E_leak (fJ) | E (fJ) | E_sc (fJ) |\n|---|---|---|---|---|---|", t.temp);
        for p in t.points.iter().filter(|p| chain::coarse_grid(quick).iter().any(|g| (g - p.vdd).abs() < 1e-6)) {
            let _ = writeln!(s, "| {:.3} | {:.4e} | {} | {} | {} | {} |", p.vdd, p.t_p(), fj(p.e_active), fj(p.e_leak), fj(p.energy(1.0)), fj(p.e_sc));
        }
        s.push('\n');
    }
    let _ = writeln!(s, "## Runs\n\n{}", stats_lines(&o.stats));
    s
}

pub fn chain_csv(o: &ChainOutcome) -> String {
    let mut s = String::from("temp_c,vdd_v,t_d_s,t_p_s,window_s,steps,e_window_j,e_window_coarser_j,convergence,i_static_a,e_active_j,e_leak_j,e_sc_j,c_s_f\n");
    for t in &o.temps {
        for p in &t.points {
            let _ = writeln!(
                s,
                "{},{},{:e},{:e},{:e},{},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e}",
                p.temp, p.vdd, p.t_d, p.t_p(), p.window, p.steps, p.e_window, p.e_window_coarser, p.convergence(), p.i_static, p.e_active, p.e_leak, p.e_sc, p.c_s()
            );
        }
    }
    s
}

pub fn chain_plot_series(t: &ChainTemp) -> Vec<super::plot::Series> {
    use super::plot::{Series, sample};
    let mut v = Vec::new();
    for (i, r) in t.vmin.iter().enumerate() {
        let a = r.alpha;
        v.push(Series { label: format!("SPICE alpha={a}"), points: t.points.iter().map(|p| (p.vdd, p.energy(a))).collect(), line: false, colour: i });
        let m = t.model(a);
        v.push(Series { label: format!("model alpha={a}"), points: sample(|x| m.energy(x), 0.12, 0.6, 96), line: true, colour: i });
    }
    v.push(Series { label: "SPICE E_active (alpha=1)".into(), points: t.points.iter().map(|p| (p.vdd, p.e_active)).collect(), line: false, colour: 3 });
    v.push(Series { label: "SPICE E_leak".into(), points: t.points.iter().map(|p| (p.vdd, p.e_leak)).collect(), line: false, colour: 4 });
    v
}

pub fn bank_markdown(o: &BankOutcome, corner: &str, quick: bool) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "# Minimum-energy supply of a bank of {} sg13g2_dfrbpq_1 flops (mos_{corner})\n", o.opts.flops);
    if quick {
        let _ = writeln!(s, "CI sample (`--quick`).\n");
    }
    let _ = writeln!(
        s,
        "Clock through inv_1 -> inv_4, data through two inv_1 per flop, each on its own supply; Q loaded by one inv_1. \
         Data activity {} ({} of {} flop-cycles toggle, fixed pseudo-random pattern); clock period T = {} x clk->Q \
         (clk->Q from the unbuffered clock's 50% point) at each point. Per cycle: E_clock = E(clock running, data static) - E_leak, \
         E_data = E(pattern) - E(data static), E_leak = Vdd x static current of all three supplies (clock low) x T. \
         Gear integration, maximum step T/{} halved until two integrals agree within {:.1e}. Every flop's Q is checked at the end.\n",
        o.opts.activity,
        (o.opts.activity * (o.opts.flops * ffbank::ACTIVE_CYCLES) as f64).round(),
        o.opts.flops * ffbank::ACTIVE_CYCLES,
        o.opts.period_factor,
        ffbank::BASE_STEPS,
        ffbank::CONV_TOL
    );
    let _ = writeln!(
        s,
        "Model: E = A Vdd^2 (1 + K exp(-Vdd/(m v_T))) (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.B: the block's leakage, depth and activity lumped into K, \
         the counterpart of 2 eta n_eff), with m of the inverter's devices at the same temperature, A = mean of (E_clock + E_data)/Vdd^2 \
         and K fitted on ln(E_leak/(E_clock + E_data)) + Vdd/(m v_T) over {:.2}-{:.2} V.\n",
        ffbank::K_RANGE.0,
        ffbank::K_RANGE.1
    );
    let _ = writeln!(s, "## Vmin\n\n| T (C) | Vmin model (mV) | Vmin sweep (mV) | model - sweep (mV) | E at sweep min (fJ/cycle) |\n|---|---|---|---|---|");
    for t in &o.temps {
        let (m, d) = match t.model_vmin {
            Some(m) => (mv(m), format!("{:+.1}", (m - t.sweep.vmin) * 1e3)),
            None => ("no minimum".into(), "-".into()),
        };
        let _ = writeln!(s, "| {} | {m} | {} | {d} | {} |", t.temp, mv(t.sweep.vmin), fj(t.sweep.lowest.1));
    }
    let lim = &crate::spec::limits().energy.vmin_agreement_v.text;
    let _ = match bank_pass(o) {
        Some(true) => writeln!(s, "\nModel and sweep agree within {lim} at every temperature."),
        Some(false) => writeln!(s, "\n**Model and sweep differ by more than {lim} at some temperature.**"),
        None => writeln!(s, "\n(No model minimum: the {lim} check did not apply.)"),
    };
    let _ = writeln!(s, "\n## Fit of K\n\n| T (C) | parameter | value | fitted over | rms residual | max residual | holds |\n|---|---|---|---|---|---|---|");
    for t in &o.temps {
        let _ = writeln!(s, "| {} {}", t.temp, fit_line(&t.k, "", "%"));
    }
    for t in &o.temps {
        let vt = thermal_voltage(t.temp);
        let _ = writeln!(s, "\nPoint-wise K at {} C (m = {:.4}, v_T = {:.2} mV): {}", t.temp, t.m, vt * 1e3,
            t.k.locals.iter().map(|(v, k)| format!("{v:.2}: {k:.3e}")).collect::<Vec<_>>().join(", "));
    }
    let _ = writeln!(s, "\n## Energy per clock cycle\n");
    for t in &o.temps {
        let _ = writeln!(
            s,
            "{} C:\n\n| Vdd (V) | T (s) | clk->Q (s) | E_clock (fJ) | E_data (fJ) | E_leak (fJ) | E total (fJ) | leak share | model (fJ) | convergence A / B |\n|---|---|---|---|---|---|---|---|---|---|",
            t.temp
        );
        let m = t.model();
        for p in &t.points {
            let _ = writeln!(
                s,
                "| {:.3} | {:.4e} | {:.4e} | {} | {} | {} | {} | {:.1}% | {} | {:.1e} / {:.1e} |",
                p.vdd, p.period, p.t_cq, fj(p.e_clock), fj(p.e_data), fj(p.e_leak), fj(p.e_total),
                100.0 * p.e_leak / p.e_total, fj(m.energy(p.vdd)), p.conv_a, p.conv_b
            );
        }
        s.push('\n');
    }
    let _ = writeln!(s, "## Runs\n\n{}", stats_lines(&o.stats));
    s
}

pub fn bank_csv(o: &BankOutcome) -> String {
    let mut s = String::from("temp_c,vdd_v,period_s,t_cq_s,e_clock_j,e_data_j,e_leak_j,e_total_j,e_clock_buffer_j,e_data_buffer_j,conv_a,conv_b,steps_per_cycle\n");
    for t in &o.temps {
        for p in &t.points {
            let _ = writeln!(
                s,
                "{},{},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{}",
                p.temp, p.vdd, p.period, p.t_cq, p.e_clock, p.e_data, p.e_leak, p.e_total, p.e_clock_buffer, p.e_data_buffer, p.conv_a, p.conv_b, p.steps_per_cycle
            );
        }
    }
    s
}
