//! `zetherm playback`: timed paths of a gate-level design played back at transistor level.
//! OpenSTA times each path with our Liberty (`tcl/sta_paths.tcl`); ngspice runs the same path
//! built from the kit's cell netlists, wired as in the Verilog with every cell that loads one
//! of its nets, driven as the constraints say (input transition, output load, clock edge), and
//! the arrival at every point is measured at its 50% crossing. The paths and their stimuli are
//! described in `tests/cases/<design>.paths.toml`.

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::cell::Levels;
use crate::characterize::Setup;
use crate::deck::stimulus::ramp_per_slew;
use crate::deck::{guess_delay, render, sp};
use crate::kit::header::LibertyHeader;
use crate::kit::netlist::subckt_ports;
use crate::liberty::Library;
use crate::liberty::read::read_library;
use crate::point::ProcessCorner;
use crate::sim::{DeckJob, run_decks};
use crate::validate::tools::{problem_lines, repo_file};

// ---------------------------------------------------------------------------------------------
// Path descriptions

/// A pin of the design (`inst/PIN`) and the transition the stimulus makes there.
#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct PinEdge(pub String, pub String);

impl PinEdge {
    fn rise(&self) -> Result<bool> {
        match self.1.as_str() {
            "rise" => Ok(true),
            "fall" => Ok(false),
            o => bail!("pin {}: transition must be rise or fall, not '{o}'", self.0),
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathSpec {
    pub name: String,
    /// what kind of path, for the report: "flop -> gates -> flop"
    pub kind: String,
    /// output pins of the launch clock's network before `from` (propagated latency)
    #[serde(default)]
    pub clock_points: Vec<PinEdge>,
    pub from: PinEdge,
    pub points: Vec<PinEdge>,
    pub to: String,
    pub init: Levels,
    #[serde(default)]
    pub steps: Vec<Levels>,
    pub edge: Levels,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathsFile {
    /// Verilog and SDC, relative to the paths file
    pub design: String,
    pub sdc: String,
    /// the clock port
    pub clock: String,
    pub path: Vec<PathSpec>,
}

impl PathsFile {
    pub fn load(path: &Path) -> Result<PathsFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let f: PathsFile = toml::from_str(&text).with_context(|| format!("in path file {}", path.display()))?;
        for p in &f.path {
            p.from.rise()?;
            for pe in p.clock_points.iter().chain(&p.points) {
                pe.rise()?;
            }
            if p.points.is_empty() {
                bail!("{}: path {} has no points", path.display(), p.name);
            }
            if p.edge.len() != 1 || !p.edge.contains_key(&f.clock) {
                bail!("{}: path {}: `edge` must switch the clock {} and nothing else", path.display(), p.name, f.clock);
            }
        }
        Ok(f)
    }
}

/// The scan register design's paths: `tests/cases/scan_regs.paths.toml`.
pub fn default_paths_file() -> PathBuf {
    repo_file("tests/cases/scan_regs.paths.toml")
}

// ---------------------------------------------------------------------------------------------
// Gate-level Verilog (the subset our test designs use: scalar ports and nets, named connections)

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    /// pin -> net
    pub conns: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

fn strip_comments(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(r) = rest.strip_prefix("//") {
            rest = r.find('\n').map(|i| &r[i..]).unwrap_or("");
        } else if let Some(r) = rest.strip_prefix("/*") {
            rest = r.find("*/").map(|i| &r[i + 2..]).unwrap_or("");
        } else {
            let c = rest.chars().next().unwrap();
            out.push(c);
            rest = &rest[c.len_utf8()..];
        }
    }
    out
}

fn is_ident(s: &str) -> bool {
    let mut c = s.chars();
    matches!(c.next(), Some(ch) if ch.is_ascii_alphabetic() || ch == '_')
        && c.all(|ch| ch.is_ascii_alphanumeric() || ch == '_' || ch == '$')
}

impl Netlist {
    pub fn parse(text: &str) -> Result<Netlist> {
        let text = strip_comments(text);
        let mut n = Netlist::default();
        let mut in_module = false;
        for stmt in text.split(';') {
            let s = stmt.split_whitespace().collect::<Vec<_>>().join(" ");
            if s.is_empty() {
                continue;
            }
            let s = s.strip_prefix("endmodule").map(str::trim).unwrap_or(&s).to_string();
            if s.is_empty() {
                continue;
            }
            let (head, rest) = s.split_once(' ').unwrap_or((s.as_str(), ""));
            match head {
                "module" => {
                    if in_module {
                        bail!("only one module per file is supported");
                    }
                    in_module = true;
                    n.module = rest.split(|c: char| c == '(' || c.is_whitespace()).next().unwrap_or("").to_string();
                }
                "input" | "output" | "wire" => {
                    if rest.contains('[') {
                        bail!("bus declarations are not supported: '{s}'");
                    }
                    let names = rest.split(',').map(|x| x.trim().to_string());
                    match head {
                        "input" => n.inputs.extend(names),
                        "output" => n.outputs.extend(names),
                        _ => {}
                    }
                }
                "assign" => bail!("continuous assignments are not supported: '{s}'"),
                _ => {
                    if !in_module {
                        bail!("statement outside a module: '{s}'");
                    }
                    n.instances.push(parse_instance(&s)?);
                }
            }
        }
        if n.module.is_empty() {
            bail!("no module found");
        }
        Ok(n)
    }

    pub fn read(path: &Path) -> Result<Netlist> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Netlist::parse(&text).with_context(|| format!("in Verilog {}", path.display()))
    }

    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances.iter().find(|i| i.name == name).ok_or_else(|| anyhow!("no instance {name} in module {}", self.module))
    }

    /// The net on `inst/PIN`.
    pub fn net_of(&self, pin: &str) -> Result<String> {
        let (inst, p) = pin.rsplit_once('/').ok_or_else(|| anyhow!("'{pin}' is not inst/PIN"))?;
        let i = self.instance(inst)?;
        i.conns.get(p).cloned().ok_or_else(|| anyhow!("pin {p} of {inst} ({}) is not connected", i.cell))
    }
}

/// `cell inst ( .A(n1), .B(n2) )`
fn parse_instance(s: &str) -> Result<Instance> {
    let open = s.find('(').ok_or_else(|| anyhow!("not an instance: '{s}'"))?;
    let words: Vec<&str> = s[..open].split_whitespace().collect();
    if words.len() != 2 || !is_ident(words[0]) || !is_ident(words[1]) {
        bail!("not an instance 'cell name (...)': '{s}'");
    }
    let body = s[open + 1..].trim_end().strip_suffix(')').ok_or_else(|| anyhow!("unbalanced parentheses: '{s}'"))?;
    let mut conns = BTreeMap::new();
    for c in body.split(',') {
        let c = c.trim();
        if c.is_empty() {
            continue;
        }
        let c = c.strip_prefix('.').ok_or_else(|| anyhow!("instance {}: only named connections are supported: '{c}'", words[1]))?;
        let (pin, net) = c.split_once('(').ok_or_else(|| anyhow!("instance {}: bad connection '{c}'", words[1]))?;
        let net = net.trim().strip_suffix(')').ok_or_else(|| anyhow!("instance {}: bad connection '{c}'", words[1]))?.trim();
        if net.is_empty() {
            continue;
        }
        if !is_ident(net) {
            bail!("instance {}: pin {} connects '{net}', only plain net names are supported", words[1], pin.trim());
        }
        conns.insert(pin.trim().to_string(), net.to_string());
    }
    Ok(Instance { cell: words[0].to_string(), name: words[1].to_string(), conns })
}

// ---------------------------------------------------------------------------------------------
// What the constraints say about the drive

/// The SDC values playback reproduces, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct Drive {
    /// `set_input_transition <x> [all_inputs]`
    pub input_transition: f64,
    /// `set_load <x> [all_outputs]`
    pub output_load: f64,
}

pub fn read_drive(sdc: &str) -> Result<Drive> {
    let mut tr = None;
    let mut load = None;
    for l in sdc.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.as_slice() {
            ["set_input_transition", x, "[all_inputs]"] => tr = Some(x.parse::<f64>()?),
            ["set_load", x, "[all_outputs]"] => load = Some(x.parse::<f64>()?),
            [cmd, ..] if *cmd == "set_input_transition" || *cmd == "set_load" => {
                bail!("playback reproduces only `{cmd} <value> [all_{}]`: '{l}'", if *cmd == "set_load" { "outputs" } else { "inputs" })
            }
            _ => {}
        }
    }
    Ok(Drive {
        input_transition: tr.ok_or_else(|| anyhow!("the SDC sets no input transition"))?,
        output_load: load.unwrap_or(0.0),
    })
}

// ---------------------------------------------------------------------------------------------
// The deck

/// Node name of a Verilog net in the deck.
pub fn node(net: &str) -> String {
    let n: String = net.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    let l = n.to_ascii_lowercase();
    if l == "vdd" || l == "vss" || l == "gnd" || l == "0" { format!("n_{n}") } else { n }
}

/// A PWL source of a deck (also the design power deck's, `power_playback`).
#[derive(Debug, Serialize)]
pub(crate) struct SourceCtx {
    pub(crate) node: String,
    pub(crate) pwl: Vec<String>,
}

/// An instance line of a deck.
#[derive(Debug, Serialize)]
pub(crate) struct InstCtx {
    pub(crate) name: String,
    pub(crate) cell: String,
    pub(crate) nodes: Vec<String>,
}

/// A port load of a deck.
#[derive(Debug, Serialize)]
pub(crate) struct LoadCtx {
    pub(crate) node: String,
    pub(crate) farad: String,
}

#[derive(Debug, Serialize)]
struct CrossCtx {
    node: String,
    volts: String,
    dir: String,
}

#[derive(Debug, Serialize)]
struct PathDeckCtx {
    path: String,
    design: String,
    corner: String,
    vdd: String,
    temp: String,
    cell_netlist: String,
    sources: Vec<SourceCtx>,
    instances: Vec<InstCtx>,
    loads: Vec<LoadCtx>,
    tstep: String,
    tstop: String,
    tmax: String,
    tm0: String,
    #[serde(rename = "ref")]
    reference: CrossCtx,
    points: Vec<CrossCtx>,
}

/// Where a design's cells come from: port order (kit netlist) and output pins (Liberty).
pub trait CellInfo {
    fn ports(&self, cell: &str) -> Result<Vec<String>>;
    fn is_output(&self, cell: &str, pin: &str) -> Result<bool>;
}

pub struct KitCells<'a> {
    pub netlist: &'a Path,
    pub libs: &'a [Library],
}

impl CellInfo for KitCells<'_> {
    fn ports(&self, cell: &str) -> Result<Vec<String>> {
        subckt_ports(self.netlist, cell)
    }
    fn is_output(&self, cell: &str, pin: &str) -> Result<bool> {
        let c = self
            .libs
            .iter()
            .find_map(|l| l.cells.iter().find(|c| c.name == cell))
            .ok_or_else(|| anyhow!("no Liberty given describes cell {cell}"))?;
        let p = c.pin(pin).ok_or_else(|| anyhow!("cell {cell} has no pin {pin} in its Liberty"))?;
        Ok(p.direction == "output")
    }
}

/// The measured points of a path, in order: clock network, launch pin, data points. Each is
/// (pin, net, rising).
pub fn measured_points(n: &Netlist, p: &PathSpec) -> Result<Vec<(String, String, bool)>> {
    let mut v = Vec::new();
    for pe in p.clock_points.iter().chain(std::iter::once(&p.from)).chain(&p.points) {
        v.push((pe.0.clone(), n.net_of(&pe.0)?, pe.rise()?));
    }
    let last = v.last().unwrap().1.clone();
    if n.net_of(&p.to)? != last {
        bail!("path {}: endpoint {} is not on the last point's net {last}", p.name, p.to);
    }
    Ok(v)
}

/// The instances of a path's deck: the cells driving a point, and every cell with an input on
/// a net they drive or on the clock port. Returns them in Verilog order.
pub fn deck_instances<'a>(n: &'a Netlist, p: &PathSpec, clock: &str, info: &dyn CellInfo) -> Result<Vec<&'a Instance>> {
    let mut path_cells = BTreeSet::new();
    for pe in p.clock_points.iter().chain(&p.points) {
        let inst = pe.0.rsplit_once('/').map(|x| x.0).unwrap_or("");
        n.instance(inst)?;
        path_cells.insert(inst.to_string());
    }
    let mut driven: BTreeSet<String> = BTreeSet::from([clock.to_string()]);
    for i in n.instances.iter().filter(|i| path_cells.contains(&i.name)) {
        for (pin, net) in &i.conns {
            if info.is_output(&i.cell, pin)? {
                driven.insert(net.clone());
            }
        }
    }
    let mut out = Vec::new();
    for i in &n.instances {
        let mut take = path_cells.contains(&i.name);
        for (pin, net) in &i.conns {
            if !take && driven.contains(net) && !info.is_output(&i.cell, pin)? {
                take = true;
            }
        }
        if take {
            out.push(i);
        }
    }
    Ok(out)
}

/// Timing of the deck (s): slot between stimulus steps, window after the measured edge,
/// largest time step. Scaled by the point's delay guess, widened by `scale` on retries.
#[derive(Debug, Clone, Copy)]
pub struct Window {
    pub slot: f64,
    pub after: f64,
    pub tmax: f64,
}

impl Window {
    pub fn at(vdd: f64, temp: f64, ramp: f64, scale: f64) -> Window {
        let g = guess_delay(vdd, temp);
        // the time step follows the edges (trtol); tmax only bounds it on flat stretches, and
        // from 5 ps to 100 ps it moved no crossing by more than 0.02 ps (ff_gates_ff_fall, 1.2 V)
        Window { slot: (20.0 * g).max(10.0 * ramp) * scale, after: (20.0 * g + 2.0 * ramp) * scale, tmax: 2.0 * g }
    }
}

pub struct DeckBuild<'a> {
    pub design_name: &'a str,
    pub netlist: &'a Netlist,
    pub clock: &'a str,
    pub info: &'a dyn CellInfo,
    pub header: &'a LibertyHeader,
    pub drive: &'a Drive,
    pub corner: ProcessCorner,
    pub vdd: f64,
    pub temp: f64,
    pub cell_netlist: &'a Path,
}

/// A connected pin of an instance: (pin, net, whether the pin drives the net).
pub(crate) type PinNet = (String, String, bool);

/// Full 0-100% ramp of an input driven at the SDC's input transition (s).
pub fn input_ramp(drive: &Drive, header: &LibertyHeader) -> f64 {
    drive.input_transition * header.units.time_s * ramp_per_slew(header)
}

/// The deck line of instance `i`: its ports in the kit netlist's order, the supply on node
/// `vdd`, ground on 0, a connected pin on `node_of(net)`, an open output on a node of its own;
/// and each connected pin with its net and whether the pin drives it. `name_of` spells the instance
/// and open-pin names as the deck's nodes are spelt. A pin the kit netlist lacks and an open
/// input are errors. Shared by the path decks and the design power deck.
pub(crate) fn instance_ctx(
    i: &Instance,
    info: &dyn CellInfo,
    vdd: String,
    name_of: fn(&str) -> String,
    mut node_of: impl FnMut(&str) -> Result<String>,
) -> Result<(InstCtx, Vec<PinNet>)> {
    let ports = info.ports(&i.cell)?;
    for pin in i.conns.keys() {
        if !ports.contains(pin) {
            bail!("instance {} connects {pin}, which is not a port of {} in the kit netlist", i.name, i.cell);
        }
    }
    let mut nodes = Vec::new();
    let mut nets = Vec::new();
    for port in &ports {
        let nd = match port.as_str() {
            "VDD" | "VPWR" => vdd.clone(),
            "VSS" | "VGND" => "0".to_string(),
            pin => match i.conns.get(pin) {
                Some(net) => {
                    nets.push((pin.to_string(), net.clone(), info.is_output(&i.cell, pin)?));
                    node_of(net)?
                }
                None if info.is_output(&i.cell, pin)? => format!("nc_{}_{}", name_of(&i.name), name_of(pin)),
                None => bail!("instance {} ({}): input {pin} is not connected", i.name, i.cell),
            },
        };
        nodes.push(nd);
    }
    Ok((InstCtx { name: name_of(&i.name), cell: i.cell.clone(), nodes }, nets))
}

impl DeckBuild<'_> {
    /// Full 0-100% ramp of an input driven at the SDC's input transition (s).
    pub fn ramp(&self) -> f64 {
        input_ramp(self.drive, self.header)
    }

    pub fn render(&self, p: &PathSpec, scale: f64) -> Result<String> {
        let n = self.netlist;
        let insts = deck_instances(n, p, self.clock, self.info)?;
        let mut instances = Vec::new();
        let mut driven = BTreeSet::new();
        let mut needed = BTreeSet::new();
        let mut nodes_seen: BTreeMap<String, String> = BTreeMap::new();
        let mut check_node = |net: &str| -> Result<String> {
            let nd = node(net);
            if let Some(other) = nodes_seen.insert(nd.clone(), net.to_string())
                && other != net
            {
                bail!("nets {other} and {net} both become deck node {nd}");
            }
            Ok(nd)
        };
        for i in &insts {
            let (ctx, nets) = instance_ctx(i, self.info, "vdd".to_string(), node, &mut check_node)?;
            for (_, net, drives) in nets {
                if drives {
                    driven.insert(net);
                } else {
                    needed.insert(net);
                }
            }
            instances.push(ctx);
        }
        let sources: Vec<String> = needed.difference(&driven).cloned().collect();
        let missing: Vec<&String> = sources.iter().filter(|s| !p.init.contains_key(*s)).collect();
        if !missing.is_empty() {
            bail!(
                "path {}: the deck drives nets {} but `init` gives no level for {}",
                p.name,
                sources.join(", "),
                missing.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")
            );
        }
        for lv in std::iter::once(&p.init).chain(&p.steps).chain(std::iter::once(&p.edge)) {
            for (net, v) in lv {
                if !sources.contains(net) {
                    bail!("path {}: sets net {net}, which the deck does not drive (sources: {})", p.name, sources.join(", "));
                }
                if *v > 1 {
                    bail!("path {}: level of {net} must be 0 or 1", p.name);
                }
            }
        }
        let ramp = self.ramp();
        let w = Window::at(self.vdd, self.temp, ramp, scale);
        let tm0 = (p.steps.len() + 1) as f64 * w.slot;
        let tstop = tm0 + ramp + w.after;
        let mut srcs = Vec::new();
        for net in &sources {
            let mut level = p.init[net];
            let mut pwl = vec![sp(0.0), level.to_string()];
            let events = p.steps.iter().enumerate().map(|(j, s)| ((j + 1) as f64 * w.slot, s)).chain(std::iter::once((tm0, &p.edge)));
            for (t, lv) in events {
                if let Some(&v) = lv.get(net) {
                    if v == level {
                        bail!("path {}: {net} is already at {v} when a step sets it", p.name);
                    }
                    pwl.extend([sp(t), level.to_string(), sp(t + ramp), v.to_string()]);
                    level = v;
                }
            }
            pwl.extend([sp(tstop * 2.0), level.to_string()]);
            srcs.push(SourceCtx { node: check_node(net)?, pwl });
        }
        let loads = driven
            .iter()
            .chain(&sources)
            .filter(|net| n.outputs.contains(net))
            .map(|net| LoadCtx { node: node(net), farad: sp(self.drive.output_load * self.header.units.cap_f) })
            .collect();
        let th = &self.header.thresholds;
        let clock_rise = p.edge[self.clock] == 1;
        let cross = |net: &str, rise: bool, pct: f64| CrossCtx {
            node: node(net),
            volts: sp(self.vdd * pct / 100.0),
            dir: if rise { "rise" } else { "fall" }.into(),
        };
        let points = measured_points(n, p)?
            .iter()
            .map(|(_, net, rise)| cross(net, *rise, if *rise { th.output_rise } else { th.output_fall }))
            .collect();
        let ctx = PathDeckCtx {
            path: p.name.clone(),
            design: self.design_name.to_string(),
            corner: self.corner.name().into(),
            vdd: sp(self.vdd),
            temp: format!("{}", self.temp),
            cell_netlist: self.cell_netlist.display().to_string(),
            sources: srcs,
            instances,
            loads,
            tstep: sp(tstop / 997.0),
            tstop: sp(tstop),
            tmax: sp(w.tmax),
            tm0: sp(tm0),
            reference: cross(self.clock, clock_rise, if clock_rise { th.input_rise } else { th.input_fall }),
            points,
        };
        render("path.sp", &ctx)
    }
}

/// A playback deck's results: per point, the arrival after the clock's crossing (s), or
/// `None` where the point never crossed; the final voltage at each point.
pub fn parse_results(text: &str, npoints: usize) -> Result<(Vec<Option<f64>>, Vec<f64>)> {
    let mut arr = vec![None; npoints];
    let mut fin = vec![f64::NAN; npoints];
    let mut tref = None;
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.as_slice() {
            ["P", k, a, e] => {
                let k: usize = k.parse()?;
                if k >= npoints {
                    bail!("results name point {k} of {npoints}");
                }
                let a: f64 = a.parse()?;
                arr[k] = (a > 0.0).then_some(a);
                fin[k] = e.parse()?;
            }
            ["REF", r, _] => {
                let r: f64 = r.parse()?;
                tref = (r > 0.0).then_some(r);
            }
            _ => {}
        }
    }
    let tref = tref.ok_or_else(|| anyhow!("the clock never crossed its threshold after the measured edge"))?;
    Ok((arr.into_iter().map(|a| a.map(|x| x - tref)).collect(), fin))
}

// ---------------------------------------------------------------------------------------------
// OpenSTA

/// The `report_checks` options that select exactly this path.
pub fn sta_options(p: &PathSpec) -> Result<Vec<String>> {
    let rf = |pe: &PinEdge| -> Result<&str> { Ok(if pe.rise()? { "rise" } else { "fall" }) };
    let mut o = vec![format!("-{}_from", rf(&p.from)?), p.from.0.clone()];
    for pe in &p.points {
        o.push(format!("-{}_through", rf(pe)?));
        o.push(pe.0.clone());
    }
    let last = p.points.last().unwrap();
    o.push(format!("-{}_to", rf(last)?));
    o.push(p.to.clone());
    Ok(o)
}

/// Arrival (s) at every pin of OpenSTA's JSON path report (launch clock path and data path).
pub fn parse_sta_json(text: &str) -> Result<BTreeMap<String, f64>> {
    let v: serde_json::Value = serde_json::from_str(text).context("OpenSTA path report is not JSON")?;
    let check = v["checks"].get(0).ok_or_else(|| anyhow!("OpenSTA path report holds no path"))?;
    let mut m = BTreeMap::new();
    for part in ["source_clock_path", "source_path"] {
        for pt in check[part].as_array().map(Vec::as_slice).unwrap_or(&[]) {
            let pin = pt["pin"].as_str().ok_or_else(|| anyhow!("path point without pin"))?;
            let a = pt["arrival"].as_f64().ok_or_else(|| anyhow!("pin {pin} without arrival"))?;
            m.insert(pin.to_string(), a);
        }
    }
    Ok(m)
}

/// Run `tcl/sta_paths.tcl` for every path; arrivals per path.
pub fn sta_arrivals(libs: &[PathBuf], design: &Path, sdc: &Path, paths: &[PathSpec], work: &Path) -> Result<Vec<BTreeMap<String, f64>>> {
    std::fs::create_dir_all(work)?;
    let mut spec = String::new();
    let mut files = Vec::new();
    for p in paths {
        let f = work.join(format!("{}.sta.json", p.name));
        let _ = std::fs::remove_file(&f);
        let _ = writeln!(spec, "{} {}", f.display(), sta_options(p)?.join(" "));
        files.push(f);
    }
    let spec_file = work.join("sta_paths.txt");
    std::fs::write(&spec_file, spec)?;
    let libs_env = libs.iter().map(|p| p.display().to_string()).collect::<Vec<_>>().join(" ");
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(repo_file("tcl/sta_paths.tcl"))
        .env("ZETHERM_LIBS", &libs_env)
        .env("ZETHERM_DESIGN", design)
        .env("ZETHERM_SDC", sdc)
        .env("ZETHERM_PATHS", &spec_file)
        .output()
        .context("cannot start OpenSTA (sta)")?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let bad = problem_lines(&text, false);
    if !out.status.success() || !bad.is_empty() {
        bail!("OpenSTA path timing with {libs_env} failed ({}):\n{}", out.status, if bad.is_empty() { text } else { bad.join("\n") });
    }
    files
        .iter()
        .map(|f| {
            let t = std::fs::read_to_string(f).with_context(|| format!("OpenSTA wrote no {}", f.display()))?;
            parse_sta_json(&t).with_context(|| format!("in {}", f.display()))
        })
        .collect()
}

// ---------------------------------------------------------------------------------------------
// Playback

#[derive(Debug, Clone, Serialize)]
pub struct PointResult {
    pub pin: String,
    pub rise: bool,
    /// arrival after the clock edge at the clock port (s)
    pub sta: f64,
    pub spice: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct PathResult {
    pub name: String,
    pub kind: String,
    pub points: Vec<PointResult>,
    /// (STA - ngspice) / ngspice of the arrival at the endpoint: the path delay's error
    pub error: f64,
    /// the deck, for reruns
    pub deck: PathBuf,
}

impl PathResult {
    /// The largest relative error of any point's arrival (points after the launch pin with a
    /// non-zero arrival).
    pub fn worst_point_error(&self) -> f64 {
        self.points.iter().filter(|p| p.spice > 1e-12).map(|p| ((p.sta - p.spice) / p.spice).abs()).fold(0.0, f64::max)
    }
}

#[derive(Debug, Clone)]
pub struct Options {
    /// Further Liberty files after the one under test, for cells it lacks (read after it, so
    /// its own cells are the ones linked).
    pub extra_libs: Vec<PathBuf>,
    pub paths_file: PathBuf,
    pub jobs: usize,
    pub cache: PathBuf,
    /// folder for the STA files
    pub work: PathBuf,
    /// the paths to play back, by name (empty: every path of the file)
    pub only: Vec<String>,
}

/// Play back every path of `opts.paths_file` at (corner, vdd, temp): OpenSTA with `lib` (and
/// the extra libraries) against ngspice on the kit's netlists.
pub fn playback(lib: &Path, corner: ProcessCorner, vdd: f64, temp: f64, opts: &Options) -> Result<Vec<PathResult>> {
    let mut pf = PathsFile::load(&opts.paths_file)?;
    if !opts.only.is_empty() {
        let names: Vec<&str> = pf.path.iter().map(|p| p.name.as_str()).collect();
        if let Some(n) = opts.only.iter().find(|n| !names.contains(&n.as_str())) {
            bail!("{}: no path named {n} (paths: {})", opts.paths_file.display(), names.join(", "));
        }
        pf.path.retain(|p| opts.only.contains(&p.name));
    }
    let dir = opts.paths_file.parent().unwrap_or(Path::new("."));
    let design = dir.join(&pf.design);
    let sdc = dir.join(&pf.sdc);
    let netlist = Netlist::read(&design)?;
    let drive = read_drive(&std::fs::read_to_string(&sdc).with_context(|| format!("reading {}", sdc.display()))?)?;
    let mut libs = vec![lib.to_path_buf()];
    libs.extend(opts.extra_libs.iter().cloned());
    let models: Vec<Library> = libs.iter().map(|l| read_library(l)).collect::<Result<_>>()?;
    let setup = Setup::new(None)?;
    let header = &models[0].header;
    let info = KitCells { netlist: &setup.netlist, libs: &models };
    let build = DeckBuild {
        design_name: &netlist.module,
        netlist: &netlist,
        clock: &pf.clock,
        info: &info,
        header,
        drive: &drive,
        corner,
        vdd,
        temp,
        cell_netlist: &setup.netlist,
    };

    let sta = sta_arrivals(&libs, &design, &sdc, &pf.path, &opts.work)?;

    // ngspice: every path at once; a path whose points did not all cross is rerun with a
    // window 4x as long, twice at most
    let mut pending: Vec<usize> = (0..pf.path.len()).collect();
    let mut sim: Vec<Option<(Vec<f64>, PathBuf)>> = vec![None; pf.path.len()];
    let mut last_err: BTreeMap<usize, String> = BTreeMap::new();
    for scale in [1.0, 4.0, 16.0] {
        if pending.is_empty() {
            break;
        }
        let mut jobs = Vec::new();
        for &k in &pending {
            let text = build.render(&pf.path[k], scale)?;
            jobs.push(DeckJob {
                label: format!("{} path {} mos_{corner} {vdd} V {temp} C", netlist.module, pf.path[k].name),
                key: setup.inputs.key(&text),
                text,
                expected_points: 0,
            });
        }
        let (outs, _) = run_decks(&setup.kit, &opts.cache, &jobs, opts.jobs, "playback")?;
        let mut still = Vec::new();
        for (&k, o) in pending.iter().zip(outs) {
            let p = &pf.path[k];
            let pts = measured_points(&netlist, p)?;
            let (arr, fin) = parse_results(&o.results, pts.len()).with_context(|| format!("path {}: deck {}", p.name, o.deck_path().display()))?;
            let mut bad = Vec::new();
            for (j, (pin, _, rise)) in pts.iter().enumerate() {
                let want = if *rise { vdd } else { 0.0 };
                if arr[j].is_none() || (fin[j] - want).abs() > 0.1 * vdd {
                    bad.push(format!("{pin} ({}, ends at {:.3} V)", if *rise { "rise" } else { "fall" }, fin[j]));
                }
            }
            if bad.is_empty() {
                sim[k] = Some((arr.into_iter().map(Option::unwrap).collect(), o.deck_path()));
            } else {
                last_err.insert(k, format!("path {}: no complete edge at {}; deck {}", p.name, bad.join(", "), o.deck_path().display()));
                still.push(k);
            }
        }
        pending = still;
    }
    if let Some(k) = pending.first() {
        bail!("{}", last_err[k]);
    }

    let mut results = Vec::new();
    for (k, p) in pf.path.iter().enumerate() {
        let (arr, deck) = sim[k].clone().unwrap();
        let pts = measured_points(&netlist, p)?;
        let mut points = Vec::new();
        for ((pin, _, rise), spice) in pts.iter().zip(arr) {
            let sta_t = *sta[k].get(pin).ok_or_else(|| anyhow!("path {}: OpenSTA's path has no pin {pin}", p.name))?;
            points.push(PointResult { pin: pin.clone(), rise: *rise, sta: sta_t, spice });
        }
        let end = points.last().unwrap();
        let sta_end = *sta[k].get(&p.to).ok_or_else(|| anyhow!("path {}: OpenSTA's path does not end at {}", p.name, p.to))?;
        let error = path_error(sta_end, end.spice);
        results.push(PathResult { name: p.name.clone(), kind: p.kind.clone(), points, error, deck });
    }
    Ok(results)
}

/// A path's delay error: (STA - ngspice) / ngspice of the arrival at its endpoint (both in s).
pub fn path_error(sta: f64, spice: f64) -> f64 {
    (sta - spice) / spice
}

/// The whole-path limit (spec/limits.toml `playback.path_worst`).
pub fn path_limit() -> f64 {
    crate::spec::limits().playback.path_worst.value
}

/// The playback gate: a path passes when its delay error is at most `limit` either way.
pub fn path_within(error: f64, limit: f64) -> bool {
    error.abs() <= limit
}

/// The playback report: one table per path, then the summary.
pub fn markdown(title: &str, results: &[PathResult]) -> String {
    let mut s = format!("# Path playback: {title}\n\nArrival after the clock edge at the clock port, OpenSTA against ngspice on the kit's netlists.\n\n");
    let _ = writeln!(s, "| path | kind | STA (ns) | ngspice (ns) | error | worst point |\n|---|---|---|---|---|---|");
    for r in results {
        let e = r.points.last().unwrap();
        let _ = writeln!(
            s,
            "| {} | {} | {:.4} | {:.4} | {:+.1}% | {:.1}% |",
            r.name,
            r.kind,
            e.sta * 1e9,
            e.spice * 1e9,
            r.error * 100.0,
            r.worst_point_error() * 100.0
        );
    }
    for r in results {
        let _ = writeln!(s, "\n## {}\n\n| pin | edge | STA (ns) | ngspice (ns) | error |\n|---|---|---|---|---|", r.name);
        for p in &r.points {
            let err = if p.spice > 0.0 { format!("{:+.1}%", (p.sta - p.spice) / p.spice * 100.0) } else { "-".into() };
            let _ = writeln!(s, "| {} | {} | {:.4} | {:.4} | {err} |", p.pin, if p.rise { "rise" } else { "fall" }, p.sta * 1e9, p.spice * 1e9);
        }
        let _ = writeln!(s, "\nDeck: `{}`", r.deck.display());
    }
    s
}

// ---------------------------------------------------------------------------------------------
// Command line

#[derive(clap::Args, Debug, Clone)]
pub struct PlaybackArgs {
    /// The Liberty under test; its name gives corner, V and T unless they are given
    #[arg(long)]
    pub lib: PathBuf,
    /// Liberty files for cells the one under test lacks (read after it); development only
    #[arg(long)]
    pub extra_lib: Vec<PathBuf>,
    /// The paths to play back (default: tests/cases/scan_regs.paths.toml)
    #[arg(long)]
    pub paths: Option<PathBuf>,
    /// Play back only the path of this name (give it several times for several; default: every
    /// path of the file)
    #[arg(long = "path")]
    pub only: Vec<String>,
    #[arg(long)]
    pub corner: Option<String>,
    #[arg(long)]
    pub vdd: Option<f64>,
    #[arg(long)]
    pub temp: Option<f64>,
    /// Fail when any path's delay error exceeds this fraction (default: spec/limits.toml
    /// `playback.path_worst`)
    #[arg(long, default_value_t = path_limit())]
    pub max_error: f64,
    /// Folder for the report and STA files (default: beside the library)
    #[arg(long)]
    pub out: Option<PathBuf>,
    /// ngspice processes at once (default: all cores)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Cache folder (default: $ZETHERM_CACHE or .zetherm/cache)
    #[arg(long)]
    pub cache: Option<PathBuf>,
}

/// `zetherm playback`: prints one line per path, writes `<lib>.playback.md`; Ok(false) when a
/// path's error exceeds the bound.
pub fn run_cli(a: PlaybackArgs) -> Result<bool> {
    let from_name = read_library(&a.lib).ok().and_then(|l| crate::validate::compare::point_of(&l).ok());
    let corner = match (&a.corner, &from_name) {
        (Some(c), _) => ProcessCorner::parse(c)?,
        (None, Some(p)) => p.corner,
        (None, None) => bail!("{}: the name gives no corner; pass --corner, --vdd and --temp", a.lib.display()),
    };
    let vdd = a.vdd.or(from_name.map(|p| p.vdd)).ok_or_else(|| anyhow!("pass --vdd"))?;
    let temp = a.temp.or(from_name.map(|p| p.temp)).ok_or_else(|| anyhow!("pass --temp"))?;
    let dir = a.out.clone().unwrap_or_else(|| a.lib.parent().map(PathBuf::from).unwrap_or_default());
    let stem = a.lib.file_stem().context("library path has no file name")?.to_string_lossy().to_string();
    let opts = Options {
        extra_libs: a.extra_lib.clone(),
        paths_file: a.paths.clone().unwrap_or_else(default_paths_file),
        jobs: a.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)),
        cache: a.cache.clone().unwrap_or_else(crate::sim::cache::default_cache_dir),
        work: dir.join(format!("{stem}.playback")),
        only: a.only.clone(),
    };
    let res = playback(&a.lib, corner, vdd, temp, &opts)?;
    let mut title = format!("{} at mos_{corner} {vdd} V {temp} C", a.lib.display());
    if !a.extra_lib.is_empty() {
        title += &format!(" (other cells from {})", a.extra_lib.iter().map(|p| p.display().to_string()).collect::<Vec<_>>().join(", "));
    }
    let md = dir.join(format!("{stem}.playback.md"));
    crate::liberty::write::write_atomic(&md, &markdown(&title, &res))?;
    let mut ok = true;
    for r in &res {
        let e = r.points.last().unwrap();
        let pass = path_within(r.error, a.max_error);
        ok &= pass;
        println!(
            "{}: {} STA {:.4} ns, ngspice {:.4} ns, error {:+.1}% (worst point {:.1}%){}",
            r.name,
            r.kind,
            e.sta * 1e9,
            e.spice * 1e9,
            r.error * 100.0,
            r.worst_point_error() * 100.0,
            if pass { "" } else { "  ** above bound **" }
        );
    }
    println!("report: {}", md.display());
    Ok(ok)
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::Parser;

    #[derive(Parser)]
    struct Cli {
        #[command(flatten)]
        a: PlaybackArgs,
    }

    #[test]
    fn max_error_defaults_to_the_spec_and_the_flag_overrides_it() {
        let c = Cli::try_parse_from(["zetherm", "--lib", "x.lib"]).unwrap();
        assert_eq!(c.a.max_error, crate::spec::limits().playback.path_worst.value);
        let c = Cli::try_parse_from(["zetherm", "--lib", "x.lib", "--max-error", "0.2"]).unwrap();
        assert_eq!(c.a.max_error, 0.2);
    }

    #[test]
    fn a_path_name_the_file_lacks_is_refused_before_anything_runs() {
        let c = Cli::try_parse_from(["zetherm", "--lib", "x.lib", "--path", "ff_gates_ff_rise", "--path", "b"]).unwrap();
        assert_eq!(c.a.only, vec!["ff_gates_ff_rise".to_string(), "b".to_string()]);
        let d = tempfile::tempdir().unwrap();
        let opts = Options {
            extra_libs: vec![],
            paths_file: default_paths_file(),
            jobs: 1,
            cache: d.path().join("cache"),
            work: d.path().join("work"),
            only: vec!["ff_gates_ff_rise".into(), "no_such_path".into()],
        };
        let e = playback(Path::new("x.lib"), ProcessCorner::Tt, 1.2, 25.0, &opts).unwrap_err().to_string();
        assert!(e.contains("no path named no_such_path (paths: ff_gates_ff_rise, ff_gates_ff_fall"), "{e}");
        assert!(!d.path().join("work").exists() && !d.path().join("cache").exists());
    }
}
