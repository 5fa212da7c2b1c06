//! `zetherm check`: internal power against an independent simulation. For every output
//! internal_power group (rise_power, fall_power) two entries ([0][0] and the last) and for
//! every input internal_power group with a `when` two entries (the first and last slew) are
//! simulated again with `templates/check_power.sp`: a plain `.tran` of the cell with absolute
//! PWL stimuli and the charge drawn from VDD measured per window after the run, sharing nothing
//! with the characterisation decks. The reference follows the README's definition ("Internal
//! power"): the VDD energy from the start of the measured input edge to the end of its window,
//! less the settled current over the same window, less C V^2 for each rising output's load
//! (Vdd times the charge its capacitor took in the run: gear's capacitor currents do not sum
//! exactly to C dV under the trapezoidal `integ`, 0.2 fJ of 436 fJ at 0.3 pF), shared equally
//! among the outputs the event moves; an input edge's window ends where the pin
//! switches back. Entries are compared in fJ.
//!
//! Windows are the input ramp plus 6 x (delay + 2 transitions) from the library's delay and
//! transition tables (never from the power value checked, so a planted power fault re-uses the
//! cached reference runs); they widen only where an output did not complete its edge. Where
//! the energy still moves at the end of a window (a node that settles by leakage has no settled
//! end, and the characterisation deck's window is another length), the entry's floor widens to
//! `check.power_tail_multiple` times what the energy moved over the last quarter of the time
//! after the ramp, in its own window or the one before (which leaves the state this one starts
//! from).

use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::collections::BTreeMap;

use super::check::CheckOptions;
use super::entry::{Compared, Tolerance};
use super::faults::Planted;
use crate::cell::{CellSpec, Levels, split_ref};
use crate::characterize::Setup;
use crate::deck::stimulus::{node, port_nodes};
use crate::deck::{render, sp};
use crate::kit::netlist::subckt_ports;
use crate::liberty::{Cell, InternalPower, Library, Table};
use crate::point::OperatingPoint;
use crate::sim::{DeckJob, run_decks};

/// Slots before the measured edge, in units of the cell's time scale at the entry's load: the
/// state the edge starts from must have settled, or its tail is counted in the first window.
const PRE_SLOT: f64 = 5.0;
/// A measured window after its edge's ramp, in units of the entry's time scale (delay + 2
/// transitions of the outputs the stimulus moves; the cell's largest at the smallest load for
/// an input edge).
const WINDOW: f64 = 6.0;
/// Widenings (x4 each) of a window in which an output did not complete its edge before the
/// reference is given up as failed.
const MAX_WIDEN: usize = 3;
/// The maximum step is the run's length over this (gear integration, its error control
/// placing finer steps at the edges).
const STEPS: f64 = 1500.0;

/// Which internal_power groups a tolerance is for.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Side {
    Output,
    Input,
}

/// The tolerance of an entry (compared in fJ): a fraction of the reference (spec/limits.toml
/// `check.power_output`, `check.power_input`) with an absolute floor for near-zero entries, a
/// capacitance times Vdd^2 (`check.power_*_floor_ff`; fF x V^2 is fJ).
pub fn tolerance(side: Side, vdd: f64) -> Tolerance {
    let c = &crate::spec::limits().check;
    let (fraction, ff) = match side {
        Side::Output => (c.power_output.value, c.power_output_floor_ff.value),
        Side::Input => (c.power_input.value, c.power_input_floor_ff.value),
    };
    Tolerance::Absolute { abs: ff * vdd * vdd, fraction }
}

/// How many times the change of its energy over the last quarter of its window an entry is
/// allowed (spec/limits.toml).
pub fn tail_multiple() -> f64 {
    crate::spec::limits().check.power_tail_multiple.value
}

fn lib_tolerance(side: Side, lib: &Library) -> Tolerance {
    tolerance(side, lib.nom_voltage)
}

/// The arc name of an output group in check rows: `RELATED->PIN internal_power [when W]`.
pub fn output_arc(pin: &str, related: &str, when: &Option<String>) -> String {
    match when {
        Some(w) => format!("{related}->{pin} internal_power when {w}"),
        None => format!("{related}->{pin} internal_power"),
    }
}

/// The arc name of an input group: `pin P internal_power when W`.
pub fn input_arc(pin: &str, when: &str) -> String {
    format!("pin {pin} internal_power when {when}")
}

#[derive(Serialize)]
struct Src {
    node: String,
    pwl: String,
}

#[derive(Serialize)]
struct Win {
    from: String,
    to: String,
    last_from: String,
    part: String,
    part_last_from: String,
}

#[derive(Serialize)]
struct Lvl {
    node: String,
    at: String,
}

#[derive(Serialize)]
struct Ctx {
    cell: String,
    what: String,
    corner: String,
    vdd: String,
    temp: String,
    cell_netlist: String,
    ports: Vec<String>,
    sources: Vec<Src>,
    loads: Vec<String>,
    load: String,
    windows: Vec<Win>,
    levels: Vec<Lvl>,
    tstep: String,
    tstop: String,
    tmax: String,
    tlast: String,
}

/// A measured input edge: the pin, its new level, its ramp (s) and the time scale of its
/// window (s).
#[derive(Clone)]
struct Edge {
    pin: String,
    to: u8,
    ramp: f64,
    win: f64,
}

/// One reference simulation: from `init`, `steps` one slot apart at the smallest slew, then the
/// measured `edges`, each opening a window that ends where the next edge starts. `probes` (pin,
/// rises) are the outputs the first edge must move (empty for input edges); each carries `load`.
#[derive(Clone)]
struct Case {
    cell: usize,
    what: String,
    init: Levels,
    steps: Vec<Levels>,
    edges: Vec<Edge>,
    ramp0: f64,
    load: f64,
    probes: Vec<(String, bool)>,
    /// the time scale of the slots before the edges (s)
    pre: f64,
}

impl Case {
    /// The slot before the edges, and each window's start, length and the length of its
    /// shorter comparison window (the ramp and three quarters of the time after it) (s).
    fn times(&self, widen: f64) -> (f64, Vec<(f64, f64, f64)>) {
        let per = self.ramp0 + PRE_SLOT * self.pre * widen;
        let mut t = (self.steps.len() + 1) as f64 * per;
        let mut w = Vec::new();
        for e in &self.edges {
            let after = WINDOW * e.win * widen;
            w.push((t, e.ramp + after, e.ramp + 0.75 * after));
            t += e.ramp + after;
        }
        (per, w)
    }

    fn deck(&self, spec: &CellSpec, ports: &[String], p: &OperatingPoint, netlist: &str, widen: f64) -> Result<String> {
        let (per, wins) = self.times(widen);
        let tstop = wins.last().map(|(a, l, _)| a + l).unwrap_or(per);
        let mut sources = Vec::new();
        for pin in spec.inputs() {
            let mut level = *self.init.get(&pin.name).ok_or_else(|| anyhow!("{}: init does not set {}", self.what, pin.name))?;
            let mut pts = vec![(0.0, level)];
            let mut push = |t: f64, r: f64, v: u8, level: &mut u8| {
                if v != *level {
                    pts.push((t, *level));
                    pts.push((t + r, v));
                    *level = v;
                }
            };
            for (j, step) in self.steps.iter().enumerate() {
                if let Some(&v) = step.get(&pin.name) {
                    push((j + 1) as f64 * per, self.ramp0, v, &mut level);
                }
            }
            for (e, (t, _, _)) in self.edges.iter().zip(&wins) {
                if e.pin == pin.name {
                    push(*t, e.ramp, e.to, &mut level);
                }
            }
            let pwl = pts.iter().map(|(t, v)| format!("{} {}", sp(*t), sp(*v as f64 * p.vdd))).collect::<Vec<_>>().join(" ");
            sources.push(Src { node: node(&pin.name), pwl });
        }
        let windows = wins
            .iter()
            .map(|&(a, len, part)| {
                let b = a + len;
                Win { from: sp(a), to: sp(b), last_from: sp(b - 0.05 * len), part: sp(a + part), part_last_from: sp(a + 0.95 * part) }
            })
            .collect();
        let t0 = wins.first().map(|w| w.0).unwrap_or(0.0);
        let levels = self.probes.iter().map(|(pin, _)| Lvl { node: node(pin), at: sp(t0) }).collect();
        let ctx = Ctx {
            cell: spec.cell.clone(),
            what: self.what.clone(),
            corner: p.corner.to_string(),
            vdd: sp(p.vdd),
            temp: format!("{}", p.temp),
            cell_netlist: netlist.to_string(),
            ports: port_nodes(ports),
            sources,
            loads: self.probes.iter().map(|(pin, _)| node(pin)).collect(),
            load: sp(self.load),
            windows,
            levels,
            tstep: sp(tstop / 2000.0),
            tstop: sp(tstop),
            tmax: sp(tstop / STEPS),
            tlast: sp(tstop * (1.0 - 1e-6)),
        };
        render("check_power.sp", &ctx)
    }
}

/// A run's measured windows: (VDD charge, settled current) over the window and over its first
/// three quarters, the charge into each probe's load over the first window, and the probes'
/// levels (at the first edge, at the end).
struct Measured {
    windows: Vec<[f64; 4]>,
    loads: Vec<f64>,
    levels: Vec<(f64, f64)>,
}

fn parse(text: &str, nwin: usize, nlev: usize) -> Option<Measured> {
    let mut w = vec![None; nwin];
    let mut c = vec![None; nlev];
    let mut l = vec![None; nlev];
    let mut done = false;
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.first().copied() {
            Some("W") if t.len() == 6 => {
                let k: usize = t[1].parse().ok()?;
                let v: Vec<f64> = t[2..].iter().map(|x| x.parse().ok()).collect::<Option<_>>()?;
                *w.get_mut(k)? = Some([v[0], v[1], v[2], v[3]]);
            }
            Some("C") if t.len() == 3 => {
                let k: usize = t[1].parse().ok()?;
                *c.get_mut(k)? = Some(t[2].parse().ok()?);
            }
            Some("L") if t.len() == 4 => {
                let k: usize = t[1].parse().ok()?;
                *l.get_mut(k)? = Some((t[2].parse().ok()?, t[3].parse().ok()?));
            }
            Some("DONE") => done = true,
            _ => {}
        }
    }
    if !done {
        return None;
    }
    Some(Measured {
        windows: w.into_iter().collect::<Option<_>>()?,
        loads: c.into_iter().collect::<Option<_>>()?,
        levels: l.into_iter().collect::<Option<_>>()?,
    })
}

/// One written entry and how its reference is made from a case's windows.
struct Want {
    case: usize,
    window: usize,
    /// the window's energy (less the rising loads' C V^2 in the first) is divided by this
    share: f64,
    cell: String,
    arc: String,
    entry_type: String,
    at: String,
    lib: f64,
    swapped: Option<f64>,
    tolerance: Tolerance,
}

fn value_at(t: &Table, at: (usize, usize)) -> Option<f64> {
    t.values.get(at.0)?.get(at.1).copied()
}

/// The largest delay + 2 transitions (s) of the outputs `stimulus` moves, from the library's
/// delay tables at entry `at`.
fn stimulus_scale(c: &Cell, spec: &CellSpec, stimulus: &str, at: (usize, usize), tu: f64) -> Option<f64> {
    let st = spec.stimulus(stimulus).ok()?;
    let mut scale: f64 = 0.0;
    for pr in &st.probes {
        let r = format!("{}.{}", st.name, pr.pin);
        for t in spec.timing.iter().filter(|t| t.pin == pr.pin) {
            for (rf, dk, tk) in [(&t.cell_rise, "cell_rise", "rise_transition"), (&t.cell_fall, "cell_fall", "fall_transition")] {
                if rf.as_deref() != Some(r.as_str()) {
                    continue;
                }
                let lt = c.pin(&t.pin)?.timings.iter().find(|x| x.related_pin == t.related_pin && x.timing_type == t.timing_type && x.when == t.when)?;
                scale = scale.max((value_at(lt.table(dk)?, at)? + 2.0 * value_at(lt.table(tk)?, at)?) * tu);
            }
        }
    }
    (scale > 0.0).then_some(scale)
}

/// The cell's largest delay + 2 transitions (s) at (slew, load) (table units) over every delay
/// table: the time scale of an input edge, or of the slots before the measured edge.
fn cell_scale(c: &Cell, slew: f64, load: f64, tu: f64) -> Option<f64> {
    let mut scale: f64 = 0.0;
    for (_, t) in c.arcs() {
        for (dk, tk) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
            let (Some(d), Some(tr)) = (t.table(dk), t.table(tk)) else { continue };
            scale = scale.max((d.lookup(slew, load) + 2.0 * tr.lookup(slew, load)) * tu);
        }
    }
    (scale > 0.0).then_some(scale)
}

fn delay_tables(c: &Cell) -> impl Iterator<Item = &Table> {
    c.arcs().filter_map(|(_, t)| t.table("cell_rise").or(t.table("cell_fall")))
}

/// Entries compared per internal-power table unless told otherwise (`check --power-entries`).
pub const DEFAULT_ENTRIES: usize = 2;

/// The entries compared in a 2-D output power table: its two corners on the diagonal, or
/// [0][0] alone when `count` is 1 (CI's sample).
pub fn output_entries(t: &Table, count: usize) -> Vec<(usize, usize)> {
    let (n, m) = (t.index_1.len(), t.index_2.len());
    if n == 0 || m == 0 {
        return vec![];
    }
    let mut v = vec![(0, 0), (n - 1, m - 1)];
    v.truncate(count.max(1));
    v.dedup();
    v
}

/// The entries compared in a 1-D input power table: the first and last slew, or the first
/// alone when `count` is 1.
pub fn input_entries(t: &Table, count: usize) -> Vec<usize> {
    let n = t.index_1.len();
    if n == 0 {
        return vec![];
    }
    let mut v = vec![0, n - 1];
    v.truncate(count.max(1));
    v.dedup();
    v
}

fn measured_table(t: Option<&Table>) -> Option<&Table> {
    t.filter(|t| !t.is_scalar() && !t.values.is_empty())
}

fn table_of<'a>(g: &'a InternalPower, kind: &str) -> Option<&'a Table> {
    measured_table(g.tables.iter().find(|t| t.kind == kind).map(|t| &t.table))
}

/// Every internal-power entry compared with its independent run.
pub fn check_power(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup) -> Result<Vec<Compared>> {
    let h = &lib.header;
    let (tu, cu) = (h.units.time_s, h.units.cap_f);
    // entries are compared in fJ: the library's energy unit is the header's (pJ)
    let eu = 1e-15;
    let fj = h.units.energy_j() / eu;
    let th = &h.thresholds;
    let rps = th.slew_derate / ((th.slew_upper_rise - th.slew_lower_rise) / 100.0);
    let (tol_out, tol_in) = (lib_tolerance(Side::Output, lib), lib_tolerance(Side::Input, lib));
    let mut cases: Vec<Case> = Vec::new();
    let mut by_what: BTreeMap<(usize, String), usize> = BTreeMap::new();
    let mut add = |c: Case| -> usize {
        *by_what.entry((c.cell, c.what.clone())).or_insert_with(|| {
            cases.push(c);
            cases.len() - 1
        })
    };
    let mut wants: Vec<Want> = Vec::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        let spec = &specs[ci];
        let s0 = delay_tables(c).filter_map(|t| t.index_1.first().copied()).reduce(f64::min);
        let l0 = delay_tables(c).filter_map(|t| t.index_2.first().copied()).reduce(f64::min);
        let (Some(s0), Some(l0)) = (s0, l0) else { continue };
        let ramp0 = s0 * tu * rps;
        for pin in &c.pins {
            for g in &pin.internal_power {
                match (&g.related_pin, pin.direction.as_str()) {
                    // output groups: one stimulus per edge, the one the timing group's
                    // cell_rise or cell_fall names; one run per entry
                    (Some(rel), "output") => {
                        let arc = output_arc(&pin.name, rel, &g.when);
                        for (kind, other) in [("rise_power", "fall_power"), ("fall_power", "rise_power")] {
                            let Some(tab) = table_of(g, kind) else { continue };
                            let r = spec
                                .timing
                                .iter()
                                .filter(|t| t.pin == pin.name && &t.related_pin == rel && t.when == g.when)
                                .find_map(|t| if kind == "rise_power" { t.cell_rise.clone() } else { t.cell_fall.clone() })
                                .with_context(|| format!("{}: no stimulus for {arc} {kind}", c.name))?;
                            let (st_name, _) = split_ref(&r)?;
                            let st = spec.stimulus(st_name)?;
                            let (erel, eto) = st.related()?;
                            for at in output_entries(tab, o.power_entries) {
                                let (slew, load) = (tab.index_1[at.0], tab.index_2[at.1]);
                                let win = stimulus_scale(c, spec, st_name, at, tu).with_context(|| format!("{}: no delay tables for stimulus {st_name}", c.name))?;
                                let k = add(Case {
                                    cell: ci,
                                    what: format!("{st_name} at slew {slew:.4} ns, load {load:.4} pF"),
                                    init: st.init.clone(),
                                    steps: st.steps.clone(),
                                    edges: vec![Edge { pin: erel.to_string(), to: eto, ramp: slew * tu * rps, win }],
                                    ramp0,
                                    load: load * cu,
                                    probes: st.probes.iter().map(|q| (q.pin.clone(), q.edge == "rise")).collect(),
                                    pre: cell_scale(c, s0, load, tu).context("no delay tables")?,
                                });
                                wants.push(Want {
                                    case: k,
                                    window: 0,
                                    share: st.probes.len() as f64,
                                    cell: c.name.clone(),
                                    arc: arc.clone(),
                                    entry_type: kind.to_string(),
                                    at: format!("[{}][{}]", at.0, at.1),
                                    lib: tab.values[at.0][at.1] * fj,
                                    swapped: table_of(g, other).and_then(|t| value_at(t, at)).map(|v| v * fj),
                                    tolerance: tol_out,
                                });
                            }
                        }
                    }
                    // input groups per `when`: the cell file's case, the pin toggled away and
                    // back at each compared slew in turn, in one run
                    (None, "input") => {
                        let Some(when) = &g.when else { continue };
                        let case = spec
                            .input_power
                            .iter()
                            .find(|ip| ip.pin == pin.name && &ip.when == when)
                            .with_context(|| format!("{}: no input_power case for pin {} when {when}", c.name, pin.name))?;
                        let start = *case.init.get(&pin.name).context("input_power init")?;
                        let start = case.steps.iter().fold(start, |l, s| s.get(&pin.name).copied().unwrap_or(l));
                        let away = 1 - start;
                        let Some(idx) = table_of(g, "rise_power").or(table_of(g, "fall_power")) else { continue };
                        // one run per slew, each from the DC state: a node isolated under
                        // reset settles over milliseconds, so an earlier toggle in the same run
                        // would leave it elsewhere
                        for i in input_entries(idx, o.power_entries) {
                            let slew = idx.index_1[i];
                            let win = cell_scale(c, slew, l0, tu).context("no delay tables")?;
                            let k = add(Case {
                                cell: ci,
                                what: format!("pin {} when {} at slew {slew:.4} ns", pin.name, when),
                                init: case.init.clone(),
                                steps: case.steps.clone(),
                                edges: [away, start].iter().map(|&to| Edge { pin: pin.name.clone(), to, ramp: slew * tu * rps, win }).collect(),
                                ramp0,
                                load: 0.0,
                                probes: vec![],
                                pre: cell_scale(c, s0, l0, tu).context("no delay tables")?,
                            });
                            for (kind, other) in [("rise_power", "fall_power"), ("fall_power", "rise_power")] {
                                let Some(tab) = table_of(g, kind) else { continue };
                                wants.push(Want {
                                    case: k,
                                    window: if (kind == "rise_power") == (away == 1) { 0 } else { 1 },
                                    share: 1.0,
                                    cell: c.name.clone(),
                                    arc: input_arc(&pin.name, when),
                                    entry_type: format!("input {kind}"),
                                    at: format!("[{i}]"),
                                    lib: tab.values[0][i] * fj,
                                    swapped: table_of(g, other).and_then(|t| t.values.first()?.get(i).copied()).map(|v| v * fj),
                                    tolerance: tol_in,
                                });
                            }
                        }
                    }
                    _ => {}
                }
            }
        }
    }
    drop(add);

    // the runs, widened where an output did not complete its edge
    let netlist = setup.netlist.display().to_string();
    // per run: each window's energy and its change over the window's last quarter (J)
    let mut energy: BTreeMap<usize, (Vec<f64>, Vec<f64>)> = BTreeMap::new();
    let mut pending: Vec<usize> = (0..cases.len()).collect();
    let mut widen = 1.0;
    let mut why: BTreeMap<usize, String> = BTreeMap::new();
    for attempt in 0..=MAX_WIDEN {
        if pending.is_empty() {
            break;
        }
        let mut jobs = Vec::new();
        for &k in &pending {
            let cs = &cases[k];
            let spec = &specs[cs.cell];
            let ports = subckt_ports(&setup.netlist, &spec.cell)?;
            let text = cs.deck(spec, &ports, p, &netlist, widen)?;
            jobs.push(DeckJob {
                label: format!("power check {} {} (try {})", spec.cell, cs.what, attempt + 1),
                key: setup.inputs.key(&text),
                text,
                expected_points: 1,
            });
        }
        let (outs, _) = run_decks(&setup.kit, &o.cache, &jobs, o.jobs, "check power runs")?;
        let mut still = Vec::new();
        for (&k, out) in pending.iter().zip(outs) {
            let cs = &cases[k];
            let Some(m) = parse(&out.results, cs.edges.len(), cs.probes.len()) else {
                why.insert(k, format!("no result ({})", out.deck_path().display()));
                still.push(k);
                continue;
            };
            let (_, wins) = cs.times(widen);
            // the probes leave their old rail and reach the new one inside the window
            let moved = cs.probes.iter().zip(&m.levels).all(|((_, rise), (a, b))| {
                let (from, to) = if *rise { (0.0, p.vdd) } else { (p.vdd, 0.0) };
                (a - from).abs() < 0.1 * p.vdd && (b - to).abs() < 0.1 * p.vdd
            });
            if !moved {
                why.insert(k, format!("an output did not complete its edge ({})", out.deck_path().display()));
            }
            // each window's energy (J), and its change over the window's last quarter
            let energy_of = |q: f64, i: f64, len: f64| -p.vdd * (q - i * len);
            let e: Vec<f64> = m.windows.iter().zip(&wins).map(|(w, (_, len, _))| energy_of(w[0], w[1], *len)).collect();
            let de: Vec<f64> = m.windows.iter().zip(&wins).zip(&e).map(|((w, (_, _, part)), e)| (e - energy_of(w[2], w[3], *part)).abs()).collect();
            // the first window less the rising loads' C V^2, as Vdd times the charge each took
            let mut e = e;
            if let Some(e0) = e.first_mut() {
                *e0 -= cs.probes.iter().zip(&m.loads).filter(|((_, rise), _)| *rise).map(|(_, c)| p.vdd * c).sum::<f64>();
            }
            if moved {
                energy.insert(k, (e, de));
            } else {
                still.push(k);
            }
        }
        pending = still;
        widen *= 4.0;
    }
    if let Some(&k) = pending.first() {
        let cs = &cases[k];
        bail!(
            "power check of {} {} at {}: {}, even with a {}x wider window",
            specs[cs.cell].cell,
            cs.what,
            p,
            why.get(&k).cloned().unwrap_or_default(),
            4usize.pow(MAX_WIDEN as u32)
        );
    }
    Ok(wants
        .into_iter()
        .map(|w| Compared {
            reference: energy[&w.case].0[w.window] / w.share / eu,
            // where the energy still moves with the window (a node settling by leakage has no
            // settled end), a window of another length moves it by a multiple of that: this
            // entry's floor widens to it (spec check.power_tail_multiple)
            tolerance: match w.tolerance {
                Tolerance::Absolute { abs, fraction } => {
                    let de = &energy[&w.case].1;
                    let moving = de[w.window].max(if w.window > 0 { de[w.window - 1] } else { 0.0 });
                    Tolerance::Absolute { abs: abs.max(tail_multiple() * moving / w.share / eu), fraction }
                }
                t => t,
            },
            cell: w.cell,
            arc: w.arc,
            entry_type: w.entry_type,
            at: w.at,
            lib: w.lib,
            swapped: w.swapped,
            unit: "fJ",
        })
        .collect())
}

// ---- planted faults (zetherm faults --entry-lib) ----

fn output_group<'a>(lib: &'a mut Library, cell: &str, pin: &str, related: &str) -> Result<&'a mut InternalPower> {
    let c = lib.cells.iter_mut().find(|c| c.name == cell).with_context(|| format!("{cell} missing"))?;
    let p = c.pins.iter_mut().find(|p| p.name == pin).with_context(|| format!("{cell} pin {pin} missing"))?;
    p.internal_power
        .iter_mut()
        .find(|g| g.related_pin.as_deref() == Some(related) && g.when.is_none())
        .with_context(|| format!("no {cell} {related}->{pin} internal_power group"))
}

/// sg13g2_dfrbpq_1 CLK->Q fall_power written twice as large.
pub fn plant_output_power_x2(lib: &mut Library) -> Result<Planted> {
    let g = output_group(lib, "sg13g2_dfrbpq_1", "Q", "CLK")?;
    let t = g.tables.iter_mut().find(|t| t.kind == "fall_power" && !t.table.is_scalar()).context("no fall_power table")?;
    t.table.values.iter_mut().flatten().for_each(|x| *x *= 2.0);
    Ok(Planted {
        fault: "sg13g2_dfrbpq_1 CLK->Q fall_power written x2".into(),
        arc: output_arc("Q", "CLK", &None),
        what: vec!["fall_power".into()],
    })
}

/// sg13g2_slgcp_1 CLK->GCLK rise_power and fall_power swapped: they differ by more than twice the
/// tolerance at every compared entry, or the fault is refused as of no use (dfrbpq_1 CLK->Q,
/// 2.4% apart at [0][0] at tt 1.2 V 25 C, is such an arc: a swap there writes a value within the
/// tolerance of the truth).
pub fn plant_output_power_swap(lib: &mut Library) -> Result<Planted> {
    let (cell, pin, related) = ("sg13g2_slgcp_1", "GCLK", "CLK");
    let tol = match lib_tolerance(Side::Output, lib) {
        Tolerance::Relative(f) => f,
        Tolerance::Absolute { fraction, .. } => fraction,
    };
    let g = output_group(lib, cell, pin, related)?;
    let (r, f) = (table_of(g, "rise_power").context("no rise_power")?, table_of(g, "fall_power").context("no fall_power")?);
    let differ = output_entries(r, DEFAULT_ENTRIES).iter().map(|&(i, j)| ((r.values[i][j] - f.values[i][j]) / f.values[i][j]).abs()).fold(f64::INFINITY, f64::min);
    if differ <= 2.0 * tol {
        bail!("{cell} {related}->{pin} rise_power and fall_power differ by only {:.1}% at a compared entry: no use for the swap fault", differ * 100.0);
    }
    for t in g.tables.iter_mut() {
        t.kind = match t.kind.as_str() {
            "rise_power" => "fall_power".into(),
            "fall_power" => "rise_power".into(),
            k => k.into(),
        };
    }
    Ok(Planted {
        fault: format!("{cell} {related}->{pin} rise_power and fall_power swapped (at least {:.0}% apart at the compared entries)", differ * 100.0),
        arc: output_arc(pin, related, &None),
        what: vec!["rise_power".into(), "fall_power".into()],
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An entry of `side` at 1.2 V (fJ) written `lib` against `reference`.
    fn entry(side: Side, lib: f64, reference: f64) -> Compared {
        Compared {
            cell: "c".into(),
            arc: "a".into(),
            entry_type: "t".into(),
            at: "[0][0]".into(),
            lib,
            reference,
            swapped: None,
            tolerance: tolerance(side, 1.2),
            unit: "fJ",
        }
    }

    fn limits(side: Side) -> (f64, f64) {
        match tolerance(side, 1.2) {
            Tolerance::Absolute { abs, fraction } => (fraction, abs),
            Tolerance::Relative(f) => (f, 0.0),
        }
    }

    /// (written, reference, in tolerance) just past and just inside the limit, above and below
    /// the reference: on a 20 fJ entry (the fraction decides) and on a near-zero 0.01 fJ entry
    /// (the floor decides).
    fn cases(side: Side) -> Vec<(f64, f64, bool)> {
        let (f, a) = limits(side);
        let (r, z) = (20.0, 0.01);
        vec![
            (r * (1.0 + f * 1.01), r, false),
            (r * (1.0 - f * 1.01), r, false),
            (z + a * 1.01, z, false),
            (z - a * 1.01, z, false),
            (r * (1.0 + f * 0.99), r, true),
            (r * (1.0 - f * 0.99), r, true),
            (z + a * 0.99, z, true),
            (z - a * 0.99, z, true),
        ]
    }

    fn judge(side: Side, want: bool) {
        for (lib, reference, pass) in cases(side).into_iter().filter(|c| c.2 == want) {
            let e = entry(side, lib, reference);
            assert_eq!(e.pass(), pass, "{side:?}: {lib} against {reference}, allowed {}", e.allowed());
        }
    }

    #[test]
    fn past_limit_check_power_output_each_side() {
        judge(Side::Output, false);
    }

    #[test]
    fn within_limit_check_power_output_each_side() {
        judge(Side::Output, true);
    }

    #[test]
    fn past_limit_check_power_input_each_side() {
        judge(Side::Input, false);
    }

    #[test]
    fn within_limit_check_power_input_each_side() {
        judge(Side::Input, true);
    }

    /// The floor scales with Vdd^2 (a charge-equivalent capacitance), so it means the same at
    /// every supply.
    #[test]
    fn the_floor_is_a_capacitance_times_vdd_squared() {
        let a = |v: f64| match tolerance(Side::Input, v) {
            Tolerance::Absolute { abs, .. } => abs,
            Tolerance::Relative(_) => 0.0,
        };
        assert!((a(0.55) / a(1.2) - (0.55f64 / 1.2).powi(2)).abs() < 1e-12);
    }

    #[test]
    fn the_compared_entries_are_the_corners() {
        let t = Table { template: "t".into(), index_1: vec![1.0, 2.0, 3.0], index_2: vec![1.0, 2.0], values: vec![vec![0.0; 2]; 3] };
        assert_eq!(output_entries(&t, 2), vec![(0, 0), (2, 1)]);
        assert_eq!(output_entries(&t, 1), vec![(0, 0)]);
        let t1 = Table { template: "t".into(), index_1: vec![1.0, 2.0, 3.0], index_2: vec![], values: vec![vec![0.0; 3]] };
        assert_eq!(input_entries(&t1, 2), vec![0, 2]);
        assert_eq!(input_entries(&t1, 1), vec![0]);
    }
}
