//! `zetherm direct-sweep`: one arc of one cell at a fixed input slew and load, run directly at
//! every (V, T) of a dense grid with the spot deck of `zetherm check` (`templates/spot.sp`: a
//! plain netlist sharing nothing with the characterisation templates), one deck per (point,
//! stimulus) for the stimuli that give the arc's cell_rise and cell_fall. The rows (one per
//! table, V and T) go to a CSV; [`figures`] reads them for the temperature-inversion supplies
//! the fitted model reports (`src/fit/inversion.rs`), checked here without any fit:
//! (a) where dD/dT = 0 at 25 C, (b) where D(-40 C) = D(125 C), and (c) at each supply whether
//! a temperature inside the models' qualified range is slower than both of its ends.
//!
//! The deck's thresholds come from the kit's typical Liberty header; no characterised Liberty
//! is read. Its window is first estimated from the kit's typical table at (slew, load), scaled
//! for the point's supply and temperature; a run whose edge does not complete in the window is
//! run again with the window widened x4 (as `check` does, up to 4096x). Every deck of one
//! (supply, stimulus) then runs with one window and one time step at every temperature, set by
//! the delays and transitions measured there, so that the differences between temperatures
//! that the figures read are not differences of step size: a supply is accepted when the
//! estimate its decks ran with is within [`SETTLE_FACTOR`] of what they measured.

use anyhow::{Context, Result, anyhow, bail};
use clap::Args;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::check::{Spot, parse_spot, spot_deck, table_source};
use crate::cell::{CellSpec, TimingSpec, load_cell};
use crate::characterize::Setup;
use crate::deck::guess_delay;
use crate::kit::netlist::subckt_ports;
use crate::kit::reference::read_reference;
use crate::liberty::write::write_atomic;
use crate::point::{OperatingPoint, ProcessCorner, model_temp_range};
use crate::sim::{DeckJob, RunStats, run_decks_each};

/// The default temperature grid (C): the models' qualified ends, 25 C and a sample 10 C either
/// side of it for dD/dT.
pub const DEFAULT_TEMPS: [f64; 5] = [-40.0, 15.0, 25.0, 35.0, 125.0];
/// The tables a sweep measures, in this order.
pub const TABLES: [&str; 2] = ["cell_rise", "cell_fall"];
/// A supply's decks are accepted when the transition estimate they ran with is within this
/// factor of the measured one either way (it sets the time step) and their window is at least
/// the measured delay's over this factor.
pub const SETTLE_FACTOR: f64 = 1.5;
/// Passes over the grid at most (each pass runs every supply not yet accepted).
pub const MAX_PASSES: usize = 12;
/// Widening of a window that did not hold its edge, per try, and the most it is widened.
pub const WIDEN_STEP: f64 = 4.0;
pub const WIDEN_MAX: f64 = 4096.0;
/// Supplies a range form may generate at most.
pub const MAX_SUPPLIES: usize = 1000;
/// The CSV's header line.
pub const CSV_HEADER: &str = "corner,cell,arc,table,vdd,temp,slew_ns,load_pf,delay_ns,transition_ns";

#[derive(Args, Clone, Debug)]
pub struct SweepArgs {
    /// The cell (a cell file under cells/)
    #[arg(long)]
    pub cell: String,
    /// The arc's output pin
    #[arg(long)]
    pub pin: String,
    /// The arc's related (input) pin
    #[arg(long)]
    pub related: String,
    /// The arc's timing_type (default: the only one the cell file has for this pin pair)
    #[arg(long)]
    pub timing_type: Option<String>,
    /// The arc's `when`, as the cell file writes it (default: the only one for this pin pair)
    #[arg(long)]
    pub when: Option<String>,
    /// Input slew (ns): the Liberty's slew (20-80% with the kit's slew_derate)
    #[arg(long, allow_hyphen_values = true)]
    pub slew: f64,
    /// Output load (pF)
    #[arg(long, allow_hyphen_values = true)]
    pub load: f64,
    /// Process corner of cornerMOSlv.lib: tt, ss, ff, sf, fs
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// Supplies (V), comma separated
    #[arg(long, value_delimiter = ',', conflicts_with_all = ["vdd_from", "vdd_to", "vdd_step"])]
    pub vdd: Vec<f64>,
    /// Supplies as a range instead: from this one ...
    #[arg(long, requires_all = ["vdd_to", "vdd_step"])]
    pub vdd_from: Option<f64>,
    /// ... to this one (included) ...
    #[arg(long, requires_all = ["vdd_from", "vdd_step"])]
    pub vdd_to: Option<f64>,
    /// ... in steps of this many volts
    #[arg(long, requires_all = ["vdd_from", "vdd_to"])]
    pub vdd_step: Option<f64>,
    /// Temperatures (C), comma separated (write --temp=-40,...)
    #[arg(long, value_delimiter = ',', allow_hyphen_values = true, default_values_t = DEFAULT_TEMPS)]
    pub temp: Vec<f64>,
    /// The CSV to write: one row per (table, V, T)
    #[arg(long)]
    pub out: PathBuf,
    /// The Markdown report of the figures (default: printed to stdout)
    #[arg(long)]
    pub report: Option<PathBuf>,
    /// Cell netlist (default: the kit's)
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// ngspice processes at once (default: all cores)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Cache folder (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    pub cache: Option<PathBuf>,
}

/// A table of the arc and the stimulus probe that measures it.
#[derive(Debug, Clone, PartialEq)]
pub struct SweepTable {
    /// cell_rise or cell_fall
    pub kind: String,
    pub stimulus: String,
    pub probe: usize,
}

/// Everything a sweep runs, checked before any simulation.
#[derive(Debug, Clone)]
pub struct Plan {
    pub spec: CellSpec,
    pub timing: TimingSpec,
    /// `A->Y combinational` (with ` when ...` when the arc has one)
    pub arc: String,
    pub tables: Vec<SweepTable>,
    pub corner: ProcessCorner,
    /// s and F
    pub slew: f64,
    pub load: f64,
    /// as given: ns and pF (the CSV's columns)
    pub slew_ns: f64,
    pub load_pf: f64,
    /// ascending, each once
    pub supplies: Vec<f64>,
    pub temps: Vec<f64>,
}

impl Plan {
    /// The stimuli the tables name, each once, in table order.
    pub fn stimuli(&self) -> Vec<&str> {
        let mut v: Vec<&str> = Vec::new();
        for t in &self.tables {
            if !v.contains(&t.stimulus.as_str()) {
                v.push(&t.stimulus);
            }
        }
        v
    }
    /// The tables one stimulus measures, `cell_rise`, `cell_fall` or both.
    fn tables_of(&self, stimulus: &str) -> String {
        self.tables.iter().filter(|t| t.stimulus == stimulus).map(|t| t.kind.as_str()).collect::<Vec<_>>().join("/")
    }
}

/// A value rounded to a micro-unit: supplies from a range land on their decimal values.
fn micro(x: f64) -> f64 {
    (x * 1e6).round() / 1e6
}

/// The supplies of the arguments: the list, or `--vdd-from/--vdd-to/--vdd-step`.
pub fn supplies(a: &SweepArgs) -> Result<Vec<f64>> {
    let mut v = match (a.vdd_from, a.vdd_to, a.vdd_step) {
        (Some(from), Some(to), Some(step)) => {
            if !step.is_finite() || step <= 0.0 {
                bail!("--vdd-step {step}: give a step > 0 V");
            }
            if !from.is_finite() || !to.is_finite() || to < from {
                bail!("--vdd-from {from} --vdd-to {to}: the range runs upwards");
            }
            let n = (to - from) / step;
            if (n - n.round()).abs() > 1e-6 {
                bail!("--vdd-from {from} --vdd-to {to} --vdd-step {step}: the range is not a whole number of steps");
            }
            let n = n.round() as usize;
            if n + 1 > MAX_SUPPLIES {
                bail!("--vdd-from {from} --vdd-to {to} --vdd-step {step}: {} supplies, at most {MAX_SUPPLIES}", n + 1);
            }
            (0..=n).map(|k| micro(from + k as f64 * step)).collect::<Vec<_>>()
        }
        (None, None, None) => a.vdd.clone(),
        _ => bail!("give --vdd-from, --vdd-to and --vdd-step together"),
    };
    if v.is_empty() {
        bail!("no supply: give --vdd V1,V2,... or --vdd-from/--vdd-to/--vdd-step");
    }
    v.sort_by(f64::total_cmp);
    v.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    Ok(v)
}

/// The arc of the cell file that the arguments name: exactly one timing group with this pin,
/// related pin and (when given) timing_type and when.
pub fn resolve_arc<'a>(spec: &'a CellSpec, pin: &str, related: &str, timing_type: Option<&str>, when: Option<&str>) -> Result<&'a TimingSpec> {
    let name = |t: &TimingSpec| arc_name(t);
    let all: Vec<String> = spec.timing.iter().map(name).collect();
    let found: Vec<&TimingSpec> = spec
        .timing
        .iter()
        .filter(|t| {
            t.pin == pin
                && t.related_pin == related
                && timing_type.is_none_or(|x| t.timing_type == x)
                && when.is_none_or(|w| t.when.as_deref() == Some(w))
        })
        .collect();
    let asked = format!(
        "{related}->{pin}{}{}",
        timing_type.map(|x| format!(" {x}")).unwrap_or_default(),
        when.map(|w| format!(" when {w}")).unwrap_or_default()
    );
    match found.as_slice() {
        [t] => Ok(t),
        [] => bail!("cell {} has no arc {asked} in its cell file; its arcs: {}", spec.cell, all.join(", ")),
        many => bail!(
            "cell {}: {asked} names {} arcs of the cell file ({}); give --timing-type and --when",
            spec.cell,
            many.len(),
            many.iter().map(|t| name(t)).collect::<Vec<_>>().join(", ")
        ),
    }
}

/// `RELATED->PIN timing_type [when W]`, as `ArcKey` prints an arc.
pub fn arc_name(t: &TimingSpec) -> String {
    let mut s = format!("{}->{} {}", t.related_pin, t.pin, t.timing_type);
    if let Some(w) = &t.when {
        s += &format!(" when {w}");
    }
    s
}

/// Check every argument and resolve the arc, before the kit is opened or anything runs.
pub fn plan(a: &SweepArgs) -> Result<Plan> {
    if !a.slew.is_finite() || a.slew <= 0.0 {
        bail!("--slew {}: the input slew must be a number > 0 ns", a.slew);
    }
    if !a.load.is_finite() || a.load < 0.0 {
        bail!("--load {}: the output load must be a number >= 0 pF", a.load);
    }
    let corner = ProcessCorner::parse(&a.corner)?;
    let supplies = supplies(a)?;
    let mut temps = a.temp.clone();
    if temps.is_empty() {
        bail!("no temperature: give --temp=T1,T2,...");
    }
    temps.sort_by(f64::total_cmp);
    temps.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    // every point in the accepted range, named when not
    for &v in &supplies {
        for &t in &temps {
            OperatingPoint::new(corner, v, t)?;
        }
    }
    let spec = load_cell(&a.cell)?;
    let timing = resolve_arc(&spec, &a.pin, &a.related, a.timing_type.as_deref(), a.when.as_deref())?.clone();
    let arc = arc_name(&timing);
    let mut tables = Vec::new();
    for kind in TABLES {
        if let Some((st, probe)) = table_source(&spec, &timing.pin, &timing.related_pin, &timing.timing_type, &timing.when, kind) {
            tables.push(SweepTable { kind: kind.to_string(), stimulus: st.to_string(), probe });
        }
    }
    if tables.is_empty() {
        bail!("cell {} arc {arc}: the cell file names no stimulus for its cell_rise or cell_fall (a constraint arc has no delay to sweep)", spec.cell);
    }
    Ok(Plan { spec, timing, arc, tables, corner, slew: a.slew * 1e-9, load: a.load * 1e-12, slew_ns: a.slew, load_pf: a.load, supplies, temps })
}

/// One row of a sweep: a table of the arc at one (V, T).
#[derive(Debug, Clone, PartialEq)]
pub struct SweepRow {
    pub corner: String,
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub vdd: f64,
    pub temp: f64,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub delay_ns: f64,
    pub transition_ns: f64,
}

/// What a sweep measured and what it cost.
#[derive(Debug, Clone)]
pub struct SweepOutcome {
    /// by table, supply, temperature
    pub rows: Vec<SweepRow>,
    /// every pass's decks added up
    pub stats: RunStats,
    pub passes: usize,
}

/// (delay, transition) of every probe of one spot deck (s).
type Probes = Vec<(f64, f64)>;

/// One (supply, stimulus) of a sweep: its decks at every temperature share a window and a step.
struct Group {
    vdd: f64,
    stimulus: String,
    /// the shared (delay, transition) scale (s); None: each temperature's own first estimate
    est: Option<(f64, f64)>,
    widen: f64,
    /// measured (delay, transition) per probe, per temperature, once accepted
    done: Option<Vec<Probes>>,
}

/// The kit's typical table of this arc at (slew, load): (delay, transition) in s per stimulus,
/// as the larger and the smaller of the tables it gives (the scale `check` takes from a
/// library's entry). None when the kit's typical Liberty has no such arc.
fn kit_scale(plan: &Plan, kit: &crate::liberty::Library, stimulus: &str) -> Option<(f64, f64)> {
    let cell = kit.cell(&plan.spec.cell)?;
    let t = &plan.timing;
    let arcs: Vec<&crate::liberty::Timing> = cell
        .arcs()
        .filter(|(p, k)| p.name == t.pin && k.related_pin == t.related_pin && k.timing_type == t.timing_type)
        .map(|(_, k)| k)
        .collect();
    let arc = arcs.iter().find(|k| k.when == t.when).or(arcs.first())?;
    let (tu, cu) = (kit.header.units.time_s, kit.header.units.cap_f);
    let mut vals = Vec::new();
    for st in plan.tables.iter().filter(|x| x.stimulus == stimulus) {
        let tr = if st.kind == "cell_rise" { "rise_transition" } else { "fall_transition" };
        for kind in [st.kind.as_str(), tr] {
            if let Some(tab) = arc.table(kind) {
                vals.push(tab.lookup(plan.slew / tu, plan.load / cu) * tu);
            }
        }
    }
    let vals: Vec<f64> = vals.into_iter().filter(|v| v.is_finite() && *v > 0.0).collect();
    if vals.is_empty() {
        return None;
    }
    Some((vals.iter().copied().fold(0.0, f64::max), vals.iter().copied().fold(f64::INFINITY, f64::min)))
}

/// The (delay, transition) scale of measured probes as `check` takes it from a library: the
/// larger and the smaller of |delay| and transition over every probe.
fn measured_scale(v: &[Probes]) -> (f64, f64) {
    let mut d: f64 = 0.0;
    let mut t = f64::INFINITY;
    for (dl, tr) in v.iter().flatten() {
        d = d.max(dl.abs()).max(*tr);
        t = t.min(dl.abs().min(*tr));
    }
    (d, t.max(1e-13))
}

/// Whether decks run with estimate `est` and widening `widen` measured what they were set for.
fn settled(est: (f64, f64), widen: f64, measured: (f64, f64)) -> bool {
    let r = est.1 / measured.1;
    (1.0 / SETTLE_FACTOR..=SETTLE_FACTOR).contains(&r) && est.0 * widen >= measured.0 / SETTLE_FACTOR
}

/// Run the sweep: every (supply, stimulus, temperature) of the plan, to the rows of the CSV.
pub fn sweep(plan: &Plan, jobs: usize, cache: &Path, netlist: Option<&Path>) -> Result<SweepOutcome> {
    let setup = Setup::new(netlist)?;
    let th = &setup.header.thresholds;
    let spec = &plan.spec;
    let ports = subckt_ports(&setup.netlist, &spec.cell)?;
    let netlist_s = setup.netlist.display().to_string();
    // the preparatory steps' ramp: the kit's smallest slew, as `check` takes its library's
    let rps = th.slew_derate / ((th.slew_upper_rise - th.slew_lower_rise) / 100.0);
    let ramp0 = setup.base.slews.first().copied().unwrap_or(0.0) * rps;
    let kit = read_reference(&setup.kit.typical_liberty())?;
    let reference = crate::characterize::reference_point();
    let g_ref = guess_delay(reference.vdd, reference.temp);
    let at_ref: BTreeMap<&str, (f64, f64)> =
        plan.stimuli().into_iter().map(|s| (s, kit_scale(plan, &kit, s).unwrap_or((g_ref, g_ref)))).collect();

    let mut groups: Vec<Group> = Vec::new();
    for &vdd in &plan.supplies {
        for st in plan.stimuli() {
            groups.push(Group { vdd, stimulus: st.to_string(), est: None, widen: 1.0, done: None });
        }
    }
    let mut stats = RunStats::default();
    let mut passes = 0;
    while groups.iter().any(|g| g.done.is_none()) {
        if passes == MAX_PASSES {
            let g = groups.iter().find(|g| g.done.is_none()).unwrap();
            bail!(
                "direct sweep of {} {} ({}) at {} {} V: the spot decks' window did not settle in {MAX_PASSES} passes (last estimate {:?} s, widened {}x); no value is written",
                spec.cell,
                plan.arc,
                plan.tables_of(&g.stimulus),
                plan.corner,
                g.vdd,
                g.est,
                g.widen
            );
        }
        passes += 1;
        // every deck of this pass: (group, temperature index)
        let mut owner: Vec<(usize, usize)> = Vec::new();
        let mut decks = Vec::new();
        for (gi, g) in groups.iter().enumerate().filter(|(_, g)| g.done.is_none()) {
            let st = spec.stimulus(&g.stimulus)?;
            for (ti, &temp) in plan.temps.iter().enumerate() {
                let p = OperatingPoint::new(plan.corner, g.vdd, temp)?;
                let (d, t) = g.est.unwrap_or_else(|| {
                    let s = guess_delay(g.vdd, temp) / g_ref;
                    let r = at_ref[g.stimulus.as_str()];
                    (r.0 * s, r.1 * s)
                });
                let spot = Spot { cell: 0, stimulus: g.stimulus.clone(), slew: plan.slew, load: plan.load, at: (0, 0), d, t };
                let text = spot_deck(spec, &ports, st, &p, th, &netlist_s, &spot, ramp0, g.widen)?;
                decks.push(DeckJob {
                    label: format!("direct-sweep {} {} {} ({}) at {p} (pass {passes})", spec.cell, plan.arc, plan.tables_of(&g.stimulus), g.stimulus),
                    key: setup.inputs.key(&text),
                    text,
                    expected_points: 1,
                });
                owner.push((gi, ti));
            }
        }
        let (outs, s) = run_decks_each(&setup.kit, cache, &decks, jobs, "direct sweep")?;
        add_stats(&mut stats, &s);
        // per group: each temperature's measurement, None when its edge did not complete
        let mut got: BTreeMap<usize, Vec<Option<Probes>>> = BTreeMap::new();
        for ((gi, ti), out) in owner.iter().zip(outs) {
            let g = &groups[*gi];
            let p = OperatingPoint::new(plan.corner, g.vdd, plan.temps[*ti])?;
            let what = || format!("direct sweep of {} {} ({}) at {p}", spec.cell, plan.arc, plan.tables_of(&g.stimulus));
            let out = out.with_context(what)?;
            let np = spec.stimulus(&g.stimulus)?.probes.len();
            let v = parse_spot(&out.results, np);
            if v.is_none() && g.widen * WIDEN_STEP > WIDEN_MAX {
                bail!(
                    "{}: the spot deck never completed its edge, even with a {WIDEN_MAX}x wider window (slew {:.4} ns, load {:.4} pF; deck {}); no value is written",
                    what(),
                    plan.slew * 1e9,
                    plan.load * 1e12,
                    out.deck_path().display()
                );
            }
            got.entry(*gi).or_insert_with(|| vec![None; plan.temps.len()])[*ti] = v;
        }
        for (gi, v) in got {
            let g = &mut groups[gi];
            if v.iter().any(Option::is_none) {
                g.widen *= WIDEN_STEP;
                continue;
            }
            let v: Vec<Probes> = v.into_iter().map(Option::unwrap).collect();
            let m = measured_scale(&v);
            match g.est {
                Some(e) if settled(e, g.widen, m) => g.done = Some(v),
                _ => {
                    g.est = Some(m);
                    g.widen = 1.0;
                }
            }
        }
    }

    let mut rows = Vec::new();
    for tab in &plan.tables {
        for g in groups.iter().filter(|g| g.stimulus == tab.stimulus) {
            let v = g.done.as_ref().ok_or_else(|| anyhow!("internal: group not measured"))?;
            for (ti, &temp) in plan.temps.iter().enumerate() {
                let (d, tr) = v[ti][tab.probe];
                rows.push(SweepRow {
                    corner: plan.corner.to_string(),
                    cell: spec.cell.clone(),
                    arc: plan.arc.clone(),
                    table: tab.kind.clone(),
                    vdd: g.vdd,
                    temp,
                    slew_ns: plan.slew_ns,
                    load_pf: plan.load_pf,
                    delay_ns: d * 1e9,
                    // the Liberty's transition: the measured 20-80% time over slew_derate
                    transition_ns: tr / th.slew_derate * 1e9,
                });
            }
        }
    }
    Ok(SweepOutcome { rows, stats, passes })
}

fn add_stats(a: &mut RunStats, b: &RunStats) {
    a.wall_s += b.wall_s;
    a.ngspice_cpu_s += b.ngspice_cpu_s;
    a.longest_deck_s = a.longest_deck_s.max(b.longest_deck_s);
    a.self_cpu_s += b.self_cpu_s;
    a.decks_run += b.decks_run;
    a.decks_cached += b.decks_cached;
    a.analyses += b.analyses;
    a.time_points += b.time_points;
}

fn csv_field(s: &str) -> String {
    if s.contains([',', '"', '\n']) { format!("\"{}\"", s.replace('"', "\"\"")) } else { s.to_string() }
}

/// The rows as CSV under [`CSV_HEADER`]; delays and transitions to the femtosecond.
pub fn to_csv(rows: &[SweepRow]) -> String {
    let mut s = format!("{CSV_HEADER}\n");
    for r in rows {
        let _ = writeln!(
            s,
            "{},{},{},{},{},{},{},{},{:.9},{:.9}",
            csv_field(&r.corner),
            csv_field(&r.cell),
            csv_field(&r.arc),
            csv_field(&r.table),
            r.vdd,
            r.temp,
            r.slew_ns,
            r.load_pf,
            r.delay_ns,
            r.transition_ns
        );
    }
    s
}

/// Split one CSV line into fields ("" quotes a quote inside a quoted field).
fn csv_split(line: &str) -> Result<Vec<String>> {
    let mut out = Vec::new();
    let mut cur = String::new();
    let mut chars = line.chars().peekable();
    let mut quoted = false;
    while let Some(c) = chars.next() {
        match (quoted, c) {
            (true, '"') if chars.peek() == Some(&'"') => {
                cur.push('"');
                chars.next();
            }
            (true, '"') => quoted = false,
            (true, c) => cur.push(c),
            (false, '"') if cur.is_empty() => quoted = true,
            (false, ',') => out.push(std::mem::take(&mut cur)),
            (false, c) => cur.push(c),
        }
    }
    if quoted {
        bail!("unterminated quote");
    }
    out.push(cur);
    Ok(out)
}

/// Read rows written by [`to_csv`]; an error names the line and the field.
pub fn from_csv(text: &str) -> Result<Vec<SweepRow>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    match lines.next() {
        Some((_, h)) if h.trim() == CSV_HEADER => {}
        Some((_, h)) => bail!("line 1: header '{h}', expected '{CSV_HEADER}'"),
        None => bail!("empty file: expected the header '{CSV_HEADER}'"),
    }
    let names: Vec<&str> = CSV_HEADER.split(',').collect();
    let mut rows = Vec::new();
    for (i, l) in lines {
        let f = csv_split(l).with_context(|| format!("line {}", i + 1))?;
        if f.len() != names.len() {
            bail!("line {}: {} fields, expected {}", i + 1, f.len(), names.len());
        }
        let num = |k: usize| -> Result<f64> {
            f[k].trim().parse::<f64>().map_err(|_| anyhow!("line {}: {} '{}' is not a number", i + 1, names[k], f[k]))
        };
        rows.push(SweepRow {
            corner: f[0].clone(),
            cell: f[1].clone(),
            arc: f[2].clone(),
            table: f[3].clone(),
            vdd: num(4)?,
            temp: num(5)?,
            slew_ns: num(6)?,
            load_pf: num(7)?,
            delay_ns: num(8)?,
            transition_ns: num(9)?,
        });
    }
    Ok(rows)
}

/// Where a sampled quantity changes sign along the supply: linear interpolation between the two
/// adjacent supplies whose values have opposite signs (a supply where it is exactly 0 is a root
/// itself).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Root {
    pub vdd: f64,
    /// the quantity goes from negative (below the root) to positive (above it)
    pub rising: bool,
}

/// The roots of `ys` sampled at ascending `xs`.
pub fn roots(xs: &[f64], ys: &[f64]) -> Vec<Root> {
    let mut out = Vec::new();
    for i in 0..xs.len().min(ys.len()) {
        if ys[i] == 0.0 {
            let before = if i > 0 { ys[i - 1] } else { 0.0 };
            let after = if i + 1 < ys.len() { ys[i + 1] } else { 0.0 };
            out.push(Root { vdd: xs[i], rising: after > 0.0 || before < 0.0 });
        } else if i + 1 < ys.len() && ys[i] * ys[i + 1] < 0.0 {
            let x = xs[i] + (xs[i + 1] - xs[i]) * ys[i] / (ys[i] - ys[i + 1]);
            out.push(Root { vdd: x, rising: ys[i] < 0.0 });
        }
    }
    out
}

/// A quantity sampled at every supply and where it changes sign.
#[derive(Debug, Clone, PartialEq)]
pub struct SignChange {
    /// the two temperatures it is taken from (C)
    pub temps: (f64, f64),
    /// per supply: (a) dD/dT in ns/C; (b) D(cold) - D(hot) in ns
    pub values: Vec<f64>,
    pub roots: Vec<Root>,
}

/// At one supply, the slowest sampled temperature of the models' qualified range.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Worst {
    pub vdd: f64,
    pub temp: f64,
    pub delay_ns: f64,
    /// the larger of the delays at the range's two ends
    pub ends_ns: f64,
    /// (delay - ends) / ends; 0 when an end is the worst
    pub excess: f64,
}

impl Worst {
    /// The worst temperature lies strictly inside the range (a corner at either end misses it).
    pub fn inside(&self) -> bool {
        self.excess > 0.0
    }
}

/// The figures of one table of one arc. A figure the sampled temperatures cannot give says why.
#[derive(Debug, Clone, PartialEq)]
pub struct TableFigures {
    pub corner: String,
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub supplies: Vec<f64>,
    pub temps: Vec<f64>,
    /// delay (ns) per supply, per temperature
    pub delay_ns: Vec<Vec<f64>>,
    /// (a) dD/dT at 25 C from the nearest sampled temperatures either side of it
    pub slope: std::result::Result<SignChange, String>,
    /// (b) D(cold) - D(hot) at the models' qualified ends
    pub crossover: std::result::Result<SignChange, String>,
    /// (c) per supply
    pub worst: std::result::Result<Vec<Worst>, String>,
}

/// Temperature at which dD/dT is taken (C), as the fitted model's inversion voltage.
pub const T_REF: f64 = crate::fit::inversion::T_REF;

fn index_of(xs: &[f64], x: f64) -> Option<usize> {
    xs.iter().position(|v| (v - x).abs() < 1e-9)
}

/// The figures of every table in `rows`, one per (corner, cell, arc, slew, load, table), in the
/// order the rows first name them. Each must be a full grid: every sampled supply at every
/// sampled temperature, once.
pub fn figures(rows: &[SweepRow]) -> Result<Vec<TableFigures>> {
    type Key = (String, String, String, String, u64, u64);
    let key = |r: &SweepRow| -> Key {
        (r.corner.clone(), r.cell.clone(), r.arc.clone(), r.table.clone(), r.slew_ns.to_bits(), r.load_pf.to_bits())
    };
    let mut order: Vec<Key> = Vec::new();
    let mut groups: BTreeMap<Key, Vec<&SweepRow>> = BTreeMap::new();
    for r in rows {
        let k = key(r);
        if !groups.contains_key(&k) {
            order.push(k.clone());
        }
        groups.entry(k).or_default().push(r);
    }
    let mut out = Vec::new();
    for k in order {
        let g = &groups[&k];
        let r0 = g[0];
        let name = format!("{} {} {} ({}, slew {} ns, load {} pF)", r0.cell, r0.arc, r0.table, r0.corner, r0.slew_ns, r0.load_pf);
        let mut supplies: Vec<f64> = g.iter().map(|r| r.vdd).collect();
        supplies.sort_by(f64::total_cmp);
        supplies.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
        let mut temps: Vec<f64> = g.iter().map(|r| r.temp).collect();
        temps.sort_by(f64::total_cmp);
        temps.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
        let mut d = vec![vec![f64::NAN; temps.len()]; supplies.len()];
        let mut seen = BTreeSet::new();
        for r in g {
            let (i, j) = (index_of(&supplies, r.vdd).unwrap(), index_of(&temps, r.temp).unwrap());
            if !seen.insert((i, j)) {
                bail!("{name}: two rows at {} V {} C", r.vdd, r.temp);
            }
            if !r.delay_ns.is_finite() {
                bail!("{name}: delay at {} V {} C is not a number", r.vdd, r.temp);
            }
            d[i][j] = r.delay_ns;
        }
        for (i, v) in supplies.iter().enumerate() {
            for (j, t) in temps.iter().enumerate() {
                if d[i][j].is_nan() {
                    bail!("{name}: no row at {v} V {t} C (each sampled supply needs every sampled temperature)");
                }
            }
        }
        let slope = slope_figure(&supplies, &temps, &d);
        let (cold, hot) = model_temp_range();
        let ends = match (index_of(&temps, cold), index_of(&temps, hot)) {
            (Some(c), Some(h)) => Ok((c, h)),
            _ => Err(format!("the models' qualified ends {cold} C and {hot} C are not both sampled")),
        };
        let crossover = ends.clone().map(|(c, h)| {
            let values: Vec<f64> = d.iter().map(|row| row[c] - row[h]).collect();
            SignChange { temps: (cold, hot), roots: roots(&supplies, &values), values }
        });
        let worst = ends.map(|(c, h)| {
            supplies
                .iter()
                .zip(&d)
                .map(|(&vdd, row)| {
                    // the slowest sampled temperature inside [cold, hot]; the first on a tie
                    let mut w = c;
                    for (j, &t) in temps.iter().enumerate() {
                        if t >= cold - 1e-9 && t <= hot + 1e-9 && row[j] > row[w] {
                            w = j;
                        }
                    }
                    let e = row[c].max(row[h]);
                    let excess = if w == c || w == h || row[w] <= e { 0.0 } else { (row[w] - e) / e };
                    Worst { vdd, temp: temps[w], delay_ns: row[w], ends_ns: e, excess }
                })
                .collect()
        });
        out.push(TableFigures {
            corner: r0.corner.clone(),
            cell: r0.cell.clone(),
            arc: r0.arc.clone(),
            table: r0.table.clone(),
            slew_ns: r0.slew_ns,
            load_pf: r0.load_pf,
            supplies,
            temps,
            delay_ns: d,
            slope,
            crossover,
            worst,
        });
    }
    Ok(out)
}

/// (a): dD/dT at [`T_REF`] from the nearest sampled temperatures strictly below and above it.
fn slope_figure(supplies: &[f64], temps: &[f64], d: &[Vec<f64>]) -> std::result::Result<SignChange, String> {
    let lo = temps.iter().rposition(|&t| t < T_REF - 1e-9);
    let hi = temps.iter().position(|&t| t > T_REF + 1e-9);
    let (Some(lo), Some(hi)) = (lo, hi) else {
        return Err(format!("no sampled temperature on {} side of {T_REF} C", if lo.is_none() { "the cold" } else { "the hot" }));
    };
    let dt = temps[hi] - temps[lo];
    let values: Vec<f64> = d.iter().map(|row| (row[hi] - row[lo]) / dt).collect();
    Ok(SignChange { temps: (temps[lo], temps[hi]), roots: roots(supplies, &values), values })
}

/// Runs of adjacent sampled supplies where `pick` holds, as `a-b V` (or `a V`).
pub fn supply_runs(supplies: &[f64], pick: &[bool]) -> Vec<String> {
    let mut out = Vec::new();
    let mut i = 0;
    while i < supplies.len() {
        if !pick[i] {
            i += 1;
            continue;
        }
        let j = (i..supplies.len()).take_while(|&k| pick[k]).last().unwrap();
        out.push(if i == j { format!("{} V", supplies[i]) } else { format!("{}-{} V", supplies[i], supplies[j]) });
        i = j + 1;
    }
    out
}

fn roots_text(c: &SignChange, what: &str) -> String {
    if c.roots.is_empty() {
        return format!("none in the sampled supplies ({what} keeps one sign)");
    }
    c.roots
        .iter()
        .map(|r| format!("{:.4} V ({})", r.vdd, if r.rising { "negative below, positive above" } else { "positive below, negative above" }))
        .collect::<Vec<_>>()
        .join("; ")
}

/// The figures of each table as Markdown: the roots, the supplies where a temperature inside
/// the qualified range is the slowest, and the sampled delays.
pub fn markdown(figs: &[TableFigures]) -> String {
    let mut s = String::new();
    let (cold, hot) = model_temp_range();
    for f in figs {
        let _ = writeln!(s, "## {} {} {}\n", f.cell, f.arc, f.table);
        let _ = writeln!(s, "mos_{}, input slew {} ns, load {} pF; {} supplies x {} temperatures, delays from direct spot runs.\n", f.corner, f.slew_ns, f.load_pf, f.supplies.len(), f.temps.len());
        match &f.slope {
            Ok(c) => {
                let _ = writeln!(s, "- (a) dD/dT = 0 at {T_REF} C, dD/dT from (D({} C) - D({} C)) / {}: {}", c.temps.1, c.temps.0, c.temps.1 - c.temps.0, roots_text(c, "dD/dT"));
            }
            Err(e) => {
                let _ = writeln!(s, "- (a) dD/dT = 0 at {T_REF} C: not given ({e})");
            }
        }
        match &f.crossover {
            Ok(c) => {
                let _ = writeln!(s, "- (b) D({cold} C) = D({hot} C): {}", roots_text(c, &format!("D({cold} C) - D({hot} C)")));
            }
            Err(e) => {
                let _ = writeln!(s, "- (b) D({cold} C) = D({hot} C): not given ({e})");
            }
        }
        match &f.worst {
            Ok(w) => {
                let pick: Vec<bool> = w.iter().map(Worst::inside).collect();
                let n = pick.iter().filter(|&&p| p).count();
                if n == 0 {
                    let _ = writeln!(s, "- (c) the slowest sampled temperature is {cold} C or {hot} C at every supply");
                } else {
                    let top = w.iter().copied().max_by(|a, b| a.excess.total_cmp(&b.excess)).unwrap();
                    let _ = writeln!(
                        s,
                        "- (c) a temperature inside {cold}..{hot} C is slower than both ends at {n} of {} supplies: {} (largest excess {:+.3}% at {} V, {} C)",
                        w.len(),
                        supply_runs(&f.supplies, &pick).join(", "),
                        top.excess * 100.0,
                        top.vdd,
                        top.temp
                    );
                }
            }
            Err(e) => {
                let _ = writeln!(s, "- (c) worst temperature: not given ({e})");
            }
        }
        s.push('\n');
        let mut head = String::from("| V |");
        let mut rule = String::from("|---|");
        for t in &f.temps {
            let _ = write!(head, " D({t} C) ns |");
            rule += "---|";
        }
        head += " dD/dT ps/C | D(cold)-D(hot) ps | slowest T | excess |";
        rule += "---|---|---|---|";
        let _ = writeln!(s, "{head}\n{rule}");
        for (i, v) in f.supplies.iter().enumerate() {
            let mut line = format!("| {v} |");
            for x in &f.delay_ns[i] {
                let _ = write!(line, " {x:.5} |");
            }
            let num = |r: &std::result::Result<SignChange, String>| r.as_ref().map(|c| format!("{:+.4}", c.values[i] * 1e3)).unwrap_or_else(|_| "-".into());
            let _ = write!(line, " {} | {} |", num(&f.slope), num(&f.crossover));
            match &f.worst {
                Ok(w) => {
                    let _ = write!(line, " {} C | {} |", w[i].temp, if w[i].inside() { format!("{:+.3}%", w[i].excess * 100.0) } else { "0".into() });
                }
                Err(_) => line += " - | - |",
            }
            let _ = writeln!(s, "{line}");
        }
        s.push('\n');
    }
    s
}

/// The cost line of a sweep, as the run prints it.
pub fn cost_line(o: &SweepOutcome) -> String {
    let s = &o.stats;
    format!(
        "direct sweep: {} rows in {} pass(es); ngspice {} deck(s) run ({} time points, {} analyses, {:.1} s CPU, {:.1} s wall), {} from the cache",
        o.rows.len(),
        o.passes,
        s.decks_run,
        s.time_points,
        s.analyses,
        s.ngspice_cpu_s,
        s.wall_s,
        s.decks_cached
    )
}

/// `zetherm direct-sweep`: run, write the CSV, print or write the figures.
pub fn run_cli(a: SweepArgs) -> Result<()> {
    let plan = plan(&a)?;
    let jobs = a.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2));
    let cache = a.cache.clone().unwrap_or_else(crate::sim::cache::default_cache_dir);
    let o = sweep(&plan, jobs, &cache, a.netlist.as_deref())?;
    if let Some(dir) = a.out.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    }
    write_atomic(&a.out, &to_csv(&o.rows))?;
    let cost = cost_line(&o);
    eprintln!("{cost}");
    eprintln!("wrote {}", a.out.display());
    let md = format!("# Direct sweep of {} {}\n\nRows: {}. {cost}.\n\n{}", plan.spec.cell, plan.arc, a.out.display(), markdown(&figures(&o.rows)?));
    match &a.report {
        Some(p) => {
            if let Some(dir) = p.parent().filter(|d| !d.as_os_str().is_empty()) {
                std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
            }
            write_atomic(p, &md)?;
            eprintln!("wrote {}", p.display());
        }
        None => print!("{md}"),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(table: &str, vdd: f64, temp: f64, d: f64) -> SweepRow {
        SweepRow {
            corner: "tt".into(),
            cell: "sg13g2_inv_1".into(),
            arc: "A->Y combinational".into(),
            table: table.into(),
            vdd,
            temp,
            slew_ns: 0.3294,
            load_pf: 0.0648,
            delay_ns: d,
            transition_ns: 2.0 * d,
        }
    }

    /// A synthetic delay whose dD/dT vanishes at `v0` for every T (D = a(V) + (V - v0) T k),
    /// whose -40/125 C difference then vanishes at v0 too, plus a bump at 25 C.
    fn synthetic(v0: f64, bump: f64) -> Vec<SweepRow> {
        let mut rows = Vec::new();
        for k in 0..8 {
            let v = micro(0.45 + 0.125 * k as f64);
            for t in DEFAULT_TEMPS {
                let hump = if (t - 25.0).abs() < 1e-9 { bump } else { 0.0 };
                rows.push(row("cell_rise", v, t, 1.0 / v + 1e-3 * (v - v0) * t + hump));
            }
        }
        rows
    }

    #[test]
    fn roots_interpolate_linearly_between_adjacent_supplies() {
        let xs = [0.5, 0.6, 0.7, 0.8];
        // -1 at 0.6, +3 at 0.7: the line crosses at 0.6 + 0.1 * 1/4
        let r = roots(&xs, &[-2.0, -1.0, 3.0, 4.0]);
        assert_eq!(r.len(), 1);
        assert!((r[0].vdd - 0.625).abs() < 1e-12, "{r:?}");
        assert!(r[0].rising);
        let r = roots(&xs, &[2.0, -1.0, 0.0, 4.0]);
        assert_eq!(r.len(), 2, "{r:?}");
        assert!((r[0].vdd - (0.5 + 0.1 * 2.0 / 3.0)).abs() < 1e-12 && !r[0].rising);
        assert!((r[1].vdd - 0.7).abs() < 1e-12 && r[1].rising);
        assert!(roots(&xs, &[1.0, 2.0, 3.0, 4.0]).is_empty());
    }

    #[test]
    fn slope_and_crossover_roots_of_a_known_delay() {
        // D linear in T with slope 1e-3 (V - 0.83): both roots at 0.83 V exactly (linear between
        // the 0.825 and 0.95 V samples, since the slope is linear in V)
        let figs = figures(&synthetic(0.83, 0.0)).unwrap();
        assert_eq!(figs.len(), 1);
        let f = &figs[0];
        let a = f.slope.as_ref().unwrap();
        assert_eq!(a.temps, (15.0, 35.0));
        assert_eq!(a.roots.len(), 1);
        assert!((a.roots[0].vdd - 0.83).abs() < 1e-6, "{:?}", a.roots);
        assert!(a.roots[0].rising);
        // dD/dT at 0.45 V: 1e-3 * (0.45 - 0.83)
        assert!((a.values[0] - 1e-3 * (0.45 - 0.83)).abs() < 1e-12);
        let b = f.crossover.as_ref().unwrap();
        assert_eq!(b.temps, (-40.0, 125.0));
        assert_eq!(b.roots.len(), 1);
        assert!((b.roots[0].vdd - 0.83).abs() < 1e-6, "{:?}", b.roots);
        // D(-40) - D(125) = -165e-3 (V - v0): positive below, negative above
        assert!(!b.roots[0].rising);
        // no bump: linear in T, the worst is always an end
        assert!(f.worst.as_ref().unwrap().iter().all(|w| !w.inside() && w.excess == 0.0));
    }

    #[test]
    fn a_root_between_unevenly_spaced_supplies_and_temperatures() {
        // dD/dT estimated from 10 and 40 C (nearest either side of 25 C; 25 C itself unused):
        // D = (V - 0.7)^3 T: slope (V - 0.7)^3 changes sign between 0.6 and 0.9 V, and the
        // linear interpolation puts it at 0.6 + 0.3 * 0.001 / (0.001 + 0.008) = 0.63333...
        let mut rows = Vec::new();
        for v in [0.5, 0.6, 0.9, 1.2] {
            for t in [-40.0, 10.0, 25.0, 40.0, 125.0] {
                rows.push(row("cell_fall", v, t, 5.0 + (v - 0.7f64).powi(3) * t + if t == 25.0 { 100.0 } else { 0.0 }));
            }
        }
        let f = &figures(&rows).unwrap()[0];
        let a = f.slope.as_ref().unwrap();
        assert_eq!(a.temps, (10.0, 40.0));
        assert_eq!(a.roots.len(), 1);
        assert!((a.roots[0].vdd - (0.6 + 0.3 / 9.0)).abs() < 1e-6, "{:?}", a.roots);
    }

    #[test]
    fn the_worst_temperature_inside_the_range_and_its_excess() {
        // a bump of 0.1 ns at 25 C, more than any difference the T dependence makes: 25 C is
        // the slowest at every supply; excess (D(25) - max(D(-40), D(125))) / max(...)
        let rows = synthetic(0.83, 0.1);
        let f = &figures(&rows).unwrap()[0];
        let w = f.worst.as_ref().unwrap();
        assert_eq!(w.len(), 8);
        for x in w {
            assert_eq!(x.temp, 25.0);
            let at = |t: f64| 1.0 / x.vdd + 1e-3 * (x.vdd - 0.83) * t;
            let ends = at(-40.0).max(at(125.0));
            let want = (at(25.0) + 0.1 - ends) / ends;
            assert!((x.excess - want).abs() < 1e-9, "{x:?} want {want}");
            assert!(x.inside());
        }
        // a bump below both ends' difference leaves the hot (or cold) end the slowest
        let rows = synthetic(0.2, 0.01);
        let f = &figures(&rows).unwrap()[0];
        for x in f.worst.as_ref().unwrap() {
            assert_eq!(x.temp, 125.0, "{x:?}");
            assert_eq!(x.excess, 0.0);
        }
        let md = markdown(&figures(&synthetic(0.83, 0.1)).unwrap());
        assert!(md.contains("slower than both ends at 8 of 8 supplies: 0.45-1.325 V"), "{md}");
    }

    #[test]
    fn figures_name_what_they_cannot_give() {
        let rows: Vec<SweepRow> = synthetic(0.83, 0.0).into_iter().filter(|r| r.temp >= 25.0).collect();
        let f = &figures(&rows).unwrap()[0];
        assert!(f.slope.as_ref().unwrap_err().contains("cold side"), "{:?}", f.slope);
        assert!(f.crossover.as_ref().unwrap_err().contains("-40"), "{:?}", f.crossover);
        // a hole in the grid is an error naming the point
        let mut rows = synthetic(0.83, 0.0);
        rows.remove(7);
        let e = figures(&rows).unwrap_err().to_string();
        assert!(e.contains("no row at 0.575 V 25 C"), "{e}");
        let mut rows = synthetic(0.83, 0.0);
        rows.push(rows[0].clone());
        assert!(figures(&rows).unwrap_err().to_string().contains("two rows at 0.45 V -40 C"));
    }

    #[test]
    fn csv_round_trip() {
        let mut rows = synthetic(0.83, 0.0);
        for r in &mut rows {
            // the CSV keeps delays to the femtosecond
            r.delay_ns = (r.delay_ns * 1e9).round() / 1e9;
            r.transition_ns = (r.transition_ns * 1e9).round() / 1e9;
        }
        rows[3].arc = "CLK->Q rising_edge when \"a,b\"".into();
        let text = to_csv(&rows);
        assert!(text.starts_with(CSV_HEADER));
        let back = from_csv(&text).unwrap();
        assert_eq!(back, rows);
        assert_eq!(to_csv(&back), text);
        let e = from_csv(&text.replace(",0.3294,", ",x,")).unwrap_err().to_string();
        assert!(e.contains("line 2: slew_ns 'x' is not a number"), "{e}");
        assert!(from_csv("vdd,temp\n").unwrap_err().to_string().contains("header"));
    }

    fn args(cell: &str, pin: &str, related: &str, slew: f64) -> SweepArgs {
        SweepArgs {
            cell: cell.into(),
            pin: pin.into(),
            related: related.into(),
            timing_type: None,
            when: None,
            slew,
            load: 0.0648,
            corner: "tt".into(),
            vdd: vec![0.8, 1.2],
            vdd_from: None,
            vdd_to: None,
            vdd_step: None,
            temp: DEFAULT_TEMPS.to_vec(),
            out: "x.csv".into(),
            report: None,
            netlist: None,
            jobs: None,
            cache: None,
        }
    }

    #[test]
    fn argument_errors_name_the_problem() {
        let e = plan(&args("sg13g2_nosuch_1", "Y", "A", 0.3294)).unwrap_err().to_string();
        assert!(e.contains("unknown cell 'sg13g2_nosuch_1'"), "{e}");
        let e = plan(&args("sg13g2_inv_1", "Y", "B", 0.3294)).unwrap_err().to_string();
        assert!(e.contains("cell sg13g2_inv_1 has no arc B->Y in its cell file") && e.contains("A->Y combinational"), "{e}");
        let mut a = args("sg13g2_dfrbpq_1", "Q", "CLK", 0.3294);
        a.timing_type = Some("falling_edge".into());
        let e = plan(&a).unwrap_err().to_string();
        assert!(e.contains("no arc CLK->Q falling_edge") && e.contains("CLK->Q rising_edge"), "{e}");
        for s in [0.0, -0.1, f64::NAN] {
            let e = plan(&args("sg13g2_inv_1", "Y", "A", s)).unwrap_err().to_string();
            assert!(e.contains("--slew") && e.contains("> 0 ns"), "{e}");
        }
        let mut a = args("sg13g2_inv_1", "Y", "A", 0.3294);
        a.load = -1.0;
        assert!(plan(&a).unwrap_err().to_string().contains("--load"));
        let mut a = args("sg13g2_inv_1", "Y", "A", 0.3294);
        a.vdd = vec![2.5];
        assert!(plan(&a).unwrap_err().to_string().contains("supply 2.5 V is out of range"));
        // a constraint-only or delay-free arc has nothing to sweep
        let mut a = args("sg13g2_dfrbpq_1", "D", "CLK", 0.3294);
        a.timing_type = Some("setup_rising".into());
        let e = plan(&a).unwrap_err().to_string();
        assert!(e.contains("arc CLK->D setup_rising: the cell file names no stimulus for its cell_rise or cell_fall"), "{e}");
        // two arcs of one pin pair need --timing-type
        let e = plan(&args("sg13g2_dfrbpq_1", "D", "CLK", 0.3294)).unwrap_err().to_string();
        assert!(e.contains("names 2 arcs") && e.contains("--timing-type"), "{e}");
    }

    #[test]
    fn plan_of_the_inverter_and_the_flop() {
        let p = plan(&args("sg13g2_inv_1", "Y", "A", 0.3294)).unwrap();
        assert_eq!(p.arc, "A->Y combinational");
        assert_eq!(p.tables, vec![
            SweepTable { kind: "cell_rise".into(), stimulus: "a_fall".into(), probe: 0 },
            SweepTable { kind: "cell_fall".into(), stimulus: "a_rise".into(), probe: 0 },
        ]);
        assert!((p.slew - 0.3294e-9).abs() < 1e-18 && (p.load - 0.0648e-12).abs() < 1e-21);
        let p = plan(&args("sg13g2_dfrbpq_1", "Q", "CLK", 0.3294)).unwrap();
        assert_eq!(p.arc, "CLK->Q rising_edge");
        assert_eq!(p.stimuli(), vec!["clk_q_rise", "clk_q_fall"]);
    }

    #[test]
    fn supply_range_form() {
        let mut a = args("sg13g2_inv_1", "Y", "A", 0.3294);
        (a.vdd_from, a.vdd_to, a.vdd_step) = (Some(0.45), Some(1.325), Some(0.025));
        let v = supplies(&a).unwrap();
        assert_eq!(v.len(), 36);
        assert_eq!(v[1], 0.475);
        assert_eq!(v[35], 1.325);
        a.vdd_step = Some(0.03);
        assert!(supplies(&a).unwrap_err().to_string().contains("whole number of steps"));
        a.vdd_step = Some(0.0);
        assert!(supplies(&a).unwrap_err().to_string().contains("step > 0"));
    }

    #[test]
    fn settling_of_a_window() {
        // transition estimate within 1.5x either way, window at least the delay over 1.5
        assert!(settled((1e-10, 2e-11), 1.0, (1.2e-10, 2.5e-11)));
        assert!(!settled((1e-10, 2e-11), 1.0, (1.2e-10, 3.5e-11)));
        assert!(!settled((1e-10, 2e-11), 1.0, (1.6e-10, 2e-11)));
        assert!(settled((1e-10, 2e-11), 4.0, (1.6e-10, 2e-11)));
        assert!(!settled((1e-10, 2e-11), 4.0, (1.6e-10, 1e-11)));
        assert_eq!(measured_scale(&[vec![(-3e-11, 5e-11)], vec![(1e-10, 4e-11)]]), (1e-10, 3e-11));
    }
}
