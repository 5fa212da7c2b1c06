//! `zetherm characterize`: plans one deck per (cell, process corner, stimulus) covering every
//! requested (V, T) of that corner, runs them through the pool, and assembles one Liberty per
//! operating point.

pub mod assemble;

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::{CellSpec, load_cell};
use crate::deck::stimulus::{
    DeckScope, constraint_entries, render_constraint_deck, render_delay_deck, render_inpower_deck, render_leakage_deck,
    render_pincap_deck,
};
use crate::deck::{DeckPoint, guess_delay};
use crate::kit::Kit;
use crate::kit::header::LibertyHeader;
use crate::kit::netlist::{check_pins, subckt_ports};
use crate::measure::{Context as MeasureContext, Rows, parse_rows, parse_tagged};
use crate::point::{OperatingPoint, ProcessCorner};
use crate::sim::{DeckInputs, DeckJob, RunStats, run_decks};

/// Deliberate mistakes a deck can be built with, so the checks can show they catch them.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Faults {
    /// write the temperature into the deck in kelvin
    pub temp_in_kelvin: bool,
    /// load this cornerMOSlv section instead of the point's own
    pub corner_section: Option<ProcessCorner>,
}

#[derive(Debug, Clone)]
pub struct Options {
    pub cells: Vec<String>,
    pub points: Vec<OperatingPoint>,
    pub out: PathBuf,
    pub jobs: usize,
    pub cache: PathBuf,
    /// a cell netlist to use instead of the kit's (e.g. a modified copy)
    pub netlist: Option<PathBuf>,
    pub faults: Faults,
    /// Table axes to use instead of the kit's (tests use a 2x2 grid to stay fast)
    pub axes: Option<Axes>,
    /// Keep this many values of each axis ([`Axes::sampled`]): a sample for stages that judge
    /// a few entries of each table
    pub sample_axes: Option<usize>,
    /// Constraint pushout criterion: the fraction by which the output delay may grow
    pub pushout: f64,
    /// Folder of cell files instead of the default (`cells/`)
    pub cell_dir: Option<PathBuf>,
    /// Benchmark baseline: one ngspice process per (point, table entry) instead of one
    /// session looping over them all
    pub process_per_point: bool,
    /// Measure only delay arcs (and pin capacitance): a fast sample for checks that look at
    /// delay and transition tables only. Constraint, power and leakage groups are left out.
    pub delay_only: bool,
    /// Constraint arcs and pin capacitance only (no delay, power or leakage): the constraint
    /// training grid of the fit, where the delay tables come from a denser delay-only grid
    pub constraints_only: bool,
}

pub struct Outcome {
    pub libraries: Vec<PathBuf>,
    pub stats: RunStats,
    /// the run's Markdown report (points, extrapolation, slew scales, bisection steps)
    pub report: PathBuf,
}

/// The axes a point's tables use, in SI units: delay tables are slew x load, constraint
/// tables constrained-pin slew x related-pin slew (their own axes, like the kit's 4x4).
#[derive(Debug, Clone)]
pub struct Axes {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub constraint_slews: Vec<f64>,
}

impl Axes {
    /// Every axis cut to `n` of its values: the first, the last and evenly between (index
    /// round(k (len - 1) / (n - 1))); an axis of at most `n` values is kept whole. A sample for
    /// stages that judge a few entries of each table (`check`'s spot runs take the first, the
    /// middle and the last entry: with n = 3 of the kit's 7 they are the same three).
    pub fn sampled(&self, n: usize) -> Result<Axes> {
        if n < 2 {
            bail!("a sampled axis needs at least 2 values (its first and last), not {n}");
        }
        let cut = |a: &[f64]| -> Vec<f64> {
            if a.len() <= n {
                return a.to_vec();
            }
            (0..n).map(|k| a[((k * (a.len() - 1)) as f64 / (n - 1) as f64).round() as usize]).collect()
        };
        Ok(Axes { slews: cut(&self.slews), loads: cut(&self.loads), constraint_slews: cut(&self.constraint_slews) })
    }
}

/// One constraint table entry's answer.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintValue {
    /// the constraint (s)
    pub value: f64,
    /// simulations the bisection took after calibration (bracketing, bisection, verification)
    pub steps: u32,
    /// a pulse width that passed at the floor set by its own ramps
    pub ramp_limited: bool,
}

/// Measurements of one cell at one point.
#[derive(Debug, Clone, Default)]
pub struct CellResults {
    /// stimulus -> (entry -> delay, transition per probe)
    pub delay: BTreeMap<String, Vec<Vec<f64>>>,
    /// input pin -> (rise, fall) capacitance in F
    pub capacitance: BTreeMap<String, (f64, f64)>,
    /// constraint -> entries (row-major, constrained x related)
    pub constraint: BTreeMap<String, Vec<ConstraintValue>>,
    /// input-power case -> per power slew (energy of the rising edge, of the falling edge), J
    pub input_power: BTreeMap<usize, Vec<(f64, f64)>>,
    /// leakage state -> power, W
    pub leakage: BTreeMap<usize, f64>,
}

/// Everything one run needs from the kit, read once.
pub struct Setup {
    pub kit: Kit,
    pub header: LibertyHeader,
    pub inputs: DeckInputs,
    pub netlist: PathBuf,
    pub base: Axes,
}

impl Setup {
    pub fn new(netlist: Option<&Path>) -> Result<Setup> {
        let kit = Kit::from_env()?;
        let header = LibertyHeader::from_file(&kit.typical_liberty())?;
        let netlist = netlist.map(Path::to_path_buf).unwrap_or_else(|| kit.stdcell_spice());
        if !netlist.is_file() {
            bail!("cell netlist not found: {}", netlist.display());
        }
        // decks run in their own folders: name the netlist absolutely
        let netlist = netlist.canonicalize().with_context(|| format!("resolving {}", netlist.display()))?;
        let mut files = kit.model_files()?;
        files.push(netlist.clone());
        let inputs = DeckInputs::new(files)?;
        let tpl = header.delay_template()?;
        let ctpl = header.constraint_template()?;
        let base = Axes {
            slews: tpl.indices[0].iter().map(|x| x * header.units.time_s).collect(),
            loads: tpl.indices[1].iter().map(|x| x * header.units.cap_f).collect(),
            constraint_slews: ctpl.indices[0].iter().map(|x| x * header.units.time_s).collect(),
        };
        Ok(Setup { kit, header, inputs, netlist, base })
    }
}

enum DeckKind {
    Capacitance,
    InputPower,
    Leakage,
    Delay(String),
    Constraint(String),
}

/// Points one deck loops over at most (see `run`).
pub const POINTS_PER_DECK: usize = 4;

struct Planned {
    cell: usize,
    kind: DeckKind,
    points: Vec<OperatingPoint>,
    /// In one-process-per-point mode: the single table entry this deck measures
    entry: Option<usize>,
    /// A deck holding part of a list: its first constraint entry, or its first input-power case
    first: usize,
    /// and how many constraint entries it holds per point
    count: usize,
}

/// Points as a deck sees them; `scale` gives each point's slew-axis scale.
pub fn deck_points(points: &[OperatingPoint], faults: &Faults, scale: &dyn Fn(&OperatingPoint) -> f64) -> Vec<DeckPoint> {
    points
        .iter()
        .map(|p| DeckPoint {
            vdd: p.vdd,
            temp: if faults.temp_in_kelvin { p.temp + 273.15 } else { p.temp },
            slew_scale: scale(p),
            guess_delay: guess_delay(p.vdd, p.temp),
        })
        .collect()
}

/// The point at which the kit's index axes are meant: its typical corner.
pub fn reference_point() -> OperatingPoint {
    OperatingPoint { corner: ProcessCorner::Tt, vdd: 1.2, temp: 25.0 }
}

pub fn is_kit_corner(p: &OperatingPoint) -> bool {
    crate::kit::KIT_CORNERS
        .iter()
        .any(|(_, c, v, t)| *c == p.corner && (v - p.vdd).abs() < 1e-9 && (t - p.temp).abs() < 1e-9)
}

/// Slew-axis scale of each cell at each point away from the kit's corners: the cell's own
/// output transition at the middle entry of its first delay arc, at the point, over the same
/// at tt 1.2 V 25 C. So the tables cover the slews the cells really produce there. At the kit's
/// corners the scale is 1 and the axes are the kit's own, so tables compare point by point.
fn slew_scales(
    setup: &Setup,
    opts: &Options,
    cells: &[(CellSpec, Vec<String>)],
    by_corner: &BTreeMap<ProcessCorner, Vec<OperatingPoint>>,
) -> Result<BTreeMap<(usize, String), f64>> {
    let mut scales = BTreeMap::new();
    let netlist = setup.netlist.display().to_string();
    let mid_s = [setup.base.slews[setup.base.slews.len() / 2]];
    let mid_l = [setup.base.loads[setup.base.loads.len() / 2]];
    let mut jobs = Vec::new();
    let mut plan = Vec::new();
    for (ci, (spec, ports)) in cells.iter().enumerate() {
        let Some(st) = spec.stimulus.first() else { continue };
        let mut groups: Vec<(ProcessCorner, Vec<OperatingPoint>)> = Vec::new();
        for (corner, pts) in by_corner {
            let away: Vec<OperatingPoint> = pts.iter().filter(|p| !is_kit_corner(p)).cloned().collect();
            if !away.is_empty() {
                groups.push((*corner, away));
            }
        }
        if groups.is_empty() {
            continue;
        }
        groups.push((ProcessCorner::Tt, vec![reference_point()]));
        for (corner, pts) in groups {
            let dpts = deck_points(&pts, &opts.faults, &|_| 1.0);
            let scope = DeckScope {
                cell: spec,
                ports,
                corner: opts.faults.corner_section.unwrap_or(corner),
                cell_netlist: &netlist,
                header: &setup.header,
                points: &dpts,
                slews: &mid_s,
                loads: &mid_l,
            };
            let text = render_delay_deck(&scope, st)?;
            jobs.push(DeckJob {
                label: format!("{} slew scale {}, mos_{corner}", spec.cell, st.name),
                key: setup.inputs.key(&text),
                text,
                expected_points: pts.len(),
            });
            plan.push((ci, pts));
        }
    }
    if jobs.is_empty() {
        return Ok(scales);
    }
    let (outs, _) = run_decks(&setup.kit, &opts.cache, &jobs, opts.jobs, "slew scale")?;
    let mut transition: BTreeMap<(usize, String), f64> = BTreeMap::new();
    for ((ci, pts), out) in plan.iter().zip(outs) {
        let spec = &cells[*ci].0;
        let st = &spec.stimulus[0];
        let deck = out.deck_path();
        let ptxt = |i: usize| pts.get(i).map(|p| p.to_string()).unwrap_or_default();
        let etxt = |_: usize, _: usize| "the middle table entry".to_string();
        let ctx = MeasureContext { cell: &spec.cell, arc: &st.name, deck: &deck, point: &ptxt, entry: &etxt };
        let np = 2 * st.probes.len();
        let rows = parse_rows(&out.results, 3, pts.len(), 1, np, np + 1, &ctx)?;
        for (ipt, p) in pts.iter().enumerate() {
            transition.insert((*ci, p.library_name()), rows[&(ipt, 0)][1]);
        }
    }
    let refname = reference_point().library_name();
    for ((ci, name), t) in &transition {
        let t0 = transition[&(*ci, refname.clone())];
        scales.insert((*ci, name.clone()), t / t0);
    }
    Ok(scales)
}

pub fn run(opts: &Options) -> Result<Outcome> {
    if opts.points.is_empty() {
        bail!("no operating point given: use --vdd/--temp, --kit-corners or --points");
    }
    if opts.cells.is_empty() {
        bail!("no cell to characterise");
    }
    crate::liberty::write::check_output_dir(&opts.out)?;
    let mut seen = std::collections::BTreeSet::new();
    if let Some(d) = opts.cells.iter().find(|c| !seen.insert(c.as_str())) {
        bail!("cell {d} is named twice: each cell is characterised once per run");
    }
    let mut setup = Setup::new(opts.netlist.as_deref())?;
    if let Some(a) = &opts.axes {
        setup.base = a.clone();
    }
    if let Some(n) = opts.sample_axes {
        setup.base = setup.base.sampled(n)?;
    }
    let mut cells: Vec<(CellSpec, Vec<String>)> = Vec::new();
    for name in &opts.cells {
        let spec = match &opts.cell_dir {
            Some(d) => CellSpec::load_named(&d.join(format!("{name}.toml")))?,
            None => load_cell(name)?,
        };
        let ports = subckt_ports(&setup.netlist, name)?;
        let pins: Vec<&str> = spec.pins.iter().filter(|p| p.direction != "internal").map(|p| p.name.as_str()).collect();
        check_pins(&ports, &pins, name)?;
        cells.push((spec, ports));
    }
    let mut by_corner: BTreeMap<ProcessCorner, Vec<OperatingPoint>> = BTreeMap::new();
    for p in &opts.points {
        by_corner.entry(p.corner).or_default().push(*p);
        for n in p.extrapolation_notes() {
            eprintln!("warning: {}: {n}", p.library_name());
        }
    }
    let scales = slew_scales(&setup, opts, &cells, &by_corner)?;
    let scale_of = |ci: usize, p: &OperatingPoint| -> f64 {
        if is_kit_corner(p) { 1.0 } else { scales.get(&(ci, p.library_name())).copied().unwrap_or(1.0) }
    };
    let netlist = setup.netlist.display().to_string();
    // a run of few constraint tables (one cell at one point: 9 for dfrbpq_1) splits each 2-D
    // table into two decks of half its rows, and the input-power cases into two decks, so that
    // the longest deck does not set the wall time on 8 cores; fixed, not from --jobs, so the
    // cache keys do not depend on the machine. Each half starts its search afresh (about one
    // wider first bracket more per half).
    let n_tables: usize = cells.iter().map(|(s, _)| s.constraint.len()).sum::<usize>()
        * by_corner.values().map(|p| p.len().div_ceil(POINTS_PER_DECK)).sum::<usize>();
    let split = !opts.delay_only && !opts.constraints_only && n_tables < 16;
    let mut plan = Vec::new();
    let mut jobs = Vec::new();
    let mut costs = Vec::new();
    for (ci, (spec, ports)) in cells.iter().enumerate() {
        // a deck loops over at most POINTS_PER_DECK points, so a grid of many points still
        // spreads over the cores; fixed, so the decks (and cache keys) do not depend on --jobs
        let chunks: Vec<(ProcessCorner, Vec<OperatingPoint>)> = by_corner
            .iter()
            .flat_map(|(c, pts)| pts.chunks(POINTS_PER_DECK).map(move |ch| (*c, ch.to_vec())))
            .collect();
        for (corner, pts) in &chunks {
            let pts = &pts[..];
            let dpts = deck_points(pts, &opts.faults, &|p| scale_of(ci, p));
            let scope = DeckScope {
                cell: spec,
                ports,
                corner: opts.faults.corner_section.unwrap_or(*corner),
                cell_netlist: &netlist,
                header: &setup.header,
                points: &dpts,
                slews: &setup.base.slews,
                loads: &setup.base.loads,
            };
            // one deck: its job for the pool and what its results are for
            // `cost`: the deck's expected transient runs, weighted by their length, for the
            // longest-first order. Measured at tt 1.2 V 25 C on the six first-release cells
            // (bench/run.sh): a delay entry 1 run (+3 scouts per point), a 4x4 constraint deck
            // 85-115 runs (about 6 per entry, calibration included), an
            // input-power case 7-8 runs each about 1.5x a delay run, a capacitance or
            // leakage state about one run.
            let np = pts.len();
            let mut add = |what: String, text: String, expected_points: usize, cost: usize, kind: DeckKind, first: usize| {
                jobs.push(DeckJob { label: format!("{} {what}, mos_{corner}", spec.cell), key: setup.inputs.key(&text), text, expected_points });
                costs.push(cost);
                plan.push(Planned { cell: ci, kind, points: pts.to_vec(), entry: None, first, count: expected_points / np.max(1) });
            };
            add("input capacitance".into(), render_pincap_deck(&scope)?, 0, np * ports.len(), DeckKind::Capacitance, 0);
            if opts.process_per_point {
                plan_per_point(&setup, opts, spec, ports, ci, *corner, pts, &|p| scale_of(ci, p), &netlist, &mut jobs, &mut costs, &mut plan)?;
                continue;
            }
            if !spec.input_power.is_empty() && !opts.delay_only && !opts.constraints_only {
                let nc = spec.input_power.len();
                let parts = if split && nc > 1 { vec![(0, nc / 2), (nc / 2, nc)] } else { vec![(0, nc)] };
                for (a, b) in parts {
                    let mut part = spec.clone();
                    part.input_power = spec.input_power[a..b].to_vec();
                    let text = render_inpower_deck(&DeckScope { cell: &part, ..scope }, &setup.base.slews)?;
                    add(format!("input internal power, cases {a}-{}", b - 1), text, 0, np * (b - a) * 11, DeckKind::InputPower, a);
                }
            }
            if !spec.leakage.is_empty() && !opts.delay_only && !opts.constraints_only {
                add("leakage".into(), render_leakage_deck(&scope)?, 0, np * spec.leakage.len(), DeckKind::Leakage, 0);
            }
            for st in spec.stimulus.iter().filter(|_| !opts.constraints_only) {
                let n = pts.len() * setup.base.slews.len() * setup.base.loads.len();
                add(st.name.clone(), render_delay_deck(&scope, st)?, n, n + 3 * np, DeckKind::Delay(st.name.clone()), 0);
            }
            for c in spec.constraint.iter().filter(|_| !opts.delay_only) {
                let cs = &setup.base.constraint_slews;
                let h = cs.len() / 2;
                let rows: Vec<(usize, &[f64])> = if split && !c.same_pin()? { vec![(0, &cs[..h]), (h, &cs[h..])] } else { vec![(0, &cs[..])] };
                for (r0, part) in rows {
                    let n = pts.len() * constraint_entries(part, cs, c.same_pin()?).len();
                    add(c.name.clone(), render_constraint_deck(&scope, c, part, cs, opts.pushout)?, n, 6 * n, DeckKind::Constraint(c.name.clone()), r0 * cs.len());
                }
            }
        }
    }
    // longest decks first, so the pool does not end waiting on one late long deck
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by_key(|&i| std::cmp::Reverse(costs[i]));
    let sorted: Vec<DeckJob> = order.iter().map(|&i| jobs[i].clone()).collect();
    let (outs_sorted, stats) = crate::sim::run_decks_each(&setup.kit, &opts.cache, &sorted, opts.jobs, "characterize")?;
    let mut outs: Vec<Option<Result<crate::sim::DeckOutcome>>> = (0..jobs.len()).map(|_| None).collect();
    for (k, r) in outs_sorted.into_iter().enumerate() {
        outs[order[k]] = Some(r);
    }
    // a failed deck (or one whose results do not parse) fails its points only: the others'
    // Liberty files are still written, and the run ends with an error listing the failures
    let mut failed: BTreeMap<String, Vec<String>> = BTreeMap::new();

    // (cell, point name) -> results
    let mut results: BTreeMap<(usize, String), CellResults> = BTreeMap::new();
    let nentry = setup.base.slews.len() * setup.base.loads.len();
    for (pl, out) in plan.iter().zip(outs.into_iter()) {
        let out = match out.ok_or_else(|| anyhow::anyhow!("internal: a deck has no outcome"))? {
            Ok(o) => o,
            Err(e) => {
                for p in &pl.points {
                    failed.entry(p.library_name()).or_default().push(format!("{e:#}"));
                }
                continue;
            }
        };
        let parsed = (|| -> Result<()> {
        let spec = &cells[pl.cell].0;
        let deck = out.deck_path();
        let ptxt = |i: usize| pl.points.get(i).map(|p| p.to_string()).unwrap_or_else(|| format!("point {i}"));
        let base = &setup.base;
        let etxt = |_: usize, e: usize| {
            format!(
                "input slew {:.4} ns, load {:.4} pF",
                base.slews[e / base.loads.len()] * 1e9,
                base.loads[e % base.loads.len()] * 1e12
            )
        };
        match &pl.kind {
            DeckKind::Capacitance => {
                let caps = parse_caps(&out.results, spec, &pl.points, &deck)?;
                for (ipt, p) in pl.points.iter().enumerate() {
                    results.entry((pl.cell, p.library_name())).or_default().capacitance = caps[ipt].clone();
                }
            }
            DeckKind::InputPower => {
                let ns = setup.base.slews.len();
                // the cell's case of a deck's case k: a deck may hold part of the list (from
                // `first`), or one case at one slew (`entry`, one process per point)
                let case = |k: usize| pl.entry.map_or(pl.first + k, |e| e / ns);
                let ctext = |_: usize, k: usize| {
                    spec.input_power.get(case(k)).map(|c| format!("pin {} when {}", c.pin, c.when)).unwrap_or_default()
                };
                let ctx = MeasureContext { cell: &spec.cell, arc: "input internal power", deck: &deck, point: &ptxt, entry: &ctext };
                for (ipt, k, is, v) in parse_tagged(&out.results, "P", true, &ctx)? {
                    let (k, is) = (case(k), pl.entry.map_or(is, |e| e % ns));
                    let r = results.entry((pl.cell, pl.points[ipt].library_name())).or_default();
                    let row = r.input_power.entry(k).or_insert_with(|| vec![(f64::NAN, f64::NAN); ns]);
                    row[is] = (v[0], v[1]);
                }
            }
            DeckKind::Leakage => {
                let ctext = |_: usize, k: usize| spec.leakage.get(k).map(|c| format!("state {}", c.when)).unwrap_or_default();
                let ctx = MeasureContext { cell: &spec.cell, arc: "leakage", deck: &deck, point: &ptxt, entry: &ctext };
                for (ipt, k, _, v) in parse_tagged(&out.results, "L", false, &ctx)? {
                    let k = pl.entry.unwrap_or(k);
                    results.entry((pl.cell, pl.points[ipt].library_name())).or_default().leakage.insert(k, v[0]);
                }
            }
            DeckKind::Constraint(name) => {
                let c = spec.constraint(name)?;
                let cs = &setup.base.constraint_slews;
                let entries = constraint_entries(cs, cs, c.same_pin()?);
                let ctext = |_: usize, e: usize| {
                    let (_, _, sc, sr) = entries[e];
                    format!("constrained slew {:.4} ns, related slew {:.4} ns", sc * 1e9, sr * 1e9)
                };
                // a deck holds `count` entries from `first` (all of them, a row half, or one
                // entry in one process per point)
                let n = pl.count;
                let local = |_: usize, e: usize| ctext(0, pl.first + e);
                let ctx = MeasureContext { cell: &spec.cell, arc: name, deck: &deck, point: &ptxt, entry: &local };
                let vals = crate::measure::parse_constraints(&out.results, pl.points.len(), n, &ctx)?;
                for (ipt, p) in pl.points.iter().enumerate() {
                    let r = results.entry((pl.cell, p.library_name())).or_default();
                    let v = r.constraint.entry(name.clone()).or_insert_with(|| vec![ConstraintValue { value: f64::NAN, steps: 0, ramp_limited: false }; entries.len()]);
                    v[pl.first..pl.first + n].clone_from_slice(&vals[ipt]);
                }
            }
            DeckKind::Delay(st) => {
                let stim = spec.stimulus(st)?;
                let ctx = MeasureContext { cell: &spec.cell, arc: st, deck: &deck, point: &ptxt, entry: &etxt };
                let np = 2 * stim.probes.len();
                if let Some(e) = pl.entry {
                    let one = |_: usize, _: usize| etxt(0, e);
                    let ctx = MeasureContext { cell: &spec.cell, arc: st, deck: &deck, point: &ptxt, entry: &one };
                    let rows: Rows = parse_rows(&out.results, 3, 1, 1, np, np + 1, &ctx)?;
                    let r = results.entry((pl.cell, pl.points[0].library_name())).or_default();
                    r.delay.entry(st.clone()).or_insert_with(|| vec![vec![]; nentry])[e] = rows[&(0, 0)].clone();
                    return Ok(());
                }
                let rows: Rows = parse_rows(&out.results, 3, pl.points.len(), nentry, np, np + 1, &ctx)?;
                for (ipt, p) in pl.points.iter().enumerate() {
                    let v: Vec<Vec<f64>> = (0..nentry).map(|e| rows[&(ipt, e)].clone()).collect();
                    results.entry((pl.cell, p.library_name())).or_default().delay.insert(st.clone(), v);
                }
            }
        }
        Ok(())
        })();
        if let Err(e) = parsed {
            for p in &pl.points {
                failed.entry(p.library_name()).or_default().push(format!("{e:#}"));
            }
        }
    }

    std::fs::create_dir_all(&opts.out).with_context(|| format!("creating {}", opts.out.display()))?;
    let mut report = String::from("# zetherm characterize run\n\n");
    report.push_str(&format!(
        "{} decks ({} simulated, {} from the cache), {:.1} s wall, ngspice CPU {:.1} s, longest deck {:.1} s; constraint pushout criterion {:.0}%.\n\n",
        stats.decks_run + stats.decks_cached,
        stats.decks_run,
        stats.decks_cached,
        stats.wall_s,
        stats.ngspice_cpu_s,
        stats.longest_deck_s,
        opts.pushout * 100.0
    ));
    report.push_str("| library | extrapolation | slew-axis scale per cell |\n|---|---|---|\n");
    for p in &opts.points {
        let notes = p.extrapolation_notes();
        let sc: Vec<String> = cells.iter().enumerate().map(|(ci, (c, _))| format!("{} {:.3}", c.cell, scale_of(ci, p))).collect();
        report.push_str(&format!(
            "| {} | {} | {} |\n",
            p.library_name(),
            if notes.is_empty() { "none".to_string() } else { format!("EXTRAPOLATED: {}", notes.join("; ")) },
            sc.join(", ")
        ));
    }
    report.push_str("\nBisection steps per constraint entry (simulations after calibration), and entries whose pulse width is limited by its own ramps:\n\n| library | cell | constraint | mean steps | max steps | ramp-limited entries |\n|---|---|---|---|---|---|\n");
    for p in &opts.points {
        for (ci, (spec, _)) in cells.iter().enumerate() {
            if let Some(r) = results.get(&(ci, p.library_name())) {
                for (name, v) in &r.constraint {
                    let n = v.len().max(1) as f64;
                    let mean = v.iter().map(|x| x.steps as f64).sum::<f64>() / n;
                    let max = v.iter().map(|x| x.steps).max().unwrap_or(0);
                    let lim = v.iter().filter(|x| x.ramp_limited).count();
                    report.push_str(&format!("| {} | {} | {name} | {mean:.1} | {max} | {lim} |\n", p.library_name(), spec.cell));
                }
            }
        }
    }
    let own = crate::sim::pool::cpu_seconds(libc::RUSAGE_SELF);
    report.push_str(&format!(
        "\nzetherm's own CPU over the whole run: {own:.2} s ({:.2}% of ngspice CPU).\n",
        if stats.ngspice_cpu_s > 0.0 { 100.0 * own / stats.ngspice_cpu_s } else { f64::NAN }
    ));
    for (p, e) in &failed {
        report.push_str(&format!("\nFAILED {p} (no Liberty written): {}\n", e.join("; ")));
    }
    let report_path = opts.out.join("zetherm_run.md");
    crate::liberty::write::write_atomic(&report_path, &report)?;
    let mut libraries = Vec::new();
    for p in opts.points.iter().filter(|p| !failed.contains_key(&p.library_name())) {
        let mut lib_cells = Vec::new();
        let mut slew_scale_notes = Vec::new();
        for (ci, (spec, _)) in cells.iter().enumerate() {
            let r = &results[&(ci, p.library_name())];
            let area = setup.kit.cell_area(&spec.cell)?;
            let k = scale_of(ci, p);
            let axes = Axes {
                slews: setup.base.slews.iter().map(|s| s * k).collect(),
                loads: setup.base.loads.clone(),
                constraint_slews: setup.base.constraint_slews.iter().map(|s| s * k).collect(),
            };
            let spec_used;
            let spec = if opts.delay_only || opts.constraints_only {
                // leave out what was not measured: power and leakage, and either the
                // constraints or the delay arcs
                let mut s = spec.clone();
                s.input_power.clear();
                s.leakage.clear();
                if opts.delay_only {
                    s.constraint.clear();
                }
                s.timing.retain(|t| (t.cell_rise.is_some() || t.cell_fall.is_some()) == opts.delay_only);
                spec_used = s;
                &spec_used
            } else {
                spec
            };
            lib_cells.push(assemble::cell(spec, r, &axes, &setup.header, area)?);
            slew_scale_notes.push(format!("{} x{k:.4}", spec.cell));
        }
        let mut lib = assemble::library(p, &setup.header, lib_cells, &slew_scale_notes, &opts.faults);
        if opts.axes.is_some() || opts.sample_axes.is_some() {
            // not the kit's whole index: say so where every reader of the file sees it
            let a = &setup.base;
            lib.comment[0] += &format!(
                " INDEX SAMPLE: {} slews x {} loads ({} constraint slews) of the kit's index values, not the whole grid.",
                a.slews.len(),
                a.loads.len(),
                a.constraint_slews.len()
            );
        }
        let path = opts.out.join(format!("{}.lib", p.library_name()));
        if path.exists() {
            // a second writer of one point: say so (the file is replaced whole, never half)
            let from_fit = crate::liberty::read::read_library(&path).is_ok_and(|l| crate::liberty::write::made_from_fit(&l.comment));
            eprintln!("warning: replacing {}{}", path.display(), if from_fit { " (a Liberty made from a fit)" } else { ", written by an earlier run" });
        }
        crate::liberty::write::write_library(&lib, &path)?;
        eprintln!("wrote {}", path.display());
        libraries.push(path);
    }
    if !failed.is_empty() {
        let list: Vec<String> = failed.iter().map(|(p, e)| format!("{p}: {}", e.join("; "))).collect();
        bail!(
            "{} of {} points failed; their Liberty files are not written, the other points' are ({}):\n{}",
            failed.len(),
            opts.points.len(),
            libraries.iter().map(|l| l.display().to_string()).collect::<Vec<_>>().join(", "),
            list.join("\n")
        );
    }
    Ok(Outcome { libraries, stats, report: report_path })
}

/// The benchmark baseline: every (point, table entry) of every delay and constraint
/// measurement in its own ngspice process, each finding its own time scale from scratch.
#[allow(clippy::too_many_arguments)]
fn plan_per_point(
    setup: &Setup,
    opts: &Options,
    spec: &CellSpec,
    ports: &[String],
    ci: usize,
    corner: ProcessCorner,
    pts: &[OperatingPoint],
    scale: &dyn Fn(&OperatingPoint) -> f64,
    netlist: &str,
    jobs: &mut Vec<DeckJob>,
    costs: &mut Vec<usize>,
    plan: &mut Vec<Planned>,
) -> Result<()> {
    let nl = setup.base.loads.len();
    let ns = setup.base.slews.len();
    for p in pts {
        let dpts = deck_points(std::slice::from_ref(p), &opts.faults, scale);
        let base = DeckScope {
            cell: spec,
            ports,
            corner: opts.faults.corner_section.unwrap_or(corner),
            cell_netlist: netlist,
            header: &setup.header,
            points: &dpts,
            slews: &setup.base.slews,
            loads: &setup.base.loads,
        };
        // input power: one process per (case, slew), the deck holding that case alone
        for (k, case) in spec.input_power.iter().enumerate().filter(|_| !opts.delay_only && !opts.constraints_only) {
            let mut one = spec.clone();
            one.input_power = vec![case.clone()];
            for (is, s) in setup.base.slews.iter().enumerate() {
                let text = render_inpower_deck(&DeckScope { cell: &one, ..base }, std::slice::from_ref(s))?;
                jobs.push(DeckJob { label: format!("{} input power case {k} {p} slew {is}", spec.cell), key: setup.inputs.key(&text), text, expected_points: 0 });
                costs.push(4);
                plan.push(Planned { cell: ci, kind: DeckKind::InputPower, points: vec![*p], entry: Some(k * ns + is), first: 0, count: 1 });
            }
        }
        // leakage: one process per state
        for (k, state) in spec.leakage.iter().enumerate().filter(|_| !opts.delay_only && !opts.constraints_only) {
            let mut one = spec.clone();
            one.leakage = vec![state.clone()];
            let text = render_leakage_deck(&DeckScope { cell: &one, ..base })?;
            jobs.push(DeckJob { label: format!("{} leakage state {k} {p}", spec.cell), key: setup.inputs.key(&text), text, expected_points: 0 });
            costs.push(1);
            plan.push(Planned { cell: ci, kind: DeckKind::Leakage, points: vec![*p], entry: Some(k), first: 0, count: 1 });
        }
        for st in &spec.stimulus {
            for (is, s) in setup.base.slews.iter().enumerate() {
                for (il, l) in setup.base.loads.iter().enumerate() {
                    let scope = DeckScope { slews: std::slice::from_ref(s), loads: std::slice::from_ref(l), ..base };
                    let text = render_delay_deck(&scope, st)?;
                    jobs.push(DeckJob { label: format!("{} {} {p} entry {is},{il}", spec.cell, st.name), key: setup.inputs.key(&text), text, expected_points: 1 });
                    costs.push(6); // 3 scouts, the entry, window retries: 5.7 runs measured
                    plan.push(Planned { cell: ci, kind: DeckKind::Delay(st.name.clone()), points: vec![*p], entry: Some(is * nl + il), first: 0, count: 1 });
                }
            }
        }
        for c in &spec.constraint {
            let cs = &setup.base.constraint_slews;
            for (e, (_, _, sc, sr)) in constraint_entries(cs, cs, c.same_pin()?).into_iter().enumerate() {
                let text = render_constraint_deck(&base, c, &[sc], &[sr], opts.pushout)?;
                jobs.push(DeckJob { label: format!("{} {} {p} entry {e}", spec.cell, c.name), key: setup.inputs.key(&text), text, expected_points: 1 });
                costs.push(10); // calibration and 8.4 bisection runs measured
                plan.push(Planned { cell: ci, kind: DeckKind::Constraint(c.name.clone()), points: vec![*p], entry: Some(e), first: e, count: 1 });
            }
        }
    }
    Ok(())
}

/// `C <ipt> <case> <q_first> <q_second>` -> per point, pin -> (rise, fall) capacitance.
fn parse_caps(text: &str, spec: &CellSpec, points: &[OperatingPoint], deck: &Path) -> Result<Vec<BTreeMap<String, (f64, f64)>>> {
    let mut out = vec![BTreeMap::new(); points.len()];
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.first() {
            Some(&"C") => {
                let ipt: usize = t[1].parse()?;
                let k: usize = t[2].parse()?;
                let case = &spec.capacitance[k];
                let (qa, qb): (f64, f64) = (t[3].parse()?, t[4].parse()?);
                let v = points[ipt].vdd;
                let mut lvl = case.init[&case.pin];
                for s in &case.steps {
                    if let Some(x) = s.get(&case.pin) {
                        lvl = *x;
                    }
                }
                // the first switch goes away from the level the steps leave
                let (rise, fall) = if lvl == 0 { (qa.abs() / v, qb.abs() / v) } else { (qb.abs() / v, qa.abs() / v) };
                if !(rise > 0.0 && fall > 0.0) {
                    bail!("{} pin {}: capacitance measurement gave no charge at {}; deck {}", spec.cell, case.pin, points[ipt], deck.display());
                }
                out[ipt].insert(case.pin.clone(), (rise, fall));
            }
            Some(&"FAIL") => bail!(
                "{}: capacitance run did not converge ({}) at {}; deck {}",
                spec.cell,
                t[3..].join(" "),
                t.get(1).and_then(|s| s.parse::<usize>().ok()).and_then(|i| points.get(i)).map(|p| p.to_string()).unwrap_or_default(),
                deck.display()
            ),
            _ => {}
        }
    }
    for (ipt, m) in out.iter().enumerate() {
        for c in &spec.capacitance {
            if !m.contains_key(&c.pin) {
                bail!("{} pin {}: no capacitance result at {}; deck {}", spec.cell, c.pin, points[ipt], deck.display());
            }
        }
    }
    Ok(out)
}
