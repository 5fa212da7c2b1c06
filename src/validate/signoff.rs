//! `zetherm signoff`: the layout spine. The scan design goes through OpenROAD-flow-scripts
//! (`flow/<design>/config.mk`), the kit's KLayout DRC and LVS decks (never the flow's `make lvs`,
//! which runs no LVS on this platform), and OpenSTA on the routed netlist with the flow's SPEF
//! and our Liberty alone, one OpenSTA corner per Liberty. Every step fails the command on a
//! miss; `signoff.md` holds each step's time and verdict and the worst slack of every check
//! kind per corner.

use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use super::tools::{problem_lines, repo_file};
use crate::kit::Kit;
use crate::liberty::read::read_library;
use crate::point::{OperatingPoint, ProcessCorner};

#[derive(clap::Args, Clone, Debug)]
pub struct SignoffArgs {
    /// Folder of our Liberty files; every one holding all the design's cells is timed, one
    /// OpenSTA corner each (default: characterise the design's cells at tt 1.2 V 25 C)
    #[arg(long)]
    pub libs: Option<PathBuf>,
    /// Output folder: the flow's work tree, 6_final.{v,spef,gds}, DRC and LVS runs, signoff.md
    #[arg(long, default_value = "out/signoff")]
    pub out: PathBuf,
    /// The design: flow/<design>/config.mk, tests/cases/<design>.v and .sdc
    #[arg(long, default_value = "scan_regs")]
    pub design: String,
    /// Processes at once (the flow's NUM_CORES, DRC's parts, ngspice runs)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Cache folder of the characterisation (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    pub cache: Option<PathBuf>,
}

/// One step of the spine as the report shows it.
#[derive(Debug, Clone)]
pub struct Step {
    pub name: String,
    pub seconds: f64,
    pub pass: bool,
    pub verdict: String,
}

/// `$FLOW_HOME` (default /opt/orfs/flow).
pub fn flow_home() -> PathBuf {
    std::env::var_os("FLOW_HOME").map(PathBuf::from).unwrap_or_else(|| "/opt/orfs/flow".into())
}

/// The Python that has the klayout module (`$PYTHON_EXE`, else python3).
fn python() -> PathBuf {
    std::env::var_os("PYTHON_EXE").map(PathBuf::from).unwrap_or_else(|| "python3".into())
}

/// Run a command with its output captured into `log`; Err names the command, its exit status,
/// the log and the log's last lines.
fn run_logged(mut c: Command, what: &str, log: &Path) -> Result<String> {
    let out = c.output().with_context(|| format!("cannot start {what}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    if let Some(d) = log.parent() {
        std::fs::create_dir_all(d)?;
    }
    std::fs::write(log, &text).with_context(|| format!("writing {}", log.display()))?;
    if !out.status.success() {
        let tail: Vec<&str> = text.lines().rev().take(15).collect::<Vec<_>>().into_iter().rev().collect();
        bail!("{what} failed ({}); log {}:\n{}", out.status, log.display(), tail.join("\n"));
    }
    Ok(text)
}

// ---------------------------------------------------------------- the flow

/// Files of the routed design, copied out of the flow's results.
#[derive(Debug, Clone)]
pub struct Layout {
    pub netlist: PathBuf,
    pub spef: PathBuf,
    pub gds: PathBuf,
    pub cdl: PathBuf,
}

impl Layout {
    /// The files `signoff` leaves in `out`.
    pub fn in_dir(out: &Path) -> Layout {
        Layout { netlist: out.join("6_final.v"), spef: out.join("6_final.spef"), gds: out.join("6_final.gds"), cdl: out.join("6_final.cdl") }
    }
}

/// The flow's RC rule file (the basename of RCX_RULES in the platform's config.mk).
pub fn flow_rc_rules() -> Result<String> {
    let cfg = flow_home().join("platforms/ihp-sg13g2/config.mk");
    let text = std::fs::read_to_string(&cfg).with_context(|| format!("reading {}", cfg.display()))?;
    text.lines()
        .filter_map(|l| l.trim().strip_prefix("export RCX_RULES"))
        .filter_map(|r| r.split('=').nth(1))
        .map(|r| r.trim().rsplit('/').next().unwrap_or("").to_string())
        .next()
        .ok_or_else(|| anyhow!("{}: no RCX_RULES", cfg.display()))
}

/// Run OpenROAD-flow-scripts on `flow/<design>/config.mk` with its work tree under `work`, then
/// its CDL target, and copy 6_final.{v,spef,gds,cdl} into `out`.
pub fn run_flow(design: &str, work: &Path, out: &Path, jobs: usize) -> Result<Layout> {
    let config = repo_file(&format!("flow/{design}/config.mk"));
    if !config.is_file() {
        bail!("no flow config {} for design {design}", config.display());
    }
    let makefile = flow_home().join("Makefile");
    let results = work.join(format!("results/ihp-sg13g2/{design}/base"));
    let make = |target: Option<&Path>| {
        let mut c = Command::new("make");
        c.arg("-f").arg(&makefile).arg(format!("DESIGN_CONFIG={}", config.display())).arg(format!("WORK_HOME={}", work.display()));
        if let Some(t) = target {
            c.arg(t);
        }
        c.env("TMPDIR", "/tmp").env("NUM_CORES", jobs.to_string()).env("FLOW_HOME", flow_home());
        c
    };
    run_logged(make(None), "the flow (OpenROAD-flow-scripts)", &out.join("flow.log"))?;
    run_logged(make(Some(&results.join("6_final.cdl"))), "the flow's CDL writer", &out.join("flow_cdl.log"))?;
    let l = Layout::in_dir(out);
    for (from, to) in [("6_final.v", &l.netlist), ("6_final.spef", &l.spef), ("6_final.gds", &l.gds), ("6_final.cdl", &l.cdl)] {
        let f = results.join(from);
        std::fs::copy(&f, to).with_context(|| format!("the flow wrote no {}", f.display()))?;
    }
    Ok(l)
}

/// Cell types instantiated in a structural netlist (`sg13g2_*` instances).
pub fn netlist_cells(netlist: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("reading {}", netlist.display()))?;
    let mut v: Vec<String> =
        text.lines().filter_map(|l| l.split_whitespace().next()).filter(|w| w.starts_with("sg13g2_")).map(str::to_string).collect();
    v.sort();
    v.dedup();
    Ok(v)
}

// ---------------------------------------------------------------- DRC

/// Violations of one DRC rule.
#[derive(Debug, Clone, PartialEq)]
pub struct DrcRule {
    pub rule: String,
    pub description: String,
    pub count: usize,
}

impl DrcRule {
    /// The global minimum-density rules (`Min. global <layer> density`): a fill step's job, not
    /// the placer's; counted in UNMET.md until a fill step clears them.
    pub fn is_min_density(&self) -> bool {
        self.description.contains("Min. global") && self.description.contains("density")
    }
}

fn xml_text<'a>(s: &'a str, tag: &str) -> Option<&'a str> {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let a = s.find(&open)? + open.len();
    let b = s[a..].find(&close)? + a;
    Some(&s[a..b])
}

/// Violations by rule from a KLayout report database (`.lyrdb`).
pub fn drc_violations(lyrdb: &str) -> Vec<DrcRule> {
    let unquote = |s: &str| s.trim().trim_matches('\'').to_string();
    let mut desc = BTreeMap::new();
    let (cats, items) = lyrdb.split_once("<items>").unwrap_or((lyrdb, ""));
    for block in cats.split("<category>").skip(1) {
        if let (Some(n), Some(d)) = (xml_text(block, "name"), xml_text(block, "description")) {
            desc.entry(unquote(n)).or_insert_with(|| d.trim().to_string());
        }
    }
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for item in items.split("<item>").skip(1) {
        if let Some(c) = xml_text(item, "category") {
            *count.entry(unquote(c)).or_default() += 1;
        }
    }
    count.into_iter().map(|(rule, count)| DrcRule { description: desc.get(&rule).cloned().unwrap_or_default(), rule, count }).collect()
}

/// Run the kit's DRC deck on `gds` (all tables, or only `tables`) and read its violations.
pub fn run_drc(kit: &Kit, gds: &Path, top: &str, run_dir: &Path, jobs: usize, tables: &[&str]) -> Result<Vec<DrcRule>> {
    let _ = std::fs::remove_dir_all(run_dir);
    std::fs::create_dir_all(run_dir)?;
    let mut c = Command::new(python());
    c.arg(kit.root.join("libs.tech/klayout/tech/drc/run_drc.py"))
        .arg(format!("--path={}", gds.display()))
        .arg(format!("--topcell={top}"))
        .arg(format!("--mp={}", jobs.max(1)))
        .arg(format!("--run_dir={}", run_dir.display()));
    for t in tables {
        c.arg(format!("--table={t}"));
    }
    // run_drc.py exits 1 when it finds violations: the report database decides, not the code
    let out = c.output().with_context(|| "cannot start the kit's run_drc.py")?;
    std::fs::write(run_dir.join("run_drc.out"), [out.stdout.as_slice(), out.stderr.as_slice()].concat())?;
    let mut dbs: Vec<PathBuf> = std::fs::read_dir(run_dir)?.filter_map(|e| e.ok()).map(|e| e.path()).filter(|p| p.extension().is_some_and(|x| x == "lyrdb")).collect();
    if dbs.is_empty() {
        bail!("the kit's DRC wrote no report database in {} (exit {}; see run_drc.out there)", run_dir.display(), out.status);
    }
    dbs.sort();
    let mut all: BTreeMap<String, DrcRule> = BTreeMap::new();
    for db in &dbs {
        let text = std::fs::read_to_string(db)?;
        for r in drc_violations(&text) {
            all.entry(r.rule.clone()).and_modify(|e| e.count += r.count).or_insert(r);
        }
    }
    Ok(all.into_values().collect())
}

/// The DRC gate: every rule other than the minimum-density ones must be clean.
pub fn drc_gate(v: &[DrcRule]) -> (bool, String) {
    let bad: Vec<String> = v.iter().filter(|r| !r.is_min_density()).map(|r| format!("{} x{}", r.rule, r.count)).collect();
    let density: Vec<String> = v.iter().filter(|r| r.is_min_density()).map(|r| format!("{} x{}", r.rule, r.count)).collect();
    let dens = if density.is_empty() { "none".to_string() } else { density.join(", ") };
    if bad.is_empty() {
        (true, format!("no violation but minimum density ({dens}; counted in UNMET.md)"))
    } else {
        (false, format!("violations: {} (minimum density: {dens})", bad.join(", ")))
    }
}

// ---------------------------------------------------------------- LVS

/// Run the kit's LVS deck: the layout against the routed CDL plus the kit's cell CDL. Ok(true)
/// when the netlists match.
pub fn run_lvs(kit: &Kit, gds: &Path, cdl: &Path, top: &str, run_dir: &Path) -> Result<bool> {
    let _ = std::fs::remove_dir_all(run_dir);
    std::fs::create_dir_all(run_dir)?;
    let cells = kit.root.join("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl");
    let joined = run_dir.join(format!("{top}_with_cells.cdl"));
    let text = format!(
        "{}\n{}",
        std::fs::read_to_string(cdl).with_context(|| format!("reading {}", cdl.display()))?,
        std::fs::read_to_string(&cells).with_context(|| format!("reading {}", cells.display()))?
    );
    std::fs::write(&joined, text)?;
    let mut c = Command::new(python());
    c.arg(kit.root.join("libs.tech/klayout/tech/lvs/run_lvs.py"))
        .arg(format!("--layout={}", gds.display()))
        .arg(format!("--netlist={}", joined.display()))
        .arg(format!("--topcell={top}"))
        .arg("--run_mode=deep")
        .arg(format!("--run_dir={}", run_dir.display()));
    let out = c.output().with_context(|| "cannot start the kit's run_lvs.py")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(run_dir.join("run_lvs.out"), &text)?;
    Ok(out.status.success() && text.contains("Netlists match"))
}

// ---------------------------------------------------------------- STA

/// One OpenSTA corner: a Liberty at one point, with its SPEF.
#[derive(Debug, Clone)]
pub struct StaCorner {
    pub name: String,
    pub point: OperatingPoint,
    pub lib: PathBuf,
    pub spef: PathBuf,
}

/// Worst slack of one check kind at one corner.
#[derive(Debug, Clone)]
pub struct Slack {
    pub corner: String,
    pub kind: String,
    pub slack_ns: f64,
    pub endpoints: usize,
    pub worst_at: String,
}

/// What one OpenSTA session found.
#[derive(Debug, Clone)]
pub struct StaResult {
    pub sdc: PathBuf,
    pub slacks: Vec<Slack>,
    /// every reason the session fails the sign-off (problem lines, missing kinds, negative slack)
    pub failures: Vec<String>,
    pub log: PathBuf,
}

/// The check kinds every corner of scan_regs must time: a kind with no path means a register
/// is unclocked or a group of checks was lost, which a violations-only report calls clean.
pub const CHECK_KINDS: [&str; 5] = ["setup", "hold", "recovery", "removal", "clock_gating"];

/// Parse the `zetherm-slack` lines of tcl/sta_spine.tcl and judge the session.
pub fn judge_sta(text: &str, corners: &[StaCorner]) -> (Vec<Slack>, Vec<String>) {
    let mut slacks = Vec::new();
    let mut failures: Vec<String> = problem_lines(text, false);
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() == 6 && w[0] == "zetherm-slack" {
            if let (Ok(s), Ok(n)) = (w[3].parse::<f64>(), w[4].parse::<usize>()) {
                slacks.push(Slack { corner: w[1].into(), kind: w[2].into(), slack_ns: s, endpoints: n, worst_at: w[5].into() });
            }
        }
    }
    if !text.contains("zetherm-done") {
        failures.push("OpenSTA did not finish the script".into());
    }
    for c in corners {
        for k in CHECK_KINDS {
            if !slacks.iter().any(|s| s.corner == c.name && s.kind == k) {
                failures.push(format!("corner {}: no {k} check timed", c.name));
            }
        }
    }
    for s in &slacks {
        if !(s.slack_ns >= 0.0) {
            failures.push(format!("corner {}: {} slack {:.4} ns at {}", s.corner, s.kind, s.slack_ns, s.worst_at));
        }
    }
    (slacks, failures)
}

/// Time `netlist` at `corners` under `sdc` in one OpenSTA session (tcl/sta_spine.tcl).
pub fn run_sta(netlist: &Path, top: &str, sdc: &Path, corners: &[StaCorner], log: &Path) -> Result<StaResult> {
    let join = |f: &dyn Fn(&StaCorner) -> String| corners.iter().map(f).collect::<Vec<_>>().join(" ");
    let mut c = Command::new("sta");
    c.args(["-no_init", "-no_splash", "-exit"])
        .arg(repo_file("tcl/sta_spine.tcl"))
        .env("ZETHERM_CORNERS", join(&|c| c.name.clone()))
        .env("ZETHERM_LIBS", join(&|c| c.lib.display().to_string()))
        .env("ZETHERM_SPEFS", join(&|c| c.spef.display().to_string()))
        .env("ZETHERM_DESIGN", netlist)
        .env("ZETHERM_TOP", top)
        .env("ZETHERM_SDC", sdc);
    let out = c.output().with_context(|| "cannot start OpenSTA (sta)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    if let Some(d) = log.parent() {
        std::fs::create_dir_all(d)?;
    }
    std::fs::write(log, &text)?;
    let (slacks, mut failures) = judge_sta(&text, corners);
    if !out.status.success() {
        failures.push(format!("OpenSTA exited with {}", out.status));
    }
    Ok(StaResult { sdc: sdc.to_path_buf(), slacks, failures, log: log.to_path_buf() })
}

/// The SDC a point is timed with: `tests/cases/<design>_<V>V_<T>C.sdc` where the project wrote
/// one for that point (its clock set from delays measured there), else `<design>.sdc`.
pub fn sdc_for(design: &str, p: &OperatingPoint) -> PathBuf {
    let own = repo_file(&format!("tests/cases/{design}_{}V_{}C.sdc", p.vdd_tag(), p.temp_tag()));
    if own.is_file() { own } else { repo_file(&format!("tests/cases/{design}.sdc")) }
}

/// The SPEF a process corner is timed with: the extraction with its RC rules
/// (spec/limits.toml `rc_corners`). The flow extracts with its own rules only.
pub fn spef_for(corner: ProcessCorner, layout: &Layout) -> Result<PathBuf> {
    let rules = crate::spec::limits()
        .rc_corners
        .get(corner.name())
        .ok_or_else(|| anyhow!("spec/limits.toml rc_corners names no RC rules for corner {corner}"))?;
    let flow = flow_rc_rules()?;
    if *rules == flow {
        Ok(layout.spef.clone())
    } else {
        bail!("corner {corner} is paired with RC rules {rules}, but only the flow's {flow} extraction (6_final.spef) is built")
    }
}

/// Our Liberty files in `dir` that hold every cell of the design, each with its point; the
/// others with the cells they lack.
pub fn libraries_for(dir: &Path, cells: &[String]) -> Result<(Vec<(PathBuf, OperatingPoint)>, Vec<(PathBuf, Vec<String>)>)> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .filter_map(|e| e.ok())
        .map(|e| e.path())
        .filter(|p| p.extension().is_some_and(|x| x == "lib"))
        .collect();
    files.sort();
    let (mut ok, mut lacking) = (Vec::new(), Vec::new());
    for f in files {
        let lib = read_library(&f)?;
        let missing: Vec<String> = cells.iter().filter(|c| lib.cell(c).is_none()).cloned().collect();
        if missing.is_empty() {
            let p = super::compare::point_of(&lib).with_context(|| f.display().to_string())?;
            ok.push((f, p));
        } else {
            lacking.push((f, missing));
        }
    }
    Ok((ok, lacking))
}

// ---------------------------------------------------------------- the command

fn timed<T>(steps: &mut Vec<Step>, name: &str, f: impl FnOnce() -> Result<(T, bool, String)>) -> Result<T> {
    let t0 = Instant::now();
    eprintln!("signoff: {name} ...");
    let r = f();
    let seconds = t0.elapsed().as_secs_f64();
    match r {
        Ok((v, pass, verdict)) => {
            eprintln!("signoff: {name}: {} ({seconds:.0} s)", if pass { "pass" } else { "FAIL" });
            steps.push(Step { name: name.into(), seconds, pass, verdict });
            Ok(v)
        }
        Err(e) => {
            steps.push(Step { name: name.into(), seconds, pass: false, verdict: format!("{e:#}") });
            Err(e)
        }
    }
}

/// `signoff.md`.
pub fn markdown(design: &str, steps: &[Step], drc: &[DrcRule], sta: &[StaResult], skipped: &[(PathBuf, Vec<String>)]) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "# Sign-off of {design}\n");
    let _ = writeln!(s, "| step | time | verdict |\n|---|---|---|");
    for st in steps {
        let _ = writeln!(s, "| {} | {:.0} s | {} {} |", st.name, st.seconds, if st.pass { "pass:" } else { "**FAIL**:" }, st.verdict.replace('\n', " "));
    }
    let _ = writeln!(s, "\n## DRC by rule (the kit's run_drc.py)\n");
    if drc.is_empty() {
        let _ = writeln!(s, "No violation.");
    } else {
        let _ = writeln!(s, "| rule | count | minimum density | description |\n|---|---|---|---|");
        for r in drc {
            let _ = writeln!(s, "| {} | {} | {} | {} |", r.rule, r.count, if r.is_min_density() { "yes" } else { "no" }, r.description);
        }
    }
    let _ = writeln!(s, "\n## Worst slack per check and corner (ns; OpenSTA, routed netlist, SPEF, our Liberty alone)\n");
    let _ = writeln!(s, "| corner | SDC | check | worst slack | endpoints | at |\n|---|---|---|---|---|---|");
    for r in sta {
        let sdc = r.sdc.file_name().unwrap_or_default().to_string_lossy().to_string();
        for sl in &r.slacks {
            let _ = writeln!(s, "| {} | {sdc} | {} | {:.4} | {} | {} |", sl.corner, sl.kind, sl.slack_ns, sl.endpoints, sl.worst_at);
        }
        for f in &r.failures {
            let _ = writeln!(s, "\n**FAIL** ({sdc}): {f}");
        }
    }
    if !skipped.is_empty() {
        let _ = writeln!(s, "\nLiberty files not timed (they lack cells of the design):\n");
        for (p, m) in skipped {
            let _ = writeln!(s, "- {}: {}", p.display(), m.join(", "));
        }
    }
    let _ = writeln!(
        s,
        "\nPhysical-only cells: the flow's fill cells (sg13g2_fill_1/2) are in the GDS, so DRC and LVS see them; \
         6_final.v leaves them out, so STA links only cells with timing."
    );
    s
}

/// `zetherm signoff`; Ok(false) when a step failed (the report says which).
pub fn run_cli(a: SignoffArgs) -> Result<bool> {
    let jobs = a.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2));
    let out = &a.out;
    std::fs::create_dir_all(out).with_context(|| format!("cannot create the output folder {}", out.display()))?;
    let probe = out.join(".zetherm_write_probe");
    std::fs::write(&probe, b"").with_context(|| format!("the output folder {} is not writable", out.display()))?;
    let _ = std::fs::remove_file(&probe);
    let kit = Kit::from_env()?;
    let top = a.design.clone();
    let mut steps = Vec::new();
    let mut drc = Vec::new();
    let mut sta = Vec::new();
    let mut skipped = Vec::new();
    let result = (|| -> Result<()> {
        let layout = timed(&mut steps, "flow (OpenROAD-flow-scripts)", || {
            let l = run_flow(&a.design, &out.join("flow"), out, jobs)?;
            let n = netlist_cells(&l.netlist)?;
            Ok((l, true, format!("6_final.v, 6_final.spef, 6_final.gds written; cells: {}", n.join(", "))))
        })?;
        drc = timed(&mut steps, "DRC (the kit's run_drc.py)", || {
            let v = run_drc(&kit, &layout.gds, &top, &out.join("drc"), jobs, &[])?;
            let (pass, verdict) = drc_gate(&v);
            Ok((v, pass, verdict))
        })?;
        timed(&mut steps, "LVS (the kit's run_lvs.py, deep)", || {
            let m = run_lvs(&kit, &layout.gds, &layout.cdl, &top, &out.join("lvs"))?;
            Ok(((), m, if m { "netlists match".into() } else { format!("netlists do not match (see {})", out.join("lvs").display()) }))
        })?;
        let cells = netlist_cells(&layout.netlist)?;
        let lib_dir = match &a.libs {
            Some(d) => d.clone(),
            None => timed(&mut steps, "characterise the design's cells at tt 1.2 V 25 C", || {
                let dir = out.join("libs");
                let opts = crate::characterize::Options {
                    cells: cells.clone(),
                    points: vec![OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0)?],
                    out: dir.clone(),
                    jobs,
                    cache: a.cache.clone().unwrap_or_else(crate::sim::cache::default_cache_dir),
                    netlist: None,
                    faults: Default::default(),
                    axes: None,
                    sample_axes: None,
                    pushout: crate::spec::default_pushout(),
                    cell_dir: None,
                    process_per_point: false,
                    delay_only: false,
                    constraints_only: false,
                };
                crate::characterize::run(&opts)?;
                Ok((dir, true, format!("{} cells", cells.len())))
            })?,
        };
        let (libs, lacking) = libraries_for(&lib_dir, &cells)?;
        skipped = lacking;
        if libs.is_empty() {
            bail!("no Liberty in {} holds every cell of {top} ({})", lib_dir.display(), cells.join(", "));
        }
        // one OpenSTA session per SDC, one corner per Liberty
        let mut groups: BTreeMap<PathBuf, Vec<StaCorner>> = BTreeMap::new();
        for (lib, p) in &libs {
            let name = format!("{}_{}V_{}C", p.corner, p.vdd_tag(), p.temp_tag());
            groups.entry(sdc_for(&a.design, p)).or_default().push(StaCorner { name, point: *p, lib: lib.clone(), spef: spef_for(p.corner, &layout)? });
        }
        for (sdc, corners) in groups {
            let label = format!("STA at {} ({})", corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", "), sdc.file_name().unwrap_or_default().to_string_lossy());
            let log = out.join(format!("sta_{}.log", sdc.file_stem().unwrap_or_default().to_string_lossy()));
            let r = timed(&mut steps, &label, || {
                let r = run_sta(&layout.netlist, &top, &sdc, &corners, &log)?;
                let pass = r.failures.is_empty();
                let verdict = if pass {
                    let worst = r.slacks.iter().map(|s| s.slack_ns).fold(f64::INFINITY, f64::min);
                    format!("no warning; every instance linked; {} checks timed; worst slack {worst:.4} ns", r.slacks.iter().map(|s| s.endpoints).sum::<usize>())
                } else {
                    r.failures.join("; ")
                };
                Ok((r, pass, verdict))
            })?;
            sta.push(r);
        }
        Ok(())
    })();
    let md = markdown(&a.design, &steps, &drc, &sta, &skipped);
    crate::liberty::write::write_atomic(&out.join("signoff.md"), &md)?;
    println!("report: {}", out.join("signoff.md").display());
    result?;
    for st in &steps {
        println!("{}: {} ({:.0} s) {}", st.name, if st.pass { "pass" } else { "FAIL" }, st.seconds, st.verdict);
    }
    Ok(steps.iter().all(|s| s.pass))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LYRDB: &str = "<report-database><categories>\
        <category><name>'M1.a'</name><description>5.16. M1.a: Min. Metal1 width: 0.16</description></category>\
        <category><name>'M1.j'</name><description>5.16. M1.j: Min. global Metal1 density [%]: 35.00.</description></category>\
        </categories><items>\
        <item><category>'M1.j'</category><cell>top</cell></item>\
        <item><category>'M1.a'</category><cell>top</cell></item>\
        <item><category>'M1.a'</category><cell>top</cell></item>\
        </items></report-database>";

    #[test]
    fn drc_violations_are_counted_by_rule_and_density_is_told_apart() {
        let v = drc_violations(LYRDB);
        assert_eq!(v.len(), 2);
        assert_eq!((v[0].rule.as_str(), v[0].count, v[0].is_min_density()), ("M1.a", 2, false));
        assert_eq!((v[1].rule.as_str(), v[1].count, v[1].is_min_density()), ("M1.j", 1, true));
    }

    #[test]
    fn past_limit_drc_one_violation_other_than_density_fails() {
        let v = drc_violations(LYRDB);
        let (pass, verdict) = drc_gate(&v);
        assert!(!pass && verdict.contains("M1.a x2"), "{verdict}");
    }

    #[test]
    fn within_limit_drc_density_alone_passes() {
        let v: Vec<DrcRule> = drc_violations(LYRDB).into_iter().filter(|r| r.is_min_density()).collect();
        let (pass, verdict) = drc_gate(&v);
        assert!(pass && verdict.contains("M1.j x1"), "{verdict}");
    }

    fn corner() -> StaCorner {
        StaCorner { name: "tt_1p20V_25C".into(), point: OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap(), lib: "x.lib".into(), spef: "x.spef".into() }
    }

    fn sta_text(setup: f64) -> String {
        let mut t = String::from("zetherm: 40 instances\n");
        for (k, s) in [("setup", setup), ("hold", 0.17), ("recovery", 3.6), ("removal", 0.23), ("clock_gating", 0.54)] {
            t += &format!("zetherm-slack tt_1p20V_25C {k} {s} 3 u_x/D\n");
        }
        t + "zetherm-done\n"
    }

    #[test]
    fn within_limit_sta_zero_slack_passes() {
        let (s, f) = judge_sta(&sta_text(0.0), &[corner()]);
        assert_eq!(s.len(), 5);
        assert!(f.is_empty(), "{f:?}");
    }

    #[test]
    fn past_limit_sta_negative_slack_fails() {
        let (_, f) = judge_sta(&sta_text(-0.0001), &[corner()]);
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains("setup slack -0.0001"), "{f:?}");
    }

    #[test]
    fn past_limit_sta_one_warning_fails() {
        let t = format!("Warning 198: x.v line 65, module sg13g2_buf_4 not found.\n{}", sta_text(1.0));
        let (_, f) = judge_sta(&t, &[corner()]);
        assert_eq!(f.len(), 1, "{f:?}");
    }

    #[test]
    fn past_limit_sta_missing_check_kind_fails() {
        let t = sta_text(1.0).replace("zetherm-slack tt_1p20V_25C recovery 3.6 3 u_x/D\n", "");
        let (_, f) = judge_sta(&t, &[corner()]);
        assert_eq!(f, vec!["corner tt_1p20V_25C: no recovery check timed".to_string()]);
    }
}
