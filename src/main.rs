use anyhow::{Context, Result, bail};
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;

use zetherm::characterize::{self, Faults};
use zetherm::kit::{KIT_CORNERS, Kit};
use zetherm::point::{OperatingPoint, ProcessCorner};
use zetherm::sim::cache::default_cache_dir;
use zetherm::validate::{compare, tools};

#[derive(Parser)]
#[command(name = "zetherm", version, about = "Re-characterise IHP SG13G2 cells with ngspice at named (process, V, T) points and write Liberty")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Args, Clone)]
struct PointArgs {
    /// Process corner of cornerMOSlv.lib: tt, ss, ff, sf, fs
    #[arg(long, default_value = "tt")]
    corner: String,
    /// Supply voltages (V), comma separated
    #[arg(long, value_delimiter = ',', default_value = "1.2")]
    vdd: Vec<f64>,
    /// Temperatures (C), comma separated; one Liberty per (V, T)
    #[arg(long, value_delimiter = ',', default_value = "25", allow_hyphen_values = true)]
    temp: Vec<f64>,
    /// The kit's six corners instead: tt 1.20/1.50 V 25 C, ss 1.08/1.35 V 125 C, ff 1.32/1.65 V -40 C
    #[arg(long)]
    kit_corners: bool,
    /// A TOML file of points instead: [[point]] corner = "tt", vdd = 0.5, temp = -40
    #[arg(long)]
    points: Option<PathBuf>,
}

impl PointArgs {
    fn points(&self) -> Result<Vec<OperatingPoint>> {
        if let Some(f) = &self.points {
            return zetherm::point::read_points_file(f);
        }
        if self.kit_corners {
            return KIT_CORNERS.iter().map(|(_, c, v, t)| OperatingPoint::new(*c, *v, *t)).collect();
        }
        let c = ProcessCorner::parse(&self.corner)?;
        let mut v = Vec::new();
        for vdd in &self.vdd {
            for t in &self.temp {
                v.push(OperatingPoint::new(c, *vdd, *t)?);
            }
        }
        Ok(v)
    }
}

#[derive(Args, Clone)]
struct RunArgs {
    /// ngspice processes at once (default: all cores)
    #[arg(long)]
    jobs: Option<usize>,
    /// Cache folder (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    cache: Option<PathBuf>,
}

impl RunArgs {
    fn jobs(&self) -> usize {
        self.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2))
    }
    fn cache(&self) -> PathBuf {
        self.cache.clone().unwrap_or_else(default_cache_dir)
    }
}

#[derive(Subcommand)]
enum Cmd {
    /// Characterise cells at operating points and write one Liberty per point
    Characterize {
        /// Cells, comma separated (default: every cell described under cells/)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[command(flatten)]
        points: PointArgs,
        /// Output folder
        #[arg(long, default_value = "out")]
        out: PathBuf,
        /// Use this cell netlist instead of the kit's sg13g2_stdcell.spice
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// Planted fault: write temperatures into the decks in kelvin
        #[arg(long, hide = true)]
        fault_kelvin: bool,
        /// Planted fault: load this cornerMOSlv section instead of the point's
        #[arg(long, hide = true)]
        fault_corner_section: Option<String>,
        /// Constraint pushout criterion: a constraint is the offset at which the output delay
        /// grows by this fraction over its relaxed value (or the wrong value is captured)
        #[arg(long, default_value_t = zetherm::spec::default_pushout())]
        pushout: f64,
        /// Benchmark baseline: one ngspice process per (point, table entry)
        #[arg(long, hide = true)]
        process_per_point: bool,
        /// Delay arcs and pin capacitance only (no constraints, power or leakage): a fast
        /// sample for delay checks
        #[arg(long)]
        delay_only: bool,
        /// Constraint arcs and pin capacitance only (no delay, power or leakage): the
        /// constraint grid of a fit whose delay tables come from a delay-only grid
        #[arg(long, conflicts_with = "delay_only")]
        constraints_only: bool,
        /// Every table at N of the kit's index values per axis (the first, the last and evenly
        /// between) instead of all of them: a sample for stages that judge a few entries of
        /// each table (the Liberty's header comment says so)
        #[arg(long)]
        sample_axes: Option<usize>,
        /// Skip the OpenSTA/Yosys read-back of the written files
        #[arg(long)]
        no_tool_check: bool,
        #[command(flatten)]
        run: RunArgs,
    },
    /// Compare our Liberty files with the kit's shipped tables of the same corner
    Compare {
        /// One of our Liberty files; give --lib several times (the kit's six corners) to judge
        /// them at once: the verdict fails when any one fails, and names it
        #[arg(long, required = true)]
        lib: Vec<PathBuf>,
        /// The kit Liberty to compare with (default: the one whose corner, V and T match); with
        /// several --lib, one --kit-lib per --lib, paired in order
        #[arg(long)]
        kit_lib: Vec<PathBuf>,
        /// Folder for the Markdown and CSV report (default: beside the library)
        #[arg(long)]
        out: Option<PathBuf>,
        /// Limit of each cell's median delay and (separately) transition error, a fraction
        /// (default: the spec's compare.kit_median_plain; 0.10 for extracted netlists).
        /// Constraints are always judged with the spec's limit, a share of clock-to-output.
        #[arg(long)]
        max_median: Option<f64>,
    },
    /// Check a Liberty arc by arc against the cell files, the kit's tables (at its corners) and
    /// direct transistor-level spot runs; prints each arc in or out of tolerance
    Check {
        #[arg(long)]
        lib: PathBuf,
        /// Cell netlist for the spot runs (default: the kit's)
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// Entries per constraint table searched independently: 1 ([0][0]), 2 (and the last) or 3 (and the middle)
        #[arg(long, default_value_t = zetherm::validate::check_constraint::DEFAULT_ENTRIES)]
        constraint_entries: usize,
        /// Entries per internal-power table simulated independently: 1 ([0][0], the first slew) or 2 (and the last)
        #[arg(long, default_value_t = zetherm::validate::check_power::DEFAULT_ENTRIES)]
        power_entries: usize,
        #[command(flatten)]
        run: RunArgs,
    },
    /// Plant each listed fault on one arc (or in the decks) and require `check` to catch it there
    Faults {
        #[arg(long, default_value = "out/faults")]
        out: PathBuf,
        /// Plant the entry-type faults (power, leakage, capacitance, constraints, structure) into
        /// copies of this full-arc-set library instead of the delay-arc faults
        #[arg(long)]
        entry_lib: Option<PathBuf>,
        /// Entries per constraint table the check searches (as `check --constraint-entries`)
        #[arg(long, default_value_t = zetherm::validate::check_constraint::DEFAULT_ENTRIES)]
        constraint_entries: usize,
        /// Entries per internal-power table the check simulates (as `check --power-entries`)
        #[arg(long, default_value_t = zetherm::validate::check_power::DEFAULT_ENTRIES)]
        power_entries: usize,
        #[command(flatten)]
        run: RunArgs,
    },
    /// Constraint tables against the kit in ps, each with a bound from its bisection
    /// resolution and the spread between 5% and 15% pushout runs (report only)
    ConstraintBounds {
        /// our library (pushout 10%)
        #[arg(long)]
        lib: PathBuf,
        /// the same point characterised with --pushout 0.05
        #[arg(long)]
        lib_low: PathBuf,
        /// the same point characterised with --pushout 0.15
        #[arg(long)]
        lib_high: PathBuf,
        #[arg(long)]
        kit_lib: Option<PathBuf>,
        /// Markdown report to write
        #[arg(long)]
        out: PathBuf,
    },
    /// Check that OpenSTA and Yosys read Liberty files with no warning
    ToolCheck {
        #[arg(required = true)]
        libs: Vec<PathBuf>,
    },
    /// One arc at a fixed input slew and load, run directly (the spot deck of `check`) at every
    /// (V, T) of a grid: a CSV of delays, and where dD/dT = 0 at 25 C, where D(-40 C) = D(125 C)
    /// and where a temperature inside the range is the slowest
    DirectSweep(zetherm::validate::sweep::SweepArgs),
    /// Fit every number of our Liberty files against V and T; report inversion voltages
    Fit(zetherm::fit::cli::FitArgs),
    /// Per arc, the supply where dD/dT = 0 at 25 C and where the -40 C and 125 C delays cross, at
    /// a fixed input slew and load, from a fit; and the worst temperature at each supply
    Inversion(zetherm::fit::cli::InversionArgs),
    /// Write Liberty at (V, T) points from a fit alone, no simulation
    LibertyFromFit(zetherm::fit::cli::FromFitArgs),
    /// Characterise at points the fit never saw and report the fit's error per arc and entry
    Verify(zetherm::fit::cli::VerifyArgs),
    /// Time paths of the scan register design with a Liberty in OpenSTA and play them back in
    /// ngspice on the kit's netlists
    Playback(zetherm::validate::playback::PlaybackArgs),
    /// OpenSTA's report_power of the scan design, with the activity of a transistor-level
    /// ngspice run of fixed vectors, against that run's supply power
    PowerPlayback(zetherm::validate::power_playback::PowerPlaybackArgs),
    /// Minimum-energy supply of a 50-stage inverter chain and of a flop bank: SPICE sweeps,
    /// eta and m fitted, Vmin by model and by sweep
    Energy(zetherm::energy::cli::EnergyArgs),
    /// Monte Carlo of the 50-stage inverter chain with the kit's mismatch/statistical
    /// sections: delay and leakage spread, A_stat and Vmin,stat
    Mc(zetherm::energy::mc_cli::McArgs),
    /// The layout spine: the scan design through the flow, the kit's DRC and LVS, and OpenSTA
    /// on the routed netlist with its SPEF and our Liberty alone, at every Liberty of --libs
    Signoff(zetherm::validate::signoff::SignoffArgs),
    /// The supply where the design's worst setup path is as slow at -40 C as at 125 C: OpenSTA
    /// with each Liberty of --libs alone, per supply both ends, the crossing interpolated
    BlockInversion(zetherm::validate::block_inversion::BlockInversionArgs),
    /// Print a value of spec/limits.toml by its dotted key (`ci.minutes`), or every limit
    Spec {
        key: Option<String>,
    },
    /// The CI budget gate, by count: print the run's counts and wall time per stage, and fail
    /// when the ngspice time points of the ledger exceed spec/limits.toml `ci.time_points`
    /// (wall time is printed, never judged)
    CiBudget {
        /// the run's ledger (`$ZETHERM_LEDGER`: one line per ngspice process)
        #[arg(long)]
        ledger: PathBuf,
        /// the stages' wall times, `<seconds>\t<stage>` per line (printed only)
        #[arg(long)]
        stage_times: Option<PathBuf>,
        /// the run's wall time in seconds (printed only)
        #[arg(long)]
        seconds: Option<f64>,
        /// print the table without judging it (the summary of a run that stopped early)
        #[arg(long)]
        table_only: bool,
    },
}

fn main() {
    if let Err(e) = real_main() {
        eprintln!("error: {e:#}");
        std::process::exit(1);
    }
}

fn real_main() -> Result<()> {
    let cli = Cli::parse();
    match cli.cmd {
        Cmd::Characterize { cells, points, out, netlist, fault_kelvin, fault_corner_section, pushout, process_per_point, delay_only, constraints_only, sample_axes, no_tool_check, run } => {
            let cells = if cells.is_empty() { zetherm::cell::known_cells()? } else { cells };
            let faults = Faults {
                temp_in_kelvin: fault_kelvin,
                corner_section: fault_corner_section.as_deref().map(ProcessCorner::parse).transpose()?,
            };
            let opts = characterize::Options {
                cells,
                points: points.points()?,
                out,
                jobs: run.jobs(),
                cache: run.cache(),
                netlist,
                faults,
                axes: None,
                sample_axes,
                pushout,
                cell_dir: None,
                process_per_point,
                delay_only,
                constraints_only,
            };
            zetherm::spec::check_pushout(pushout)?;
            let o = characterize::run(&opts)?;
            if !no_tool_check {
                tools::tools_read(&o.libraries)?;
                eprintln!("OpenSTA and Yosys read {} Liberty file(s) with no warning", o.libraries.len());
            }
            for l in &o.libraries {
                println!("{}", l.display());
            }
        }
        Cmd::Compare { lib, kit_lib, out, max_median } => {
            if !kit_lib.is_empty() && kit_lib.len() != lib.len() {
                bail!("{} --kit-lib for {} --lib: give none, or one per --lib in the same order", kit_lib.len(), lib.len());
            }
            let pairs: Vec<(PathBuf, Option<PathBuf>)> = lib.iter().enumerate().map(|(k, l)| (l.clone(), kit_lib.get(k).cloned())).collect();
            // one library: its error exactly as before; several: each error names its library
            let cs = match pairs.as_slice() {
                [(l, k)] => vec![compare::compare(l, k.as_deref())?],
                _ => compare::compare_many(&pairs)?,
            };
            let limit = max_median.unwrap_or_else(compare::default_delay_limit);
            let several = cs.len() > 1;
            for c in &cs {
                let dir = out.clone().unwrap_or_else(|| c.ours.parent().map(PathBuf::from).unwrap_or_default());
                std::fs::create_dir_all(&dir)?;
                let stem = c.ours.file_stem().context("library path has no file name")?.to_string_lossy().to_string();
                let md = dir.join(format!("{stem}.compare.md"));
                zetherm::liberty::write::write_atomic(&md, &c.markdown(limit))?;
                zetherm::liberty::write::write_atomic(&dir.join(format!("{stem}.compare.csv")), &c.csv())?;
                // several libraries: each line says which one it is of
                let of = if several { format!("{}: ", c.library) } else { String::new() };
                for f in &c.cells {
                    println!("{of}{}", f.line(limit));
                }
                if !c.missing.is_empty() {
                    println!("{of}{} kit arcs have no counterpart (see {})", c.missing.len(), md.display());
                }
                println!("{of}report: {}", md.display());
            }
            let bad = compare::gate_many(&cs, limit);
            if several {
                let failed: std::collections::BTreeSet<&str> = bad.iter().map(|b| b.library.as_str()).collect();
                if !bad.is_empty() {
                    let lines: Vec<String> = bad.iter().map(|b| b.to_string()).collect();
                    bail!(
                        "{} of {} libraries against the kit failed ({}): {} judgement(s):\n{}",
                        failed.len(),
                        cs.len(),
                        failed.into_iter().collect::<Vec<_>>().join(", "),
                        bad.len(),
                        lines.join("\n")
                    );
                }
                println!("{} libraries against the kit: every judgement passed", cs.len());
            } else if !bad.is_empty() {
                let lines: Vec<&str> = bad.iter().map(|b| b.failure.as_str()).collect();
                bail!("{} against the kit: {} judgement(s) failed:\n{}", lib[0].display(), bad.len(), lines.join("\n"));
            }
        }
        Cmd::DirectSweep(a) => zetherm::validate::sweep::run_cli(a)?,
        Cmd::Fit(a) => zetherm::fit::cli::fit(a)?,
        Cmd::Inversion(a) => zetherm::fit::cli::inversion(a)?,
        Cmd::LibertyFromFit(a) => zetherm::fit::cli::liberty_from_fit(a)?,
        Cmd::Verify(a) => {
            if !zetherm::fit::cli::verify(a)? {
                bail!("the fit is out of tolerance at an unseen point (see the report)");
            }
        }
        Cmd::Playback(a) => {
            if !zetherm::validate::playback::run_cli(a)? {
                bail!("a played-back path is outside its error bound (see the report)");
            }
        }
        Cmd::PowerPlayback(a) => {
            if !zetherm::validate::power_playback::run_cli(a)? {
                bail!("OpenSTA's total power is outside the limit of the transistor-level run (see the report)");
            }
        }
        Cmd::Energy(a) => {
            if !zetherm::energy::cli::run(a)? {
                bail!("model and sweep disagree on Vmin beyond the limit (see the report)");
            }
        }
        Cmd::Mc(a) => zetherm::energy::mc_cli::run(a)?,
        Cmd::Check { lib, netlist, constraint_entries, power_entries, run } => {
            let o = zetherm::validate::check::CheckOptions { lib: lib.clone(), jobs: run.jobs(), cache: run.cache(), netlist, constraint_entries, power_entries };
            if !zetherm::validate::check::run_cli(&o)? {
                bail!("{}: arcs out of tolerance (see {})", lib.display(), lib.with_extension("check.md").display());
            }
        }
        Cmd::Faults { out, entry_lib, constraint_entries, power_entries, run } => {
            let o = zetherm::validate::faults::FaultOptions { out: out.clone(), jobs: run.jobs(), cache: run.cache(), entry_lib, constraint_entries, power_entries };
            if !zetherm::validate::faults::run_cli(&o)? {
                bail!("a planted fault was not caught on its arc (see {})", out.join("faults.md").display());
            }
        }
        Cmd::ConstraintBounds { lib, lib_low, lib_high, kit_lib, out } => {
            let (md, n, within) = zetherm::validate::bounds::report(&lib, &lib_low, &lib_high, kit_lib.as_deref())?;
            zetherm::liberty::write::write_atomic(&out, &md)?;
            println!("{within} of {n} constraint tables within their measured bound; report {}", out.display());
        }
        Cmd::Signoff(a) => {
            let out = a.out.clone();
            if !zetherm::validate::signoff::run_cli(a)? {
                bail!("sign-off failed (see {})", out.join("signoff.md").display());
            }
        }
        Cmd::BlockInversion(a) => zetherm::validate::block_inversion::run_cli(a)?,
        Cmd::Spec { key } => match key {
            Some(k) => println!("{}", zetherm::spec::lookup(&k)?),
            None => print!("{}", zetherm::spec::LIMITS_TOML),
        },
        Cmd::CiBudget { ledger, stage_times, seconds, table_only } => {
            use zetherm::sim::ledger;
            let stages = ledger::read(&ledger)?;
            let times = stage_times.as_deref().map(ledger::read_stage_times).transpose()?.unwrap_or_default();
            print!("{}", ledger::table(&stages, &times));
            let points: u64 = stages.iter().map(|(_, c)| c.time_points).sum();
            if let Some(s) = seconds {
                println!("wall time {s:.0} s (printed, not judged: it moves with the machine's load)");
            }
            if !table_only {
                zetherm::spec::ci_time_points_within(points)?;
                let l = &zetherm::spec::limits().ci;
                println!("{points} ngspice time points: within the CI budget of {} ({})", l.time_points.value, l.time_points.text);
            }
        }
        Cmd::ToolCheck { libs } => {
            let _ = Kit::from_env();
            if libs.is_empty() {
                bail!("no Liberty file given");
            }
            tools::tools_read(&libs)?;
            println!("OpenSTA and Yosys read {} file(s) with no warning", libs.len());
        }
    }
    Ok(())
}
