//! `zetherm check`, leakage and pin capacitance against independent simulations.
//!
//! - **Leakage** (`leakage_power` per `when` state, `cell_leakage_power` their mean): per cell one
//!   plain netlist (`templates/check_leakage.sp`), one block per leakage state of the cell file.
//!   A state reached through `steps` is driven there by absolute PWL inputs; every net's voltage
//!   at the end of that run becomes the target of a holding conductance, and the DC operating
//!   point is solved by a sweep of that conductance from strong (the net pinned: a unique
//!   solution inside the stored state's basin, as a `.nodeset` gives) down to zero, each point
//!   started from the last. At zero the holders carry nothing and the solution is the cell's own
//!   steady state: no time constant to wait for, where the characterisation
//!   (templates/leakage.sp) holds a transient until the supply current stops moving over two
//!   decades of time. A state its inputs alone set is the `op` at those inputs. The outputs the
//!   `when` names must be at their levels (the state held), else the check fails naming it.
//! - **Pin capacitance** (`rise_capacitance`, `fall_capacitance` and `capacitance`, their mean):
//!   per cell one plain netlist (`templates/check_pincap.sp`), one block per capacitance state of
//!   the cell file: the pin switches away at the smallest slew of the cell's tables and,
//!   [`PINCAP_GAP_WINDOWS`] windows later, back, and the charge its plain voltage source delivers
//!   over the README's window (two ramps and [`PINCAP_SETTLE_DELAYS`] nominal delays from the
//!   switch's start) is divided by Vdd: the README's definition, measured with another source (a
//!   voltage source, not a B-source on the supply), another integrator setting, its own time
//!   grid and drive slots. Window and gap are part of the definition: a pin whose switch leaves
//!   an internal node drifting in subthreshold keeps drawing charge as ln t, and the switch
//!   back draws more the longer the pin was away.
//!
//! None of these decks shares leakage.sp, pincap.sp or common_*.sp. Their time scale is the
//! cell's delay tables (the median of the smallest-slew, smallest-load entries, rounded up on a
//! 1-2-5 scale so that a fault planted into one table does not move it), never a leakage or
//! capacitance value.

use anyhow::{Result, anyhow, bail};
use serde::Serialize;
use std::collections::BTreeMap;

use super::check::CheckOptions;
use super::compare::same_state;
use super::entry::{Compared, Tolerance};
use crate::cell::{CellSpec, Levels};
use crate::characterize::Setup;
use crate::deck::stimulus::{PINCAP_GAP_WINDOWS, PINCAP_SETTLE_DELAYS};
use crate::deck::{guess_delay, render, sp};
use crate::kit::netlist::subckt_ports;
use crate::liberty::{Cell, Library};
use crate::point::OperatingPoint;
use crate::sim::{DeckJob, run_decks};

/// Tolerance of a leakage state and of cell_leakage_power against the DC operating point.
pub fn leakage_tolerance() -> f64 {
    crate::spec::limits().check.leakage.value
}
/// Tolerance of a pin capacitance against the charge its source delivers.
pub fn capacitance_tolerance() -> f64 {
    crate::spec::limits().check.capacitance.value
}

/// The arc a leakage state's row is named by.
pub fn leakage_arc(when: &str) -> String {
    format!("leakage when {when}")
}
/// The arc of cell_leakage_power's row.
pub const CELL_LEAKAGE_ARC: &str = "cell leakage";
/// The arc of a pin's rows (capacitance and the structure checks of the pin).
pub fn pin_arc(pin: &str) -> String {
    format!("pin {pin}")
}

/// The smallest of 1, 2, 5 x 10^n at least `x` (x > 0).
pub fn round_125(x: f64) -> f64 {
    let e = x.log10().floor();
    let base = 10f64.powf(e);
    for m in [1.0, 2.0, 5.0, 10.0] {
        if m * base >= x * (1.0 - 1e-12) {
            return m * base;
        }
    }
    10.0 * base
}

/// The drive slot of a cell's decks (s): 20 x the median of its delay tables' first entries
/// (smallest slew and load), on the 1-2-5 scale. None when the cell has no delay table.
pub fn slot_of(cell: &Cell, time_s: f64) -> Option<f64> {
    let mut v: Vec<f64> = cell
        .arcs()
        .flat_map(|(_, t)| t.tables.iter())
        .filter(|nt| nt.kind == "cell_rise" || nt.kind == "cell_fall")
        .filter_map(|nt| nt.table.values.first().and_then(|r| r.first()).copied())
        .filter(|x| x.is_finite() && *x > 0.0)
        .collect();
    if v.is_empty() {
        return None;
    }
    v.sort_by(f64::total_cmp);
    Some(round_125(20.0 * v[v.len() / 2] * time_s))
}

/// The smallest input slew of the cell's delay tables (library unit).
fn slew_min(cell: &Cell) -> Option<f64> {
    cell.arcs()
        .flat_map(|(_, t)| t.tables.iter())
        .filter(|nt| nt.kind == "cell_rise" || nt.kind == "cell_fall")
        .flat_map(|nt| nt.table.index_1.iter().copied())
        .reduce(f64::min)
}

/// The nets inside `.subckt cell` that are not its ports (lower case, as ngspice names them).
pub fn internal_nets(text: &str, cell: &str) -> Option<Vec<String>> {
    // join continuation lines
    let mut lines: Vec<String> = Vec::new();
    for l in text.lines() {
        match l.trim_start().strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.last_mut().unwrap();
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(l.to_string()),
        }
    }
    let mut inside = false;
    let mut ports: Vec<String> = Vec::new();
    let mut nets: Vec<String> = Vec::new();
    for l in &lines {
        let t: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = t.first() else { continue };
        if first.eq_ignore_ascii_case(".subckt") {
            inside = t.get(1) == Some(&cell);
            if inside {
                ports = t[2..].iter().filter(|s| !s.contains('=')).map(|s| s.to_ascii_lowercase()).collect();
            }
            continue;
        }
        if !inside {
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            return Some(nets);
        }
        if first.starts_with('*') {
            continue;
        }
        // an instance: its nodes are the tokens before the model or subckt name (the last
        // token without '=')
        let plain: Vec<&str> = t.iter().copied().take_while(|s| !s.contains('=')).collect();
        if plain.len() < 3 {
            continue;
        }
        let c = first.chars().next().unwrap().to_ascii_lowercase();
        let nodes = match c {
            'x' => &plain[1..plain.len() - 1],
            'm' => &plain[1..plain.len().min(5)],
            'r' | 'c' | 'd' => &plain[1..3],
            _ => continue,
        };
        for n in nodes {
            let n = n.to_ascii_lowercase();
            if n != "0" && !ports.contains(&n) && !nets.contains(&n) {
                nets.push(n);
            }
        }
    }
    None
}

/// The output literals of a `when`: `D&!GATE&Q` -> Q at 1.
fn named_outputs(spec: &CellSpec, when: &str) -> Vec<(String, u8)> {
    when.split(['&', '*'])
        .map(|s| s.trim().trim_matches(|c| c == '(' || c == ')').trim())
        .filter_map(|lit| {
            let (n, l) = lit.strip_prefix('!').map_or((lit, 1u8), |n| (n.trim(), 0u8));
            spec.outputs().any(|p| p.name == n).then(|| (n.to_string(), l))
        })
        .collect()
}

#[derive(Serialize)]
struct Src {
    pin: String,
    pwl: String,
    dc: String,
}

#[derive(Serialize)]
struct Block {
    k: usize,
    /// driven through `steps` (else the state is the DC operating point at its inputs)
    drive: bool,
    when: String,
    pin: String,
    sources: Vec<Src>,
    outputs: Vec<String>,
    tstep: String,
    tstop: String,
    tmax: String,
    ta: String,
    tb: String,
    ta_end: String,
    tb_end: String,
}

#[derive(Serialize)]
struct Ctx {
    cell: String,
    corner: String,
    vdd: String,
    temp: String,
    cell_netlist: String,
    slot_ns: String,
    inputs: Vec<String>,
    ports: Vec<String>,
    holders: Vec<String>,
    ghold: String,
    states: Vec<Block>,
}

/// Deck ports: supplies to `vdd` and ground, pins to `p_<pin>`.
fn deck_ports(ports: &[String]) -> Vec<String> {
    ports
        .iter()
        .map(|p| match p.as_str() {
            "VDD" | "VPWR" => "vdd".into(),
            "VSS" | "VGND" => "0".into(),
            other => format!("p_{}", other.to_ascii_lowercase()),
        })
        .collect()
}

/// A PWL over input levels: starts at `init`, step j at (j+1) x slot with ramp `ramp0`, then
/// `extra` (time, ramp, level) edges; with the level it ends at.
fn pwl(init: u8, steps: &[Option<u8>], slot: f64, ramp0: f64, extra: &[(f64, f64, u8)], vdd: f64) -> (String, u8) {
    let mut level = init;
    let mut pts = vec![(0.0, level)];
    let mut push = |t: f64, r: f64, v: u8, level: &mut u8| {
        if v != *level {
            pts.push((t, *level));
            pts.push((t + r, v));
            *level = v;
        }
    };
    for (j, s) in steps.iter().enumerate() {
        if let Some(v) = s {
            push((j + 1) as f64 * slot, ramp0, *v, &mut level);
        }
    }
    for (t, r, v) in extra {
        push(*t, *r, *v, &mut level);
    }
    let text = pts.iter().map(|(t, v)| format!("{} {}", sp(*t), sp(*v as f64 * vdd))).collect::<Vec<_>>().join(" ");
    (text, level)
}

#[allow(clippy::too_many_arguments)]
fn sources(spec: &CellSpec, init: &Levels, steps: &[Levels], slot: f64, ramp0: f64, extra: &[(&str, f64, f64, u8)], vdd: f64) -> Result<Vec<Src>> {
    let mut v = Vec::new();
    for p in spec.inputs() {
        let i = *init.get(&p.name).ok_or_else(|| anyhow!("{}: a state's init does not set {}", spec.cell, p.name))?;
        let st: Vec<Option<u8>> = steps.iter().map(|s| s.get(&p.name).copied()).collect();
        let ex: Vec<(f64, f64, u8)> = extra.iter().filter(|e| e.0 == p.name).map(|e| (e.1, e.2, e.3)).collect();
        let (text, last) = pwl(i, &st, slot, ramp0, &ex, vdd);
        v.push(Src { pin: p.name.to_ascii_lowercase(), pwl: text, dc: sp(last as f64 * vdd) });
    }
    Ok(v)
}

struct CellPlan<'a> {
    ci: usize,
    spec: &'a CellSpec,
    ports: Vec<String>,
    slot: f64,
    ramp0: f64,
}

fn plans<'a>(lib: &Library, specs: &'a [CellSpec], setup: &Setup, want: impl Fn(&Cell, &CellSpec) -> bool) -> Result<Vec<CellPlan<'a>>> {
    let tu = lib.header.units.time_s;
    let th = &lib.header.thresholds;
    let rps = th.slew_derate / ((th.slew_upper_rise - th.slew_lower_rise) / 100.0);
    // a cell without delay tables takes the library's median slot and its smallest slew
    let lib_slot = {
        let mut v: Vec<f64> = lib.cells.iter().filter_map(|c| slot_of(c, tu)).collect();
        v.sort_by(f64::total_cmp);
        v.get(v.len() / 2).copied()
    };
    let lib_slew = lib.cells.iter().filter_map(slew_min).reduce(f64::min);
    let mut v = Vec::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        let spec = &specs[ci];
        if !want(c, spec) {
            continue;
        }
        let slot = slot_of(c, tu).or(lib_slot).ok_or_else(|| anyhow!("{}: no delay table to set the check's time scale", c.name))?;
        let lo = slew_min(c).or(lib_slew).ok_or_else(|| anyhow!("{}: no delay table to set the check's slews", c.name))?;
        v.push(CellPlan { ci, spec, ports: subckt_ports(&setup.netlist, &spec.cell)?, slot, ramp0: lo * tu * rps });
    }
    Ok(v)
}

fn ctx(pl: &CellPlan, p: &OperatingPoint, setup: &Setup, holders: Vec<String>, states: Vec<Block>) -> Ctx {
    Ctx {
        cell: pl.spec.cell.clone(),
        corner: p.corner.to_string(),
        vdd: sp(p.vdd),
        temp: format!("{}", p.temp),
        cell_netlist: setup.netlist.display().to_string(),
        slot_ns: format!("{:.4}", pl.slot * 1e9),
        inputs: pl.spec.inputs().map(|q| q.name.to_ascii_lowercase()).collect(),
        ports: deck_ports(&pl.ports),
        holders,
        ghold: "1e-3".into(),
        states,
    }
}

fn job(setup: &Setup, label: String, text: String) -> DeckJob {
    DeckJob { label, key: setup.inputs.key(&text), text, expected_points: 0 }
}

/// `name = value` lines of ngspice's `print`.
fn printed(text: &str) -> BTreeMap<String, f64> {
    text.lines()
        .filter_map(|l| l.split_once(" = "))
        .filter_map(|(n, v)| v.trim().parse::<f64>().ok().map(|v| (n.trim().to_string(), v)))
        .collect()
}

/// The leakage of every state of the cell file of every cell whose Liberty holds leakage
/// groups, at the DC operating point (W), per cell index and state index of the cell file.
pub fn reference_leakage(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup) -> Result<BTreeMap<(usize, usize), f64>> {
    let plans = plans(lib, specs, setup, |c, s| !c.leakage_power.is_empty() && !s.leakage.is_empty())?;
    let text = std::fs::read_to_string(&setup.netlist)?;
    let mut jobs = Vec::new();
    for pl in &plans {
        let inner = internal_nets(&text, &pl.spec.cell).ok_or_else(|| anyhow!("no .subckt {} in {}", pl.spec.cell, setup.netlist.display()))?;
        // every net but the driven inputs and the supplies is held: the outputs and the
        // cell's internal nets
        let mut holders: Vec<String> = pl.spec.outputs().map(|q| format!("p_{}", q.name.to_ascii_lowercase())).collect();
        holders.extend(inner.iter().map(|n| format!("xdut.{n}")));
        let mut states = Vec::new();
        for (k, c) in pl.spec.leakage.iter().enumerate() {
            let tstop = (c.steps.len() + 2) as f64 * pl.slot;
            states.push(Block {
                k,
                drive: !c.steps.is_empty(),
                when: c.when.clone(),
                pin: String::new(),
                sources: sources(pl.spec, &c.init, &c.steps, pl.slot, pl.ramp0, &[], p.vdd)?,
                outputs: named_outputs(pl.spec, &c.when).into_iter().map(|(q, _)| q.to_ascii_lowercase()).collect(),
                tstep: sp(tstop / 1000.0),
                tstop: sp(tstop),
                tmax: sp(pl.slot / 10.0),
                ta: String::new(),
                tb: String::new(),
                ta_end: String::new(),
                tb_end: String::new(),
            });
        }
        let text = render("check_leakage.sp", &ctx(pl, p, setup, holders, states))?;
        jobs.push(job(setup, format!("check leakage {} at {p}", pl.spec.cell), text));
    }
    let (outs, _) = run_decks(&setup.kit, &o.cache, &jobs, o.jobs, "check leakage")?;
    let mut refs = BTreeMap::new();
    for (pl, out) in plans.iter().zip(&outs) {
        let vals = printed(&out.results);
        let deck = out.deck_path();
        for (k, c) in pl.spec.leakage.iter().enumerate() {
            let w = vals.get(&format!("l_{k}")).copied();
            let g = vals.get(&format!("g_{k}")).copied();
            let w = match (w, g) {
                (Some(w), Some(g)) if g == 0.0 && w.is_finite() && w > 0.0 => w,
                _ => bail!(
                    "check leakage of {} at {p}: state {} has no DC solution at zero holder conductance (leakage {w:?} W, g {g:?}); deck {}",
                    pl.spec.cell,
                    c.when,
                    deck.display()
                ),
            };
            for (q, level) in named_outputs(pl.spec, &c.when) {
                let v = vals.get(&format!("o_{k}_{}", q.to_ascii_lowercase())).copied().unwrap_or(f64::NAN);
                if !((level == 1 && v > 0.5 * p.vdd) || (level == 0 && v < 0.5 * p.vdd)) {
                    bail!("check leakage of {} at {p}: state {} did not hold ({q} at {v} V); deck {}", pl.spec.cell, c.when, deck.display());
                }
            }
            refs.insert((pl.ci, k), w);
        }
    }
    Ok(refs)
}

/// Every written leakage_power state and cell_leakage_power against the DC operating point.
pub fn leakage(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup) -> Result<Vec<Compared>> {
    Ok(judge_leakage(lib, specs, &reference_leakage(o, lib, p, specs, setup)?))
}

/// Every written leakage_power state and cell_leakage_power against the leakage of each state
/// (`refs`, W, as [`reference_leakage`] gives it; cell_leakage_power's reference is the mean of
/// the cell's). No simulation: the judgement alone.
pub fn judge_leakage(lib: &Library, specs: &[CellSpec], refs: &BTreeMap<(usize, usize), f64>) -> Vec<Compared> {
    let unit = lib.header.units.leakage_power_w;
    let tol = Tolerance::Relative(leakage_tolerance());
    let mut v = Vec::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        if c.leakage_power.is_empty() {
            continue;
        }
        let spec = &specs[ci];
        let mut sum = 0.0;
        let mut n = 0usize;
        for l in &c.leakage_power {
            // the state of the cell file this group names; a group naming none has no reference
            let k = spec.leakage.iter().position(|s| same_state(&s.when, &l.when));
            let reference = k.and_then(|k| refs.get(&(ci, k))).map_or(f64::NAN, |w| w / unit);
            sum += reference;
            n += 1;
            // a swap fault writes another state's value here: the closest one
            let swapped = c
                .leakage_power
                .iter()
                .filter(|x| !same_state(&x.when, &l.when))
                .map(|x| x.value)
                .min_by(|a, b| (a - l.value).abs().total_cmp(&(b - l.value).abs()));
            v.push(Compared {
                cell: c.name.clone(),
                arc: leakage_arc(&l.when),
                entry_type: "leakage_power".into(),
                at: l.when.clone(),
                lib: l.value,
                reference,
                swapped,
                tolerance: tol,
                unit: "pW",
            });
        }
        // the mean over the states
        v.push(Compared {
            cell: c.name.clone(),
            arc: CELL_LEAKAGE_ARC.into(),
            entry_type: "cell_leakage_power".into(),
            at: format!("mean of {n} states"),
            lib: c.cell_leakage_power.unwrap_or(f64::NAN),
            reference: if n > 0 { sum / n as f64 } else { f64::NAN },
            swapped: None,
            tolerance: tol,
            unit: "pW",
        });
    }
    v
}

/// Per cell index and input pin: (rise, fall) capacitance in F from the charge its source delivers.
pub fn reference_capacitance(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup) -> Result<BTreeMap<(usize, String), (f64, f64)>> {
    let plans = plans(lib, specs, setup, |c, s| c.pins.iter().any(|q| q.rise_capacitance.is_some() || q.fall_capacitance.is_some()) && !s.capacitance.is_empty())?;
    let mut jobs = Vec::new();
    for pl in &plans {
        let mut states = Vec::new();
        for (k, c) in pl.spec.capacitance.iter().enumerate() {
            let lvl = crate::cell::level_after(&c.pin, &c.init, &c.steps).ok_or_else(|| anyhow!("{}: capacitance case {} does not set its pin", pl.spec.cell, c.pin))?;
            // away one slot after the last step; each switch integrated over the README's
            // window (two ramps and PINCAP_SETTLE_DELAYS nominal delays from its start); back
            // PINCAP_GAP_WINDOWS windows later (both part of the definition)
            let ta = (c.steps.len() + 1) as f64 * pl.slot;
            let win = 2.0 * pl.ramp0 + PINCAP_SETTLE_DELAYS * guess_delay(p.vdd, p.temp);
            let gap = PINCAP_GAP_WINDOWS * win;
            let (tb, tstop) = (ta + gap, ta + gap + 2.0 * win);
            let extra = [(c.pin.as_str(), ta, pl.ramp0, 1 - lvl), (c.pin.as_str(), tb, pl.ramp0, lvl)];
            states.push(Block {
                k,
                drive: true,
                when: String::new(),
                pin: c.pin.to_ascii_lowercase(),
                sources: sources(pl.spec, &c.init, &c.steps, pl.slot, pl.ramp0, &extra, p.vdd)?,
                outputs: vec![],
                tstep: sp(tstop / 1000.0),
                tstop: sp(tstop),
                // a maximum step of a hundredth of a slot and a twentieth of the window (the
                // ramps' corners are breakpoints, where the step starts small)
                tmax: sp(pl.slot / 100.0),
                ta: sp(ta),
                tb: sp(tb),
                ta_end: sp(ta + win),
                tb_end: sp(tb + win),
            });
        }
        let text = render("check_pincap.sp", &ctx(pl, p, setup, vec![], states))?;
        jobs.push(job(setup, format!("check capacitance {} at {p}", pl.spec.cell), text));
    }
    let (outs, _) = run_decks(&setup.kit, &o.cache, &jobs, o.jobs, "check capacitance")?;
    let mut refs = BTreeMap::new();
    for (pl, out) in plans.iter().zip(&outs) {
        for (k, c) in pl.spec.capacitance.iter().enumerate() {
            let line = out
                .results
                .lines()
                .map(|l| l.split_whitespace().collect::<Vec<&str>>())
                .find(|t| t.len() == 4 && t[0] == "C" && t[1] == k.to_string());
            let (qa, qb) = match line.map(|t| (t[2].parse::<f64>(), t[3].parse::<f64>())) {
                Some((Ok(a), Ok(b))) => (a, b),
                _ => bail!("check capacitance of {} pin {} at {p}: no charge measured; deck {}", pl.spec.cell, c.pin, out.deck_path().display()),
            };
            let lvl = crate::cell::level_after(&c.pin, &c.init, &c.steps).unwrap();
            // the first switch goes away from the level the steps leave
            let (qr, qf) = if lvl == 0 { (qa, qb) } else { (qb, qa) };
            let (r, f) = (qr.abs() / p.vdd, qf.abs() / p.vdd);
            if !(r > 0.0 && f > 0.0 && r.is_finite() && f.is_finite()) {
                bail!("check capacitance of {} pin {} at {p}: no charge measured ({qa}, {qb}); deck {}", pl.spec.cell, c.pin, out.deck_path().display());
            }
            refs.insert((pl.ci, c.pin.clone()), (r, f));
        }
    }
    Ok(refs)
}

/// Every written input-pin capacitance (rise, fall and their mean) against the charge its source delivers.
pub fn capacitance(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup) -> Result<Vec<Compared>> {
    Ok(judge_capacitance(lib, &reference_capacitance(o, lib, p, specs, setup)?))
}

/// Every written input-pin capacitance (rise, fall and their mean) against the (rise, fall)
/// capacitance of each pin (`refs`, F, as [`reference_capacitance`] gives it). No simulation:
/// the judgement alone.
pub fn judge_capacitance(lib: &Library, refs: &BTreeMap<(usize, String), (f64, f64)>) -> Vec<Compared> {
    let cu = lib.header.units.cap_f;
    let tol = Tolerance::Relative(capacitance_tolerance());
    let mut v = Vec::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        for pin in c.pins.iter().filter(|q| q.direction == "input") {
            let r = refs.get(&(ci, pin.name.clone())).map(|(r, f)| (r / cu, f / cu));
            let (rr, rf) = r.unwrap_or((f64::NAN, f64::NAN));
            let mut add = |entry: &str, lib_v: Option<f64>, reference: f64, swapped: Option<f64>| {
                if let Some(x) = lib_v {
                    v.push(Compared {
                        cell: c.name.clone(),
                        arc: pin_arc(&pin.name),
                        entry_type: entry.into(),
                        at: "the cell file's state".into(),
                        lib: x,
                        reference,
                        swapped,
                        tolerance: tol,
                        unit: "pF",
                    });
                }
            };
            add("rise_capacitance", pin.rise_capacitance, rr, pin.fall_capacitance);
            add("fall_capacitance", pin.fall_capacitance, rf, pin.rise_capacitance);
            add("capacitance", pin.capacitance, 0.5 * (rr + rf), None);
        }
    }
    v
}

/// Planted fault: the largest leakage state of the first cell with two or more (the faults'
/// cell sg13g2_dfrbpq_1 when the library holds it) written with the smallest state's value.
pub fn plant_leakage_swap(lib: &mut Library) -> Result<super::faults::Planted> {
    let pick = lib.cells.iter().position(|c| c.name == super::faults::CELL && c.leakage_power.len() > 1).or_else(|| lib.cells.iter().position(|c| c.leakage_power.len() > 1));
    let c = &mut lib.cells[pick.ok_or_else(|| anyhow!("no cell with two leakage states"))?];
    let hi = (0..c.leakage_power.len()).max_by(|&a, &b| c.leakage_power[a].value.total_cmp(&c.leakage_power[b].value)).unwrap();
    let lo = (0..c.leakage_power.len()).min_by(|&a, &b| c.leakage_power[a].value.total_cmp(&c.leakage_power[b].value)).unwrap();
    let (w, from, v0, v1) = (c.leakage_power[hi].when.clone(), c.leakage_power[lo].when.clone(), c.leakage_power[hi].value, c.leakage_power[lo].value);
    c.leakage_power[hi].value = v1;
    Ok(super::faults::Planted {
        fault: format!("{} leakage when {w} given the value of {from} ({v1} pW for {v0} pW)", c.name),
        arc: leakage_arc(&w),
        what: vec!["leakage_power".into()],
    })
}

/// Planted fault: one input pin's capacitance (and its rise and fall values) x2.
pub fn plant_capacitance_x2(lib: &mut Library) -> Result<super::faults::Planted> {
    let pick = lib.cells.iter().position(|c| c.name == super::faults::CELL).unwrap_or(0);
    let c = lib.cells.get_mut(pick).ok_or_else(|| anyhow!("empty library"))?;
    let name = c.name.clone();
    let pin = c.pins.iter_mut().find(|q| q.direction == "input" && q.rise_capacitance.is_some()).ok_or_else(|| anyhow!("{name}: no input pin with capacitance"))?;
    for x in [&mut pin.capacitance, &mut pin.rise_capacitance, &mut pin.fall_capacitance] {
        if let Some(x) = x.as_mut() {
            *x *= 2.0;
        }
    }
    Ok(super::faults::Planted {
        fault: format!("{name} pin {} capacitance, rise_capacitance and fall_capacitance x2", pin.name),
        arc: pin_arc(&pin.name),
        what: vec!["capacitance".into(), "rise_capacitance".into(), "fall_capacitance".into()],
    })
}

#[cfg(test)]
mod tests {
    //! The leakage and capacitance decisions just past their limits (out) and just inside them
    //! (in), and the planted faults on the committed sample
    //! (tests/cases/gate_sample_tt_1p20V_25C.lib), no simulation.
    use super::*;
    use crate::liberty::read::read_library;

    fn sample() -> Library {
        read_library(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_sample_tt_1p20V_25C.lib")).unwrap()
    }

    fn compared(entry: &str, lib: f64, reference: f64, tol: f64) -> Compared {
        Compared {
            cell: "c".into(),
            arc: "a".into(),
            entry_type: entry.into(),
            at: "s".into(),
            lib,
            reference,
            swapped: None,
            tolerance: Tolerance::Relative(tol),
            unit: "pW",
        }
    }

    #[test]
    fn past_limit_check_leakage_state_just_outside_fails() {
        let t = leakage_tolerance();
        for sign in [1.0, -1.0] {
            assert!(!compared("leakage_power", 311.45 * (1.0 + sign * t * 1.02), 311.45, t).pass());
            assert!(!compared("cell_leakage_power", 329.89 * (1.0 + sign * t * 1.02), 329.89, t).pass());
        }
        assert!(!compared("leakage_power", f64::NAN, 311.45, t).pass());
    }

    #[test]
    fn within_limit_check_leakage_state_just_inside_passes() {
        let t = leakage_tolerance();
        for sign in [1.0, -1.0] {
            assert!(compared("leakage_power", 311.45 * (1.0 + sign * t * 0.98), 311.45, t).pass());
            assert!(compared("cell_leakage_power", 329.89 * (1.0 + sign * t * 0.98), 329.89, t).pass());
        }
    }

    #[test]
    fn past_limit_check_leakage_written_before_the_settle_fix_fails() {
        // dlhq_1 D&!GATE&Q at tt 1.2 V 25 C: 323.05 pW written by the 1%-between-quarters rule,
        // 311.448 pW settled; and the closest other state of the sample's dfrbpq_1 in its place
        let t = leakage_tolerance();
        assert!(!compared("leakage_power", 323.05, 311.4475, t).pass());
        let lib = sample();
        let c = lib.cell("sg13g2_dfrbpq_1").unwrap();
        for l in &c.leakage_power {
            let closest = c.leakage_power.iter().filter(|x| x.when != l.when).map(|x| x.value).min_by(|a, b| (a - l.value).abs().total_cmp(&(b - l.value).abs())).unwrap();
            let mut x = compared("leakage_power", l.value, l.value, t);
            x.swapped = Some(closest);
            assert!(x.swap_margin().unwrap() > 0.0, "{} swap margin {}", l.when, x.swap_margin().unwrap());
            assert!(x.scale_margin() > 0.0);
        }
    }

    #[test]
    fn past_limit_check_capacitance_just_outside_fails() {
        let t = capacitance_tolerance();
        for e in ["rise_capacitance", "fall_capacitance", "capacitance"] {
            for sign in [1.0, -1.0] {
                assert!(!compared(e, 0.003748 * (1.0 + sign * t * 1.02), 0.003748, t).pass());
            }
            assert!(!compared(e, 2.0 * 0.003748, 0.003748, t).pass());
        }
    }

    #[test]
    fn within_limit_check_capacitance_just_inside_passes() {
        let t = capacitance_tolerance();
        for e in ["rise_capacitance", "fall_capacitance", "capacitance"] {
            for sign in [1.0, -1.0] {
                assert!(compared(e, 0.003748 * (1.0 + sign * t * 0.98), 0.003748, t).pass());
            }
        }
    }

    #[test]
    fn the_planters_change_one_entry() {
        let base = sample();
        let mut l = base.clone();
        let p = plant_leakage_swap(&mut l).unwrap();
        let (a, b) = (base.cell("sg13g2_dfrbpq_1").unwrap(), l.cell("sg13g2_dfrbpq_1").unwrap());
        let changed: Vec<&str> = a.leakage_power.iter().zip(&b.leakage_power).filter(|(x, y)| x.value != y.value).map(|(x, _)| x.when.as_str()).collect();
        assert_eq!(changed.len(), 1);
        assert_eq!(p.arc, leakage_arc(changed[0]));
        assert_eq!(a.cell_leakage_power, b.cell_leakage_power);
        let mut l = base.clone();
        let p = plant_capacitance_x2(&mut l).unwrap();
        let pin = p.arc.strip_prefix("pin ").unwrap();
        let (x, y) = (base.cell("sg13g2_dfrbpq_1").unwrap().pin(pin).unwrap(), l.cell("sg13g2_dfrbpq_1").unwrap().pin(pin).unwrap());
        assert_eq!(y.rise_capacitance.unwrap(), 2.0 * x.rise_capacitance.unwrap());
        assert_eq!(y.fall_capacitance.unwrap(), 2.0 * x.fall_capacitance.unwrap());
    }

    #[test]
    fn slots_round_up_on_a_1_2_5_scale() {
        assert_eq!(round_125(1.6e-9), 2e-9);
        assert!((round_125(2.0e-9) - 2e-9).abs() < 1e-21);
        assert!((round_125(2.1e-9) - 5e-9).abs() < 1e-21);
        assert!((round_125(7e-9) - 1e-8).abs() < 1e-20);
    }

    #[test]
    fn the_slot_does_not_move_when_one_table_is_scaled() {
        let mut lib = sample();
        let tu = lib.header.units.time_s;
        let c = lib.cells.iter().position(|c| c.name == "sg13g2_dfrbpq_1").unwrap();
        let before = slot_of(&lib.cells[c], tu).unwrap();
        let t = lib.cells[c].pins.iter_mut().flat_map(|p| p.timings.iter_mut()).find(|t| t.timing_type == "rising_edge").unwrap();
        for nt in t.tables.iter_mut().filter(|n| n.kind == "cell_fall") {
            nt.table.values.iter_mut().flatten().for_each(|x| *x *= 2.0);
        }
        assert_eq!(slot_of(&lib.cells[c], tu).unwrap(), before);
    }

    #[test]
    fn internal_nets_skip_ports_and_parameters() {
        let t = ".subckt c Q D VDD VSS\nXP1 n1 D VDD VDD sg13_lv_pmos w=1u\n+ l=130n\nXN1 n1 D n2 VSS sg13_lv_nmos w=1u\nXN2 n2 n1 Q VSS sg13_lv_nmos w=1u l=130n\n.ends\n";
        assert_eq!(internal_nets(t, "c").unwrap(), vec!["n1", "n2"]);
        assert!(internal_nets(t, "d").is_none());
    }

    #[test]
    fn when_names_its_outputs() {
        let spec = crate::cell::load_cell("sg13g2_dlhq_1").unwrap();
        assert_eq!(named_outputs(&spec, "D&!GATE&Q"), vec![("Q".to_string(), 1)]);
        assert_eq!(named_outputs(&spec, "!D&GATE&!Q"), vec![("Q".to_string(), 0)]);
    }
}
