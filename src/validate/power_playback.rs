//! `zetherm power-playback`: OpenSTA's `report_power` of a gate-level design against a
//! transistor-level ngspice run of the same vectors (issue 15).
//!
//! One ngspice run (`templates/design_power.sp`) plays fixed vectors into the whole design,
//! built from the kit's cell netlists: the clock at the SDC's period, the reset asserted and
//! released, tied inputs held, every other input toggling pseudo-randomly (xorshift, fixed
//! seed) at the SDC's input delay after each rising clock edge. It gives the charge the supply
//! delivered over a window of whole clock cycles after the warm-up, and every net's crossings
//! of Vdd/2. From those crossings a VCD of every pin of the design is written, so OpenSTA
//! (`tcl/sta_power.tcl`, `read_vcd`) sees exactly the activity the transistor-level run had;
//! its total power is then compared with the run's average supply power over the same window.

use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::characterize::Setup;
use crate::deck::{guess_delay, render, sp};
use crate::kit::header::LibertyHeader;
use crate::liberty::read::read_library;
use crate::point::ProcessCorner;
use crate::sim::{DeckJob, run_decks};
use crate::validate::playback::{CellInfo, Drive, KitCells, Netlist, read_drive};
use crate::validate::tools::{problem_lines, repo_file};

// ---------------------------------------------------------------------------------------------
// What the constraints say

/// The SDC values the power playback reproduces, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct PowerSdc {
    /// the port `create_clock` names
    pub clock: String,
    pub period: f64,
    /// `set_input_delay`: the data inputs change this long after the rising clock edge
    pub input_delay: f64,
    pub drive: Drive,
}

/// `create_clock -name N -period P [get_ports X]`, one `set_input_delay` value, and the drive
/// (`playback::read_drive`).
pub fn read_power_sdc(sdc: &str) -> Result<PowerSdc> {
    let mut clock = None;
    let mut delay: Option<f64> = None;
    for l in sdc.lines() {
        let code = l.split('#').next().unwrap_or("");
        let t: Vec<&str> = code.split_whitespace().collect();
        match t.first() {
            Some(&"create_clock") => {
                if clock.is_some() {
                    bail!("power playback drives one clock; the SDC creates several: '{l}'");
                }
                let p = t.iter().position(|x| *x == "-period").and_then(|i| t.get(i + 1)).ok_or_else(|| anyhow!("create_clock without -period: '{l}'"))?;
                let period: f64 = p.parse().with_context(|| format!("period in '{l}'"))?;
                let port = code
                    .split_once("[get_ports")
                    .map(|(_, r)| r.trim().trim_end_matches(']').trim().trim_matches(|c| c == '{' || c == '}').trim().to_string())
                    .filter(|s| !s.is_empty() && !s.contains(' '))
                    .ok_or_else(|| anyhow!("create_clock must name one port ([get_ports x]): '{l}'"))?;
                clock = Some((port, period));
            }
            Some(&"set_input_delay") => {
                let v: f64 = t.get(1).ok_or_else(|| anyhow!("no value in '{l}'"))?.parse().with_context(|| format!("value in '{l}'"))?;
                if let Some(d) = delay
                    && d != v
                {
                    bail!("power playback changes every input at one delay after the clock; the SDC sets {d} and {v}");
                }
                delay = Some(v);
            }
            _ => {}
        }
    }
    let (clock, period) = clock.ok_or_else(|| anyhow!("the SDC creates no clock"))?;
    Ok(PowerSdc { clock, period, input_delay: delay.ok_or_else(|| anyhow!("the SDC sets no input delay"))?, drive: read_drive(sdc)? })
}

// ---------------------------------------------------------------------------------------------
// The vectors

/// Rising clock edges with the reset asserted; the reset is released after the last of them.
pub const RESET_CYCLES: usize = 2;
/// Rising edges after the release and before the measured window: the latches and the clock
/// gate, which the reset does not reach, take their state from the data by then.
pub const WARMUP_CYCLES: usize = 2;

/// xorshift64 (Marsaglia): a fixed sequence from a seed, so the vectors are the same on every
/// machine and in every release.
#[derive(Debug, Clone)]
pub struct Xorshift(u64);

impl Xorshift {
    pub fn new(seed: u64) -> Xorshift {
        // the all-zero state never leaves zero: mix the seed (splitmix64's constant) first
        let s = seed.wrapping_add(0x9E37_79B9_7F4A_7C15);
        Xorshift(if s == 0 { 1 } else { s })
    }
    pub fn next_u64(&mut self) -> u64 {
        let mut x = self.0;
        x ^= x << 13;
        x ^= x >> 7;
        x ^= x << 17;
        self.0 = x;
        x
    }
    pub fn bit(&mut self) -> u8 {
        (self.next_u64() >> 63) as u8
    }
}

/// One input's waveform: level (0/1) at t = 0, then the start of each ramp and its new level.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Wave {
    pub init: u8,
    pub changes: Vec<(f64, u8)>,
}

impl Wave {
    fn set(&mut self, t: f64, v: u8) {
        let now = self.changes.last().map(|c| c.1).unwrap_or(self.init);
        if v != now {
            self.changes.push((t, v));
        }
    }
}

/// What the stimulus does and how long (a count of cycles, never a time).
#[derive(Debug, Clone, PartialEq)]
pub struct VectorPlan {
    pub clock: String,
    /// active-low reset
    pub reset: String,
    /// inputs held at one level
    pub ties: BTreeMap<String, u8>,
    /// measured clock cycles
    pub cycles: usize,
    pub seed: u64,
    /// seconds
    pub period: f64,
    pub input_delay: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Vectors {
    pub waves: BTreeMap<String, Wave>,
    /// the inputs that toggle pseudo-randomly, in the order the generator serves them
    pub random: Vec<String>,
    /// rising clock edges (s)
    pub rising: Vec<f64>,
    /// the measured window (s): whole clock cycles, starting and ending a quarter period
    /// before a rising edge, where nothing switches
    pub window: (f64, f64),
    pub tstop: f64,
}

/// The vectors of `plan` for a design with `inputs`: rising clock edges at (k + 1/2) periods,
/// falling half a period later; the reset low for [`RESET_CYCLES`] edges, then high; each
/// other input not tied draws a new level at the input delay after every rising edge (and one
/// at t = 0).
pub fn vectors(inputs: &[String], plan: &VectorPlan) -> Result<Vectors> {
    if plan.cycles == 0 {
        bail!("the number of measured cycles must be at least 1");
    }
    for name in std::iter::once(&plan.clock).chain(std::iter::once(&plan.reset)).chain(plan.ties.keys()) {
        if !inputs.contains(name) {
            bail!("{name} is not an input of the design (inputs: {})", inputs.join(", "));
        }
    }
    if plan.reset == plan.clock || plan.ties.contains_key(&plan.reset) || plan.ties.contains_key(&plan.clock) {
        bail!("the clock, the reset and the tied inputs must be different inputs");
    }
    if plan.ties.values().any(|v| *v > 1) {
        bail!("a tied input's level must be 0 or 1");
    }
    let t = plan.period;
    // the inputs change away from both clock edges and from the window's ends (a quarter period
    // before a rising edge), so no event straddles a boundary
    let d = plan.input_delay;
    if !(d > 0.0 && d <= 0.75 * t - t / 16.0 && (d - t / 2.0).abs() >= t / 16.0) {
        bail!(
            "the input delay ({d} s) must lie after the rising clock edge, at least a 16th of the period away from the falling edge, and a 16th before the window's end at 3/4 of the period"
        );
    }
    let first = RESET_CYCLES + WARMUP_CYCLES;
    let edges = first + plan.cycles;
    let rising: Vec<f64> = (0..edges).map(|k| (k as f64 + 0.5) * t).collect();
    let window = ((first as f64 + 0.25) * t, (edges as f64 + 0.25) * t);
    let mut waves = BTreeMap::new();
    let mut clk = Wave { init: 0, changes: Vec::new() };
    for &r in &rising {
        clk.set(r, 1);
        clk.set(r + t / 2.0, 0);
    }
    waves.insert(plan.clock.clone(), clk);
    let mut rst = Wave { init: 0, changes: Vec::new() };
    rst.set(rising[RESET_CYCLES - 1] + plan.input_delay, 1);
    waves.insert(plan.reset.clone(), rst);
    for (n, v) in &plan.ties {
        waves.insert(n.clone(), Wave { init: *v, changes: Vec::new() });
    }
    let random: Vec<String> = inputs.iter().filter(|i| !waves.contains_key(*i)).cloned().collect();
    let mut rng = Xorshift::new(plan.seed);
    for n in &random {
        waves.insert(n.clone(), Wave { init: rng.bit(), changes: Vec::new() });
    }
    for &r in &rising {
        for n in &random {
            let b = rng.bit();
            waves.get_mut(n).unwrap().set(r + plan.input_delay, b);
        }
    }
    Ok(Vectors { waves, random, rising, window, tstop: window.1 + t / 100.0 })
}

// ---------------------------------------------------------------------------------------------
// The deck

use super::playback::{InstCtx, LoadCtx, SourceCtx, input_ramp, instance_ctx};

#[derive(Debug, Serialize)]
struct DesignDeckCtx {
    design: String,
    corner: String,
    vdd: String,
    temp: String,
    cycles: usize,
    cell_netlist: String,
    sources: Vec<SourceCtx>,
    instances: Vec<InstCtx>,
    loads: Vec<LoadCtx>,
    nets: Vec<String>,
    tstep: String,
    tstop: String,
    tmax: String,
    t0: String,
    t1: String,
    half: String,
}

/// Deck node of a Verilog net: prefixed, because the control language reads a bare node named
/// like one of its operators (`ge`, `lt`, `and`, ...: scan_regs has a net `ge`) as the operator.
pub fn net_node(net: &str) -> String {
    let n: String = net.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    format!("n_{n}")
}

/// Every net of the design, each once, sorted: ports and instance connections.
pub fn design_nets(n: &Netlist) -> Vec<String> {
    let mut s: BTreeSet<String> = n.inputs.iter().chain(&n.outputs).cloned().collect();
    for i in &n.instances {
        s.extend(i.conns.values().cloned());
    }
    s.into_iter().collect()
}

pub struct DesignDeck<'a> {
    pub netlist: &'a Netlist,
    pub info: &'a dyn CellInfo,
    pub header: &'a LibertyHeader,
    pub drive: &'a Drive,
    pub corner: ProcessCorner,
    pub vdd: f64,
    pub temp: f64,
    pub cell_netlist: &'a Path,
}

impl DesignDeck<'_> {
    /// Full 0-100% ramp of an input driven at the SDC's input transition (s).
    pub fn ramp(&self) -> f64 {
        input_ramp(self.drive, self.header)
    }

    /// The deck and its nets (in the order results.txt numbers them).
    pub fn render(&self, v: &Vectors, cycles: usize) -> Result<(String, Vec<String>)> {
        let n = self.netlist;
        let nets = design_nets(n);
        let mut nodes_seen: BTreeMap<String, String> = BTreeMap::new();
        for net in &nets {
            // ngspice folds node names to lower case
            let nd = net_node(net).to_ascii_lowercase();
            if let Some(other) = nodes_seen.insert(nd.clone(), net.clone()) {
                bail!("nets {other} and {net} both become deck node {nd}");
            }
        }
        let mut driven: BTreeMap<String, String> = BTreeMap::new();
        let mut loaded = BTreeSet::new();
        let mut instances = Vec::new();
        for i in &n.instances {
            let (ctx, conns) = instance_ctx(i, self.info, format!("vdd_{}", net_node(&i.name)), net_node, |net| Ok(net_node(net)))?;
            for (pin, net, drives) in conns {
                if drives {
                    if let Some(d) = driven.insert(net.clone(), format!("{}/{pin}", i.name)) {
                        bail!("net {net} has two drivers: {d} and {}/{pin}", i.name);
                    }
                } else {
                    loaded.insert(net);
                }
            }
            instances.push(ctx);
        }
        for inp in &n.inputs {
            if let Some(d) = driven.get(inp) {
                bail!("input port {inp} is also driven by {d}");
            }
        }
        for net in &loaded {
            if !driven.contains_key(net) && !n.inputs.contains(net) {
                bail!("net {net} loads a cell input but nothing drives it (no cell output, no input port)");
            }
        }
        let ramp = self.ramp();
        let mut sources = Vec::new();
        for inp in &n.inputs {
            let w = v.waves.get(inp).ok_or_else(|| anyhow!("the vectors give input {inp} no waveform"))?;
            let mut level = w.init;
            let mut pwl = vec![sp(0.0), level.to_string()];
            for &(t, lv) in &w.changes {
                pwl.extend([sp(t), level.to_string(), sp(t + ramp), lv.to_string()]);
                level = lv;
            }
            pwl.extend([sp(v.tstop * 2.0), level.to_string()]);
            sources.push(SourceCtx { node: net_node(inp), pwl });
        }
        let loads = n.outputs.iter().map(|o| LoadCtx { node: net_node(o), farad: sp(self.drive.output_load * self.header.units.cap_f) }).collect();
        let ctx = DesignDeckCtx {
            design: n.module.clone(),
            corner: self.corner.name().into(),
            vdd: sp(self.vdd),
            temp: format!("{}", self.temp),
            cycles,
            cell_netlist: self.cell_netlist.display().to_string(),
            sources,
            instances,
            loads,
            nets: nets.iter().map(|s| net_node(s)).collect(),
            tstep: sp(v.tstop / 997.0),
            tstop: sp(v.tstop),
            // the time step follows the edges (trtol); tmax only bounds it on flat stretches,
            // as in path.sp
            tmax: sp(2.0 * guess_delay(self.vdd, self.temp)),
            t0: sp(v.window.0),
            t1: sp(v.window.1),
            half: sp(self.vdd / 2.0),
        };
        Ok((render("design_power.sp", &ctx)?, nets))
    }
}

// ---------------------------------------------------------------------------------------------
// The run's results

/// A net's digital waveform as the run drew it: level at t = 0 and every crossing of Vdd/2 (s).
#[derive(Debug, Clone, PartialEq)]
pub struct NetWave {
    pub net: String,
    pub init: bool,
    pub crossings: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SimResult {
    /// charge the supply delivered over the window (C, positive)
    pub charge: f64,
    /// the same, per instance in Verilog order
    pub instances: Vec<f64>,
    pub nets: Vec<NetWave>,
}

/// Read results.txt of a design power deck whose nets are `nets`, with `instances` instances.
pub fn parse_results(text: &str, nets: &[String], instances: usize) -> Result<SimResult> {
    let mut charge = None;
    let mut inst: Vec<Option<f64>> = vec![None; instances];
    let mut heads: Vec<Option<(bool, usize, bool)>> = vec![None; nets.len()];
    let mut xs: Vec<Vec<f64>> = vec![Vec::new(); nets.len()];
    let idx = |s: &str| -> Result<usize> {
        let k: usize = s.parse()?;
        if k >= nets.len() {
            bail!("results name net {k} of {}", nets.len());
        }
        Ok(k)
    };
    let mut done = false;
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.as_slice() {
            ["Q", q, ..] => {
                let q: f64 = q.parse()?;
                // the meas sentinel is +1; a supply delivers, so its current is negative
                if q.is_nan() || q >= 0.0 {
                    bail!("the supply charge over the window was not measured (read {q})");
                }
                charge = Some(-q);
            }
            ["I", k, q] => {
                let k: usize = k.parse()?;
                let slot = inst.get_mut(k).ok_or_else(|| anyhow!("results name instance {k} of {instances}"))?;
                let q: f64 = q.parse()?;
                // the sentinel left by a failed meas; a measured charge flows from vdd through
                // the 0 V source into the instance, positive
                if q == 1.0 {
                    bail!("the supply charge of instance {k} was not measured");
                }
                *slot = Some(q);
            }
            ["N", k, b0, c, bend] => {
                let k = idx(k)?;
                let c: f64 = c.parse()?;
                heads[k] = Some((b0.parse::<f64>()? > 0.5, c.round() as usize, bend.parse::<f64>()? > 0.5));
            }
            ["X", k, j, hi, lo] => {
                let k = idx(k)?;
                if j.parse::<f64>()? as usize != xs[k].len() + 1 {
                    bail!("net {}: crossing {j} out of order", nets[k]);
                }
                xs[k].push((hi.parse::<f64>()? + lo.parse::<f64>()?) * 1e-9);
            }
            ["DONE"] => done = true,
            _ => {}
        }
    }
    if !done {
        bail!("results end before DONE");
    }
    let charge = charge.ok_or_else(|| anyhow!("results hold no supply charge"))?;
    let instances = inst.iter().enumerate().map(|(k, q)| q.ok_or_else(|| anyhow!("results hold no charge of instance {k}"))).collect::<Result<Vec<f64>>>()?;
    let mut out = Vec::new();
    for (k, net) in nets.iter().enumerate() {
        let (init, flips, end) = heads[k].ok_or_else(|| anyhow!("results hold no line for net {net}"))?;
        let crossings = std::mem::take(&mut xs[k]);
        // the sampled level's flips bound the crossings (a sample exactly at Vdd/2 flips it
        // twice without one); the
        // crossings must take the level from its start to its end
        if crossings.len() > flips || (init ^ (crossings.len() % 2 == 1)) != end {
            bail!(
                "net {net}: {} crossings measured from level {} to level {} ({flips} flips of the sampled level)",
                crossings.len(),
                init as u8,
                end as u8
            );
        }
        if let Some(bad) = crossings.iter().find(|t| t.is_nan() || **t <= 0.0) {
            bail!("net {net}: a crossing was not measured (read {bad} s)");
        }
        if crossings.windows(2).any(|w| w[1] < w[0]) {
            bail!("net {net}: crossings out of order");
        }
        out.push(NetWave { net: net.clone(), init, crossings });
    }
    Ok(SimResult { charge, instances, nets: out })
}

/// A net's activity inside the window: its level at the window's start, its transitions (s
/// after the start) and the time it spent high (s).
#[derive(Debug, Clone, PartialEq)]
pub struct Activity {
    pub start_high: bool,
    pub toggles: Vec<f64>,
    pub high_time: f64,
}

pub fn window_activity(w: &NetWave, window: (f64, f64)) -> Activity {
    let (t0, t1) = window;
    let before = w.crossings.iter().filter(|&&t| t <= t0).count();
    let start_high = w.init ^ (before % 2 == 1);
    let toggles: Vec<f64> = w.crossings.iter().filter(|&&t| t > t0 && t < t1).map(|t| t - t0).collect();
    let mut high = 0.0;
    let mut level = start_high;
    let mut last = 0.0;
    for &t in &toggles {
        if level {
            high += t - last;
        }
        level = !level;
        last = t;
    }
    if level {
        high += (t1 - t0) - last;
    }
    Activity { start_high, toggles, high_time: high }
}

// ---------------------------------------------------------------------------------------------
// VCD

/// The VCD identifier of the k-th signal: printable ASCII '!'..'~', base 94.
fn vcd_id(mut k: usize) -> String {
    let mut s = String::new();
    loop {
        s.push((b'!' + (k % 94) as u8) as char);
        k /= 94;
        if k == 0 {
            break;
        }
        k -= 1;
    }
    s
}

/// A VCD of every pin of the design: each net one identifier, declared as the port it is (top
/// scope) and as every instance pin on it (one scope per instance: OpenSTA's `read_vcd` names a
/// pin by its scope path, and a bare net name inside the module annotates nothing). Times in
/// fs from the window's start; the file ends at the window's length.
pub fn write_vcd(n: &Netlist, acts: &BTreeMap<String, Activity>, span: f64) -> Result<String> {
    let fs = |t: f64| (t * 1e15).round() as u64;
    let nets: Vec<&String> = acts.keys().collect();
    let id: BTreeMap<&str, String> = nets.iter().enumerate().map(|(k, n)| (n.as_str(), vcd_id(k))).collect();
    let mut s = String::from("$comment zetherm power-playback: the transistor-level run's crossings of Vdd/2 $end\n$timescale 1fs $end\n");
    let _ = writeln!(s, "$scope module {} $end", n.module);
    for p in n.inputs.iter().chain(&n.outputs) {
        let i = id.get(p.as_str()).ok_or_else(|| anyhow!("no activity for port {p}"))?;
        let _ = writeln!(s, "$var wire 1 {i} {p} $end");
    }
    for inst in &n.instances {
        let _ = writeln!(s, "$scope module {} $end", inst.name);
        for (pin, net) in &inst.conns {
            let i = id.get(net.as_str()).ok_or_else(|| anyhow!("no activity for net {net}"))?;
            let _ = writeln!(s, "$var wire 1 {i} {pin} $end");
        }
        s.push_str("$upscope $end\n");
    }
    s.push_str("$upscope $end\n$enddefinitions $end\n#0\n$dumpvars\n");
    let mut events: Vec<(u64, usize, bool)> = Vec::new();
    for (k, net) in nets.iter().enumerate() {
        let a = &acts[*net];
        let _ = writeln!(s, "{}{}", if a.start_high { 1 } else { 0 }, id[net.as_str()]);
        let mut level = a.start_high;
        for &t in &a.toggles {
            level = !level;
            events.push((fs(t).max(1), k, level));
        }
    }
    s.push_str("$end\n");
    // stable: a net's own changes keep their order at a shared time
    events.sort_by_key(|e| e.0);
    let end = fs(span);
    let mut now = 0;
    for (t, k, level) in events {
        if t > now {
            let _ = writeln!(s, "#{t}");
            now = t;
        }
        let _ = writeln!(s, "{}{}", if level { 1 } else { 0 }, id[nets[k].as_str()]);
    }
    if end <= now {
        bail!("a transition at or after the window's end");
    }
    let _ = writeln!(s, "#{end}");
    Ok(s)
}

// ---------------------------------------------------------------------------------------------
// OpenSTA

/// Internal, switching, leakage and total power (W).
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Split {
    pub internal: f64,
    pub switching: f64,
    pub leakage: f64,
    pub total: f64,
}

/// OpenSTA's design totals, each instance's, and how many pins the VCD annotated.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct StaPower {
    pub internal: f64,
    pub switching: f64,
    pub leakage: f64,
    pub total: f64,
    pub instances: BTreeMap<String, Split>,
    pub annotated: usize,
    pub unannotated: usize,
}

/// The `Total` row of `report_power`, the rows of `report_power -instances` and the counts of
/// `report_activity_annotation`.
pub fn parse_report_power(text: &str) -> Result<StaPower> {
    let mut total = None;
    let mut annotated = None;
    let mut unannotated = None;
    let mut instances = BTreeMap::new();
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        let f = |x: &str| x.parse::<f64>().with_context(|| format!("'{x}' in the row '{l}'"));
        match t.as_slice() {
            ["Total", i, s, k, tot, ..] => total = Some((f(i)?, f(s)?, f(k)?, f(tot)?)),
            [i, s, k, tot, name] if i.parse::<f64>().is_ok() => {
                instances.insert(name.to_string(), Split { internal: f(i)?, switching: f(s)?, leakage: f(k)?, total: f(tot)? });
            }
            ["vcd", n] => annotated = Some(n.parse()?),
            ["unannotated", n] => unannotated = Some(n.parse()?),
            _ => {}
        }
    }
    let (internal, switching, leakage, total) = total.ok_or_else(|| anyhow!("OpenSTA printed no Total row of report_power"))?;
    Ok(StaPower {
        internal,
        switching,
        leakage,
        total,
        instances,
        annotated: annotated.ok_or_else(|| anyhow!("OpenSTA printed no count of VCD-annotated pins"))?,
        unannotated: unannotated.unwrap_or(0),
    })
}

/// `tcl/sta_power.tcl` on one Liberty: the design, its SDC and the VCD; the report and the log.
pub fn sta_power(lib: &Path, design: &Path, sdc: &Path, vcd: &Path) -> Result<(StaPower, String)> {
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(repo_file("tcl/sta_power.tcl"))
        .env("ZETHERM_LIBS", lib)
        .env("ZETHERM_DESIGN", design)
        .env("ZETHERM_SDC", sdc)
        .env("ZETHERM_VCD", vcd)
        .env("TMPDIR", "/tmp")
        .output()
        .context("cannot start OpenSTA (sta)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let bad = problem_lines(&text, false);
    if !out.status.success() || !bad.is_empty() {
        bail!("OpenSTA report_power with {} failed ({}):\n{}", lib.display(), out.status, if bad.is_empty() { text } else { bad.join("\n") });
    }
    let p = parse_report_power(&text).with_context(|| format!("in OpenSTA's output:\n{text}"))?;
    if p.unannotated > 0 {
        bail!("the VCD left {} pins of the design without activity (OpenSTA would propagate its own):\n{text}", p.unannotated);
    }
    Ok((p, text))
}

// ---------------------------------------------------------------------------------------------
// The verdict

/// The power error: (OpenSTA - ngspice) / ngspice of the total power.
pub fn power_error(sta: f64, spice: f64) -> f64 {
    (sta - spice) / spice
}

/// The limit (spec/limits.toml `playback.power_total`).
pub fn power_limit() -> f64 {
    crate::spec::limits().playback.power_total.value
}

/// The gate: OpenSTA's total within `limit` of the transistor-level run, either way.
pub fn power_within(error: f64, limit: f64) -> bool {
    error.abs() <= limit
}

// ---------------------------------------------------------------------------------------------
// The playback

/// Measured clock cycles by default: 32 cycles of scan_regs are about 10000 accepted time
/// points (tt 1.2 V 25 C), well inside a CI stage's share of `ci.time_points`.
pub const DEFAULT_CYCLES: usize = 32;
pub const DEFAULT_SEED: u64 = 1;
/// scan_regs's active-low reset, and its set input held inactive
pub const DEFAULT_RESET: &str = "rst_n";
pub const DEFAULT_TIE: &str = "set_n=1";

#[derive(Debug, Clone)]
pub struct PowerOptions {
    pub design: PathBuf,
    pub sdc: PathBuf,
    pub cycles: usize,
    pub seed: u64,
    pub reset: String,
    pub ties: BTreeMap<String, u8>,
    pub jobs: usize,
    pub cache: PathBuf,
    /// folder for the VCD, the OpenSTA log and the report
    pub work: PathBuf,
}

impl PowerOptions {
    /// tests/cases/scan_regs.v with its SDC and the command's default vectors.
    pub fn scan_regs(jobs: usize, cache: PathBuf, work: PathBuf) -> PowerOptions {
        let (tie, level) = parse_tie(DEFAULT_TIE).expect("DEFAULT_TIE parses");
        PowerOptions {
            design: repo_file("tests/cases/scan_regs.v"),
            sdc: repo_file("tests/cases/scan_regs.sdc"),
            cycles: DEFAULT_CYCLES,
            seed: DEFAULT_SEED,
            reset: DEFAULT_RESET.into(),
            ties: BTreeMap::from([(tie, level)]),
            jobs,
            cache,
            work,
        }
    }
}

/// Per net: transitions inside the window and the fraction of it spent high.
#[derive(Debug, Clone, Serialize)]
pub struct NetCount {
    pub net: String,
    pub transitions: usize,
    pub duty: f64,
}

/// One instance: its own supply's average power in the run and OpenSTA's split for it.
#[derive(Debug, Clone, Serialize)]
pub struct InstancePower {
    pub name: String,
    pub cell: String,
    /// a cell with a storage group (flop, latch, clock gate)
    pub storage: bool,
    pub spice: f64,
    pub sta: Split,
}

#[derive(Debug, Clone)]
pub struct PowerReport {
    pub title: String,
    pub sta: StaPower,
    /// average supply power of the run over the window (W)
    pub spice: f64,
    /// supply energy over the window (J)
    pub energy: f64,
    pub error: f64,
    pub cycles: usize,
    pub seed: u64,
    pub period: f64,
    pub window: (f64, f64),
    pub random: Vec<String>,
    pub nets: Vec<NetCount>,
    pub instances: Vec<InstancePower>,
    pub deck: PathBuf,
    /// accepted time points of the ngspice run (from its run record when the deck was cached)
    pub time_points: u64,
    pub cached: bool,
    pub vcd: PathBuf,
}

fn recorded_time_points(deck_dir: &Path) -> Option<u64> {
    let t = std::fs::read_to_string(deck_dir.join("time.txt")).ok()?;
    t.lines().find_map(|l| l.strip_prefix("time_points ")?.trim().parse().ok())
}

/// Play the vectors into the design at transistor level and into OpenSTA with `lib`.
pub fn power_playback(lib: &Path, corner: ProcessCorner, vdd: f64, temp: f64, opts: &PowerOptions) -> Result<PowerReport> {
    let netlist = Netlist::read(&opts.design)?;
    let sdc_text = std::fs::read_to_string(&opts.sdc).with_context(|| format!("reading {}", opts.sdc.display()))?;
    let psdc = read_power_sdc(&sdc_text).with_context(|| format!("in {}", opts.sdc.display()))?;
    let model = read_library(lib)?;
    let header = &model.header;
    let setup = Setup::new(None)?;
    let info = KitCells { netlist: &setup.netlist, libs: std::slice::from_ref(&model) };
    let plan = VectorPlan {
        clock: psdc.clock.clone(),
        reset: opts.reset.clone(),
        ties: opts.ties.clone(),
        cycles: opts.cycles,
        seed: opts.seed,
        period: psdc.period * header.units.time_s,
        input_delay: psdc.input_delay * header.units.time_s,
    };
    let v = vectors(&netlist.inputs, &plan)?;
    let deck = DesignDeck { netlist: &netlist, info: &info, header, drive: &psdc.drive, corner, vdd, temp, cell_netlist: &setup.netlist };
    let (text, nets) = deck.render(&v, opts.cycles)?;
    let job = DeckJob {
        label: format!("{} design power mos_{corner} {vdd} V {temp} C, {} cycles, seed {}", netlist.module, opts.cycles, opts.seed),
        key: setup.inputs.key(&text),
        text,
        expected_points: 0,
    };
    let (outs, _) = run_decks(&setup.kit, &opts.cache, &[job], opts.jobs, "power-playback")?;
    let o = &outs[0];
    let sim = parse_results(&o.results, &nets, netlist.instances.len()).with_context(|| format!("deck {}", o.deck_path().display()))?;
    let time_points = if o.cached { recorded_time_points(&o.dir).unwrap_or(0) } else { o.time_points };

    let span = v.window.1 - v.window.0;
    let mut acts = BTreeMap::new();
    for w in &sim.nets {
        acts.insert(w.net.clone(), window_activity(w, v.window));
    }
    std::fs::create_dir_all(&opts.work).with_context(|| format!("creating {}", opts.work.display()))?;
    let vcd = opts.work.join(format!("{}.power.vcd", netlist.module));
    crate::liberty::write::write_atomic(&vcd, &write_vcd(&netlist, &acts, span)?)?;
    let (sta, log) = sta_power(lib, &opts.design, &opts.sdc, &vcd)?;
    crate::liberty::write::write_atomic(&opts.work.join(format!("{}.power.sta.log", netlist.module)), &log)?;

    let energy = sim.charge * vdd;
    let spice = energy / span;
    // the 0 V sources in every supply pin must account for all the supply delivered
    let by_instance: f64 = sim.instances.iter().sum();
    if (by_instance - sim.charge).abs() > 1e-3 * sim.charge {
        bail!("deck {}: the instances drew {by_instance:e} C, the supply delivered {:e} C", o.deck_path().display(), sim.charge);
    }
    let mut instances = Vec::new();
    for (i, q) in netlist.instances.iter().zip(&sim.instances) {
        let split = *sta.instances.get(&i.name).ok_or_else(|| anyhow!("OpenSTA reported no power of instance {}", i.name))?;
        let storage = model.cells.iter().find(|c| c.name == i.cell).is_some_and(|c| !c.storage.is_empty());
        instances.push(InstancePower { name: i.name.clone(), cell: i.cell.clone(), storage, spice: q * vdd / span, sta: split });
    }
    let nets = acts
        .iter()
        .map(|(n, a)| NetCount { net: n.clone(), transitions: a.toggles.len(), duty: a.high_time / span })
        .collect();
    Ok(PowerReport {
        title: format!("{} at mos_{corner} {vdd} V {temp} C", lib.display()),
        error: power_error(sta.total, spice),
        sta,
        spice,
        energy,
        cycles: opts.cycles,
        seed: opts.seed,
        period: plan.period,
        window: v.window,
        random: v.random,
        nets,
        instances,
        deck: o.deck_path(),
        time_points,
        cached: o.cached,
        vcd,
    })
}

/// The report: the totals and OpenSTA's split, the error against the limit, the window and the
/// activity of every net.
pub fn markdown(r: &PowerReport, limit: f64) -> String {
    let uw = |w: f64| format!("{:.3}", w * 1e6);
    let share = |w: f64| format!("{:.1}%", w / r.spice * 100.0);
    let mut s = format!("# Design power playback: {}\n\n", r.title);
    let _ = writeln!(
        s,
        "OpenSTA `report_power` with the activity of a VCD written from the transistor-level run, against that run's average supply power over the same window.\n"
    );
    let _ = writeln!(s, "| | power (uW) | of ngspice |\n|---|---|---|");
    let _ = writeln!(s, "| ngspice total (supply energy / window) | {} | 100.0% |", uw(r.spice));
    let _ = writeln!(s, "| OpenSTA total | {} | {} |", uw(r.sta.total), share(r.sta.total));
    let _ = writeln!(s, "| OpenSTA internal | {} | {} |", uw(r.sta.internal), share(r.sta.internal));
    let _ = writeln!(s, "| OpenSTA switching | {} | {} |", uw(r.sta.switching), share(r.sta.switching));
    let _ = writeln!(s, "| OpenSTA leakage | {} | {} |", uw(r.sta.leakage), share(r.sta.leakage));
    for (what, storage) in [("cells with storage (flops, latches, clock gate)", true), ("combinational cells", false)] {
        let (sp, st): (f64, f64) = r.instances.iter().filter(|i| i.storage == storage).fold((0.0, 0.0), |a, i| (a.0 + i.spice, a.1 + i.sta.total));
        let _ = writeln!(s, "| {what}: ngspice / OpenSTA | {} / {} | {:+.1}% |", uw(sp), uw(st), power_error(st, sp) * 100.0);
    }
    let verdict = if power_within(r.error, limit) { "within" } else { "OUTSIDE" };
    let _ = writeln!(s, "\nError (OpenSTA - ngspice) / ngspice: {:+.2}%, {verdict} the limit of {:.0}% (spec/limits.toml `playback.power_total`).\n", r.error * 100.0, limit * 100.0);
    let _ = writeln!(
        s,
        "- vectors: {} measured clock cycles of {:.4} ns after {RESET_CYCLES} cycles in reset and {WARMUP_CYCLES} of warm-up, seed {}; pseudo-random inputs: {}",
        r.cycles,
        r.period * 1e9,
        r.seed,
        r.random.join(", ")
    );
    let _ = writeln!(s, "- window: {:.4} ns to {:.4} ns; supply energy over it {:.4} pJ", r.window.0 * 1e9, r.window.1 * 1e9, r.energy * 1e12);
    let _ = writeln!(
        s,
        "- ngspice: {} accepted time points{}; deck `{}`",
        r.time_points,
        if r.cached { " (when it ran; this run took it from the cache)" } else { "" },
        r.deck.display()
    );
    let _ = writeln!(s, "- VCD: `{}`, {} pins annotated\n", r.vcd.display(), r.sta.annotated);
    let _ = writeln!(
        s,
        "Per instance: the run's power through the instance's own supply pin (its internal energy and the loads its outputs charge) against OpenSTA's for it.\n"
    );
    let _ = writeln!(s, "| instance | cell | ngspice (uW) | OpenSTA (uW) | internal | switching | leakage | error |\n|---|---|---|---|---|---|---|---|");
    for i in &r.instances {
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {:.5} | {:+.1}% |",
            i.name,
            i.cell,
            uw(i.spice),
            uw(i.sta.total),
            uw(i.sta.internal),
            uw(i.sta.switching),
            i.sta.leakage * 1e6,
            power_error(i.sta.total, i.spice) * 100.0
        );
    }
    s.push('\n');
    let _ = writeln!(s, "| net | transitions | per cycle | duty |\n|---|---|---|---|");
    for n in &r.nets {
        let _ = writeln!(s, "| {} | {} | {:.3} | {:.3} |", n.net, n.transitions, n.transitions as f64 / r.cycles as f64, n.duty);
    }
    s
}

// ---------------------------------------------------------------------------------------------
// Command line

fn parse_tie(s: &str) -> std::result::Result<(String, u8), String> {
    let (n, v) = s.split_once('=').ok_or_else(|| format!("'{s}' is not NET=0 or NET=1"))?;
    match v {
        "0" => Ok((n.to_string(), 0)),
        "1" => Ok((n.to_string(), 1)),
        _ => Err(format!("'{s}': the level must be 0 or 1")),
    }
}

#[derive(clap::Args, Debug, Clone)]
pub struct PowerPlaybackArgs {
    /// The Liberty under test (one file holding every cell of the design); its name gives
    /// corner, V and T
    #[arg(long)]
    pub lib: PathBuf,
    /// Gate-level Verilog (default: tests/cases/scan_regs.v)
    #[arg(long)]
    pub design: Option<PathBuf>,
    /// Its constraints (default: the .sdc beside the design)
    #[arg(long)]
    pub sdc: Option<PathBuf>,
    /// Measured clock cycles
    #[arg(long, default_value_t = DEFAULT_CYCLES)]
    pub cycles: usize,
    /// Seed of the pseudo-random inputs
    #[arg(long, default_value_t = DEFAULT_SEED)]
    pub seed: u64,
    /// Active-low reset input: low for the first cycles, then high
    #[arg(long, default_value = DEFAULT_RESET)]
    pub reset: String,
    /// Inputs held at one level, NET=0 or NET=1 (repeatable)
    #[arg(long, value_parser = parse_tie, default_values = [DEFAULT_TIE])]
    pub tie: Vec<(String, u8)>,
    /// Fail when the total power's error exceeds this fraction (default: spec/limits.toml
    /// `playback.power_total`)
    #[arg(long, default_value_t = power_limit())]
    pub max_error: f64,
    /// Folder for the report, the VCD and the OpenSTA log (default: beside the library)
    #[arg(long)]
    pub out: Option<PathBuf>,
    /// ngspice processes at once (default: all cores)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Cache folder (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    pub cache: Option<PathBuf>,
}

impl PowerPlaybackArgs {
    pub fn options(&self) -> Result<PowerOptions> {
        let design = self.design.clone().unwrap_or_else(|| repo_file("tests/cases/scan_regs.v"));
        let sdc = self.sdc.clone().unwrap_or_else(|| design.with_extension("sdc"));
        let dir = self.out.clone().unwrap_or_else(|| self.lib.parent().map(PathBuf::from).unwrap_or_default());
        let stem = self.lib.file_stem().context("library path has no file name")?.to_string_lossy().to_string();
        let mut ties = BTreeMap::new();
        for (n, v) in &self.tie {
            if ties.insert(n.clone(), *v).is_some() {
                bail!("--tie names {n} twice");
            }
        }
        Ok(PowerOptions {
            design,
            sdc,
            cycles: self.cycles,
            seed: self.seed,
            reset: self.reset.clone(),
            ties,
            jobs: self.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)),
            cache: self.cache.clone().unwrap_or_else(crate::sim::cache::default_cache_dir),
            work: dir.join(format!("{stem}.power")),
        })
    }
}

/// `zetherm power-playback`: prints the totals, writes `<lib>.power.md`; Ok(false) when the
/// error exceeds the limit.
pub fn run_cli(a: PowerPlaybackArgs) -> Result<bool> {
    let l = read_library(&a.lib)?;
    let p = crate::validate::compare::point_of(&l).with_context(|| format!("{}: the point comes from the library's name", a.lib.display()))?;
    let opts = a.options()?;
    let t0 = std::time::Instant::now();
    let r = power_playback(&a.lib, p.corner, p.vdd, p.temp, &opts)?;
    // beside its folder: <lib>.power.md and <lib>.power/
    let md = opts.work.with_extension("power.md");
    crate::liberty::write::write_atomic(&md, &markdown(&r, a.max_error))?;
    let pass = power_within(r.error, a.max_error);
    println!(
        "OpenSTA total {:.3} uW (internal {:.3}, switching {:.3}, leakage {:.5}), ngspice {:.3} uW over {} cycles: error {:+.2}%{}",
        r.sta.total * 1e6,
        r.sta.internal * 1e6,
        r.sta.switching * 1e6,
        r.sta.leakage * 1e6,
        r.spice * 1e6,
        r.cycles,
        r.error * 100.0,
        if pass { "" } else { "  ** outside the limit **" }
    );
    println!(
        "ngspice time points: {}{}; wall {:.1} s",
        r.time_points,
        if r.cached { " (cached run)" } else { "" },
        t0.elapsed().as_secs_f64()
    );
    println!("report: {}", md.display());
    Ok(pass)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inputs() -> Vec<String> {
        ["clk", "rst_n", "set_n", "se", "si", "en", "d0", "d1", "sel"].iter().map(|s| s.to_string()).collect()
    }

    fn plan() -> VectorPlan {
        VectorPlan {
            clock: "clk".into(),
            reset: "rst_n".into(),
            ties: BTreeMap::from([("set_n".to_string(), 1)]),
            cycles: 8,
            seed: 1,
            period: 4e-9,
            input_delay: 0.5e-9,
        }
    }

    #[test]
    fn past_limit_power_total_higher_fails() {
        let l = power_limit();
        assert!(!power_within(power_error(100.0 * (1.0 + l) + 1e-6, 100.0), l));
    }

    #[test]
    fn past_limit_power_total_lower_fails() {
        let l = power_limit();
        assert!(!power_within(power_error(100.0 * (1.0 - l) - 1e-6, 100.0), l));
    }

    #[test]
    fn within_limit_power_total_higher_passes() {
        let l = power_limit();
        assert!(power_within(power_error(100.0 * (1.0 + l) - 1e-6, 100.0), l));
    }

    #[test]
    fn within_limit_power_total_lower_passes() {
        let l = power_limit();
        assert!(power_within(power_error(100.0 * (1.0 - l) + 1e-6, 100.0), l));
        assert!(power_within(power_error(100.0, 100.0), l));
    }

    #[test]
    fn the_limit_is_the_spec_value_and_the_flag_overrides_it() {
        use clap::Parser;
        #[derive(Parser)]
        struct Cli {
            #[command(flatten)]
            a: PowerPlaybackArgs,
        }
        let c = Cli::try_parse_from(["z", "--lib", "x.lib"]).unwrap();
        assert_eq!(c.a.max_error, crate::spec::limits().playback.power_total.value);
        assert_eq!(c.a.cycles, 32);
        assert_eq!(c.a.tie, vec![("set_n".to_string(), 1)]);
        let o = c.a.options().unwrap();
        assert!(o.design.ends_with("tests/cases/scan_regs.v") && o.sdc.ends_with("tests/cases/scan_regs.sdc"));
        let c = Cli::try_parse_from(["z", "--lib", "x.lib", "--max-error", "0.2", "--tie", "a=0", "--tie", "b=1"]).unwrap();
        assert_eq!(c.a.max_error, 0.2);
        assert_eq!(c.a.tie.len(), 2);
        assert!(Cli::try_parse_from(["z", "--lib", "x.lib", "--tie", "a=2"]).is_err());
    }

    #[test]
    fn xorshift_repeats_and_depends_on_the_seed() {
        let draw = |seed| {
            let mut r = Xorshift::new(seed);
            (0..64).map(|_| r.bit()).collect::<Vec<_>>()
        };
        assert_eq!(draw(1), draw(1));
        assert_ne!(draw(1), draw(2));
        let ones = draw(7).iter().filter(|b| **b == 1).count();
        assert!((16..=48).contains(&ones), "{ones} ones in 64 draws");
        // the seed that would be the all-zero state still moves
        let mut r = Xorshift::new(0u64.wrapping_sub(0x9E37_79B9_7F4A_7C15));
        assert_ne!(r.next_u64(), 0);
    }

    #[test]
    fn vectors_clock_reset_ties_and_random_inputs() {
        let v = vectors(&inputs(), &plan()).unwrap();
        let t = 4e-9;
        let edges = RESET_CYCLES + WARMUP_CYCLES + 8;
        assert_eq!(v.rising.len(), edges);
        let clk = &v.waves["clk"];
        assert_eq!(clk.init, 0);
        assert_eq!(clk.changes.len(), 2 * edges);
        assert!((clk.changes[0].0 - t / 2.0).abs() < 1e-18 && clk.changes[0].1 == 1);
        assert!((clk.changes[1].0 - t).abs() < 1e-18 && clk.changes[1].1 == 0);
        let rst = &v.waves["rst_n"];
        assert_eq!((rst.init, rst.changes.len(), rst.changes[0].1), (0, 1, 1));
        assert!((rst.changes[0].0 - (v.rising[RESET_CYCLES - 1] + 0.5e-9)).abs() < 1e-18);
        assert_eq!(v.waves["set_n"], Wave { init: 1, changes: vec![] });
        assert_eq!(v.random, ["se", "si", "en", "d0", "d1", "sel"]);
        for n in &v.random {
            for (tc, _) in &v.waves[n].changes {
                // every change at the input delay after a rising edge
                assert!(v.rising.iter().any(|r| (tc - r - 0.5e-9).abs() < 1e-18), "{n} changes at {tc}");
            }
        }
        let toggles: usize = v.random.iter().map(|n| v.waves[n].changes.len()).sum();
        assert!(toggles > edges, "the inputs toggle: {toggles}");
        // whole cycles, a quarter period before a rising edge
        assert!((v.window.1 - v.window.0 - 8.0 * t).abs() < 1e-18);
        assert!((v.rising[RESET_CYCLES + WARMUP_CYCLES] - v.window.0 - t / 4.0).abs() < 1e-18);
        assert!(v.tstop > v.window.1);
        assert_eq!(vectors(&inputs(), &plan()).unwrap(), v, "fixed seed, same vectors");
        let mut p = plan();
        p.seed = 2;
        assert_ne!(vectors(&inputs(), &p).unwrap().waves["d0"], v.waves["d0"]);
    }

    #[test]
    fn vectors_refuse_what_they_cannot_play() {
        let mut p = plan();
        p.reset = "nokit".into();
        assert!(vectors(&inputs(), &p).unwrap_err().to_string().contains("nokit is not an input"));
        let mut p = plan();
        p.cycles = 0;
        assert!(vectors(&inputs(), &p).is_err());
        for bad in [0.0, 1.9e-9, 2.1e-9, 2.9e-9, 4.5e-9] {
            let mut p = plan();
            p.input_delay = bad;
            assert!(vectors(&inputs(), &p).is_err(), "input delay {bad}");
        }
        for good in [0.5e-9, 1.5e-9, 2.5e-9] {
            let mut p = plan();
            p.input_delay = good;
            assert!(vectors(&inputs(), &p).is_ok(), "input delay {good}");
        }
        let mut p = plan();
        p.ties.insert("clk".into(), 1);
        assert!(vectors(&inputs(), &p).is_err());
    }

    #[test]
    fn sdc_values_for_the_vectors() {
        let s = read_power_sdc(&std::fs::read_to_string(repo_file("tests/cases/scan_regs.sdc")).unwrap()).unwrap();
        assert_eq!(s.clock, "clk");
        assert_eq!(s.period, crate::spec::limits().sdc["scan_regs"].clock_period_ns);
        assert_eq!(s.input_delay, crate::spec::limits().sdc["scan_regs"].input_delay_ns);
        assert_eq!(s.drive.output_load, crate::spec::limits().sdc["scan_regs"].output_load_pf);
        assert!(read_power_sdc("set_input_delay 0.5 -clock c [get_ports a]\nset_input_transition 0.05 [all_inputs]\n").is_err());
        let two = "create_clock -period 4 [get_ports c]\nset_input_delay 0.5 -clock c [get_ports a]\nset_input_delay 0.6 -clock c [get_ports b]\nset_input_transition 0.05 [all_inputs]\n";
        assert!(read_power_sdc(two).is_err());
    }

    fn wave(init: bool, x: &[f64]) -> NetWave {
        NetWave { net: "n".into(), init, crossings: x.to_vec() }
    }

    #[test]
    fn results_are_read_and_checked() {
        let nets = vec!["a".to_string(), "b".to_string()];
        let ok = "Q -2.5e-12 1e-9 2e-9\nI 0 2e-12\nI 1 0.5e-12\nN 0 1 2 1\nX 0 1 1 0.25\nX 0 2 3 0.5\nN 1 0 0 0\nDONE\n";
        let parse_results = |t: &str, n: &[String]| super::parse_results(t, n, 2);
        let r = parse_results(ok, &nets).unwrap();
        assert!((r.charge - 2.5e-12).abs() < 1e-24);
        assert_eq!(r.instances, vec![2e-12, 0.5e-12]);
        assert!(parse_results(&ok.replace("I 1 0.5e-12\n", ""), &nets).is_err(), "an instance missing");
        assert!(parse_results(&ok.replace("I 1 0.5e-12", "I 1 1"), &nets).is_err(), "an instance not measured");
        assert!(r.nets[0].init && r.nets[0].net == "a");
        let want = [1.25e-9, 3.5e-9];
        assert!(r.nets[0].crossings.len() == 2 && r.nets[0].crossings.iter().zip(want).all(|(a, b)| (a - b).abs() < 1e-21), "{:?}", r.nets[0]);
        assert!(r.nets[1].crossings.is_empty() && !r.nets[1].init);
        assert!(parse_results(&ok.replace("DONE\n", ""), &nets).is_err(), "no DONE");
        assert!(parse_results(&ok.replace("Q -2.5e-12", "Q 1"), &nets).is_err(), "charge not measured");
        assert!(parse_results(&ok.replace("N 0 1 2 1", "N 0 1 2 0"), &nets).is_err(), "a crossing missing: the level does not end where the crossings take it");
        assert!(parse_results(&ok.replace("N 0 1 2 1", "N 0 1 1 1"), &nets).is_err(), "more crossings than the sampled level flips");
        // a sample exactly at Vdd/2 flips the sampled level twice without a crossing
        assert_eq!(parse_results(&ok.replace("N 0 1 2 1", "N 0 1 4 1"), &nets).unwrap().nets[0].crossings.len(), 2);
        assert!(parse_results(&ok.replace("X 0 2 3 0.5", "X 0 2 -1e+09 0"), &nets).is_err(), "a failed meas");
        assert!(parse_results(&ok.replace("N 1 0 0 0\n", ""), &nets).is_err(), "a net missing");
    }

    #[test]
    fn window_activity_counts_inside_and_keeps_the_level() {
        // high at 0, falls at 1, rises at 3, falls at 6, rises at 11; window 2..10
        let a = window_activity(&wave(true, &[1.0, 3.0, 6.0, 11.0]), (2.0, 10.0));
        assert!(!a.start_high);
        assert_eq!(a.toggles, vec![1.0, 4.0]);
        assert!((a.high_time - 3.0).abs() < 1e-12);
        let quiet = window_activity(&wave(true, &[]), (2.0, 10.0));
        assert!(quiet.start_high && quiet.toggles.is_empty() && (quiet.high_time - 8.0).abs() < 1e-12);
    }

    #[test]
    fn vcd_names_every_pin_and_orders_changes() {
        let n = Netlist::parse("module m (a, y); input a; output y; wire w; inv u0 (.A(a), .Y(w)); inv u1 (.A(w), .Y(y)); endmodule").unwrap();
        let mut acts = BTreeMap::new();
        acts.insert("a".to_string(), Activity { start_high: false, toggles: vec![1e-9, 3e-9], high_time: 2e-9 });
        acts.insert("w".to_string(), Activity { start_high: true, toggles: vec![1.02e-9, 3.02e-9], high_time: 2e-9 });
        acts.insert("y".to_string(), Activity { start_high: false, toggles: vec![1.04e-9], high_time: 2e-9 });
        let s = write_vcd(&n, &acts, 4e-9).unwrap();
        for want in ["$timescale 1fs $end", "$scope module m $end", "$scope module u0 $end", "$var wire 1 ! a $end", "$var wire 1 ! A $end", "$var wire 1 \" Y $end", "$var wire 1 \" A $end", "$var wire 1 # y $end"] {
            assert!(s.contains(want), "no '{want}' in\n{s}");
        }
        let body = s.split("$dumpvars\n").nth(1).unwrap();
        assert!(body.starts_with("0!\n1\"\n0#\n$end\n#1000000\n1!\n#1020000\n0\"\n#1040000\n1#\n"), "{body}");
        assert!(s.ends_with("#4000000\n"));
        assert!(write_vcd(&n, &acts, 2e-9).is_err(), "a change after the end");
        assert_eq!(vcd_id(0), "!");
        assert_eq!(vcd_id(93), "~");
        assert_eq!(vcd_id(94), "!!");
    }

    #[test]
    fn report_power_totals_and_annotation_are_read() {
        let t = "Annotated 78 pin activities.\nvcd            78\nunannotated     0\nGroup  Internal Switching Leakage Total\n\
                 Sequential 1e-5 2e-6 3e-9 1.2e-5 80%\nTotal 7.0e-05 4.0e-06 5.0e-09 7.4005e-05 100.0%\n       95% 5% 0%\n\
                 Internal Switching Leakage Total\n 1.6e-05 8.1e-07 6.8e-10 1.7e-05 u_sff1\n";
        let p = parse_report_power(t).unwrap();
        assert_eq!(p.instances["u_sff1"], Split { internal: 1.6e-5, switching: 8.1e-7, leakage: 6.8e-10, total: 1.7e-5 });
        assert_eq!(p.instances.len(), 1);
        assert_eq!((p.internal, p.switching, p.leakage, p.total), (7.0e-5, 4.0e-6, 5.0e-9, 7.4005e-5));
        assert_eq!((p.annotated, p.unannotated), (78, 0));
        assert!(parse_report_power("vcd 3\n").is_err());
    }
}
