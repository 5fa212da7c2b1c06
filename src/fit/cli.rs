//! The command-line side of `fit`, `liberty-from-fit` and `verify` (clap arguments and what
//! each command prints and writes), so that `main.rs` only dispatches.

use anyhow::{Result, bail};
use clap::Args;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use super::from_fit::write_at;
use super::inversion::{FixedInversion, arc_inversions, csv, fixed_inversions, fixed_markdown, markdown, worst_csv};
use super::data::CornerData;
use super::train::CornerFit;
use super::report::{fit_markdown, write_verify};
use super::train::{FitFile, FitOptions, run_fit};
use super::verify::{VerifyOptions, kit_comparison};
use crate::liberty::write::write_atomic;
use crate::point::ProcessCorner;
use crate::validate::tools::tools_read;

fn threads() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)
}

#[derive(Args, Clone, Debug)]
pub struct FitArgs {
    /// Folder of our Liberty files (sg13g2_zetherm_*.lib) over a grid of (V, T) per corner
    #[arg(long)]
    pub libs: PathBuf,
    /// The fit file to write; fit.md and inversion.md/.csv go beside it
    #[arg(long, default_value = "out/fit/FIT.json")]
    pub out: PathBuf,
    /// Effective devices in the drive model (1 to 3)
    #[arg(long, default_value_t = 2)]
    pub devices: usize,
    /// Threads for fitting (default: all cores)
    #[arg(long)]
    pub threads: Option<usize>,
}

pub fn fit(a: FitArgs) -> Result<()> {
    let t0 = Instant::now();
    let (f, data) = run_fit(&FitOptions { libs: a.libs.clone(), out: a.out.clone(), devices: a.devices, threads: a.threads.unwrap_or_else(threads) })?;
    let dir = a.out.parent().map(Path::to_path_buf).unwrap_or_default();
    write_atomic(&dir.join("fit.md"), &fit_markdown(&f, &a.out))?;
    let mut reports = InversionReports::default();
    for (c, d) in f.corners.iter().zip(&data) {
        let (slew, load) = kit_middle(c)?;
        inversion_reports(c, d, slew, load, a.threads.unwrap_or_else(threads), &mut reports)?;
        for (class, n, rms, worst) in super::train::residual_summary(c) {
            println!("{} {}: {n} numbers, rms residual {:.2}%, worst {:.2}%", c.corner, class.name(), 100.0 * rms, 100.0 * worst);
        }
    }
    let (md, cs, worst) = (reports.md, reports.csv, reports.worst);
    write_atomic(&dir.join("inversion.md"), &md)?;
    write_atomic(&dir.join("inversion.csv"), &cs)?;
    write_atomic(&dir.join("worst_temperature.csv"), &worst)?;
    println!("wrote {} ({:.1} s); reports fit.md, inversion.md, inversion.csv, worst_temperature.csv in {}", a.out.display(), t0.elapsed().as_secs_f64(), dir.display());
    Ok(())
}

/// inversion.md, inversion.csv and worst_temperature.csv, corner after corner.
#[derive(Default)]
pub struct InversionReports {
    pub md: String,
    pub csv: String,
    pub worst: String,
    pub fixed: Vec<FixedInversion>,
}

/// One corner's inversion figures: along the cell's own slew (middle entry) and at a fixed
/// (slew, load), each with its jackknife uncertainty from the training data `d`, and the worst
/// temperature per supply; printed and added to `out`.
pub fn inversion_reports(c: &CornerFit, d: &CornerData, slew: f64, load: f64, threads: usize, out: &mut InversionReports) -> Result<()> {
    let train: BTreeMap<String, Vec<f64>> = d.series.iter().map(|(id, v)| (id.to_string(), v.clone())).collect();
    let rows = arc_inversions(c, &train, Some(d), threads)?;
    out.md.push_str(&markdown(c, &rows));
    out.md.push('\n');
    let fixed = fixed_inversions(c, Some(d), slew, load, threads)?;
    let u = &c.skeleton.header.units;
    out.md.push_str(&fixed_markdown(c, &fixed, u.time_s / 1e-9, u.cap_f / 1e-12));
    out.md.push('\n');
    let join = |acc: &mut String, t: String| acc.push_str(if acc.is_empty() { &t } else { t.split_once('\n').map(|x| x.1).unwrap_or("") });
    join(&mut out.worst, worst_csv(c, &fixed, u.time_s / 1e-9, u.cap_f / 1e-12));
    join(&mut out.csv, csv(c, &rows));
    print_fixed(c, &fixed);
    for r in &rows {
        println!("{} {} {} {}: {}", c.corner, r.cell, r.arc, r.kind, r.statement(c.vdd_range));
    }
    out.fixed.extend(fixed);
    Ok(())
}

/// The kit's middle index values of its delay template (slew, load; library units): the
/// default fixed entry of the inversion figures (0.3294 ns, 0.0648 pF in sg13g2_stdcell).
pub fn kit_middle(c: &CornerFit) -> Result<(f64, f64)> {
    let t = c.skeleton.header.delay_template()?;
    match (t.indices.first(), t.indices.get(1)) {
        (Some(a), Some(b)) if !a.is_empty() && !b.is_empty() => Ok((a[a.len() / 2], b[b.len() / 2])),
        _ => bail!("the delay template {} has no two index axes", t.name),
    }
}

fn print_fixed(c: &CornerFit, rows: &[FixedInversion]) {
    let u = &c.skeleton.header.units;
    let roots = |r: &[(f64, f64)]| {
        if r.is_empty() {
            "none".to_string()
        } else {
            r.iter().map(|(v, e)| format!("{v:.3} V ± {e:.3}")).collect::<Vec<_>>().join(", ")
        }
    };
    for r in rows {
        let inside = super::inversion::inside_ranges(&r.worst);
        println!(
            "{} {} {} {} at {:.4} ns, {:.4} pF: dD/dT = 0 at {}; {}/{} C crossing at {}; worst temperature inside the range at {}",
            c.corner,
            r.cell,
            r.arc,
            r.kind,
            r.slew * u.time_s / 1e-9,
            r.load * u.cap_f / 1e-12,
            roots(&r.dddt),
            crate::point::model_temp_range().0,
            crate::point::model_temp_range().1,
            roots(&r.cross),
            if inside.is_empty() {
                "no supply".to_string()
            } else {
                inside.iter().map(|(a, b, w)| format!("{a:.3}-{b:.3} V (up to {:+.2}%)", 100.0 * w.excess)).collect::<Vec<_>>().join(", ")
            }
        );
    }
}

#[derive(Args, Clone, Debug)]
pub struct InversionArgs {
    /// The fit (FIT.json of `zetherm fit`)
    #[arg(long)]
    pub fit: PathBuf,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// Input slew (ns, the Liberty's slew thresholds); default the kit's middle index value
    #[arg(long)]
    pub slew: Option<f64>,
    /// Output load (pF); default the kit's middle index value
    #[arg(long)]
    pub load: Option<f64>,
    /// Only these cells (comma separated)
    #[arg(long, value_delimiter = ',')]
    pub cells: Vec<String>,
    /// The fit's training libraries, for the uncertainty of each supply (default: the folder
    /// the fit names as its sources)
    #[arg(long)]
    pub libs: Option<PathBuf>,
    /// Write inversion.md, inversion.csv and worst_temperature.csv of this slew and load here (and
    /// inversion_check.md with --direct)
    #[arg(long)]
    pub out: Option<PathBuf>,
    /// CSVs of `zetherm direct-sweep` at the same slew and load: every fitted supply must lie
    /// within its stated uncertainty of the sweep's (the command fails otherwise)
    #[arg(long, value_delimiter = ',')]
    pub direct: Vec<PathBuf>,
    #[arg(long)]
    pub threads: Option<usize>,
}

/// `zetherm inversion`: per arc, the supply where dD/dT = 0 at 25 C and the supply where the
/// cold and hot delays cross, at any fixed input slew and load, from the fit.
pub fn inversion(a: InversionArgs) -> Result<()> {
    let f = FitFile::load(&a.fit)?;
    let mut c = f.corner(ProcessCorner::parse(&a.corner)?)?.clone();
    let mut sweeps = Vec::new();
    for p in &a.direct {
        let text = std::fs::read_to_string(p).map_err(|e| anyhow::anyhow!("reading the direct sweep {}: {e}", p.display()))?;
        let rows = crate::validate::sweep::from_csv(&text).map_err(|e| anyhow::anyhow!("{}: {e:#}", p.display()))?;
        sweeps.extend(crate::validate::sweep::figures(&rows).map_err(|e| anyhow::anyhow!("{}: {e:#}", p.display()))?);
    }
    if !a.cells.is_empty() {
        for cell in &a.cells {
            if !c.skeleton.cells.iter().any(|k| &k.name == cell) {
                bail!("the fit {} has no cell {cell}", a.fit.display());
            }
        }
        c.numbers.retain(|n| a.cells.contains(&n.id.cell));
    }
    let u = c.skeleton.header.units.clone();
    let (ks, kl) = kit_middle(&c)?;
    for (name, x) in [("--slew", a.slew), ("--load", a.load)] {
        if let Some(x) = x {
            if !(x > 0.0 && x.is_finite()) {
                bail!("{name} must be a positive number (got {x})");
            }
        }
    }
    let slew = a.slew.map(|s| s * 1e-9 / u.time_s).unwrap_or(ks);
    let load = a.load.map(|l| l * 1e-12 / u.cap_f).unwrap_or(kl);
    let libs = match &a.libs {
        Some(l) => l.clone(),
        None => c
            .sources
            .first()
            .and_then(|s| Path::new(s).parent().map(Path::to_path_buf))
            .ok_or_else(|| anyhow::anyhow!("the fit names no training libraries: give --libs DIR"))?,
    };
    let data = super::data::load_dir(&libs).map_err(|e| anyhow::anyhow!("the fit's training libraries (for the uncertainties): {e:#}; give --libs DIR"))?;
    let d = data
        .into_iter()
        .find(|d| d.corner == c.corner)
        .ok_or_else(|| anyhow::anyhow!("{} holds no libraries at corner {}", libs.display(), c.corner))?;
    let pts: Vec<(f64, f64)> = d.points.iter().map(|p| (p.vdd, p.temp)).collect();
    if pts != c.points {
        bail!("the libraries in {} are not the fit's training set ({} points against the fit's {})", libs.display(), pts.len(), c.points.len());
    }
    let mut reports = InversionReports::default();
    inversion_reports(&c, &d, slew, load, a.threads.unwrap_or_else(threads), &mut reports)?;
    if let Some(dir) = &a.out {
        std::fs::create_dir_all(dir)?;
        write_atomic(&dir.join("inversion.md"), &reports.md)?;
        write_atomic(&dir.join("inversion.csv"), &reports.csv)?;
        write_atomic(&dir.join("worst_temperature.csv"), &reports.worst)?;
        println!("wrote inversion.md, inversion.csv and worst_temperature.csv in {}", dir.display());
    }
    let rows = reports.fixed;
    if !sweeps.is_empty() {
        use crate::validate::inversion_check;
        let checks = inversion_check::check(&rows, &sweeps, u.time_s / 1e-9, u.cap_f / 1e-12)?;
        let md = inversion_check::markdown(&checks);
        print!("{md}");
        if let Some(dir) = &a.out {
            write_atomic(&dir.join("inversion_check.md"), &md)?;
        }
        let out = checks.iter().filter(|c| !c.pass).count();
        if out > 0 {
            bail!("{out} of {} inversion voltages lie outside their stated uncertainty of the direct sweep", checks.len());
        }
        println!("every one of {} inversion voltages within its stated uncertainty of the direct sweep", checks.len());
    }
    Ok(())
}

#[derive(Args, Clone, Debug)]
pub struct FromFitArgs {
    #[arg(long)]
    pub fit: PathBuf,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// Supply voltages (V), comma separated
    #[arg(long, value_delimiter = ',', required = true)]
    pub vdd: Vec<f64>,
    /// Temperatures (C), comma separated; one Liberty per (V, T)
    #[arg(long, value_delimiter = ',', required = true, allow_negative_numbers = true)]
    pub temp: Vec<f64>,
    #[arg(long, default_value = "out/fromfit")]
    pub out: PathBuf,
    /// Skip the OpenSTA/Yosys read-back of the written files
    #[arg(long)]
    pub no_tool_check: bool,
}

pub fn liberty_from_fit(a: FromFitArgs) -> Result<()> {
    let f = FitFile::load(&a.fit)?;
    let c = f.corner(ProcessCorner::parse(&a.corner)?)?;
    let name = a.fit.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    for v in &a.vdd {
        for t in &a.temp {
            c.check_range(*v, *t)?;
        }
    }
    let mut libs = Vec::new();
    for v in &a.vdd {
        for t in &a.temp {
            libs.push(write_at(c, &name, *v, *t, &a.out)?);
        }
    }
    if !a.no_tool_check {
        tools_read(&libs)?;
        eprintln!("OpenSTA and Yosys read {} Liberty file(s) with no warning", libs.len());
    }
    for l in &libs {
        println!("{}", l.display());
    }
    Ok(())
}

#[derive(Args, Clone, Debug)]
pub struct VerifyArgs {
    #[arg(long)]
    pub fit: PathBuf,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// Supplies (V), paired one to one with --temp (or crossed with --grid)
    #[arg(long, value_delimiter = ',', required = true)]
    pub vdd: Vec<f64>,
    /// Temperatures (C), paired one to one with --vdd (or crossed with --grid)
    #[arg(long, value_delimiter = ',', required = true, allow_negative_numbers = true)]
    pub temp: Vec<f64>,
    /// Every combination of --vdd and --temp instead of pairs
    #[arg(long)]
    pub grid: bool,
    /// Output folder: direct/ and fit/ Liberty, plots/, verify.md, verify.csv
    #[arg(long, default_value = "out/verify")]
    pub out: PathBuf,
    /// Constraint pushout criterion; the one the training libraries were made with
    #[arg(long, default_value_t = crate::spec::default_pushout())]
    pub pushout: f64,
    /// ngspice processes at once (default: all cores)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Cache folder (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    pub cache: Option<PathBuf>,
    /// Skip the OpenSTA/Yosys read-back of the fit's Liberty files
    #[arg(long)]
    pub no_tool_check: bool,
    /// Take the direct libraries from this folder (written by `zetherm characterize` at
    /// exactly these points) instead of characterising them again
    #[arg(long)]
    pub direct_from: Option<PathBuf>,
    /// Compare constraint tables only: for a fit trained on a `characterize
    /// --constraints-only` grid (the direct run may hold every table)
    #[arg(long)]
    pub constraints_only: bool,
    /// Libraries of some of the points found by an independent constraint search (`zetherm
    /// characterize --process-per-point`): there each constraint entry is also allowed the
    /// two references' difference, reported beside it
    #[arg(long)]
    pub independent_from: Option<PathBuf>,
}

pub fn pairs(vdd: &[f64], temp: &[f64], grid: bool) -> Result<Vec<(f64, f64)>> {
    if grid {
        return Ok(vdd.iter().flat_map(|v| temp.iter().map(move |t| (*v, *t))).collect());
    }
    if vdd.len() != temp.len() {
        bail!("--vdd has {} values and --temp {}: give one temperature per supply, or --grid for every combination", vdd.len(), temp.len());
    }
    Ok(vdd.iter().cloned().zip(temp.iter().cloned()).collect())
}

/// Runs verification; Ok(false) when an entry is out of tolerance (the report says which).
pub fn verify(a: VerifyArgs) -> Result<bool> {
    let t0 = Instant::now();
    let points = pairs(&a.vdd, &a.temp, a.grid)?;
    let o = VerifyOptions {
        fit: a.fit.clone(),
        corner: ProcessCorner::parse(&a.corner)?,
        points,
        out: a.out.clone(),
        jobs: a.jobs.unwrap_or_else(threads),
        cache: a.cache.clone().unwrap_or_else(crate::sim::cache::default_cache_dir),
        pushout: a.pushout,
        direct_from: a.direct_from.clone(),
        constraints_only: a.constraints_only,
        independent_from: a.independent_from.clone(),
    };
    crate::spec::check_pushout(o.pushout)?;
    let v = super::verify::run(&o)?;
    if !a.no_tool_check {
        tools_read(&v.fitted)?;
        eprintln!("OpenSTA and Yosys read {} Liberty file(s) from the fit with no warning", v.fitted.len());
    }
    let f = FitFile::load(&a.fit)?;
    let c = f.corner(o.corner)?;
    let kit_libs: Vec<&Path> = c.sources.iter().map(Path::new).collect();
    let kit = kit_comparison(&kit_libs).unwrap_or_default();
    let md = write_verify(&v, &kit, &a.fit, &a.out)?;
    let worst = v
        .entries
        .iter()
        .filter(|e| matches!(e.class, super::data::Class::Delay | super::data::Class::Transition))
        .map(|e| e.err.abs())
        .fold(0.0, f64::max);
    let cons: Vec<_> = v.entries.iter().filter(|e| e.class == super::data::Class::Constraint).collect();
    if !cons.is_empty() {
        let w = cons.iter().map(|e| e.err.abs()).fold(0.0, f64::max);
        let out = cons.iter().filter(|e| e.judged() == Some(false)).count();
        println!("constraints: {} entries, worst |error| {w:.1} ps, {out} outside their bound", cons.len());
    }
    println!(
        "{}: worst delay/transition error {:.2}% over {} points; report {} ({:.0} s)",
        if v.passed() { "PASS" } else { "FAIL" },
        100.0 * worst,
        v.points.len(),
        md.display(),
        t0.elapsed().as_secs_f64()
    );
    let failing = v.failing_points();
    if !failing.is_empty() {
        let at: Vec<String> = failing.iter().map(|(vdd, t)| format!("{vdd} V {t} C")).collect();
        println!("out of tolerance at {} of {} points: {}", failing.len(), v.points.len(), at.join(", "));
    }
    Ok(v.passed())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn points_pair_or_cross() {
        assert_eq!(pairs(&[0.55, 0.75], &[-40.0, 150.0], false).unwrap(), vec![(0.55, -40.0), (0.75, 150.0)]);
        assert_eq!(pairs(&[0.55, 0.75], &[-40.0], true).unwrap().len(), 2);
        let e = pairs(&[0.55, 0.75], &[-40.0], false).unwrap_err().to_string();
        assert!(e.contains("--grid"), "{e}");
    }

    #[test]
    fn fit_writes_the_fit_and_its_reports_from_a_folder_of_libraries() {
        use crate::fit::data::tests::tiny_library;
        use crate::fit::model::{Device, Model};
        let m = Model::Drive { devices: vec![Device { vth0: 0.42, kappa_mv: 0.9, s: 1.35, alpha: 1.3, m: 1.6 }], a: vec![0.0, 1.0] };
        let d = tempfile::tempdir().unwrap();
        for v in [0.45, 0.6, 0.8, 1.0, 1.2, 1.32] {
            for t in [-40.0, 25.0, 85.0, 150.0] {
                let lib = tiny_library(v, t, &|v, t, i, j| 0.01 * m.eval(v, t) / m.eval(1.2, 25.0) * (1.0 + 0.3 * i as f64 + 0.2 * j as f64));
                crate::liberty::write::write_library(&lib, &d.path().join(format!("{}.lib", lib.name))).unwrap();
            }
        }
        let out = d.path().join("fit/FIT.json");
        fit(FitArgs { libs: d.path().to_path_buf(), out: out.clone(), devices: 1, threads: Some(2) }).unwrap();
        let f = FitFile::load(&out).unwrap();
        assert_eq!(f.corners.len(), 1);
        assert_eq!(f.corners[0].vdd_range, (0.45, 1.32));
        let inv = std::fs::read_to_string(d.path().join("fit/inversion.csv")).unwrap();
        let row: Vec<&str> = inv.lines().nth(1).unwrap().split(',').collect();
        let v: f64 = row[5].parse().unwrap();
        // the model's own inversion voltage at 25 C
        let mut lo = 0.45;
        let mut hi = 1.32;
        for _ in 0..60 {
            let mid = 0.5 * (lo + hi);
            if m.d_dt(mid, 25.0) < 0.0 { lo = mid } else { hi = mid }
        }
        assert!((v - lo).abs() < 0.01, "{v} vs {lo}");
        assert!(std::fs::read_to_string(d.path().join("fit/fit.md")).unwrap().contains("| delay |"));
        // a second fit of the same folder into a folder of only three supplies is refused
        let e = run_fit(&FitOptions { libs: d.path().join("fit"), out: out.clone(), devices: 1, threads: 1 }).unwrap_err().to_string();
        assert!(e.contains("no sg13g2_zetherm_*.lib"), "{e}");
    }
}
