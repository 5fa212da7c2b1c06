//! `zetherm check --lib FILE`: a Liberty file, arc by arc, against independent references:
//! - the cell descriptions: every arc's timing_type and timing_sense;
//! - the kit's shipped tables at the kit's corners (median error of each delay and transition
//!   table at most 25%, the user's bound for plain netlists);
//! - direct transistor-level spot runs at every point: `templates/spot.sp`, a classic netlist
//!   with absolute stimuli, fixed-step trapezoidal integration and `.meas` (none of the
//!   characterisation templates' machinery), at three entries of every delay and transition
//!   table; worst error at most 5% (the user's bound against direct runs).
//! Each arc is printed in or out of tolerance with its figure.

use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::compare::{entry_errors, median, point_of};
use super::entry::Compared;
use crate::cell::{CellSpec, DelayStimulus, load_cell, split_ref};
use crate::characterize::Setup;
use crate::deck::stimulus::{node, port_nodes};
use crate::deck::{render, sp};
use crate::kit::Kit;
use crate::kit::header::Thresholds;
use crate::kit::netlist::subckt_ports;
use crate::liberty::read::read_library;
use crate::liberty::{Library, Table};
use crate::point::OperatingPoint;
use crate::sim::{DeckJob, run_decks};

/// Tolerance against the kit's tables (median relative error per table, plain netlists).
pub fn kit_tolerance() -> f64 {
    crate::spec::limits().check.kit_table_median.value
}
/// Tolerance against direct spot runs (worst relative error per table).
pub fn spot_tolerance() -> f64 {
    crate::spec::limits().check.spot_worst.value
}

/// One entry of our library against a direct spot run: the relative error
/// (lib - spot) / spot, and whether it is within [`spot_tolerance`]. A table passes when every
/// one of its spot entries does (its worst error is within the tolerance). NaN fails.
pub fn spot_within(lib_value: f64, spot_value: f64) -> (f64, bool) {
    let e = (lib_value - spot_value) / spot_value;
    (e, e.abs() <= spot_tolerance())
}

/// One table against the kit's: the median of the entries' |relative error| (`errors` as
/// [`entry_errors`] gives them, signed), and whether it is within [`kit_tolerance`]. NaN fails.
pub fn kit_table_within(errors: &[f64]) -> (f64, bool) {
    let mut a: Vec<f64> = errors.iter().map(|e| e.abs()).collect();
    let m = median(&mut a);
    (m, m <= kit_tolerance())
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArcCheck {
    pub cell: String,
    /// `RELATED->PIN timing_type [when ...]`
    pub arc: String,
    /// table kind (cell_rise, ...) or `timing_sense`/`units`
    pub what: String,
    /// "cell file", "kit", "spot"
    pub reference: &'static str,
    pub figure: String,
    pub tolerance: String,
    pub pass: bool,
}

impl ArcCheck {
    pub fn line(&self) -> String {
        format!(
            "{} {} | {} | {} | vs {} | {} (tolerance {})",
            if self.pass { "IN " } else { "OUT" },
            self.cell,
            self.arc,
            self.what,
            self.reference,
            self.figure,
            self.tolerance
        )
    }
}

pub struct CheckOptions {
    pub lib: PathBuf,
    pub jobs: usize,
    pub cache: PathBuf,
    /// cell netlist for the spot runs (default: the kit's)
    pub netlist: Option<PathBuf>,
    /// entries checked per constraint table by the independent search (1 to 3)
    pub constraint_entries: usize,
    /// entries checked per internal-power table by the independent run (1 or 2)
    pub power_entries: usize,
}

#[derive(Serialize)]
struct SpotSource {
    node: String,
    pwl: String,
}

#[derive(Serialize)]
struct SpotProbe {
    node: String,
    dir: String,
    vth: String,
    vfrom: String,
    vto: String,
}

#[derive(Serialize)]
struct SpotCtx {
    cell: String,
    stimulus: String,
    corner: String,
    vdd: String,
    temp: String,
    slew_ns: String,
    load_pf: String,
    cell_netlist: String,
    ports: Vec<String>,
    sources: Vec<SpotSource>,
    probes: Vec<SpotProbe>,
    load: String,
    related: String,
    related_dir: String,
    vrel: String,
    tedge: String,
    tstep: String,
    tstop: String,
    tmax: String,
}

/// One spot: a stimulus of a cell at one (slew, load), with the lib's own delay and transition
/// there setting the window (widened on retry).
#[derive(Clone)]
pub(crate) struct Spot {
    pub(crate) cell: usize,
    pub(crate) stimulus: String,
    pub(crate) slew: f64,
    pub(crate) load: f64,
    /// index position in the lib's tables
    pub(crate) at: (usize, usize),
    /// expected time scale: the lib's delay and transition at this entry (s)
    pub(crate) d: f64,
    pub(crate) t: f64,
}

impl Spot {
    /// The spot at entry `at` of `tab`, its time scale from that entry's value.
    fn at_entry(cell: usize, stimulus: &str, tab: &Table, at: (usize, usize), tu: f64, cu: f64) -> Spot {
        let v = tab.values[at.0][at.1] * tu;
        Spot { cell, stimulus: stimulus.to_string(), slew: tab.index_1[at.0] * tu, load: tab.index_2[at.1] * cu, at, d: v, t: v }
    }
}

/// Render one spot deck with the library's thresholds `th`. `ramp0` is the 0-100% ramp of the
/// preparatory steps; `widen` multiplies the window.
#[allow(clippy::too_many_arguments)]
pub(crate) fn spot_deck(
    spec: &CellSpec,
    ports: &[String],
    st: &DelayStimulus,
    p: &OperatingPoint,
    th: &Thresholds,
    netlist: &str,
    s: &Spot,
    ramp0: f64,
    widen: f64,
) -> Result<String> {
    let rps = th.slew_derate / ((th.slew_upper_rise - th.slew_lower_rise) / 100.0);
    let ramp = s.slew * rps;
    let settle = 3.0 * (s.d.max(1e-12) + 2.0 * s.t.max(1e-12)) * widen;
    let per = ramp0 + settle;
    let nsteps = st.steps.len();
    let tedge = (nsteps + 1) as f64 * per;
    let tstop = tedge + ramp + settle * 1.5;
    let (rel, rel_to) = st.related()?;
    let mut sources = Vec::new();
    for pin in spec.inputs() {
        let mut level = st.init[&pin.name];
        let mut pts = vec![(0.0, level)];
        let mut push = |t0: f64, r: f64, v: u8, level: &mut u8| {
            if v != *level {
                pts.push((t0, *level));
                pts.push((t0 + r, v));
                *level = v;
            }
        };
        for (j, step) in st.steps.iter().enumerate() {
            if let Some(&v) = step.get(&pin.name) {
                push((j + 1) as f64 * per, ramp0, v, &mut level);
            }
        }
        if pin.name == rel {
            push(tedge, ramp, rel_to, &mut level);
        }
        let pwl = pts.iter().map(|(t, v)| format!("{} {}", sp(*t), sp(*v as f64 * p.vdd))).collect::<Vec<_>>().join(" ");
        sources.push(SpotSource { node: node(&pin.name), pwl });
    }
    let probes = st
        .probes
        .iter()
        .map(|pr| {
            let rise = pr.edge == "rise";
            let (from, to) = if rise { (th.slew_lower_rise, th.slew_upper_rise) } else { (th.slew_upper_fall, th.slew_lower_fall) };
            SpotProbe {
                node: node(&pr.pin),
                dir: pr.edge.clone(),
                vth: sp(p.vdd * if rise { th.output_rise } else { th.output_fall } / 100.0),
                vfrom: sp(p.vdd * from / 100.0),
                vto: sp(p.vdd * to / 100.0),
            }
        })
        .collect();
    // fixed maximum step: a fortieth of the expected transition, and never below the window
    // over 20000 points (a widened window on retry must not crawl)
    let tmax = (s.t.max(1e-13) / 40.0).max(tstop / 20000.0);
    let ctx = SpotCtx {
        cell: spec.cell.clone(),
        stimulus: st.name.clone(),
        corner: p.corner.to_string(),
        vdd: sp(p.vdd),
        temp: format!("{}", p.temp),
        slew_ns: format!("{:.4}", s.slew * 1e9),
        load_pf: format!("{:.4}", s.load * 1e12),
        cell_netlist: netlist.to_string(),
        ports: port_nodes(ports),
        sources,
        probes,
        load: sp(s.load),
        related: node(rel),
        related_dir: if rel_to == 1 { "rise".into() } else { "fall".into() },
        vrel: sp(p.vdd * if rel_to == 1 { th.input_rise } else { th.input_fall } / 100.0),
        tedge: sp(tedge),
        tstep: sp(tstop / 2000.0),
        tstop: sp(tstop),
        tmax: sp(tmax),
    };
    render("spot.sp", &ctx)
}

/// The (delay, transition) of every probe from a spot deck's results (s); None when any probe's
/// edge did not complete in the window.
pub(crate) fn parse_spot(text: &str, nprobes: usize) -> Option<Vec<(f64, f64)>> {
    let mut v = vec![None; nprobes];
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.first() == Some(&"S") && t.len() == 4 {
            let k: usize = t[1].parse().ok()?;
            let d: f64 = t[2].parse().ok()?;
            let tr: f64 = t[3].parse().ok()?;
            // a negative delay is a measurement (slow input ramps); -1 is the failed-meas sentinel
            if d != -1.0 && tr > 0.0 && k < nprobes {
                v[k] = Some((d, tr));
            }
        }
    }
    v.into_iter().collect()
}

/// Which probe of which stimulus gives a table of a timing group (from the cell file).
pub fn table_source<'a>(spec: &'a CellSpec, pin: &str, related: &str, ttype: &str, when: &Option<String>, kind: &str) -> Option<(&'a str, usize)> {
    let t = spec.timing.iter().find(|t| t.pin == pin && t.related_pin == related && t.timing_type == ttype && &t.when == when)?;
    let r = match kind {
        "cell_rise" | "rise_transition" => t.cell_rise.as_ref()?,
        "cell_fall" | "fall_transition" => t.cell_fall.as_ref()?,
        _ => return None,
    };
    let (st, probe) = split_ref(r).ok()?;
    let stim = spec.stimulus.iter().find(|s| s.name == st)?;
    Some((stim.name.as_str(), stim.probes.iter().position(|p| p.pin == probe)?))
}

/// Every row of a check (the entry-type comparisons among them, reference "independent").
pub fn check(o: &CheckOptions) -> Result<Vec<ArcCheck>> {
    Ok(check_all(o)?.0)
}

/// The independent simulations of every entry type other than delay and transition (those are
/// the spot runs): each module measures the references of the entries it owns. Empty modules
/// are rows of UNMET.md.
fn entry_references(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup, spot: SpotValues) -> Result<References> {
    Ok(References {
        spot,
        leakage: super::check_leakage::reference_leakage(o, lib, p, specs, setup)?,
        capacitance: super::check_leakage::reference_capacitance(o, lib, p, specs, setup)?,
        constraint_entries: o.constraint_entries,
        constraints: super::check_constraint::search(o, lib, p, specs, setup)?,
    })
}

/// Everything `check` measures by simulation to judge a library's values against, keyed as each
/// module's reference function gives it. A test may give these without simulating.
#[derive(Debug, Clone, Default)]
pub struct References {
    /// the spot runs: (delay, transition) per probe of each (cell, stimulus, table entry)
    pub spot: SpotValues,
    /// leakage (W) per (cell, leakage state of the cell file)
    pub leakage: BTreeMap<(usize, usize), f64>,
    /// (rise, fall) capacitance (F) per (cell, input pin)
    pub capacitance: BTreeMap<(usize, String), (f64, f64)>,
    /// entries searched per constraint table (1 to 3)
    pub constraint_entries: usize,
    /// the constraint search of every entry `check_constraint::targets` lists, in its order
    pub constraints: Vec<super::check_constraint::Found>,
}

/// The rows of every value judged against a tolerance, in the order the check prints them.
#[derive(Debug, Clone)]
pub struct Judged {
    /// each delay and transition table against the kit's (median error)
    pub kit: Vec<ArcCheck>,
    /// each delay and transition table against the spot runs (worst error)
    pub spot: Vec<ArcCheck>,
    /// max_transition, max/min_capacitance and the constraint edges against the tables and the
    /// cell files
    pub structure: Vec<ArcCheck>,
    /// leakage, pin capacitance and constraint entries against their references
    pub entries: Vec<Compared>,
}

impl Judged {
    /// Every judged row: kit, spot, structure, then the entry types' (the order `check` prints
    /// them in, where the physics rows follow the spot rows).
    pub fn rows(&self) -> Vec<ArcCheck> {
        let mut v = self.kit.clone();
        v.extend(self.spot.iter().cloned());
        v.extend(self.structure.iter().cloned());
        v.extend(super::entry::rows(&self.entries));
        v
    }
}

/// Judge every value of `lib` that has a tolerance against the kit's library (`kit`, when the
/// point has one) and the measured references: the part of a check that turns measurements into
/// rows, with no simulation. (`specs[i]` describes `lib.cells[i]`.)
pub fn judge(lib: &Library, specs: &[CellSpec], kit: Option<&Library>, refs: &References) -> Result<Judged> {
    let mut entries = super::check_leakage::judge_leakage(lib, specs, &refs.leakage);
    entries.extend(super::check_leakage::judge_capacitance(lib, &refs.capacitance));
    let targets = super::check_constraint::targets(lib, specs, refs.constraint_entries)?;
    entries.extend(super::check_constraint::judge(lib, &targets, &refs.constraints)?);
    Ok(Judged {
        kit: kit.map(|k| kit_rows(lib, k)).unwrap_or_default(),
        spot: spot_rows(lib, specs, &refs.spot)?,
        structure: super::check_structure::rows(lib, specs),
        entries,
    })
}

/// The verdict of a check: every row in tolerance.
pub fn verdict(rows: &[ArcCheck]) -> bool {
    rows.iter().all(|r| r.pass)
}

/// Each delay and transition table of `lib` against the kit's table of the same arc (median
/// relative error, [`kit_table_within`]); arcs the kit does not have are not judged.
pub fn kit_rows(lib: &Library, kit: &Library) -> Vec<ArcCheck> {
    let mut rows = Vec::new();
    for c in &lib.cells {
        let Some(kc) = kit.cell(&c.name) else { continue };
        for (pin, t) in c.arcs() {
            let key = t.key(&pin.name);
            let Some((_, kt)) = kc.arcs().find(|(kp, kt)| kt.key(&kp.name) == key) else { continue };
            for nt in &t.tables {
                if !matches!(nt.kind.as_str(), "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition") {
                    continue;
                }
                let Some(ktab) = kt.table(&nt.kind) else { continue };
                let (m, pass) = kit_table_within(&entry_errors(&nt.table, ktab, true, 1.0));
                rows.push(ArcCheck {
                    cell: c.name.clone(),
                    arc: key.to_string(),
                    what: nt.kind.clone(),
                    reference: "kit",
                    figure: format!("median error {:.1}%", m * 100.0),
                    tolerance: format!("{:.0}%", kit_tolerance() * 100.0),
                    pass,
                });
            }
        }
    }
    rows
}

/// Every row of a check, and the entry-type comparisons behind the "independent" rows.
pub fn check_all(o: &CheckOptions) -> Result<(Vec<ArcCheck>, Vec<Compared>)> {
    // refused before any simulation
    if !(1..=2).contains(&o.power_entries) {
        bail!("--power-entries {}: give 1 or 2 entries per internal-power table", o.power_entries);
    }
    if !(1..=3).contains(&o.constraint_entries) {
        bail!("--constraint-entries {}: give 1, 2 or 3 entries per table", o.constraint_entries);
    }
    let lib = read_library(&o.lib)?;
    let p = point_of(&lib)?;
    let setup = Setup::new(o.netlist.as_deref())?;
    let mut rows = Vec::new();
    // units: the kit's conventions
    let (ku, lu) = (&setup.header.units, &lib.header.units);
    let units_ok = (ku.time_s - lu.time_s).abs() < 1e-18 && (ku.cap_f - lu.cap_f).abs() < 1e-21;
    rows.push(ArcCheck {
        cell: "-".into(),
        arc: "library".into(),
        what: "units".into(),
        reference: "kit",
        figure: format!("time_unit {}, capacitive_load_unit ({},{})", lu.time, lu.cap_args.0, lu.cap_args.1),
        tolerance: format!("{}, ({},{})", ku.time, ku.cap_args.0, ku.cap_args.1),
        pass: units_ok,
    });

    // the cell files: type and sense of every arc
    let mut specs = Vec::new();
    for c in &lib.cells {
        let spec = load_cell(&c.name)?;
        for (pin, t) in c.arcs() {
            let key = t.key(&pin.name).to_string();
            let want = spec.timing.iter().find(|s| {
                s.pin == pin.name && s.related_pin == t.related_pin && s.timing_type == t.timing_type && s.when == t.when
            });
            let (figure, tol, pass) = match want {
                None => ("no such arc in the cell description".to_string(), "-".to_string(), false),
                Some(w) => (
                    format!("timing_sense {}", t.timing_sense.clone().unwrap_or_else(|| "-".into())),
                    format!("{}", w.timing_sense.clone().unwrap_or_else(|| "-".into())),
                    w.timing_sense == t.timing_sense,
                ),
            };
            rows.push(ArcCheck { cell: c.name.clone(), arc: key, what: "timing_sense".into(), reference: "cell file", figure, tolerance: tol, pass });
        }
        specs.push(spec);
    }
    // each combinational output's function against a DC truth table of the netlist
    rows.extend(super::truth::truth_rows(&specs, &setup, &o.cache, o.jobs)?);

    // delay and transition grow with load at every slew. A row that falls is out unless a
    // direct spot run at the two entries falls too: with a very slow internal edge (dfrbp_2
    // clear at tt 0.5 V -40 C, 34 ns) the output's Miller bump shrinks with load and the 50%
    // crossing comes 0.1 ns earlier at 23 fF than at 1 fF; the circuit does it, not the tool.
    let mut falls: Vec<(usize, String, String, String, usize, (usize, usize), Spot, Spot)> = Vec::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        for (pin, t) in c.arcs() {
            for nt in &t.tables {
                if !matches!(nt.kind.as_str(), "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition") || nt.table.index_2.is_empty() {
                    continue;
                }
                let bad = nt.table.values.iter().enumerate().find_map(|(i, row)| {
                    row.windows(2).position(|w| w[1] <= w[0]).map(|j| (i, j))
                });
                let source = table_source(&specs[ci], &pin.name, &t.related_pin, &t.timing_type, &t.when, &nt.kind);
                match (bad, source) {
                    (Some((i, j)), Some((st, k))) => {
                        let (tu, cu) = (lib.header.units.time_s, lib.header.units.cap_f);
                        let spot = |at| Spot::at_entry(ci, st, &nt.table, at, tu, cu);
                        falls.push((ci, t.key(&pin.name).to_string(), nt.kind.clone(), st.to_string(), k, (i, j), spot((i, j)), spot((i, j + 1))));
                    }
                    (bad, _) => rows.push(ArcCheck {
                        cell: c.name.clone(),
                        arc: t.key(&pin.name).to_string(),
                        what: format!("{} grows with load", nt.kind),
                        reference: "physics",
                        figure: match bad {
                            None => "every row increasing".into(),
                            Some((i, j)) => format!("row {i} falls between loads {} and {}", nt.table.index_2[j], nt.table.index_2[j + 1]),
                        },
                        tolerance: "strictly increasing".into(),
                        pass: bad.is_none(),
                    }),
                }
            }
        }
    }

    // the kit's tables at its corners
    let kit = setup.kit.liberty_for(&p).map(|kp| read_library(&kp)).transpose()?;

    // direct spot runs, with the entries of every falling row among them
    let extra: Vec<Spot> = falls.iter().flat_map(|f| [f.6.clone(), f.7.clone()]).collect();
    let measured = spot_runs(o, &lib, &p, &specs, &setup, extra)?;
    let mut fall_rows = Vec::new();
    for (ci, arc, kind, st, k, (i, _), s0, s1) in falls {
        let pick = |s: &Spot| -> Result<f64> {
            let v = measured.get(&(ci, st.clone(), s.at)).ok_or_else(|| anyhow!("internal: spot missing"))?;
            Ok(if kind.starts_with("cell_") { v[k].0 } else { v[k].1 })
        };
        let (d0, d1) = (pick(&s0)?, pick(&s1)?);
        let confirmed = d1 <= d0;
        fall_rows.push(ArcCheck {
            cell: lib.cells[ci].name.clone(),
            arc,
            what: format!("{kind} grows with load"),
            reference: "physics",
            figure: format!(
                "row {i} falls between loads {:.4} and {:.4} pF ({:.4} -> {:.4} ns); direct run {:.4} -> {:.4} ns{}",
                s0.load * 1e12,
                s1.load * 1e12,
                s0.d * 1e9,
                s1.d * 1e9,
                d0 * 1e9,
                d1 * 1e9,
                if confirmed { ", the circuit falls too" } else { "" }
            ),
            tolerance: "strictly increasing, or a fall the direct run shows too".into(),
            pass: confirmed,
        });
    }
    let refs = entry_references(o, &lib, &p, &specs, &setup, measured)?;
    let mut judged = judge(&lib, &specs, kit.as_ref(), &refs)?;
    // internal power is measured and judged in one module (check_power); its rows join the
    // entry types' after the judged ones
    judged.entries.extend(super::check_power::check_power(o, &lib, &p, &specs, &setup)?);
    rows.extend(judged.kit);
    rows.extend(judged.spot);
    rows.extend(fall_rows);
    rows.extend(judged.structure);
    rows.extend(super::entry::rows(&judged.entries));
    Ok((rows, judged.entries))
}

/// Measured (delay, transition) of every probe per (cell index, stimulus, table entry), s.
pub type SpotValues = BTreeMap<(usize, String, (usize, usize)), Vec<(f64, f64)>>;

/// The entries of an n x m delay or transition table that the spot runs check: first, middle, last.
pub fn spot_entries(n: usize, m: usize) -> [(usize, usize); 3] {
    [(0, 0), (n / 2, m / 2), (n - 1, m - 1)]
}

/// A 2-D delay or transition table whose numbers a stimulus of the cell file measures.
pub struct SpotTable<'a> {
    /// the cell's index in the library (and in `specs`)
    pub cell: usize,
    pub pin: &'a crate::liberty::Pin,
    pub timing: &'a crate::liberty::Timing,
    pub table: &'a crate::liberty::NamedTable,
    /// the stimulus that measures it, and the probe of that stimulus
    pub stimulus: &'a str,
    pub probe: usize,
}

/// Every table the spot runs check, in library order: the one walk that plans the spot runs,
/// judges them and lets a test give their values.
pub fn spot_tables<'a>(lib: &'a Library, specs: &'a [CellSpec]) -> Vec<SpotTable<'a>> {
    let mut v = Vec::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        for (pin, t) in c.arcs() {
            for nt in &t.tables {
                let Some((st, k)) = table_source(&specs[ci], &pin.name, &t.related_pin, &t.timing_type, &t.when, &nt.kind) else { continue };
                if nt.table.index_2.is_empty() {
                    continue;
                }
                v.push(SpotTable { cell: ci, pin, timing: t, table: nt, stimulus: st, probe: k });
            }
        }
    }
    v
}

/// Spot runs at three entries of every delay table, plus `extra` entries; returns every
/// measured (delay, transition) per probe.
fn spot_runs(o: &CheckOptions, lib: &Library, p: &OperatingPoint, specs: &[CellSpec], setup: &Setup, extra: Vec<Spot>) -> Result<SpotValues> {
    let tu = lib.header.units.time_s;
    let cu = lib.header.units.cap_f;
    let netlist = setup.netlist.display().to_string();
    // spots: for every stimulus a delay table names, three entries of that table's axes
    let mut spots: Vec<Spot> = Vec::new();
    // one spot per (cell, stimulus, entry); a spot named by several tables keeps the longest
    // of their values for its window and the shortest for its step
    let mut wanted: BTreeMap<(usize, String, (usize, usize)), usize> = BTreeMap::new();
    let mut add = |s: Spot| match wanted.get(&(s.cell, s.stimulus.clone(), s.at)) {
        Some(&k) => {
            spots[k].d = spots[k].d.max(s.d);
            spots[k].t = spots[k].t.min(s.t);
        }
        None => {
            wanted.insert((s.cell, s.stimulus.clone(), s.at), spots.len());
            spots.push(s);
        }
    };
    for st in spot_tables(lib, specs) {
        let tab = &st.table.table;
        for at in spot_entries(tab.index_1.len(), tab.index_2.len()) {
            // the time scale from this table: its delay or transition entry, both scaled the
            // same when the lib is off (the window widens on retry). The step follows the
            // shortest of them: a step set by a 458 ps delay (11 ps) read a 26.3 ps edge as
            // 27.9 ps (sdfbbp_1 at ss 1.08 V -40 C; 26.3 ps at a 2 ps step, trap and gear alike)
            add(Spot::at_entry(st.cell, st.stimulus, tab, at, tu, cu));
        }
    }
    for s in extra {
        add(s);
    }
    drop(add);
    // measured (delay, transition) per (cell, stimulus, at, probe)
    let mut measured: SpotValues = BTreeMap::new();
    let mut pending: Vec<usize> = (0..spots.len()).collect();
    let mut widen = 1.0;
    for attempt in 0..6 {
        if pending.is_empty() {
            break;
        }
        let mut jobs = Vec::new();
        for &i in &pending {
            let s = &spots[i];
            let spec = &specs[s.cell];
            let ports = subckt_ports(&setup.netlist, &spec.cell)?;
            let st = spec.stimulus(&s.stimulus)?;
            let th = &lib.header.thresholds;
            let rps = th.slew_derate / ((th.slew_upper_rise - th.slew_lower_rise) / 100.0);
            let ramp0 = lib.cells[s.cell].arcs().filter_map(|(_, t)| t.tables.first()).map(|t| t.table.index_1.first().copied().unwrap_or(0.0)).fold(f64::INFINITY, f64::min) * tu * rps;
            let text = spot_deck(spec, &ports, st, p, &lib.header.thresholds, &netlist, s, if ramp0.is_finite() { ramp0 } else { 0.0 }, widen)?;
            jobs.push(DeckJob {
                label: format!("spot {} {} at {:?} (try {})", spec.cell, s.stimulus, s.at, attempt + 1),
                key: setup.inputs.key(&text),
                text,
                expected_points: 1,
            });
        }
        let (outs, _) = run_decks(&setup.kit, &o.cache, &jobs, o.jobs, "check spot runs")?;
        let mut still = Vec::new();
        for (&i, out) in pending.iter().zip(outs) {
            let s = &spots[i];
            let np = specs[s.cell].stimulus(&s.stimulus)?.probes.len();
            match parse_spot(&out.results, np) {
                Some(v) => {
                    measured.insert((s.cell, s.stimulus.clone(), s.at), v);
                }
                None => still.push(i),
            }
        }
        pending = still;
        widen *= 4.0;
    }
    if let Some(&i) = pending.first() {
        let s = &spots[i];
        bail!(
            "spot run of {} {} at {} (slew {:.4} ns, load {:.4} pF) never completed its edge, even with a 4096x wider window",
            specs[s.cell].cell,
            s.stimulus,
            p,
            s.slew * 1e9,
            s.load * 1e12
        );
    }
    Ok(measured)
}

/// Each delay and transition table of `lib` against the spot runs at its three entries
/// ([`spot_entries`]; worst relative error, [`spot_within`]). No simulation: the judgement alone.
pub fn spot_rows(lib: &Library, specs: &[CellSpec], measured: &SpotValues) -> Result<Vec<ArcCheck>> {
    let tu = lib.header.units.time_s;
    let mut rows = Vec::new();
    for st in spot_tables(lib, specs) {
        let (nt, k) = (st.table, st.probe);
        let tab: &Table = &nt.table;
        let mut worst: (f64, String) = (0.0, String::new());
        let mut pass = true;
        for at in spot_entries(tab.index_1.len(), tab.index_2.len()) {
            let v = measured.get(&(st.cell, st.stimulus.to_string(), at)).ok_or_else(|| anyhow!("internal: spot missing"))?;
            let sim = if nt.kind.starts_with("cell_") { v[k].0 } else { v[k].1 };
            let ours = tab.values[at.0][at.1] * tu;
            let (e, ok) = spot_within(ours, sim);
            pass &= ok;
            if !(e.abs() < worst.0.abs()) {
                worst = (e, format!("{:.4} ns vs {:.4} ns at slew {:.4} ns, load {:.4} pF", ours * 1e9, sim * 1e9, tab.index_1[at.0], tab.index_2[at.1]));
            }
        }
        rows.push(ArcCheck {
            cell: lib.cells[st.cell].name.clone(),
            arc: st.timing.key(&st.pin.name).to_string(),
            what: nt.kind.clone(),
            reference: "spot",
            figure: format!("worst error {:+.1}% ({})", worst.0 * 100.0, worst.1),
            tolerance: format!("{:.0}%", spot_tolerance() * 100.0),
            pass,
        });
    }
    Ok(rows)
}

/// The Markdown report of a check.
pub fn report(lib: &Path, rows: &[ArcCheck], compared: &[Compared]) -> String {
    let mut s = String::new();
    let out = rows.iter().filter(|r| !r.pass).count();
    let _ = writeln!(s, "# check of {}\n\n{} checks, {} out of tolerance.\n", lib.display(), rows.len(), out);
    if !compared.is_empty() {
        let _ = writeln!(s, "Entry types against independent simulations: the worst error of each, and by how much a table written x2 or x0.5, or swapped with its partner (the other edge, sense or state), would fall outside its tolerance (positive: caught).\n");
        s += &super::entry::summary_markdown(compared);
        s.push('\n');
    }
    let _ = writeln!(s, "| | cell | arc | what | reference | figure | tolerance |\n|---|---|---|---|---|---|---|");
    for r in rows {
        let _ = writeln!(s, "| {} | {} | {} | {} | {} | {} | {} |", if r.pass { "in" } else { "**OUT**" }, r.cell, r.arc, r.what, r.reference, r.figure, r.tolerance);
    }
    s
}

/// Run a check and print every row; Ok(true) when everything is in tolerance.
pub fn run_cli(o: &CheckOptions) -> Result<bool> {
    let (rows, compared) = check_all(o).with_context(|| format!("checking {}", o.lib.display()))?;
    for r in &rows {
        println!("{}", r.line());
    }
    for t in super::entry::summaries(&compared) {
        println!(
            "type {}: {} entries, {} out; worst {}; x2/x0.5 margin {}; swap margin {}",
            t.entry_type, t.entries, t.out, t.worst, t.scale_margin, t.swap_margin
        );
    }
    let md = o.lib.with_extension("check.md");
    crate::liberty::write::write_atomic(&md, &report(&o.lib, &rows, &compared))?;
    let _ = Kit::from_env();
    Ok(verdict(&rows))
}
