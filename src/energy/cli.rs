//! The `zetherm energy` command line: `chain` and `ffbank`.

use anyhow::Result;
use clap::{Args, Subcommand};
use std::path::PathBuf;
use std::time::Instant;

use super::{RunConfig, chain, ffbank, plot, report};
use crate::kit::Kit;
use crate::point::ProcessCorner;
use crate::sim::cache::default_cache_dir;

#[derive(Args, Clone, Debug)]
pub struct EnergyArgs {
    #[command(subcommand)]
    pub job: EnergyJob,
}

#[derive(Subcommand, Clone, Debug)]
pub enum EnergyJob {
    /// 50-stage sg13g2_inv_1 chain: E against Vdd, eta and m, Vmin at alpha = 1, 0.1, 0.01
    Chain(CommonArgs),
    /// Bank of sg13g2_dfrbpq_1 flops: E per clock cycle (clock, data, leakage) and Vmin
    Ffbank(BankArgs),
}

#[derive(Args, Clone, Debug)]
pub struct CommonArgs {
    /// Process corner of cornerMOSlv.lib
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// Temperatures (C), comma separated (chain default -40,25,125; ffbank default 25)
    #[arg(long, value_delimiter = ',')]
    pub temps: Vec<f64>,
    /// Output folder (Markdown, CSV, SVG)
    #[arg(long, default_value = "out/energy")]
    pub out: PathBuf,
    /// ngspice processes at once (default: all cores)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Cache folder (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    pub cache: Option<PathBuf>,
    /// CI sample: a short supply grid at 25 C only
    #[arg(long)]
    pub quick: bool,
}

#[derive(Args, Clone, Debug)]
pub struct BankArgs {
    #[command(flatten)]
    pub common: CommonArgs,
    /// Flops in the bank (at least 8)
    #[arg(long, default_value_t = 8)]
    pub flops: usize,
    /// Fraction of flop-cycles whose D toggles
    #[arg(long, default_value_t = 0.5)]
    pub activity: f64,
    /// Clock period in units of clk->Q
    #[arg(long, default_value_t = 10.0)]
    pub period_factor: f64,
}

fn config(c: &CommonArgs, default_temps: &[f64], sub: &str) -> Result<RunConfig> {
    let temps = if c.quick { vec![25.0] } else if c.temps.is_empty() { default_temps.to_vec() } else { c.temps.clone() };
    Ok(RunConfig {
        kit: Kit::from_env()?,
        corner: ProcessCorner::parse(&c.corner)?,
        temps,
        out: c.out.join(sub),
        cache: c.cache.clone().unwrap_or_else(default_cache_dir),
        jobs: c.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)),
        quick: c.quick,
    })
}

/// Run one job; Ok(false) when model and sweep Vmin disagree beyond spec/limits.toml
/// `energy.vmin_agreement_v` (the chain at alpha = 1, 25 C; the bank at every temperature).
pub fn run(a: EnergyArgs) -> Result<bool> {
    let t0 = Instant::now();
    match a.job {
        EnergyJob::Chain(c) => {
            let cfg = config(&c, &[-40.0, 25.0, 125.0], "chain")?;
            let o = chain::run(&cfg)?;
            let md = cfg.out.join("chain.md");
            super::write_atomic(&md, &report::chain_markdown(&o, cfg.corner.name(), cfg.quick))?;
            super::write_atomic(&cfg.out.join("chain.csv"), &report::chain_csv(&o))?;
            for t in &o.temps {
                let svg = cfg.out.join(format!("chain_{}C.svg", t.temp));
                let title = format!("50 x sg13g2_inv_1, mos_{}, {} C", cfg.corner, t.temp);
                plot::energy_svg(&svg, &title, &report::chain_plot_series(t))?;
                plot::energy_png(&svg.with_extension("png"), &title, &report::chain_plot_series(t))?;
            }
            for t in &o.temps {
                for r in &t.vmin {
                    println!(
                        "{} C alpha {}: Vmin model {} sweep {:.1} mV",
                        t.temp,
                        r.alpha,
                        r.model.map(|m| format!("{:.1} mV", m * 1e3)).unwrap_or("none".into()),
                        r.sweep * 1e3
                    );
                }
                println!("{} C: eta {:.4} (rms {:.2}%), m {:.4} (rms {:.3} in ln I)", t.temp, t.eta.value, t.eta.rms_residual * 100.0, t.m.value, t.m.rms_residual);
            }
            println!("report: {} ({:.0} s)", md.display(), t0.elapsed().as_secs_f64());
            Ok(report::chain_pass(&o).unwrap_or(true))
        }
        EnergyJob::Ffbank(b) => {
            let cfg = config(&b.common, &[25.0], "ffbank")?;
            if b.flops < 8 {
                anyhow::bail!("the flop bank needs at least 8 flops, got {}", b.flops);
            }
            let opts = ffbank::BankOptions { flops: b.flops, activity: b.activity, period_factor: b.period_factor };
            // m of the inverter's devices at each temperature, as for the chain
            let m_of = |t: f64| -> Result<f64> {
                let d = super::device::measure(&cfg, &[0.2], &[t])?;
                let f = super::fit::fit_slope_factor(&d.mean_curve(t)?, super::model::thermal_voltage(t), chain::M_RANGE)?;
                Ok(f.value)
            };
            let o = ffbank::run(&cfg, &opts, &m_of)?;
            let md = cfg.out.join("ffbank.md");
            super::write_atomic(&md, &report::bank_markdown(&o, cfg.corner.name(), cfg.quick))?;
            super::write_atomic(&cfg.out.join("ffbank.csv"), &report::bank_csv(&o))?;
            for t in &o.temps {
                let m = t.model();
                let series = vec![
                    plot::Series { label: "SPICE total".into(), points: t.points.iter().map(|p| (p.vdd, p.e_total)).collect(), line: false, colour: 0 },
                    plot::Series { label: "model".into(), points: plot::sample(|x| m.energy(x), 0.12, 0.6, 96), line: true, colour: 0 },
                    plot::Series { label: "SPICE E_clock".into(), points: t.points.iter().map(|p| (p.vdd, p.e_clock)).collect(), line: false, colour: 1 },
                    plot::Series { label: "SPICE E_data".into(), points: t.points.iter().map(|p| (p.vdd, p.e_data)).collect(), line: false, colour: 2 },
                    plot::Series { label: "SPICE E_leak".into(), points: t.points.iter().map(|p| (p.vdd, p.e_leak)).collect(), line: false, colour: 4 },
                ];
                let svg = cfg.out.join(format!("ffbank_{}C.svg", t.temp));
                let title = format!("{} x sg13g2_dfrbpq_1, mos_{}, {} C", opts.flops, cfg.corner, t.temp);
                plot::energy_svg(&svg, &title, &series)?;
                plot::energy_png(&svg.with_extension("png"), &title, &series)?;
                println!(
                    "{} C: Vmin model {} sweep {:.1} mV, K {:.4e} (rms {:.1}%)",
                    t.temp,
                    t.model_vmin.map(|m| format!("{:.1} mV", m * 1e3)).unwrap_or("none".into()),
                    t.sweep.vmin * 1e3,
                    t.k.value,
                    t.k.rms_residual * 100.0
                );
            }
            println!("report: {} ({:.0} s)", md.display(), t0.elapsed().as_secs_f64());
            Ok(report::bank_pass(&o).unwrap_or(true))
        }
    }
}
