//! Turns a cell file's delay stimulus into deck sources: one 0..1 PWL source per input with its
//! events at symbolic times the control script evaluates (`per`, `tm0`, `ramp`, `ramp0`).

use anyhow::{Result, bail};
use serde::Serialize;

use super::{DeckPoint, list_num, render, sp};
use crate::cell::{CellSpec, ConstraintSpec, DelayStimulus, Levels, level_after};
use crate::kit::header::LibertyHeader;
use crate::point::ProcessCorner;

#[derive(Debug, Serialize)]
pub struct Event {
    /// nutmeg names holding this ramp's start and end times
    pub svar: String,
    pub evar: String,
    /// nutmeg expression for the ramp start
    pub start: String,
    /// nutmeg name of the ramp duration
    pub ramp: String,
    pub from: u8,
    pub to: u8,
}

#[derive(Debug, Serialize)]
pub struct Source {
    /// lower-case pin name, also the node name
    pub name: String,
    pub node: String,
    pub init: u8,
    pub events: Vec<Event>,
    /// level after the last event
    pub last: u8,
}

/// Names of every event variable, to be created before the first analysis.
pub fn event_vars(sources: &[Source]) -> Vec<String> {
    sources.iter().flat_map(|s| s.events.iter().flat_map(|e| [e.svar.clone(), e.evar.clone()])).collect()
}

#[derive(Debug, Serialize)]
struct ProbeCtx {
    node: String,
    dir: String,
    th: f64,
    slew_from: f64,
    slew_to: f64,
    #[serde(rename = "final")]
    final_level: f64,
}

#[derive(Debug, Serialize)]
struct RelatedCtx {
    node: String,
    dir: String,
    th: f64,
}

#[derive(Debug, Serialize)]
struct Tie {
    node: String,
    level: u8,
}

/// What every deck template's shared head and control prologue need.
#[derive(Debug, Serialize)]
pub struct CommonCtx {
    cell: String,
    corner: String,
    cell_netlist: String,
    vdd0: String,
    ports: Vec<String>,
    sources: Vec<Source>,
    prelets: Vec<String>,
    ties: Vec<Tie>,
    vdd_list: Vec<String>,
    temp_list: Vec<String>,
    slew_min: Vec<String>,
    slew_max: Vec<String>,
    slew_scale: Vec<String>,
    guess_delay: Vec<String>,
    load_min: String,
    load_max: String,
    ramp_per_slew: String,
}

/// The operating points, axes and netlist a deck covers.
pub struct DeckScope<'a> {
    pub cell: &'a CellSpec,
    pub ports: &'a [String],
    pub corner: ProcessCorner,
    pub cell_netlist: &'a str,
    pub header: &'a LibertyHeader,
    pub points: &'a [DeckPoint],
    /// base slew axis (s, 20-80 style per the header) and load axis (F)
    pub slews: &'a [f64],
    pub loads: &'a [f64],
}

impl DeckScope<'_> {
    pub fn common(&self, sources: Vec<Source>, prelets: Vec<String>) -> CommonCtx {
        let smin = self.slews.iter().cloned().fold(f64::INFINITY, f64::min);
        let smax = self.slews.iter().cloned().fold(0.0, f64::max);
        CommonCtx {
            cell: self.cell.cell.clone(),
            corner: self.corner.name().to_string(),
            cell_netlist: self.cell_netlist.to_string(),
            vdd0: sp(self.points[0].vdd),
            ports: port_nodes(self.ports),
            sources,
            prelets,
            ties: vec![],
            vdd_list: self.points.iter().map(|p| sp(p.vdd)).collect(),
            temp_list: self.points.iter().map(|p| list_num(p.temp)).collect(),
            slew_min: self.points.iter().map(|p| sp(smin * p.slew_scale)).collect(),
            slew_max: self.points.iter().map(|p| sp(smax * p.slew_scale)).collect(),
            slew_scale: self.points.iter().map(|p| format!("{}", p.slew_scale)).collect(),
            guess_delay: self.points.iter().map(|p| sp(p.guess_delay)).collect(),
            load_min: sp(self.loads.iter().cloned().fold(f64::INFINITY, f64::min)),
            load_max: sp(self.loads.iter().cloned().fold(0.0, f64::max)),
            ramp_per_slew: format!("{}", ramp_per_slew(self.header)),
        }
    }
}

#[derive(Debug, Serialize)]
struct DelayCtx {
    #[serde(flatten)]
    common: CommonCtx,
    stimulus: String,
    probes: Vec<ProbeCtx>,
    related: RelatedCtx,
    entry_slew: Vec<String>,
    entry_load: Vec<String>,
    settle_factor: f64,
    slot_factor: f64,
    step_factor: f64,
    step_refine: f64,
    nslots: usize,
    max_tries: usize,
    /// the most the energy's window after the edge is widened (x2 steps), carried or not
    energy_widen_max: f64,
}

/// Deck node of a cell pin: `p_` + the pin in lower case. The prefix keeps node vectors apart
/// from the control script's own variables (ngspice resolves `v(d)` to a vector `d` if one
/// exists, so a pin D and a loop variable d would collide).
pub fn node(pin: &str) -> String {
    format!("p_{}", pin.to_ascii_lowercase())
}

/// Subckt ports mapped to deck nodes: supplies to `vdd`/`0`, pins to their own names.
pub fn port_nodes(ports: &[String]) -> Vec<String> {
    ports
        .iter()
        .map(|p| match p.as_str() {
            "VDD" | "VPWR" => "vdd".to_string(),
            // the ground pin goes through a 0 V source so that its current can be measured
            "VSS" | "VGND" => "vss".to_string(),
            other => node(other),
        })
        .collect()
}

/// Sources for a stimulus: `init` levels at t=0; step j switches at (j+1)*per with the default
/// ramp `ramp0`; then the `last` edges (pin, level, start expression, ramp name) follow.
/// `prefix` keeps the event variable names of several stimuli in one deck apart.
pub fn sources_for(
    cell: &CellSpec,
    init: &Levels,
    steps: &[Levels],
    last: &[(&str, u8, &str, &str)],
    prefix: &str,
    what: &str,
) -> Result<Vec<Source>> {
    let mut out = Vec::new();
    for pin in cell.inputs() {
        let name = node(&pin.name);
        let init_level = *init.get(&pin.name).ok_or_else(|| anyhow::anyhow!("{what}: init does not set {}", pin.name))?;
        let mut level = init_level;
        let mut events = Vec::new();
        let mut push = |start: String, ramp: &str, to: u8, level: &mut u8| {
            let k = events.len();
            events.push(Event {
                svar: format!("{prefix}{name}_s{k}"),
                evar: format!("{prefix}{name}_e{k}"),
                start,
                ramp: ramp.to_string(),
                from: *level,
                to,
            });
            *level = to;
        };
        for (j, step) in steps.iter().enumerate() {
            if let Some(&v) = step.get(&pin.name) {
                if v != level {
                    push(format!("{}*per", j + 1), "ramp0", v, &mut level);
                }
            }
        }
        for (p, v, start, ramp) in last {
            if *p == pin.name {
                if *v == level {
                    bail!("{what}: the measured edge leaves {p} at {v}");
                }
                push(start.to_string(), ramp, *v, &mut level);
            }
        }
        out.push(Source { name: name.clone(), node: name, init: init_level, events, last: level });
    }
    Ok(out)
}

pub fn sources(cell: &CellSpec, st: &DelayStimulus) -> Result<Vec<Source>> {
    let (rel, to) = st.related()?;
    sources_for(cell, &st.init, &st.steps, &[(rel, to, "tm0", "ramp")], "", &format!("stimulus {}", st.name))
}

/// Full ramp time per unit of table slew: slew x derate / (upper - lower threshold).
pub fn ramp_per_slew(h: &LibertyHeader) -> f64 {
    let t = &h.thresholds;
    let frac = (t.slew_upper_rise - t.slew_lower_rise) / 100.0;
    t.slew_derate / frac
}

pub fn render_delay_deck(d: &DeckScope, stimulus: &DelayStimulus) -> Result<String> {
    let th = &d.header.thresholds;
    let (rel, rel_to) = stimulus.related()?;
    let probes = stimulus
        .probes
        .iter()
        .map(|p| {
            let rise = p.edge == "rise";
            let (lo, hi) = if rise {
                (th.slew_lower_rise, th.slew_upper_rise)
            } else {
                (th.slew_upper_fall, th.slew_lower_fall)
            };
            ProbeCtx {
                node: node(&p.pin),
                dir: p.edge.clone(),
                th: if rise { th.output_rise } else { th.output_fall } / 100.0,
                slew_from: lo / 100.0,
                slew_to: hi / 100.0,
                final_level: if rise { 1.0 } else { 0.0 },
            }
        })
        .collect();
    let mut entry_slew = Vec::new();
    let mut entry_load = Vec::new();
    for s in d.slews {
        for l in d.loads {
            entry_slew.push(sp(*s));
            entry_load.push(sp(*l));
        }
    }
    let srcs = sources(d.cell, stimulus)?;
    let prelets = event_vars(&srcs);
    let ctx = DelayCtx {
        common: d.common(srcs, prelets),
        stimulus: stimulus.name.clone(),
        probes,
        related: RelatedCtx {
            node: node(rel),
            dir: if rel_to == 1 { "rise".into() } else { "fall".into() },
            th: if rel_to == 1 { th.input_rise } else { th.input_fall } / 100.0,
        },
        entry_slew,
        entry_load,
        settle_factor: 1.5,
        // the edges before the measured one are spaced wider than its window: near threshold
        // the cell's recovery and setup outgrow its delay (dfrbpq_1 at tt 0.5 V -40 C: CLK->Q
        // 12.2 ns, recovery 20.7 ns), and at 1.5 x (delay + 2 transitions) = 22 ns the reset
        // release pushed CLK->Q out by 2.8% against a direct run with a 45 ns gap
        slot_factor: 4.0,
        step_factor: 2.0,
        step_refine: 8.0,
        nslots: stimulus.steps.len() + 1,
        max_tries: 8,
        energy_widen_max: 16.0,
    };
    render("delay.sp", &ctx)
}

#[derive(Debug, Serialize)]
struct CapCase {
    pin: String,
    node: String,
    nslots: usize,
    sources: Vec<Source>,
}

#[derive(Debug, Serialize)]
struct PinCapCtx {
    #[serde(flatten)]
    common: CommonCtx,
    caps: Vec<CapCase>,
    settle_delays: f64,
    gap_windows: f64,
}

/// The settling a pin-capacitance switch is integrated over: the README's window, two ramps and
/// this many nominal delays ([`crate::deck::guess_delay`]) from the switch's start. It is part
/// of the definition: a pin whose switch leaves an internal node discharging in subthreshold
/// keeps drawing charge as ln t (sg13g2_sdfbbp_1 SCD with SCE = 1 at tt 1.2 V 25 C: 2.401 fC
/// 0.36 ns after the ramp, 2.429 fC at 5 ns, 2.444 fC at 29 ns).
pub const PINCAP_SETTLE_DELAYS: f64 = 6.0;

/// The switch back comes this many windows after the first: the tail of the first switch landed
/// in the second's window when it followed at once (sdfbbp_1 SCD fall 2.2% low at tt 1.2 V
/// 25 C). Also part of the definition: the charge of the switch back grows with the time the pin
/// spent at the other level (dfrbpq_1 RESET_B rising at tt 0.6 V 25 C after 11 ns low
/// 1.894 fC, after 50 ns 1.908 fC, after 1 us 1.966 fC: a node drifting in subthreshold).
pub const PINCAP_GAP_WINDOWS: f64 = 10.0;

/// The input-capacitance deck of a cell: one transient per capacitance case of the cell file.
pub fn render_pincap_deck(d: &DeckScope) -> Result<String> {
    let mut caps = Vec::new();
    for (k, c) in d.cell.capacitance.iter().enumerate() {
        let mut lvl = *c.init.get(&c.pin).ok_or_else(|| anyhow::anyhow!("capacitance case {}: init lacks the pin", c.pin))?;
        for st in &c.steps {
            if let Some(v) = st.get(&c.pin) {
                lvl = *v;
            }
        }
        let n = c.steps.len() + 1;
        let last = [(c.pin.as_str(), 1 - lvl, "tm0", "ramp"), (c.pin.as_str(), lvl, "tm1", "ramp")];
        let srcs = sources_for(d.cell, &c.init, &c.steps, &last, &format!("c{k}"), &format!("capacitance case {}", c.pin))?;
        caps.push(CapCase { pin: c.pin.clone(), node: node(&c.pin), nslots: n, sources: srcs });
    }
    let prelets = caps.iter().flat_map(|c| event_vars(&c.sources)).collect();
    // the netlist declares one source per input; every case re-alters all of them
    let ctx = PinCapCtx {
        common: d.common(declared_inputs(d.cell), prelets),
        caps,
        settle_delays: PINCAP_SETTLE_DELAYS,
        gap_windows: PINCAP_GAP_WINDOWS,
    };
    render("pincap.sp", &ctx)
}

#[derive(Debug, Serialize)]
struct EdgeCtx {
    pin: String,
    node: String,
    dir: String,
    th: f64,
    /// nutmeg name of the threshold voltage
    thv: String,
    #[serde(rename = "final")]
    final_level: f64,
}

#[derive(Debug, Serialize)]
struct ConstraintCtx {
    #[serde(flatten)]
    common: CommonCtx,
    constraint: String,
    relation: String,
    check: String,
    same_pin: bool,
    reference: EdgeCtx,
    constrained: EdgeCtx,
    probe: EdgeCtx,
    trigger: EdgeCtx,
    trigger_var: String,
    entry_con: Vec<String>,
    entry_rel: Vec<String>,
    entry_i: Vec<usize>,
    entry_j: Vec<usize>,
    nrel: usize,
    load: String,
    pushout: f64,
    settle_factor: f64,
    step_factor: f64,
    /// a stay's window runs this many time scales longer (a late wrong transition)
    stay_tail: f64,
    /// reltol 1e-4 (not 1e-3) at supplies below this (V): the kit's lowest corner supply
    tight_below: f64,
    nslots: usize,
    max_tries: usize,
    /// the bisection's stop: max(res_floor x relaxed delay / 100 ps, res_fraction x value)
    /// (spec/limits.toml `constraint`), as SPICE numbers
    res_floor: String,
    res_fraction: String,
}

/// Entries of a constraint table, constrained slew (row) x related slew (column); a pulse
/// width has one column (both edges at the row's slew).
pub fn constraint_entries(con_slews: &[f64], rel_slews: &[f64], same_pin: bool) -> Vec<(usize, usize, f64, f64)> {
    let mut v = Vec::new();
    for (i, c) in con_slews.iter().enumerate() {
        if same_pin {
            v.push((i, 0, *c, *c));
        } else {
            for (j, r) in rel_slews.iter().enumerate() {
                v.push((i, j, *c, *r));
            }
        }
    }
    v
}

/// A constraint deck: bisection for every table entry of `c` at every point of the scope.
/// `con_slews`/`rel_slews` are the constraint table's base axes (s); the probe sees the scope's
/// smallest load.
pub fn render_constraint_deck(d: &DeckScope, c: &ConstraintSpec, con_slews: &[f64], rel_slews: &[f64], pushout: f64) -> Result<String> {
    let th = &d.header.thresholds;
    let (rp, rv) = c.reference_edge()?;
    let (cp, cv) = c.constrained_edge()?;
    let same = c.same_pin()?;
    let edge = |pin: &str, to: u8, thv: &str, input: bool| EdgeCtx {
        pin: pin.to_string(),
        node: node(pin),
        dir: if to == 1 { "rise".into() } else { "fall".into() },
        th: if input {
            if to == 1 { th.input_rise } else { th.input_fall }
        } else if to == 1 {
            th.output_rise
        } else {
            th.output_fall
        } / 100.0,
        thv: thv.to_string(),
        final_level: to as f64,
    };
    let probe_to = if c.probe.edge == "rise" { 1 } else { 0 };
    let reference = edge(&rp, rv, "vthr", true);
    let constrained = edge(&cp, cv, "vthc", true);
    let (trigger, trigger_var) = if c.delay_from == "constrained" {
        (edge(&cp, cv, "vthc", true), "tcon")
    } else {
        (edge(&rp, rv, "vthr", true), "tref")
    };
    let last = [(rp.as_str(), rv, "tref_s", "rampr"), (cp.as_str(), cv, "tcon_s", "rampc")];
    let srcs = sources_for(d.cell, &c.init, &c.steps, &last, "", &format!("constraint {}", c.name))?;
    let prelets = event_vars(&srcs);
    let entries = constraint_entries(con_slews, rel_slews, same);
    let ctx = ConstraintCtx {
        common: d.common(srcs, prelets),
        constraint: c.name.clone(),
        relation: c.relation.clone(),
        check: c.check.clone(),
        same_pin: same,
        reference,
        constrained,
        probe: edge(&c.probe.pin, probe_to, "vthp", false),
        trigger,
        trigger_var: trigger_var.into(),
        entry_con: entries.iter().map(|e| sp(e.2)).collect(),
        entry_rel: entries.iter().map(|e| sp(e.3)).collect(),
        entry_i: entries.iter().map(|e| e.0).collect(),
        entry_j: entries.iter().map(|e| e.1).collect(),
        nrel: if same { 1 } else { rel_slews.len() },
        load: sp(d.loads.iter().cloned().fold(f64::INFINITY, f64::min)),
        pushout,
        settle_factor: 1.5,
        step_factor: 2.0,
        stay_tail: 30.0,
        tight_below: crate::spec::limits().points.kit_vdd_min.value,
        nslots: c.steps.len() + 1,
        max_tries: 8,
        res_floor: format!("{}e-12", crate::spec::limits().constraint.bisection_floor_ps.value),
        res_fraction: format!("{}", crate::spec::limits().constraint.bisection_fraction.value),
    };
    render("constraint.sp", &ctx)
}

#[derive(Debug, Serialize)]
struct ToggleCase {
    pin: String,
    when: String,
    nslots: usize,
    first_rises: bool,
    sources: Vec<Source>,
}

#[derive(Debug, Serialize)]
struct ToggleCtx {
    #[serde(flatten)]
    common: CommonCtx,
    cases: Vec<ToggleCase>,
    power_slews: Vec<String>,
    settle_delays: f64,
    max_tries: usize,
}

fn declared_inputs(cell: &CellSpec) -> Vec<Source> {
    cell.inputs().map(|p| Source { name: node(&p.name), node: node(&p.name), init: 0, events: vec![], last: 0 }).collect()
}

/// The input internal-power deck: every `[[input_power]]` case at every slew of `slews`.
pub fn render_inpower_deck(d: &DeckScope, slews: &[f64]) -> Result<String> {
    let mut cases = Vec::new();
    for (k, c) in d.cell.input_power.iter().enumerate() {
        let lvl = level_after(&c.pin, &c.init, &c.steps).unwrap();
        let last = [(c.pin.as_str(), 1 - lvl, "tm0", "ramp"), (c.pin.as_str(), lvl, "tm1", "ramp")];
        let what = format!("input_power case {} when {}", c.pin, c.when);
        let srcs = sources_for(d.cell, &c.init, &c.steps, &last, &format!("p{k}"), &what)?;
        cases.push(ToggleCase { pin: c.pin.clone(), when: c.when.clone(), nslots: c.steps.len() + 1, first_rises: lvl == 0, sources: srcs });
    }
    let prelets = cases.iter().flat_map(|c| event_vars(&c.sources)).collect();
    let ctx = ToggleCtx {
        common: d.common(declared_inputs(d.cell), prelets),
        cases,
        power_slews: slews.iter().map(|s| sp(*s)).collect(),
        settle_delays: 10.0,
        max_tries: 5,
    };
    render("inpower.sp", &ctx)
}

#[derive(Debug, Serialize)]
struct OutputLevel {
    node: String,
    /// the comparison with half the supply that means the output is at the wrong level
    wrong: &'static str,
}

#[derive(Debug, Serialize)]
struct LeakCase {
    when: String,
    nslots: usize,
    sources: Vec<Source>,
    /// the outputs the `when` names, at the levels it names
    outputs: Vec<OutputLevel>,
}

#[derive(Debug, Serialize)]
struct LeakCtx {
    #[serde(flatten)]
    common: CommonCtx,
    cases: Vec<LeakCase>,
    settle_delays: f64,
    hold_slots: f64,
    hold_points: f64,
    settle_frac: f64,
    settle_pct: f64,
    max_tries: usize,
}

/// The output pins a `when` names and their levels: `D&!GATE&Q` -> [(Q, 1)] for a cell whose
/// only output is Q.
pub fn when_outputs(cell: &CellSpec, when: &str) -> Vec<(String, u8)> {
    when.split('&')
        .map(str::trim)
        .filter_map(|lit| {
            let (name, level) = match lit.strip_prefix('!') {
                Some(n) => (n.trim(), 0),
                None => (lit, 1),
            };
            cell.outputs().any(|p| p.name == name).then(|| (name.to_string(), level))
        })
        .collect()
}

/// The leakage deck: every `[[leakage]]` state of the cell. Each state is held until the supply
/// current agrees over two decades of time (see templates/leakage.sp).
pub fn render_leakage_deck(d: &DeckScope) -> Result<String> {
    let mut cases = Vec::new();
    for (k, c) in d.cell.leakage.iter().enumerate() {
        let what = format!("leakage state {}", c.when);
        let srcs = sources_for(d.cell, &c.init, &c.steps, &[], &format!("l{k}"), &what)?;
        let outputs = when_outputs(d.cell, &c.when)
            .into_iter()
            .map(|(p, l)| OutputLevel { node: node(&p), wrong: if l == 1 { "<" } else { ">" } })
            .collect();
        cases.push(LeakCase { when: c.when.clone(), nslots: c.steps.len() + 1, sources: srcs, outputs });
    }
    let prelets = cases.iter().flat_map(|c| event_vars(&c.sources)).collect();
    // the first hold is 10^8 slots (53 ms at tt 1.2 V 25 C, 6.6 s at tt 0.55 V -40 C), grown
    // tenfold until settled; 50 time points over the hold besides the input edges
    let settle_frac = 1e-4;
    let ctx = LeakCtx {
        common: d.common(declared_inputs(d.cell), prelets),
        cases,
        settle_delays: 10.0,
        hold_slots: 1e8,
        hold_points: 50.0,
        settle_frac,
        settle_pct: settle_frac * 100.0,
        max_tries: 8,
    };
    render("leakage.sp", &ctx)
}
