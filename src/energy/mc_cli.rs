//! The `zetherm mc` command line.

use anyhow::{Context, Result};
use clap::Args;
use std::path::PathBuf;
use std::time::Instant;

use super::RunConfig;
use super::mc::{self, McOptions, Variation};
use crate::kit::Kit;
use crate::point::ProcessCorner;
use crate::sim::cache::default_cache_dir;

#[derive(Args, Clone, Debug)]
pub struct McArgs {
    /// Monte Carlo samples (dies), 50 to 200
    #[arg(long)]
    pub samples: usize,
    /// Seed of ngspice's random generator; the same seed gives the same samples
    #[arg(long, default_value_t = 1)]
    pub seed: u32,
    /// Supplies (V), comma separated; each sample runs at every one
    #[arg(long, value_delimiter = ',', default_value = "0.18,0.21,0.25,0.4,0.6,1.2")]
    pub vdd: Vec<f64>,
    /// Temperature (C)
    #[arg(long, default_value_t = 25.0, allow_hyphen_values = true)]
    pub temp: f64,
    /// Process corner of cornerMOSlv.lib (its `_mismatch` section)
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// mismatch (per device, mos_<corner>_mismatch) or global (mos_tt_stat)
    #[arg(long, default_value = "mismatch")]
    pub variation: String,
    /// Paths p of the circuit (p identical chains), comma separated
    #[arg(long, value_delimiter = ',', default_value = "1,100")]
    pub paths: Vec<usize>,
    /// Skip the energy model (no Vmin,stat): the Monte Carlo decks only
    #[arg(long)]
    pub no_vmin: bool,
    /// Output folder
    #[arg(long, default_value = "out/mc")]
    pub out: PathBuf,
    /// ngspice processes at once (default: all cores)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Cache folder (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    pub cache: Option<PathBuf>,
    /// A report of an earlier run of the same seed: fail unless this run repeats it byte for byte
    #[arg(long)]
    pub expect: Option<PathBuf>,
}

pub fn run(a: McArgs) -> Result<()> {
    let t0 = Instant::now();
    mc::check_samples(a.samples)?;
    if a.paths.is_empty() || a.paths.contains(&0) {
        anyhow::bail!("--paths needs positive path counts");
    }
    let cfg = RunConfig {
        kit: Kit::from_env()?,
        corner: ProcessCorner::parse(&a.corner)?,
        temps: vec![a.temp],
        out: a.out.clone(),
        cache: a.cache.clone().unwrap_or_else(default_cache_dir),
        jobs: a.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)),
        quick: true,
    };
    let (mlo, mhi) = crate::point::model_temp_range();
    if !(mlo..=mhi).contains(&a.temp) {
        eprintln!("warning: {} C is outside {mlo} C to {mhi} C: the models are extrapolated", a.temp);
    }
    let opt = McOptions {
        samples: a.samples,
        seed: a.seed,
        vdds: a.vdd.clone(),
        temp: a.temp,
        variation: Variation::parse(&a.variation)?,
        paths: a.paths.clone(),
        no_vmin: a.no_vmin,
    };
    let o = mc::run(&cfg, &opt)?;
    let stem = format!("mc_{}_n{}_s{}", cfg.corner, a.samples, a.seed);
    let md = a.out.join(format!("{stem}.md"));
    let report = mc::markdown(&o, &opt, cfg.corner.name());
    super::write_atomic(&md, &report)?;
    super::write_atomic(&a.out.join(format!("{stem}.csv")), &mc::csv(&o))?;
    let times = mc::timings(&o);
    super::write_atomic(&a.out.join(format!("{stem}_times.txt")), &times)?;
    print!("{times}");
    let title = format!("50 x sg13g2_inv_1, {}, {} C, {} samples", o.section, a.temp, a.samples);
    mc::cv_plot(&a.out.join(format!("{stem}_cv.svg")), &title, &o.supplies)?;
    for u in &o.supplies {
        for (s, (lo, hi)) in &u.a_stat {
            println!("{} V p {}: A_stat {:.4} (95% {:.4} - {:.4}), delay sigma/mean {:.4}", u.vdd, s.p, s.a_stat, lo, hi, u.delay_sd / u.delay_mean);
        }
    }
    if let Some((_, v0)) = &o.model {
        for v in &o.vmin_stat {
            println!(
                "p {}: Vmin {:.1} mV, Vmin,stat {}",
                v.p,
                v0 * 1e3,
                v.fixed_point.map(|f| format!("{:.1} mV (A_stat {:.4})", f.0 * 1e3, f.1)).unwrap_or("not bracketed".into())
            );
        }
    }
    println!("report: {} ({:.1} s)", md.display(), t0.elapsed().as_secs_f64());
    if let Some(want) = &a.expect {
        let reference = std::fs::read_to_string(want).with_context(|| format!("reading {}", want.display()))?;
        mc::check_repeat(&report, &reference, want)?;
        println!("the report repeats {} byte for byte", want.display());
    }
    Ok(())
}
