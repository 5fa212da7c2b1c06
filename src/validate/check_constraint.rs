//! `check`'s independent reference for every constraint group the library holds (setup, hold,
//! recovery, removal, non_seq_setup/hold on either edge, min_pulse_width high and low): a few
//! entries of every table searched again, from the README's definition, without any of the
//! characterisation's machinery.
//!
//! - **Deck**: `templates/check_constraint.sp`, a plain netlist with absolute PWL stimuli (the
//!   cell file's `init` and `steps`, then the reference and the constrained edge) at ONE offset,
//!   a `.tran` and `meas` of the probe's crossings once after it. It shares nothing with
//!   constraint.sp or common_*.sp. Every probe is one deck through the project's pool and cache,
//!   so a re-check (or a planted fault, which changes written values, never the decks) costs no
//!   simulation.
//! - **Criterion** (README, "How each number is measured"): offsets between the edges' 50%
//!   points. `pushout`: the probe makes its transition, its delay from the `delay_from` edge's
//!   50% point to the probe's last crossing of its threshold is at most (1 + pushout) x the
//!   relaxed delay, and the probe ends within 10% of its new rail. `stay`: the probe never
//!   crosses its threshold in the wrong direction anywhere in the last slot. A pulse narrower
//!   than its own two half-ramps never reaches full swing: that is a pulse width's floor, and an
//!   entry passing there is the floor (ramp-limited).
//! - **Search**, driven from Rust, the probes of every entry in parallel per round: a
//!   calibration at the relaxed offset (pushout) or the failing one (stay) gives the entry's time
//!   unit U = delay + 2 transitions (x4 until the edge completes, 1.25 x what it measured
//!   until it fits); the slots are 2 U, the window 3 U after the last edge, the relaxed offset
//!   R = the two half-ramps + 3 U, the largest step U / 10. Then from offset 0 (a pulse: its
//!   floor) in steps of a quarter of the delay, doubling, until one offset passes and one fails, then bisection, or regula falsi
//!   (Illinois) where both ends measured a delay. It stops when the bracket is narrower than
//!   max(spec constraint.bisection_floor_ps scaled by the delay over 100 ps,
//!   constraint.bisection_fraction x the value); the answer is the passing end. A stay's answer
//!   is then probed again in a window 4x as long (up to 64x) and the search goes on above it
//!   while a late wrong transition shows there (near its balance point a flop resolves slowly:
//!   dfrbpq_1 removal [0][0] at tt 0.55 V -40 C moved from -5.58 to -5.47 ns). Nothing of the
//!   library's written value enters the search.
//! - **The edge**: a group whose timing_type names the other edge than the cell file's (a
//!   `setup_falling` where the cell file describes `setup_rising`) is searched at the edge the
//!   library claims (the related pin's levels inverted). A flop that does nothing there has no
//!   passing (or no failing) offset: no reference, and the entry is out.
//! - **Swap partners** (`Compared::swapped`): setup <-> hold, recovery <-> removal,
//!   non_seq_setup <-> non_seq_hold (the same edge, table kind and entry), min_pulse_width high
//!   <-> low. The other edge's group of the same check would be the first choice, but no cell
//!   described has both edges of one check. Where the partner writes the very same number
//!   (ramp-limited pulse widths) a swap changes nothing there and no partner is given.

use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::collections::BTreeMap;

use super::check::CheckOptions;
use super::entry::{Compared, Tolerance};
use super::faults::Planted;
use crate::cell::{CellSpec, ConstraintSpec, Levels};
use crate::characterize::Setup;
use crate::deck::render;
use crate::deck::stimulus::{node, port_nodes};
use crate::kit::header::Thresholds;
use crate::kit::netlist::subckt_ports;
use crate::liberty::{Library, Timing};
use crate::point::OperatingPoint;
use crate::sim::{DeckJob, run_decks};

/// The check's tolerance of one entry: |lib - ref| <= max(abs, fraction x |ref|), abs the
/// spec's `check.constraint_abs_ps` scaled like the bisection's floor (by the entry's delay over
/// 100 ps when that is longer), in ns.
pub fn tolerance(delay_s: f64) -> Tolerance {
    let c = &crate::spec::limits().check;
    Tolerance::Absolute { abs: c.constraint_abs_ps.value * 1e-3 * (delay_s / 1e-10).max(1.0), fraction: c.constraint_fraction.value }
}

/// The time unit U (delay + 2 transitions of the calibration) sets the slots before the last
/// one (`SLOT_U` U after the smallest ramp), the window after the last edge (`WINDOW_U` U), the
/// relaxed distance beyond the two half-ramps (`RELAX_U` U) and the largest time step
/// (U / `STEPS_PER_U`).
const SLOT_U: f64 = 2.0;
const WINDOW_U: f64 = 3.0;
const RELAX_U: f64 = 3.0;
const STEPS_PER_U: f64 = 10.0;
/// A stay's answer is verified in a window 4x as long, up to this multiple of the first.
const MAX_WMULT: f64 = 64.0;
/// Calibration attempts (x4 or x2 the time unit each) before an entry is given up.
const MAX_CAL: usize = 6;
/// Probes of one entry that did not complete their transient (a metastable offset), each moved a
/// quarter of the way towards the passing end, before the entry is an error.
const MAX_RETRY: usize = 3;

/// Default number of entries checked per table (`--constraint-entries`): [0][0], the middle and
/// the last.
pub const DEFAULT_ENTRIES: usize = 3;

/// The entries checked of an n x m table (1-D: m = 1): 1 -> [0][0]; 2 -> also the last; 3 ->
/// also the middle.
pub fn sample(n: usize, m: usize, k: usize) -> Vec<(usize, usize)> {
    let mut v = vec![(0, 0)];
    if k >= 3 {
        v.push((n / 2, m / 2));
    }
    if k >= 2 {
        v.push((n - 1, m - 1));
    }
    v.dedup();
    v
}

/// The partner a swap fault would write into a group of this type (same edge).
fn partner_type(ttype: &str) -> Option<String> {
    let pairs = [("non_seq_setup_", "non_seq_hold_"), ("setup_", "hold_"), ("recovery_", "removal_")];
    for (a, b) in pairs {
        if let Some(rest) = ttype.strip_prefix(a) {
            return Some(format!("{b}{rest}"));
        }
        if let Some(rest) = ttype.strip_prefix(b) {
            return Some(format!("{a}{rest}"));
        }
    }
    None
}

/// The same check on the other edge: `setup_rising` <-> `setup_falling`.
fn other_edge(ttype: &str) -> Option<String> {
    if let Some(s) = ttype.strip_suffix("_rising") {
        Some(format!("{s}_falling"))
    } else {
        ttype.strip_suffix("_falling").map(|s| format!("{s}_rising"))
    }
}

/// A constraint moved to the other edge of its reference pin: that pin's levels inverted in
/// `init`, every step, the reference (and the constrained edge, for a pulse).
pub fn mirrored(c: &ConstraintSpec) -> Result<ConstraintSpec> {
    let (pin, _) = c.reference_edge()?;
    let flip = |l: &mut Levels| {
        if let Some(v) = l.get_mut(&pin) {
            *v = 1 - *v;
        }
    };
    let mut m = c.clone();
    flip(&mut m.init);
    m.steps.iter_mut().for_each(flip);
    flip(&mut m.reference);
    flip(&mut m.constrained);
    m.name = format!("{} at the other edge of {pin}", c.name);
    Ok(m)
}

/// One end of a bracket: the offset, the pushout measure (delay - criterion, s) where a delay
/// was measured, and whether it was simulated (the far ends start as bounds only).
#[derive(Debug, Clone, Copy)]
struct End {
    x: f64,
    f: Option<f64>,
    sim: bool,
}

#[derive(Debug, Clone, PartialEq)]
enum State {
    Calibrate,
    Search,
    Done { value: f64, limited: bool },
    /// the group's edge does nothing in this cell: no offset passes or none fails
    NoReference(String),
}

/// One table entry under check, and its search.
struct Entry {
    cell: usize,
    arc: String,
    entry_type: String,
    at: String,
    def: ConstraintSpec,
    /// the group claims the other edge than the cell file's: searched there
    mirrored: bool,
    pushout: bool,
    before: bool,
    /// the delay runs from the reference edge (else from the constrained one)
    from_reference: bool,
    ref_pin: String,
    ref_to: u8,
    con_pin: String,
    con_to: u8,
    probe_rise: bool,
    /// a pulse's floor (its two ramps touching): its lower bound
    floor: Option<f64>,
    /// full ramps of the constrained and the reference edge, and of the steps (s)
    rc: f64,
    rr: f64,
    r0: f64,
    con_slew: f64,
    rel_slew: f64,
    /// the written value and its swap partner (library unit)
    lib: f64,
    swapped: Option<f64>,
    // search state
    state: State,
    u: f64,
    cals: usize,
    /// delay (pushout: relaxed; stay: of the wrong transition from its edge's 50% point), s
    d0: f64,
    lo: End,
    hi: End,
    step: f64,
    expanding: bool,
    /// which end the expansion started from (true: the passing end)
    anchor_pass: Option<bool>,
    bisect_next: bool,
    last_side: Option<bool>,
    retries: usize,
    /// the offset of the probe in flight and whether it is a retry of a non-converged one
    pending: Option<f64>,
    probes: usize,
    last_deck: String,
    /// a stay's window multiplier (x4 per verification) and whether its answer is being verified
    wmult: f64,
    verifying: bool,
}

/// What one deck measured (times in s, -1 read as none).
#[derive(Debug, Clone, Copy)]
struct Obs {
    tend: f64,
    vend: f64,
    first: Option<f64>,
    last: Option<f64>,
    lo: Option<f64>,
    hi: Option<f64>,
}

fn parse(text: &str) -> Option<Obs> {
    let l = text.lines().find(|l| l.starts_with("C "))?;
    let v: Vec<f64> = l.split_whitespace().skip(1).map(|t| t.parse::<f64>()).collect::<Result<_, _>>().ok()?;
    if v.len() != 6 {
        return None;
    }
    let t = |x: f64| if x > 0.0 { Some(x) } else { None };
    Some(Obs { tend: v[0], vend: v[1], first: t(v[2]), last: t(v[3]), lo: t(v[4]), hi: t(v[5]) })
}

/// Where the edges of one probe sit.
struct Placement {
    /// per input pin: PWL points (t, level 0..1)
    pwl: Vec<(String, Vec<(f64, f64)>)>,
    tref: f64,
    tcon: f64,
    base: f64,
    tstop: f64,
}

#[derive(Serialize)]
struct Src {
    node: String,
    pwl: String,
}

#[derive(Serialize)]
struct Ctx {
    cell: String,
    constraint: String,
    check: String,
    corner: String,
    vdd: String,
    temp: String,
    con_slew_ns: String,
    rel_slew_ns: String,
    offset_ns: String,
    what: String,
    cell_netlist: String,
    ports: Vec<String>,
    sources: Vec<Src>,
    probe: String,
    load: String,
    dir: String,
    vth: String,
    vfrom: String,
    vto: String,
    tsearch: String,
    tstep: String,
    tstop: String,
    tmax: String,
}

/// Ten significant digits: edges that touch (a pulse at its floor) stay in order.
fn num(x: f64) -> String {
    format!("{x:.9e}")
}

impl Entry {
    fn target(&self) -> Target {
        Target { cell: self.cell, arc: self.arc.clone(), entry_type: self.entry_type.clone(), at: self.at.clone(), lib: self.lib, swapped: self.swapped }
    }

    /// The finished search's answer.
    fn found(&self) -> Result<Found> {
        let (value_s, note) = match &self.state {
            State::Done { value, limited } => (Some(*value), if *limited { " (ramp-limited)" } else { "" }.to_string()),
            State::NoReference(m) => (None, format!(": {m}")),
            s => bail!("internal: entry {} {} left in state {s:?}", self.arc, self.at),
        };
        Ok(Found { value_s, note, delay_s: self.d0 })
    }

    /// Where the input crosses its threshold along a ramp to `to` (fraction of the ramp).
    fn cross(th: &Thresholds, to: u8) -> f64 {
        if to == 1 { th.input_rise / 100.0 } else { 1.0 - th.input_fall / 100.0 }
    }

    /// A pulse's floor: the two edges' ramps just touch.
    fn floor_of(th: &Thresholds, rr: f64, ref_to: u8, rc: f64, con_to: u8) -> f64 {
        rr * (1.0 - Self::cross(th, ref_to)) + rc * Self::cross(th, con_to)
    }

    /// The relaxed (or, for a stay, the failing) distance.
    fn relax(&self) -> f64 {
        0.5 * (self.rr + self.rc) + RELAX_U * self.u
    }

    fn tol(&self) -> f64 {
        let l = &crate::spec::limits().constraint;
        let floor = l.bisection_floor_ps.value * 1e-12 * (self.d0 / 1e-10).max(1.0);
        floor.max(l.bisection_fraction.value * self.hi.x.abs())
    }

    fn place(&self, spec: &CellSpec, th: &Thresholds, x: f64) -> Result<Placement> {
        let u = self.u;
        let per = self.r0 + SLOT_U * u;
        let base = (self.def.steps.len() + 1) as f64 * per;
        let (cr, cc) = (Self::cross(th, self.ref_to), Self::cross(th, self.con_to));
        let tref = if self.before {
            base + (self.rr * cr).max(x + self.rc * cc)
        } else {
            base + (self.rr * cr).max(self.rc * cc - x)
        };
        let tcon = if self.before { tref - x } else { tref + x };
        let (sref, scon) = (tref - self.rr * cr, tcon - self.rc * cc);
        let tstop = (sref + self.rr).max(scon + self.rc) + WINDOW_U * u * self.wmult;
        let mut pwl = Vec::new();
        for pin in spec.inputs() {
            let mut level = *self.def.init.get(&pin.name).ok_or_else(|| anyhow!("init does not set {}", pin.name))?;
            let mut ev: Vec<(f64, f64, u8)> = Vec::new();
            let mut lv = level;
            for (j, st) in self.def.steps.iter().enumerate() {
                if let Some(&v) = st.get(&pin.name) {
                    if v != lv {
                        ev.push(((j + 1) as f64 * per, self.r0, v));
                        lv = v;
                    }
                }
            }
            let mut last: Vec<(f64, f64, u8)> = Vec::new();
            if pin.name == self.ref_pin {
                last.push((sref, self.rr, self.ref_to));
            }
            if pin.name == self.con_pin {
                last.push((scon, self.rc, self.con_to));
            }
            last.sort_by(|a, b| a.0.total_cmp(&b.0));
            for e in last {
                if e.2 == lv {
                    bail!("constraint {}: the edge of {} leaves it at {}", self.def.name, pin.name, e.2);
                }
                lv = e.2;
                ev.push(e);
            }
            let mut pts: Vec<(f64, f64)> = vec![(0.0, level as f64)];
            for (t0, r, to) in ev {
                for (t, v) in [(t0, level as f64), (t0 + r, to as f64)] {
                    let (pt, pv) = *pts.last().unwrap();
                    if t < pt {
                        // touching ramps (a pulse at its floor) differ by rounding only
                        if pt - t > 1e-6 * r.max(1e-15) {
                            bail!("constraint {}: edges of {} overlap at offset {x:e} s", self.def.name, pin.name);
                        }
                        if v != pv {
                            pts.push((pt, v));
                        }
                        continue;
                    }
                    if t == pt && v == pv {
                        continue;
                    }
                    pts.push((t, v));
                }
                level = to;
            }
            pwl.push((pin.name.clone(), pts));
        }
        Ok(Placement { pwl, tref, tcon, base, tstop })
    }

    /// The deck of one probe at offset `x`.
    fn deck(&self, c: &DeckCommon, spec: &CellSpec, x: f64, what: &str) -> Result<(String, Placement)> {
        let th = c.th;
        let pl = self.place(spec, th, x)?;
        let rise = self.probe_rise;
        let (from, to) = if rise { (th.slew_lower_rise, th.slew_upper_rise) } else { (th.slew_upper_fall, th.slew_lower_fall) };
        let v = c.p.vdd;
        let ctx = Ctx {
            cell: spec.cell.clone(),
            constraint: self.def.name.clone(),
            check: self.def.check.clone(),
            corner: c.p.corner.name().to_string(),
            vdd: num(v),
            temp: format!("{}", c.p.temp),
            con_slew_ns: format!("{:.5}", self.con_slew * 1e9),
            rel_slew_ns: format!("{:.5}", self.rel_slew * 1e9),
            offset_ns: format!("{:.6}", x * 1e9),
            what: what.to_string(),
            cell_netlist: c.netlist.clone(),
            ports: port_nodes(&c.ports[&spec.cell]),
            sources: pl
                .pwl
                .iter()
                .map(|(pin, pts)| Src { node: node(pin), pwl: pts.iter().map(|(t, l)| format!("{} {}", num(*t), num(l * v))).collect::<Vec<_>>().join(" ") })
                .collect(),
            probe: node(&self.def.probe.pin),
            load: num(c.load),
            dir: if rise { "rise".into() } else { "fall".into() },
            vth: num(v * if rise { th.output_rise } else { th.output_fall } / 100.0),
            vfrom: num(v * from / 100.0),
            vto: num(v * to / 100.0),
            tsearch: num(pl.base),
            tstep: num(pl.tstop / 2000.0),
            tstop: num(pl.tstop),
            tmax: num(self.u / STEPS_PER_U),
        };
        Ok((render("check_constraint.sp", &ctx)?, pl))
    }

    /// The offset of the next probe, or None when the entry is finished.
    fn next(&mut self) -> Option<f64> {
        if let Some(x) = self.pending {
            return Some(x);
        }
        let x = match self.state {
            State::Done { .. } | State::NoReference(_) => return None,
            State::Calibrate => {
                if self.pushout {
                    self.relax()
                } else {
                    -self.relax()
                }
            }
            State::Search => {
                let tol = self.tol();
                let (lo, hi) = (self.lo, self.hi);
                if hi.x - lo.x <= tol {
                    if !lo.sim {
                        lo.x
                    } else if !hi.sim {
                        hi.x
                    } else if !self.pushout && self.wmult < MAX_WMULT {
                        // a stay's answer holds only if a longer window shows no late wrong
                        // transition there (a flop near its balance point resolves slowly)
                        self.wmult *= 4.0;
                        self.verifying = true;
                        hi.x
                    } else {
                        self.state = State::Done { value: hi.x, limited: false };
                        return None;
                    }
                } else if self.anchor_pass.is_none() {
                    // the first probe: offset 0, or a pulse's floor
                    match self.floor {
                        Some(f) => f,
                        None if 0.0 > lo.x && 0.0 < hi.x => 0.0,
                        None => 0.5 * (lo.x + hi.x),
                    }
                } else if self.expanding {
                    let mid = 0.5 * (lo.x + hi.x);
                    let x = if self.anchor_pass == Some(true) { hi.x - self.step } else { lo.x + self.step };
                    self.step *= 2.0;
                    if (self.anchor_pass == Some(true) && x <= mid) || (self.anchor_pass == Some(false) && x >= mid) {
                        self.expanding = false;
                        mid
                    } else {
                        x
                    }
                } else if let (Some(fl), Some(fh), false) = (lo.f, hi.f, self.bisect_next) {
                    // regula falsi where both ends measured a delay, at least 0.45 tol inside the
                    // bracket: a good aim and one probe on its other side close it
                    let xs = hi.x - fh * (hi.x - lo.x) / (fh - fl);
                    xs.clamp(lo.x + 0.45 * tol, hi.x - 0.45 * tol)
                } else {
                    0.5 * (lo.x + hi.x)
                }
            }
        };
        self.pending = Some(x);
        Some(x)
    }

    /// Take one probe's measurement.
    fn update(&mut self, x: f64, pl: &Placement, o: &Obs, vdd: f64, pushout: f64) -> std::result::Result<(), String> {
        self.pending = None;
        self.probes += 1;
        let complete = o.tend >= pl.tstop * (1.0 - 1e-4);
        let ttrig = if self.from_reference { pl.tref } else { pl.tcon };
        let target = if self.probe_rise { 1.0 } else { 0.0 };
        let ends = (o.vend / vdd - target).abs() < 0.1;
        let trans = match (o.lo, o.hi) {
            (Some(a), Some(b)) => Some((b - a).abs()),
            _ => None,
        };
        match self.state {
            State::Calibrate => {
                self.cals += 1;
                // the calibration's delay: the relaxed one (pushout), or the wrong transition's
                // from the 50% point of the last edge before it (stay)
                let got = if !complete {
                    None
                } else if self.pushout {
                    match (o.last, trans) {
                        (Some(t), Some(tr)) if ends && t > ttrig => Some((t - ttrig, tr)),
                        _ => None,
                    }
                } else {
                    o.first.map(|tw| {
                        let edge = [pl.tref, pl.tcon].into_iter().filter(|&t| t <= tw).fold(f64::NAN, f64::max);
                        let d = if edge.is_finite() { tw - edge } else { tw - pl.base };
                        let d = d.max(1e-13);
                        (d, trans.unwrap_or(d))
                    })
                };
                match got {
                    None => {
                        if self.cals >= MAX_CAL {
                            let why = if self.pushout {
                                "the relaxed offset never showed the probe's transition ending at its new level"
                            } else {
                                "the failing offset never showed the wrong transition"
                            };
                            if self.mirrored {
                                self.state = State::NoReference(format!(
                                    "no reference at this edge: {why} ({} windows up to {:.3e} s)",
                                    self.cals, self.u
                                ));
                                return Ok(());
                            }
                            return Err(format!("{why} in {} calibrations (time unit up to {:.3e} s)", self.cals, self.u));
                        }
                        self.u *= 4.0;
                    }
                    Some((d, tr)) => {
                        let need = d + 2.0 * tr;
                        if need > self.u {
                            if self.cals >= MAX_CAL {
                                return Err(format!("the calibration never fitted its slots ({need:.3e} s against {:.3e} s)", self.u));
                            }
                            self.u = 1.25 * need;
                        } else {
                            self.d0 = d;
                            let r = self.relax();
                            let lo_bound = self.floor.unwrap_or(-r);
                            if self.pushout {
                                self.hi = End { x, f: Some(d - (1.0 + pushout) * d), sim: true };
                                self.lo = End { x: lo_bound, f: None, sim: false };
                            } else {
                                self.lo = End { x, f: None, sim: true };
                                self.hi = End { x: r, f: None, sim: false };
                            }
                            self.step = (0.25 * d).max(self.tol());
                            self.expanding = true;
                            self.state = State::Search;
                        }
                    }
                }
            }
            State::Search => {
                if !complete {
                    if self.retries >= MAX_RETRY {
                        return Err(format!("the transient stopped at {:.4e} of {:.4e} s at offset {x:.4e} s, {} times", o.tend, pl.tstop, self.retries + 1));
                    }
                    self.retries += 1;
                    // move a quarter of the way towards the passing end, off the balance point
                    self.pending = Some(x + 0.25 * (self.hi.x - x));
                    return Ok(());
                }
                let (pass, f) = if self.pushout {
                    match o.last {
                        Some(t) if ends && t > ttrig => {
                            let f = (t - ttrig) - (1.0 + pushout) * self.d0;
                            (f <= 0.0, Some(f))
                        }
                        _ => (false, None),
                    }
                } else {
                    (o.first.is_none(), None)
                };
                // the bounds themselves, probed last: they must fail (lower) and pass (upper)
                if !self.lo.sim && x == self.lo.x {
                    if pass {
                        if self.floor.is_some() {
                            // passes at the pulse's own floor: ramp-limited
                            self.hi = End { x, f, sim: true };
                            self.state = State::Done { value: x, limited: true };
                            return Ok(());
                        }
                        if self.mirrored {
                            self.state = State::NoReference(format!("no reference at this edge: even offset {x:.4e} s passes"));
                            return Ok(());
                        }
                        return Err(format!("no failing offset: even {x:.4e} s (the relaxed distance on the other side) passes"));
                    }
                    self.lo = End { x, f, sim: true };
                    if self.anchor_pass.is_none() {
                        self.anchor_pass = Some(false);
                    }
                    return Ok(());
                }
                if !self.hi.sim && x == self.hi.x {
                    if !pass {
                        if self.mirrored {
                            self.state = State::NoReference(format!("no reference at this edge: even offset {x:.4e} s fails"));
                            return Ok(());
                        }
                        return Err(format!("no passing offset: even the relaxed offset {x:.4e} s fails"));
                    }
                    self.hi = End { x, f, sim: true };
                    return Ok(());
                }
                if self.verifying {
                    self.verifying = false;
                    if pass {
                        self.state = State::Done { value: x, limited: false };
                    } else {
                        // late: search on above it with the longer window
                        self.lo = End { x, f, sim: true };
                        self.hi = End { x: self.relax(), f: None, sim: false };
                        self.anchor_pass = Some(false);
                        self.expanding = true;
                        self.step = (0.25 * self.d0).max(self.tol());
                    }
                    return Ok(());
                }
                let width = self.hi.x - self.lo.x;
                if self.anchor_pass.is_none() {
                    self.anchor_pass = Some(pass);
                } else if self.expanding && Some(pass) != self.anchor_pass {
                    self.expanding = false;
                }
                if pass {
                    if self.last_side == Some(true) {
                        self.lo.f = self.lo.f.map(|v| 0.5 * v);
                    }
                    self.hi = End { x, f, sim: true };
                    self.last_side = Some(true);
                } else {
                    if self.last_side == Some(false) {
                        self.hi.f = self.hi.f.map(|v| 0.5 * v);
                    }
                    self.lo = End { x, f, sim: true };
                    self.last_side = Some(false);
                }
                self.bisect_next = !self.expanding && self.hi.x - self.lo.x > 0.5 * width;
            }
            _ => {}
        }
        Ok(())
    }
}

/// What every deck of one check shares.
struct DeckCommon<'a> {
    th: &'a Thresholds,
    p: &'a OperatingPoint,
    netlist: String,
    ports: BTreeMap<String, Vec<String>>,
    load: f64,
}

/// The cell file's constraint behind a library group and kind, and whether the group names the
/// other edge (then the definition is mirrored to it). None: the cell file has no such group
/// (the structure check's business).
fn definition(spec: &CellSpec, pin: &str, t: &Timing, kind: &str) -> Result<Option<(ConstraintSpec, bool)>> {
    let find = |tt: &str| spec.timing.iter().find(|s| s.pin == pin && s.related_pin == t.related_pin && s.timing_type == tt && s.when == t.when);
    let name = |s: &crate::cell::TimingSpec| if kind == "rise_constraint" { s.rise_constraint.clone() } else { s.fall_constraint.clone() };
    if let Some(s) = find(&t.timing_type) {
        return Ok(name(s).map(|n| spec.constraint(&n).cloned()).transpose()?.map(|c| (c, false)));
    }
    if let Some(s) = other_edge(&t.timing_type).as_deref().and_then(find) {
        if let Some(n) = name(s) {
            return Ok(Some((mirrored(spec.constraint(&n)?)?, true)));
        }
    }
    Ok(None)
}

/// One entry `check` searches again: where it sits and what the library writes there.
#[derive(Debug, Clone, PartialEq)]
pub struct Target {
    /// index into the library's cells
    pub cell: usize,
    pub arc: String,
    pub entry_type: String,
    /// `[i][j]`, or `[i]` in a 1-D table
    pub at: String,
    /// the written value and its swap partner's (library unit)
    pub lib: f64,
    pub swapped: Option<f64>,
}

/// What the independent search found for one entry.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    /// the boundary (s); None: no reference (the group's edge does nothing in the cell)
    pub value_s: Option<f64>,
    /// shown after the entry's place: ` (ramp-limited)`, or why there is no reference
    pub note: String,
    /// the delay the search calibrated (s): the tolerance's absolute term scales with it
    pub delay_s: f64,
}

/// Compare `entries` entries (1 to 3) of every constraint table of `lib` with the independent
/// search. Returns one [`Compared`] per entry, in ns.
pub fn compare(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup) -> Result<Vec<Compared>> {
    let entries = entries(lib, specs, o.constraint_entries, crate::deck::guess_delay(p.vdd, p.temp))?;
    let targets: Vec<Target> = entries.iter().map(Entry::target).collect();
    judge(lib, &targets, &search_entries(o, lib, p, specs, setup, entries)?)
}

/// The entries `check` searches again: `k` (1 to 3) of every constraint table of `lib` whose
/// group the cell file describes (on either edge), in the order [`search`] answers them.
pub fn targets(lib: &Library, specs: &[CellSpec], k: usize) -> Result<Vec<Target>> {
    Ok(entries(lib, specs, k, 0.0)?.iter().map(Entry::target).collect())
}

/// The independent search of every entry [`targets`] lists for `o.constraint_entries`.
pub fn search(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup) -> Result<Vec<Found>> {
    search_entries(o, lib, p, specs, setup, entries(lib, specs, o.constraint_entries, crate::deck::guess_delay(p.vdd, p.temp))?)
}

/// Every written entry of `targets` against what the search found there (`found`, in the same
/// order): one [`Compared`] each, in ns. No simulation: the judgement alone.
pub fn judge(lib: &Library, targets: &[Target], found: &[Found]) -> Result<Vec<Compared>> {
    if targets.len() != found.len() {
        bail!("internal: {} constraint entries, {} search results", targets.len(), found.len());
    }
    let tu = lib.header.units.time_s;
    Ok(targets
        .iter()
        .zip(found)
        .map(|(t, f)| Compared {
            cell: lib.cells[t.cell].name.clone(),
            arc: t.arc.clone(),
            entry_type: t.entry_type.clone(),
            at: format!("{}{}", t.at, f.note),
            lib: t.lib,
            reference: f.value_s.map_or(f64::NAN, |v| v / tu),
            swapped: t.swapped,
            tolerance: scaled(tolerance(f.delay_s), tu),
            unit: "ns",
        })
        .collect())
}

/// The entries to search, each with its first time unit from `delay_guess` (the point's
/// nominal delay, s).
fn entries(lib: &Library, specs: &[CellSpec], k: usize, delay_guess: f64) -> Result<Vec<Entry>> {
    if !(1..=3).contains(&k) {
        bail!("--constraint-entries {k}: give 1, 2 or 3 entries per table");
    }
    let tu = lib.header.units.time_s;
    let th = &lib.header.thresholds;
    let rps = th.slew_derate / ((th.slew_upper_rise - th.slew_lower_rise) / 100.0);
    let mut entries: Vec<Entry> = Vec::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        let spec = &specs[ci];
        for (pin, t) in c.arcs() {
            for nt in &t.tables {
                let kind = nt.kind.as_str();
                if kind != "rise_constraint" && kind != "fall_constraint" {
                    continue;
                }
                let Some((def, mirrored)) = definition(spec, &pin.name, t, kind)? else { continue };
                let tab = &nt.table;
                let one_d = tab.index_2.is_empty();
                let (n, m) = (tab.index_1.len(), if one_d { 1 } else { tab.index_2.len() });
                if n == 0 {
                    continue;
                }
                let value = |tb: &crate::liberty::Table, i: usize, j: usize| -> Option<f64> {
                    if tb.index_2.is_empty() { tb.values.first()?.get(i).copied() } else { tb.values.get(i)?.get(j).copied() }
                };
                let (rp, rv) = def.reference_edge()?;
                let (cp, cv) = def.constrained_edge()?;
                let same_pin = def.same_pin()?;
                if same_pin && def.check != "pushout" {
                    bail!("{}: constraint {}: a pulse width checked by `stay` is not supported", spec.cell, def.name);
                }
                let entry_type = if t.timing_type == "min_pulse_width" {
                    format!("min_pulse_width {}", if kind == "rise_constraint" { "high" } else { "low" })
                } else {
                    format!("{} {}", t.timing_type, kind)
                };
                let smin = tab.index_1.iter().chain(tab.index_2.iter()).cloned().fold(f64::INFINITY, f64::min) * tu;
                for (i, j) in sample(n, m, k) {
                    let Some(lv) = value(tab, i, j) else { bail!("{}: {} {kind}: no entry [{i}][{j}]", c.name, t.key(&pin.name)) };
                    // the swap partner: the other pulse, or the paired check of the same edge
                    let partner = if t.timing_type == "min_pulse_width" {
                        t.table(if kind == "rise_constraint" { "fall_constraint" } else { "rise_constraint" }).and_then(|pt| value(pt, i, j))
                    } else {
                        partner_type(&t.timing_type).and_then(|pt| {
                            pin.timings
                                .iter()
                                .find(|u| u.related_pin == t.related_pin && u.timing_type == pt && u.when == t.when)
                                .and_then(|u| u.table(kind))
                                .and_then(|tb| value(tb, i, j))
                        })
                    };
                    let con_slew = tab.index_1[i] * tu;
                    let rel_slew = if one_d { con_slew } else { tab.index_2[j] * tu };
                    entries.push(Entry {
                        cell: ci,
                        arc: t.key(&pin.name).to_string(),
                        entry_type: entry_type.clone(),
                        at: if one_d { format!("[{i}]") } else { format!("[{i}][{j}]") },
                        def: def.clone(),
                        mirrored,
                        pushout: def.check == "pushout",
                        before: def.relation == "before",
                        from_reference: def.delay_from == "reference",
                        ref_pin: rp.clone(),
                        ref_to: rv,
                        con_pin: cp.clone(),
                        con_to: cv,
                        probe_rise: def.probe.edge == "rise",
                        floor: same_pin.then(|| Entry::floor_of(th, rel_slew * rps, rv, con_slew * rps, cv)),
                        rc: con_slew * rps,
                        rr: rel_slew * rps,
                        r0: smin * rps,
                        con_slew,
                        rel_slew,
                        lib: lv,
                        swapped: partner.filter(|s| *s != lv),
                        state: State::Calibrate,
                        // first time unit: a guess that grows x4 until the edge completes; the
                        // slow input ramps lengthen the cell's response by a fraction of them
                        u: 6.0 * delay_guess + 0.25 * con_slew.max(rel_slew) * rps,
                        cals: 0,
                        d0: 0.0,
                        lo: End { x: 0.0, f: None, sim: false },
                        hi: End { x: 0.0, f: None, sim: false },
                        step: 0.0,
                        expanding: true,
                        anchor_pass: None,
                        bisect_next: false,
                        last_side: None,
                        retries: 0,
                        pending: None,
                        probes: 0,
                        last_deck: String::new(),
                        wmult: 1.0,
                        verifying: false,
                    });
                }
            }
        }
    }
    Ok(entries)
}

/// Search every entry; one [`Found`] each, in order.
fn search_entries(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup, mut entries: Vec<Entry>) -> Result<Vec<Found>> {
    if entries.is_empty() {
        return Ok(Vec::new());
    }
    let th = &lib.header.thresholds;
    let pushout = crate::spec::default_pushout();
    let mut ports = BTreeMap::new();
    for e in &entries {
        let spec = &specs[e.cell];
        if !ports.contains_key(&spec.cell) {
            ports.insert(spec.cell.clone(), subckt_ports(&setup.netlist, &spec.cell)?);
        }
    }
    let common = DeckCommon {
        th,
        p,
        netlist: setup.netlist.display().to_string(),
        ports,
        load: setup.base.loads.iter().cloned().fold(f64::INFINITY, f64::min),
    };
    let mut round = 0;
    let mut cpu = 0.0;
    let mut run = 0;
    loop {
        round += 1;
        let mut want: Vec<(usize, f64, Placement, usize)> = Vec::new();
        let mut jobs: Vec<DeckJob> = Vec::new();
        let mut by_key: BTreeMap<String, usize> = BTreeMap::new();
        for (k, e) in entries.iter_mut().enumerate() {
            let Some(x) = e.next() else { continue };
            let what = if e.state == State::Calibrate { "calibration" } else { "probe" };
            let spec = &specs[e.cell];
            let (text, pl) = e.deck(&common, spec, x, what).with_context(|| format!("{} {} {} {}", spec.cell, e.arc, e.entry_type, e.at))?;
            let key = setup.inputs.key(&text);
            let idx = *by_key.entry(key.0.clone()).or_insert_with(|| {
                jobs.push(DeckJob {
                    label: format!("check constraint {} {} {} at {} ({what} {:.4} ns)", spec.cell, e.arc, e.entry_type, e.at, x * 1e9),
                    key,
                    text,
                    expected_points: 1,
                });
                jobs.len() - 1
            });
            want.push((k, x, pl, idx));
        }
        if want.is_empty() {
            break;
        }
        let (outs, stats) = run_decks(&setup.kit, &o.cache, &jobs, o.jobs, &format!("check constraints, round {round}"))?;
        cpu += stats.ngspice_cpu_s;
        run += stats.decks_run;
        for (k, x, pl, idx) in want {
            let e = &mut entries[k];
            let out = &outs[idx];
            e.last_deck = out.deck_path().display().to_string();
            let spec = &specs[e.cell];
            let obs = parse(&out.results).ok_or_else(|| {
                anyhow!("{} {} {} {} at {p}: no measurement line in {}", spec.cell, e.arc, e.entry_type, e.at, out.deck_path().display())
            })?;
            e.update(x, &pl, &obs, p.vdd, pushout)
                .map_err(|m| anyhow!("{} {} {} {} at {p} (constraint {}): {m}; last deck {}", spec.cell, e.arc, e.entry_type, e.at, e.def.name, e.last_deck))?;
        }
    }
    let probes: usize = entries.iter().map(|e| e.probes).sum();
    eprintln!(
        "check constraints: {} entries, {} simulations ({:.1} per entry), {} rounds, {} decks run, ngspice CPU {:.1} s",
        entries.len(),
        probes,
        probes as f64 / entries.len() as f64,
        round - 1,
        run,
        cpu
    );
    entries.iter().map(Entry::found).collect()
}

/// The cell the constraint faults are planted on.
pub const FAULT_CELL: &str = "sg13g2_dfrbpq_1";

fn group_mut<'a>(lib: &'a mut Library, pin: &str, related: &str, ttype: &str) -> Result<&'a mut Timing> {
    let cell = lib.cells.iter_mut().find(|c| c.name == FAULT_CELL).with_context(|| format!("{FAULT_CELL} is not in the library"))?;
    let p = cell.pins.iter_mut().find(|p| p.name == pin).with_context(|| format!("{FAULT_CELL} has no pin {pin}"))?;
    p.timings.iter_mut().find(|t| t.related_pin == related && t.timing_type == ttype).with_context(|| format!("{FAULT_CELL}: no {related}->{pin} {ttype} group"))
}

fn planted(fault: &str, arc: &str, what: &[&str]) -> Planted {
    Planted { fault: fault.into(), arc: arc.into(), what: what.iter().map(|w| w.to_string()).collect() }
}

/// Planted fault: dfrbpq_1's CLK->D setup_rising group written with the hold_rising group's
/// tables (the hold values where the setup belongs).
pub fn fault_setup_written_as_hold(lib: &mut Library) -> Result<Planted> {
    let hold = group_mut(lib, "D", "CLK", "hold_rising")?.tables.clone();
    group_mut(lib, "D", "CLK", "setup_rising")?.tables = hold;
    Ok(planted(
        "dfrbpq_1 CLK->D setup_rising written with the hold_rising tables",
        "CLK->D setup_rising",
        &["setup_rising rise_constraint", "setup_rising fall_constraint"],
    ))
}

/// Planted fault: dfrbpq_1's CLK min_pulse_width high and low swapped.
pub fn fault_pulse_widths_swapped(lib: &mut Library) -> Result<Planted> {
    for nt in group_mut(lib, "CLK", "CLK", "min_pulse_width")?.tables.iter_mut() {
        nt.kind = if nt.kind == "rise_constraint" { "fall_constraint".into() } else { "rise_constraint".into() };
    }
    Ok(planted("dfrbpq_1 CLK min_pulse_width high and low swapped", "CLK->CLK min_pulse_width", &["min_pulse_width high", "min_pulse_width low"]))
}

/// Planted fault: dfrbpq_1's CLK->D setup_rising written as setup_falling (the same tables on
/// the other clock edge). The value check searches the setup at the falling edge the group
/// claims and finds none; the cell-file row of the group (`timing_sense`: no such arc in the
/// cell description) notices it too, on the same group.
pub fn fault_other_clock_edge(lib: &mut Library) -> Result<Planted> {
    group_mut(lib, "D", "CLK", "setup_rising")?.timing_type = "setup_falling".into();
    Ok(planted(
        "dfrbpq_1 CLK->D setup_rising written as setup_falling",
        "CLK->D setup_falling",
        &["setup_falling rise_constraint", "setup_falling fall_constraint", "timing_sense", "constraint edge"],
    ))
}

/// The tolerance in the library's time unit (the spec writes it for ns).
fn scaled(t: Tolerance, tu: f64) -> Tolerance {
    match t {
        Tolerance::Absolute { abs, fraction } => Tolerance::Absolute { abs: abs * 1e-9 / tu, fraction },
        r => r,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cmp(lib: f64, reference: f64, delay_s: f64) -> Compared {
        Compared {
            cell: "c".into(),
            arc: "CLK->D setup_rising".into(),
            entry_type: "setup_rising rise_constraint".into(),
            at: "[0][0]".into(),
            lib,
            reference,
            swapped: None,
            tolerance: tolerance(delay_s),
            unit: "ns",
        }
    }

    fn spec_tol() -> (f64, f64) {
        let c = &crate::spec::limits().check;
        (c.constraint_abs_ps.value * 1e-3, c.constraint_fraction.value)
    }

    #[test]
    fn within_limit_check_constraint_floor_scaled_floor_and_fraction() {
        let (abs, frac) = spec_tol();
        // a fast cell: the floor alone, either side
        assert!(cmp(0.05 + 0.99 * abs, 0.05, 50e-12).pass());
        assert!(cmp(0.05 - 0.99 * abs, 0.05, 50e-12).pass());
        // a 300 ps delay scales the floor x3, like the bisection's stop
        assert!(cmp(0.05 + 2.97 * abs, 0.05, 300e-12).pass());
        // a value so large that its fraction exceeds the floor
        let big = 4.0 * abs / frac;
        assert!(cmp(big * (1.0 + 0.99 * frac), big, 50e-12).pass());
    }

    #[test]
    fn past_limit_check_constraint_floor_scaled_floor_and_fraction() {
        let (abs, frac) = spec_tol();
        assert!(!cmp(0.05 + 1.01 * abs, 0.05, 50e-12).pass());
        assert!(!cmp(0.05 - 1.01 * abs, 0.05, 50e-12).pass());
        assert!(!cmp(0.05 + 3.03 * abs, 0.05, 300e-12).pass());
        let big = 4.0 * abs / frac;
        assert!(!cmp(big * (1.0 + 1.01 * frac), big, 50e-12).pass());
        // no reference (a group on an edge where the cell does nothing) is out
        assert!(!cmp(0.05, f64::NAN, 50e-12).pass());
    }

    #[test]
    fn past_limit_check_constraint_faults_on_measured_entries() {
        // entries measured at tt 1.2 V 25 C (library value, reference, delay of the search, the
        // swap partner's value): dfrbpq_1 CLK->D setup_rising rise [0][0] against its hold,
        // dfrbpq_1 CLK min_pulse_width high [0] against low, slgcp_1 CLK->GATE hold_rising rise
        // [3][3] against its setup
        for (lib, reference, delay, partner) in [(0.1232, 0.1236, 147e-12, -0.0453), (0.0815, 0.0825, 147e-12, 0.1370), (-0.3370, -0.3361, 339e-12, 0.4362)] {
            let mut c = cmp(lib, reference, delay);
            c.swapped = Some(partner);
            assert!(c.pass(), "{c:?}");
            assert!(c.scale_margin() > 0.0, "x2 or x0.5 inside: {c:?}");
            assert!(c.swap_margin().unwrap() > 0.0, "swap inside: {c:?}");
            assert!(!cmp(2.0 * lib, reference, delay).pass() && !cmp(0.5 * lib, reference, delay).pass() && !cmp(partner, reference, delay).pass());
        }
    }

    #[test]
    fn samples_pick_first_middle_last() {
        assert_eq!(sample(4, 4, 1), vec![(0, 0)]);
        assert_eq!(sample(4, 4, 2), vec![(0, 0), (3, 3)]);
        assert_eq!(sample(4, 4, 3), vec![(0, 0), (2, 2), (3, 3)]);
        assert_eq!(sample(4, 1, 3), vec![(0, 0), (2, 0), (3, 0)]);
    }

    #[test]
    fn partners_and_edges() {
        assert_eq!(partner_type("setup_rising").as_deref(), Some("hold_rising"));
        assert_eq!(partner_type("hold_falling").as_deref(), Some("setup_falling"));
        assert_eq!(partner_type("non_seq_hold_rising").as_deref(), Some("non_seq_setup_rising"));
        assert_eq!(partner_type("removal_rising").as_deref(), Some("recovery_rising"));
        assert_eq!(partner_type("min_pulse_width"), None);
        assert_eq!(other_edge("setup_rising").as_deref(), Some("setup_falling"));
        assert_eq!(other_edge("hold_falling").as_deref(), Some("hold_rising"));
        assert_eq!(other_edge("min_pulse_width"), None);
    }

    #[test]
    fn mirroring_inverts_the_reference_pin_only() {
        let spec: CellSpec = toml::from_str(&std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sg13g2_dfrbpq_1.toml")).unwrap()).unwrap();
        let c = spec.constraint("setup_d_rise").unwrap();
        let m = mirrored(c).unwrap();
        assert_eq!(m.init["CLK"], 1);
        assert_eq!(m.reference["CLK"], 0);
        assert_eq!(m.init["D"], c.init["D"]);
        assert_eq!(m.constrained, c.constrained);
        let mp = mirrored(spec.constraint("mpw_clk_high").unwrap()).unwrap();
        assert_eq!((mp.reference["CLK"], mp.constrained["CLK"]), (0, 1));
    }
}
