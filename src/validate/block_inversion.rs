//! `zetherm block-inversion`: the supply at which a design's worst setup path is as slow at the
//! cold end of the models' qualified range (-40 C) as at the hot end (125 C), from OpenSTA
//! with our Liberty alone at each characterised point.
//!
//! Every Liberty of `--libs` is one (corner, V, T) point. OpenSTA (`tcl/sta_block.tcl`) times
//! the design with that Liberty alone and its SDC, and gives for two scopes (paths launched and
//! captured by registers; every setup check, I/O paths included) the worst setup path at the
//! SDC's period with its slack, and the smallest period at which the scope has no negative
//! slack with the path that sets it. Two measures of how slow the block is follow:
//!
//! - needed period = SDC period - worst slack: the period the worst path at the SDC's period
//!   needs if every required time moved with the period one for one (true of a full-cycle
//!   path; a check at the opposite clock edge moves by half the period, so there it counts
//!   half a period of the SDC's clock as if it were delay);
//! - minimum period: OpenSTA re-timed at trial periods (the clock's waveform scaled with it,
//!   input and output delays fixed), which handles half-cycle and latch paths as timed.
//!
//! Per supply, each measure at both temperatures, which end is slower, and the supply where
//! the two are equal, interpolated linearly in (cold - hot) between adjacent swept supplies.

use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::point::{OperatingPoint, ProcessCorner, model_temp_range};
use crate::validate::playback::Netlist;
use crate::validate::signoff::libraries_for;
use crate::validate::tools::{problem_lines, repo_file};

// ---------------------------------------------------------------------------------------------
// OpenSTA's answer

/// A setup path end as `tcl/sta_block.tcl` prints it (times in the library's unit).
#[derive(Debug, Clone, PartialEq)]
pub struct PathEnd {
    pub slack: f64,
    pub start: String,
    pub end: String,
    /// OpenSTA's check role, spaces written as `_` (`setup`, `latch_setup`, `output_setup`)
    pub check: String,
}

impl PathEnd {
    /// `u_sff0/Q -> u_sff1/D (setup)`
    pub fn label(&self) -> String {
        format!("{} -> {} ({})", self.start, self.end, self.check.replace('_', " "))
    }

    /// The same path: same start, end and check.
    pub fn same_path(&self, o: &PathEnd) -> bool {
        self.start == o.start && self.end == o.end && self.check == o.check
    }
}

/// One scope of one OpenSTA run.
#[derive(Debug, Clone, PartialEq)]
pub struct ScopeTiming {
    /// the worst setup path at the SDC's period
    pub worst: PathEnd,
    /// the smallest period at which the scope has no negative setup slack
    pub min_period: f64,
    /// the worst path at that period (the one that sets it)
    pub limiting: PathEnd,
}

/// Which setup paths a figure is over.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Scope {
    /// launched by a register (flop or latch) and captured inside the design: no port at either end
    Reg,
    /// every setup check, the SDC's input and output delays included
    All,
}

impl Scope {
    pub const BOTH: [Scope; 2] = [Scope::Reg, Scope::All];
    fn tag(self) -> &'static str {
        match self {
            Scope::Reg => "reg",
            Scope::All => "all",
        }
    }
    pub fn title(self) -> &'static str {
        match self {
            Scope::Reg => "register to register",
            Scope::All => "all paths (I/O included)",
        }
    }
}

/// How slow the block is at one point.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Measure {
    /// SDC period - the worst slack at the SDC's period
    Needed,
    /// the smallest period with no negative setup slack (OpenSTA at trial periods)
    MinPeriod,
}

impl Measure {
    pub const BOTH: [Measure; 2] = [Measure::Needed, Measure::MinPeriod];
    pub fn title(self) -> &'static str {
        match self {
            Measure::Needed => "needed period (SDC period - worst slack)",
            Measure::MinPeriod => "minimum period (OpenSTA at trial periods)",
        }
    }
}

/// What one OpenSTA run of `tcl/sta_block.tcl` found.
#[derive(Debug, Clone, PartialEq)]
pub struct BlockSta {
    pub clock: String,
    /// the SDC's period
    pub period: f64,
    pub reg: ScopeTiming,
    pub all: ScopeTiming,
}

impl BlockSta {
    pub fn scope(&self, s: Scope) -> &ScopeTiming {
        match s {
            Scope::Reg => &self.reg,
            Scope::All => &self.all,
        }
    }

    /// The measure's value and the path that sets it.
    pub fn value(&self, m: Measure, s: Scope) -> (f64, &PathEnd) {
        let t = self.scope(s);
        match m {
            Measure::Needed => (self.period - t.worst.slack, &t.worst),
            Measure::MinPeriod => (t.min_period, &t.limiting),
        }
    }
}

fn path_end(words: &[&str], line: &str) -> Result<PathEnd> {
    match words {
        [slack, start, end, check] => Ok(PathEnd {
            slack: slack.parse().with_context(|| format!("slack '{slack}' in '{line}'"))?,
            start: start.to_string(),
            end: end.to_string(),
            check: check.to_string(),
        }),
        _ => bail!("expected `<slack> <startpoint> <endpoint> <check>` in '{line}'"),
    }
}

/// Read the machine lines of `tcl/sta_block.tcl`. Any Warning or Error line, a missing line of
/// either scope, or a run that did not reach `zetherm-done` is an error.
pub fn parse_block_sta(text: &str) -> Result<BlockSta> {
    let bad = problem_lines(text, false);
    if !bad.is_empty() {
        bail!("OpenSTA reported {} problem line(s):\n{}", bad.len(), bad.join("\n"));
    }
    let mut clock = None;
    let mut worst: BTreeMap<&str, PathEnd> = BTreeMap::new();
    let mut minp: BTreeMap<&str, (f64, PathEnd)> = BTreeMap::new();
    let mut done = false;
    for line in text.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        match w.as_slice() {
            ["zetherm-clock", name, period] => {
                let p: f64 = period.parse().with_context(|| format!("period '{period}' in '{line}'"))?;
                if !(p > 0.0) {
                    bail!("clock {name} has period {p}");
                }
                clock = Some((name.to_string(), p));
            }
            ["zetherm-worst", scope, rest @ ..] => {
                let scope = Scope::BOTH.iter().find(|s| s.tag() == *scope).ok_or_else(|| anyhow!("unknown scope in '{line}'"))?.tag();
                if worst.insert(scope, path_end(rest, line)?).is_some() {
                    bail!("scope {scope}: two worst paths");
                }
            }
            ["zetherm-minperiod", scope, period, rest @ ..] => {
                let scope = Scope::BOTH.iter().find(|s| s.tag() == *scope).ok_or_else(|| anyhow!("unknown scope in '{line}'"))?.tag();
                let p: f64 = period.parse().with_context(|| format!("period '{period}' in '{line}'"))?;
                if minp.insert(scope, (p, path_end(rest, line)?)).is_some() {
                    bail!("scope {scope}: two minimum periods");
                }
            }
            ["zetherm-done"] => done = true,
            _ => {}
        }
    }
    if !done {
        bail!("OpenSTA did not finish tcl/sta_block.tcl (no zetherm-done line)");
    }
    let (clock, period) = clock.ok_or_else(|| anyhow!("OpenSTA named no clock (no zetherm-clock line)"))?;
    let mut scope = |s: Scope| -> Result<ScopeTiming> {
        let w = worst.remove(s.tag()).ok_or_else(|| anyhow!("no worst setup path for scope {} ({})", s.tag(), s.title()))?;
        let (min_period, limiting) = minp.remove(s.tag()).ok_or_else(|| anyhow!("no minimum period for scope {} ({})", s.tag(), s.title()))?;
        Ok(ScopeTiming { worst: w, min_period, limiting })
    };
    Ok(BlockSta { clock, period, reg: scope(Scope::Reg)?, all: scope(Scope::All)? })
}

/// Time `design` under `sdc` with `lib` alone; OpenSTA's output goes to `log`.
pub fn run_block_sta(lib: &Path, design: &Path, sdc: &Path, log: &Path) -> Result<BlockSta> {
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(repo_file("tcl/sta_block.tcl"))
        .env("ZETHERM_LIBS", lib)
        .env("ZETHERM_DESIGN", design)
        .env("ZETHERM_SDC", sdc)
        .output()
        .context("cannot start OpenSTA (sta)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    crate::liberty::write::write_atomic(log, &text)?;
    let what = || format!("OpenSTA timing of {} with {} (log {})", design.display(), lib.display(), log.display());
    if !out.status.success() {
        bail!("{} exited with {}", what(), out.status);
    }
    parse_block_sta(&text).with_context(what)
}

// ---------------------------------------------------------------------------------------------
// The Liberty files and their points

/// One swept supply: the indices of its cold and hot Liberty.
#[derive(Debug, Clone, PartialEq)]
pub struct Supply {
    pub vdd: f64,
    pub cold: usize,
    pub hot: usize,
}

/// Pair the points by supply: every Liberty at `corner`, at the cold or the hot end of the
/// models' qualified range, no point twice, and each supply at both ends. Every refusal names
/// the file. Supplies ascending.
pub fn pair_points(libs: &[(PathBuf, OperatingPoint)], corner: ProcessCorner) -> Result<Vec<Supply>> {
    let (cold, hot) = model_temp_range();
    let mut by_vdd: BTreeMap<String, (f64, Option<usize>, Option<usize>)> = BTreeMap::new();
    for (k, (file, p)) in libs.iter().enumerate() {
        if p.corner != corner {
            bail!("{}: a Liberty at corner {}, not {corner}: block-inversion compares the points of one corner", file.display(), p.corner);
        }
        let end = if (p.temp - cold).abs() < 1e-6 {
            1
        } else if (p.temp - hot).abs() < 1e-6 {
            2
        } else {
            bail!("{}: a Liberty at {} C: block-inversion pairs {cold} C with {hot} C at each supply", file.display(), p.temp);
        };
        let e = by_vdd.entry(p.vdd_tag()).or_insert((p.vdd, None, None));
        let slot = if end == 1 { &mut e.1 } else { &mut e.2 };
        if let Some(other) = slot.replace(k) {
            bail!("{} and {} are both at {corner} {} V {} C", libs[other].0.display(), file.display(), p.vdd, p.temp);
        }
    }
    let mut v: Vec<Supply> = Vec::new();
    for (vdd, c, h) in by_vdd.into_values() {
        match (c, h) {
            (Some(cold), Some(hot)) => v.push(Supply { vdd, cold, hot }),
            (Some(k), None) => bail!("{}: supply {vdd} V has {cold} C only; each supply needs {cold} C and {hot} C", libs[k].0.display()),
            (None, Some(k)) => bail!("{}: supply {vdd} V has {hot} C only; each supply needs {cold} C and {hot} C", libs[k].0.display()),
            (None, None) => unreachable!("a supply enters the map with one of its ends"),
        }
    }
    v.sort_by(|a, b| a.vdd.total_cmp(&b.vdd));
    Ok(v)
}

/// Every Liberty of `dir` with its point (`signoff::libraries_for`); a folder without one, a
/// file that is not one of ours, or one lacking a cell of the design is an error naming it.
pub fn read_points(dir: &Path, cells: &[String]) -> Result<Vec<(PathBuf, OperatingPoint)>> {
    let (ok, lacking) = libraries_for(dir, cells)?;
    if let Some((f, missing)) = lacking.first() {
        bail!("{}: lacks cells of the design: {}", f.display(), missing.join(", "));
    }
    if ok.is_empty() {
        bail!("no Liberty file (*.lib) in {}", dir.display());
    }
    Ok(ok)
}

// ---------------------------------------------------------------------------------------------
// The crossing

/// A supply where the cold and hot values are equal.
#[derive(Debug, Clone, PartialEq)]
pub struct Crossing {
    pub vdd: f64,
    /// the value there (both ends)
    pub value: f64,
    /// the swept supplies it lies between (the same supply twice when it was swept there)
    pub between: (f64, f64),
}

/// Where cold - hot changes sign over the swept supplies `(vdd, cold, hot)`: linear
/// interpolation of cold - hot (and of the value) between adjacent supplies; a supply where
/// the two are equal is a crossing itself.
pub fn crossings(rows: &[(f64, f64, f64)]) -> Vec<Crossing> {
    let mut r = rows.to_vec();
    r.sort_by(|a, b| a.0.total_cmp(&b.0));
    let d: Vec<f64> = r.iter().map(|(_, c, h)| c - h).collect();
    let mut out = Vec::new();
    for i in 0..r.len() {
        if d[i] == 0.0 {
            out.push(Crossing { vdd: r[i].0, value: r[i].1, between: (r[i].0, r[i].0) });
            continue;
        }
        if i + 1 < r.len() && d[i] * d[i + 1] < 0.0 {
            let t = d[i] / (d[i] - d[i + 1]);
            out.push(Crossing {
                vdd: r[i].0 + t * (r[i + 1].0 - r[i].0),
                value: r[i].1 + t * (r[i + 1].1 - r[i].1),
                between: (r[i].0, r[i + 1].0),
            });
        }
    }
    out
}

/// Which end is slower: "-40 C", "125 C" or "equal".
pub fn slower(cold: f64, hot: f64) -> String {
    let (c, h) = model_temp_range();
    if cold > hot {
        format!("{c} C")
    } else if hot > cold {
        format!("{h} C")
    } else {
        "equal".into()
    }
}

// ---------------------------------------------------------------------------------------------
// The report

/// Everything the report shows.
pub struct BlockResult {
    pub design: String,
    pub sdc: PathBuf,
    pub libs_dir: PathBuf,
    pub points: Vec<(PathBuf, OperatingPoint, BlockSta)>,
    pub supplies: Vec<Supply>,
    /// the design's ports: a path with one at either end is an I/O path
    pub ports: Vec<String>,
}

impl BlockResult {
    /// (vdd, cold, hot) of one measure and scope.
    pub fn rows(&self, m: Measure, s: Scope) -> Vec<(f64, f64, f64)> {
        self.supplies.iter().map(|su| (su.vdd, self.points[su.cold].2.value(m, s).0, self.points[su.hot].2.value(m, s).0)).collect()
    }

    fn kind(&self, p: &PathEnd) -> &'static str {
        if self.ports.contains(&p.start) || self.ports.contains(&p.end) { "I/O" } else { "register to register" }
    }
}

fn ns(x: f64) -> String {
    format!("{x:.4}")
}

pub fn markdown(r: &BlockResult) -> String {
    let (cold, hot) = model_temp_range();
    let mut s = String::new();
    let period = r.points.first().map(|p| p.2.period).unwrap_or(0.0);
    let clock = r.points.first().map(|p| p.2.clock.clone()).unwrap_or_default();
    let _ = writeln!(s, "# Temperature inversion of {}: worst setup path at {cold} C and {hot} C\n", r.design);
    let _ = writeln!(
        s,
        "OpenSTA (`tcl/sta_block.tcl`) with each Liberty of `{}` alone, `{}` (clock {clock}, period {} ns). Times in ns.\n",
        r.libs_dir.display(),
        r.sdc.display(),
        ns(period)
    );
    let _ = writeln!(
        s,
        "- register to register: paths launched by a flop or latch and captured by a register or a clock gate, no port at either end; \
         all paths: every setup check, the SDC's input and output delays included (I/O paths).\n\
         - needed period = SDC period - worst slack at the SDC's period. A check at the opposite clock edge (a latch opening on the \
         falling edge) has a required time that moves with half the period, so there the needed period counts half the SDC's period \
         as if it were delay; the cold-hot difference is still that path's.\n\
         - minimum period: the smallest period at which the scope has no negative setup slack, OpenSTA re-timed at trial periods \
         (the clock's waveform scaled with it, input and output delays fixed; 40 bisection steps after bracketing), with the path \
         that sets it.\n\
         - crossing: cold - hot interpolated linearly between adjacent swept supplies, where it changes sign.\n"
    );
    let _ = writeln!(s, "## At the SDC's period, per point\n");
    let _ = writeln!(s, "| V | T (C) | reg-to-reg worst path | slack | needed | all paths: worst path | kind | slack | needed |\n|---|---|---|---|---|---|---|---|---|");
    let mut order: Vec<usize> = (0..r.points.len()).collect();
    order.sort_by(|&a, &b| r.points[a].1.vdd.total_cmp(&r.points[b].1.vdd).then(r.points[a].1.temp.total_cmp(&r.points[b].1.temp)));
    for &k in &order {
        let (_, p, t) = &r.points[k];
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            p.vdd,
            p.temp,
            t.reg.worst.label(),
            ns(t.reg.worst.slack),
            ns(t.period - t.reg.worst.slack),
            t.all.worst.label(),
            r.kind(&t.all.worst),
            ns(t.all.worst.slack),
            ns(t.period - t.all.worst.slack)
        );
    }
    let _ = writeln!(s, "\n## Minimum period, per point\n");
    let _ = writeln!(s, "| V | T (C) | reg-to-reg | limiting path | all paths | limiting path | kind |\n|---|---|---|---|---|---|---|");
    for &k in &order {
        let (_, p, t) = &r.points[k];
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {} |",
            p.vdd,
            p.temp,
            ns(t.reg.min_period),
            t.reg.limiting.label(),
            ns(t.all.min_period),
            t.all.limiting.label(),
            r.kind(&t.all.limiting)
        );
    }
    for m in Measure::BOTH {
        for sc in Scope::BOTH {
            let _ = writeln!(s, "\n## {}, {}\n", m.title(), sc.title());
            let _ = writeln!(s, "| V | {cold} C | {hot} C | cold - hot | slower | same path at both ends |\n|---|---|---|---|---|---|");
            for su in &r.supplies {
                let (c, cp) = r.points[su.cold].2.value(m, sc);
                let (h, hp) = r.points[su.hot].2.value(m, sc);
                let same = if cp.same_path(hp) { "yes".to_string() } else { format!("no: {} / {}", cp.label(), hp.label()) };
                let _ = writeln!(s, "| {} | {} | {} | {:+.4} | {} | {same} |", su.vdd, ns(c), ns(h), c - h, slower(c, h));
            }
            let x = crossings(&r.rows(m, sc));
            if x.is_empty() {
                let _ = writeln!(s, "\nNo crossing: cold - hot keeps its sign over the swept supplies.");
            }
            for c in &x {
                let where_ = if c.between.0 == c.between.1 { format!("at the swept supply {} V", c.between.0) } else { format!("between {} V and {} V", c.between.0, c.between.1) };
                let _ = writeln!(s, "\nCrossing: **{:.4} V** ({where_}), {} ns at both ends.", c.vdd, ns(c.value));
            }
        }
    }
    let _ = writeln!(s, "\n## Liberty files\n");
    for &k in &order {
        let _ = writeln!(s, "- {}", r.points[k].0.display());
    }
    s
}

// ---------------------------------------------------------------------------------------------
// Command line

#[derive(clap::Args, Debug, Clone)]
pub struct BlockInversionArgs {
    /// Folder of our Liberty files, one point each: every supply at -40 C and at 125 C
    #[arg(long)]
    pub libs: PathBuf,
    /// The design: tests/cases/<design>.v and .sdc
    #[arg(long, default_value = "scan_regs")]
    pub design: String,
    /// The process corner every Liberty must be at
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// The Markdown report; OpenSTA's logs go to the folder `<report>.sta` beside it
    #[arg(long)]
    pub out: PathBuf,
}

/// `zetherm block-inversion`.
pub fn run_cli(a: BlockInversionArgs) -> Result<()> {
    let corner = ProcessCorner::parse(&a.corner)?;
    let design = repo_file(&format!("tests/cases/{}.v", a.design));
    let sdc = repo_file(&format!("tests/cases/{}.sdc", a.design));
    for f in [&design, &sdc] {
        if !f.is_file() {
            bail!("design {}: no {}", a.design, f.display());
        }
    }
    let netlist = Netlist::read(&design)?;
    let mut cells: Vec<String> = netlist.instances.iter().map(|i| i.cell.clone()).collect();
    cells.sort();
    cells.dedup();
    let points = read_points(&a.libs, &cells)?;
    let supplies = pair_points(&points, corner)?;
    let logs = a.out.with_extension("sta");
    let mut timed = Vec::new();
    for (f, p) in points {
        let stem = f.file_stem().unwrap_or_default().to_string_lossy().to_string();
        let t = run_block_sta(&f, &design, &sdc, &logs.join(format!("{stem}.log")))?;
        eprintln!(
            "block-inversion: {} V {} C: needed {} ns (reg) {} ns (all), minimum period {} ns (reg) {} ns (all)",
            p.vdd,
            p.temp,
            ns(t.value(Measure::Needed, Scope::Reg).0),
            ns(t.value(Measure::Needed, Scope::All).0),
            ns(t.reg.min_period),
            ns(t.all.min_period)
        );
        timed.push((f, p, t));
    }
    let periods: Vec<f64> = timed.iter().map(|t| t.2.period).collect();
    if periods.iter().any(|p| (p - periods[0]).abs() > 1e-9) {
        bail!("the SDC's period differs between runs: {periods:?}");
    }
    let mut ports = netlist.inputs.clone();
    ports.extend(netlist.outputs.iter().cloned());
    let r = BlockResult { design: a.design.clone(), sdc, libs_dir: a.libs.clone(), points: timed, supplies, ports };
    crate::liberty::write::write_atomic(&a.out, &markdown(&r))?;
    for m in Measure::BOTH {
        for sc in Scope::BOTH {
            let x = crossings(&r.rows(m, sc));
            let v: Vec<String> = x.iter().map(|c| format!("{:.4} V ({} ns)", c.vdd, ns(c.value))).collect();
            println!("{}, {}: crossing {}", m.title(), sc.title(), if v.is_empty() { "none in the sweep".into() } else { v.join(", ") });
        }
    }
    println!("report: {}", a.out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const STA: &str = "zetherm: design scan_regs from x.v, constraints x.sdc\n\
        zetherm-clock clk 4.000000\n\
        zetherm-worst reg 1.715529 u_ff3/Q u_lat0/D latch_setup\n\
        Startpoint: u_ff3 (rising edge-triggered flip-flop clocked by clk)\n\
        zetherm-minperiod reg 0.6136080428555033 0.000000 u_sff0/Q u_sff1/D setup\n\
        zetherm-worst all 1.715529 u_ff3/Q u_lat0/D latch_setup\n\
        zetherm-minperiod all 0.8350212702084718 0.000000 d1 u_sff1/D setup\n\
        zetherm-done\n";

    #[test]
    fn block_sta_lines_are_read_per_scope() {
        let b = parse_block_sta(STA).unwrap();
        assert_eq!((b.clock.as_str(), b.period), ("clk", 4.0));
        assert_eq!(b.reg.worst, PathEnd { slack: 1.715529, start: "u_ff3/Q".into(), end: "u_lat0/D".into(), check: "latch_setup".into() });
        assert_eq!(b.reg.min_period, 0.6136080428555033);
        assert_eq!((b.reg.limiting.start.as_str(), b.reg.limiting.end.as_str()), ("u_sff0/Q", "u_sff1/D"));
        assert_eq!((b.all.min_period, b.all.limiting.start.as_str()), (0.8350212702084718, "d1"));
        assert!((b.value(Measure::Needed, Scope::Reg).0 - 2.284471).abs() < 1e-12);
        assert_eq!(b.value(Measure::MinPeriod, Scope::All).0, 0.8350212702084718);
        assert_eq!(b.reg.worst.label(), "u_ff3/Q -> u_lat0/D (latch setup)");
    }

    #[test]
    fn block_sta_without_done_or_a_scope_or_with_a_warning_is_refused() {
        let e = parse_block_sta(&STA.replace("zetherm-done\n", "")).unwrap_err().to_string();
        assert!(e.contains("zetherm-done"), "{e}");
        let e = parse_block_sta(&STA.replace("zetherm-minperiod all", "x")).unwrap_err().to_string();
        assert!(e.contains("no minimum period for scope all"), "{e}");
        let e = parse_block_sta(&STA.replace("zetherm-worst reg", "x")).unwrap_err().to_string();
        assert!(e.contains("no worst setup path for scope reg"), "{e}");
        let e = parse_block_sta(&format!("Warning 198: x.v line 3, module sg13g2_inv_1 not found.\n{STA}")).unwrap_err().to_string();
        assert!(e.contains("1 problem line") && e.contains("Warning 198"), "{e}");
        let e = parse_block_sta(&STA.replace("1.715529 u_ff3/Q u_lat0/D latch_setup\nStart", "1.7x u_ff3/Q u_lat0/D latch_setup\nStart")).unwrap_err().to_string();
        assert!(e.contains("slack '1.7x'"), "{e:#}");
    }

    #[test]
    fn crossing_is_interpolated_linearly_in_cold_minus_hot() {
        // cold - hot: +0.2 at 1.1 V, -0.1 at 1.3 V -> 2/3 of the way, 1.2333 V
        let x = crossings(&[(1.3, 1.0, 1.1), (1.1, 2.2, 2.0)]);
        assert_eq!(x.len(), 1);
        assert!((x[0].vdd - (1.1 + 0.2 * 2.0 / 3.0)).abs() < 1e-12, "{x:?}");
        assert!((x[0].value - (2.2 + (1.0 - 2.2) * 2.0 / 3.0)).abs() < 1e-12, "{x:?}");
        assert_eq!(x[0].between, (1.1, 1.3));
        // the value where they cross is the same read from either end
        let hot = 2.0 + (1.1 - 2.0) * 2.0 / 3.0;
        assert!((x[0].value - hot).abs() < 1e-12);
    }

    #[test]
    fn crossing_at_a_swept_supply_counts_once_and_none_without_a_sign_change() {
        let x = crossings(&[(1.0, 3.0, 2.0), (1.2, 1.5, 1.5), (1.3, 1.0, 1.2)]);
        assert_eq!(x.len(), 1, "{x:?}");
        assert_eq!((x[0].vdd, x[0].between), (1.2, (1.2, 1.2)));
        assert!(crossings(&[(1.0, 3.0, 2.0), (1.1, 2.5, 2.4)]).is_empty());
        assert!(crossings(&[(1.0, 3.0, 2.0)]).is_empty());
        // two sign changes: both reported, in supply order
        let x = crossings(&[(1.0, 2.0, 1.0), (1.1, 1.0, 2.0), (1.2, 2.0, 1.0)]);
        assert_eq!(x.iter().map(|c| c.vdd).collect::<Vec<_>>(), vec![1.05, 1.15]);
        assert_eq!(slower(2.0, 1.0), "-40 C");
        assert_eq!(slower(1.0, 2.0), "125 C");
    }

    fn pt(v: f64, t: f64) -> OperatingPoint {
        OperatingPoint::new(ProcessCorner::Tt, v, t).unwrap()
    }

    fn lib(v: f64, t: f64) -> (PathBuf, OperatingPoint) {
        let p = pt(v, t);
        (PathBuf::from(format!("d/{}.lib", p.library_name())), p)
    }

    #[test]
    fn points_pair_by_supply_in_order() {
        let libs = vec![lib(1.3, 125.0), lib(1.1, -40.0), lib(1.3, -40.0), lib(1.1, 125.0)];
        let s = pair_points(&libs, ProcessCorner::Tt).unwrap();
        assert_eq!(s, vec![Supply { vdd: 1.1, cold: 1, hot: 3 }, Supply { vdd: 1.3, cold: 2, hot: 0 }]);
    }

    #[test]
    fn a_supply_with_one_temperature_is_refused_naming_the_file() {
        let libs = vec![lib(1.1, -40.0), lib(1.1, 125.0), lib(1.2, 125.0)];
        let e = pair_points(&libs, ProcessCorner::Tt).unwrap_err().to_string();
        assert!(e.starts_with("d/sg13g2_zetherm_tt_1p20V_125C.lib: supply 1.2 V has 125 C only"), "{e}");
        let libs = vec![lib(1.1, -40.0)];
        let e = pair_points(&libs, ProcessCorner::Tt).unwrap_err().to_string();
        assert!(e.starts_with("d/sg13g2_zetherm_tt_1p10V_m40C.lib: supply 1.1 V has -40 C only"), "{e}");
    }

    #[test]
    fn another_corner_another_temperature_or_a_point_twice_is_refused_naming_the_file() {
        let ss = (PathBuf::from("d/ss.lib"), OperatingPoint::new(ProcessCorner::Ss, 1.1, 125.0).unwrap());
        let e = pair_points(&[lib(1.1, -40.0), ss], ProcessCorner::Tt).unwrap_err().to_string();
        assert!(e.starts_with("d/ss.lib: a Liberty at corner ss, not tt"), "{e}");
        let e = pair_points(&[lib(1.1, 25.0)], ProcessCorner::Tt).unwrap_err().to_string();
        assert!(e.starts_with("d/sg13g2_zetherm_tt_1p10V_25C.lib: a Liberty at 25 C"), "{e}");
        let mut twice = lib(1.1, -40.0);
        twice.0 = "e/copy.lib".into();
        let e = pair_points(&[lib(1.1, -40.0), twice], ProcessCorner::Tt).unwrap_err().to_string();
        assert!(e.contains("d/sg13g2_zetherm_tt_1p10V_m40C.lib and e/copy.lib are both at tt 1.1 V -40 C"), "{e}");
    }

    #[test]
    fn a_folder_without_liberty_is_refused_naming_it() {
        let d = tempfile::tempdir().unwrap();
        std::fs::write(d.path().join("notes.md"), "x").unwrap();
        let e = read_points(d.path(), &["sg13g2_inv_1".to_string()]).unwrap_err().to_string();
        assert_eq!(e, format!("no Liberty file (*.lib) in {}", d.path().display()));
    }

    #[test]
    fn a_liberty_at_another_corner_is_refused_from_its_file() {
        // the committed sample renamed to ss: read, its point taken from the library, refused
        let d = tempfile::tempdir().unwrap();
        let text = std::fs::read_to_string(repo_file("tests/cases/gate_sample_tt_1p20V_25C.lib")).unwrap();
        let f = d.path().join("other.lib");
        std::fs::write(&f, text.replacen("library (sg13g2_zetherm_tt_1p20V_25C)", "library (sg13g2_zetherm_ss_1p20V_25C)", 1)).unwrap();
        let cells = vec!["sg13g2_inv_1".to_string()];
        let pts = read_points(d.path(), &cells).unwrap();
        let e = pair_points(&pts, ProcessCorner::Tt).unwrap_err().to_string();
        assert!(e.starts_with(&format!("{}: a Liberty at corner ss", f.display())), "{e}");
        // one lacking a cell of the design is refused naming it
        let e = read_points(d.path(), &["sg13g2_mux2_1".to_string()]).unwrap_err().to_string();
        assert_eq!(e, format!("{}: lacks cells of the design: sg13g2_mux2_1", f.display()));
        // and one that is not ours (its library name gives no point) likewise
        std::fs::write(&f, text.replacen("library (sg13g2_zetherm_tt_1p20V_25C)", "library (other_tt_1p20V_25C)", 1)).unwrap();
        let e = format!("{:#}", read_points(d.path(), &cells).unwrap_err());
        assert!(e.starts_with(&format!("{}: library other_tt_1p20V_25C is not named", f.display())), "{e}");
    }
}
