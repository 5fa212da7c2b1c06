//! `zetherm check`'s verdict over the cells of a library and over its entry types: one item just
//! past its limit while every other item passes fails the verdict and names that item only; just
//! inside, it passes. Once for each side of every limit, and for each term of the constraint
//! tolerance (`check.constraint_abs_ps` scaled by the delay, or `check.constraint_fraction` of
//! the value: the larger governs).
//!
//! The library is the committed sample `tests/cases/gate_sample_tt_1p20V_25C.lib` (our dfrbpq_1
//! and inv_1 at tt 1.2 V 25 C, full arc set), judged by `validate::check::judge`, the function
//! that turns a check's measurements into rows, against references made of the sample's own
//! values (the sample itself stands for the kit's library): no simulation.
//!
//! What moves is the reference where it is the item's own (a spot run, the kit's table, a
//! constraint search) and the written value where a reference is shared with another item (a
//! cell's leakage states make its cell_leakage_power's reference, a pin's rise and fall
//! capacitances its capacitance's) or where there is none (the structure values, recomputed from
//! the tables). A one-cell case moves one entry of the type in that cell; a one-entry-type case
//! moves the type in every cell that has it, every other type staying exact.
//!
//! Steps as the gate tests of tests/gates_compare.rs: 1e-4 past a relative limit, or a hundredth
//! of a limit under 1% (leakage's, capacitance's, the printed precision of the structure checks),
//! where 1e-4 would cross to the other side; 0.01 ps past the constraint's absolute term.

use std::collections::BTreeMap;
use std::path::Path;
use std::sync::OnceLock;

use zetherm::cell::{CellSpec, load_cell};
use zetherm::fit::verify::clock_to_output_ps;
use zetherm::liberty::Library;
use zetherm::liberty::read::read_library;
use zetherm::validate::check::{ArcCheck, Judged, References, SpotValues, judge, kit_tolerance, spot_entries, spot_tolerance, table_source, verdict};
use zetherm::validate::check_constraint::{self, DEFAULT_ENTRIES, Found};
use zetherm::validate::check_leakage::{CELL_LEAKAGE_ARC, capacitance_tolerance, leakage_arc, leakage_tolerance, pin_arc};
use zetherm::validate::check_structure::{SAME_NUMBER_RELATIVE, cell_slew_max, pin_load_range, pin_slew_max};
use zetherm::validate::compare::same_state;
use zetherm::validate::entry::{Compared, Tolerance};

const DFF: &str = "sg13g2_dfrbpq_1";
const INV: &str = "sg13g2_inv_1";
/// a step just past (or just inside) a relative limit
const REL_STEP: f64 = 1e-4;
/// a step just past (or just inside) the constraint's absolute term, ps
const PS_STEP: f64 = 0.01;

/// The relative step for `limit`: [`REL_STEP`], or a hundredth of a limit under 1%.
fn rel_step(limit: f64) -> f64 {
    REL_STEP.min(limit / 100.0)
}

struct Base {
    lib: Library,
    specs: Vec<CellSpec>,
    refs: References,
}

/// The sample, its cell files and references equal to its own values (read once).
fn base() -> &'static Base {
    static B: OnceLock<Base> = OnceLock::new();
    B.get_or_init(|| {
        let lib = read_library(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_sample_tt_1p20V_25C.lib")).unwrap();
        let specs: Vec<CellSpec> = lib.cells.iter().map(|c| load_cell(&c.name).unwrap()).collect();
        let refs = exact_references(&lib, &specs);
        Base { lib, specs, refs }
    })
}

/// The delay each constraint search calibrated (s): the flop's clock-to-output delay in the
/// sample, the order of the relaxed delay the search measures. The absolute term then scales
/// with it (delay over 100 ps), and the fraction governs the longer entries.
fn search_delay(lib: &Library) -> f64 {
    clock_to_output_ps(lib, DFF).expect("the sample's flop has a clock-to-output delay") * 1e-12
}

/// References that the library's own values meet exactly.
fn exact_references(lib: &Library, specs: &[CellSpec]) -> References {
    let tu = lib.header.units.time_s;
    let mut spot: SpotValues = BTreeMap::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        for (pin, t) in c.arcs() {
            for nt in &t.tables {
                let Some((st, k)) = table_source(&specs[ci], &pin.name, &t.related_pin, &t.timing_type, &t.when, &nt.kind) else { continue };
                let tab = &nt.table;
                if tab.index_2.is_empty() {
                    continue;
                }
                let np = specs[ci].stimulus(st).unwrap().probes.len();
                for at in spot_entries(tab.index_1.len(), tab.index_2.len()) {
                    let v = spot.entry((ci, st.to_string(), at)).or_insert_with(|| vec![(f64::NAN, f64::NAN); np]);
                    let x = tab.values[at.0][at.1] * tu;
                    if nt.kind.starts_with("cell_") { v[k].0 = x } else { v[k].1 = x }
                }
            }
        }
    }
    let unit = lib.header.units.leakage_power_w;
    let cu = lib.header.units.cap_f;
    let mut leakage = BTreeMap::new();
    let mut capacitance = BTreeMap::new();
    for (ci, c) in lib.cells.iter().enumerate() {
        for (k, s) in specs[ci].leakage.iter().enumerate() {
            let l = c.leakage_power.iter().find(|l| same_state(&l.when, &s.when)).unwrap_or_else(|| panic!("{} writes no state {}", c.name, s.when));
            leakage.insert((ci, k), l.value * unit);
        }
        for s in &specs[ci].capacitance {
            let p = c.pin(&s.pin).unwrap();
            capacitance.insert((ci, s.pin.clone()), (p.rise_capacitance.unwrap() * cu, p.fall_capacitance.unwrap() * cu));
        }
    }
    let delay = search_delay(lib);
    let constraints = check_constraint::targets(lib, specs, DEFAULT_ENTRIES)
        .unwrap()
        .iter()
        .map(|t| Found { value_s: Some(t.lib * tu), note: String::new(), delay_s: delay })
        .collect();
    References { spot, leakage, capacitance, constraint_entries: DEFAULT_ENTRIES, constraints }
}

/// The items: each entry type with a tolerance (the spot and kit tables by delay and
/// transition, the constraint by the term of its tolerance that governs).
#[derive(Clone, Copy, Debug, PartialEq)]
enum Ty {
    SpotDelay,
    SpotTransition,
    KitDelay,
    KitTransition,
    ConstraintAbs,
    ConstraintFraction,
    Leakage,
    CellLeakage,
    RiseCapacitance,
    FallCapacitance,
    Capacitance,
    MaxTransition,
    MaxCapacitance,
    MinCapacitance,
}

#[derive(Clone, Copy, Debug)]
enum Side {
    Above,
    Below,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Step {
    Past,
    Within,
}

/// One cell's item, or the type in every cell that has it.
#[derive(Clone, Copy, Debug)]
enum Scope {
    Cell(&'static str),
    Every,
}

impl Scope {
    fn holds(&self, cell: &str) -> bool {
        match self {
            Scope::Cell(c) => *c == cell,
            Scope::Every => true,
        }
    }
    fn single(&self) -> bool {
        matches!(self, Scope::Cell(_))
    }
}

/// A row the case moved, with what its figure must show.
#[derive(Debug)]
struct Moved {
    cell: String,
    arc: String,
    what: String,
    reference: &'static str,
    /// text the row's figure holds
    figure: Vec<String>,
    /// an entry-type row: its place, its error and the allowed error it must be judged by
    compared: Option<(String, f64, f64)>,
}

impl Moved {
    fn is(&self, r: &ArcCheck) -> bool {
        r.cell == self.cell && r.arc == self.arc && r.what == self.what && r.reference == self.reference && self.figure.iter().all(|f| r.figure.contains(f.as_str()))
    }
}

fn sign(side: Side) -> f64 {
    match side {
        Side::Above => 1.0,
        Side::Below => -1.0,
    }
}

/// The signed step: past the limit, or inside it.
fn towards(step: Step, size: f64) -> f64 {
    match step {
        Step::Past => size,
        Step::Within => -size,
    }
}

fn spot_kinds(ty: Ty) -> [&'static str; 2] {
    match ty {
        Ty::SpotDelay | Ty::KitDelay => ["cell_rise", "cell_fall"],
        Ty::SpotTransition | Ty::KitTransition => ["rise_transition", "fall_transition"],
        _ => unreachable!(),
    }
}

/// The constraint tolerance of an entry searched with [`search_delay`], in the library's unit:
/// (absolute term, fraction).
fn constraint_terms(lib: &Library) -> (f64, f64) {
    match check_constraint::tolerance(search_delay(lib)) {
        // the spec writes the absolute term for ns
        Tolerance::Absolute { abs, fraction } => (abs * 1e-9 / lib.header.units.time_s, fraction),
        t => panic!("a constraint's tolerance has two terms, not {t:?}"),
    }
}

/// The reference that puts a written constraint value `l` at `side`, `step` of the term `ty`
/// governs, and whether that term alone decides there both just past and just inside (the
/// other term smaller than the error either way).
fn constraint_reference(lib: &Library, ty: Ty, l: f64, side: Side, step: Step) -> (f64, bool) {
    let (a, f) = constraint_terms(lib);
    let ps = PS_STEP * 1e-12 / lib.header.units.time_s;
    let s = sign(side);
    let at = |d: f64| match ty {
        Ty::ConstraintAbs => l - s * (a + d),
        // l - r = s (f + d) |r|, r of l's sign
        Ty::ConstraintFraction => l / (1.0 + s * l.signum() * (f + d)),
        _ => unreachable!(),
    };
    let decided = match ty {
        Ty::ConstraintAbs => [ps, -ps].iter().all(|&d| f * at(d).abs() < a - ps),
        _ => [rel_step(f), -rel_step(f)].iter().all(|&d| (f - rel_step(f)) * at(d).abs() > a + ps),
    };
    let d = towards(step, if ty == Ty::ConstraintAbs { ps } else { rel_step(f) });
    (at(d), decided)
}

/// The sample with `ty` moved just past (or just inside) its limit on `side`, for `scope`:
/// the library, the kit's library and the references to judge, and the rows moved.
fn build(scope: Scope, ty: Ty, side: Side, step: Step) -> (Library, Library, References, Vec<Moved>) {
    let b = base();
    let (mut lib, mut refs) = (b.lib.clone(), b.refs.clone());
    let mut kit = b.lib.clone();
    let tu = lib.header.units.time_s;
    let s = sign(side);
    let mut moved = Vec::new();
    match ty {
        Ty::SpotDelay | Ty::SpotTransition => {
            let e = s * (spot_tolerance() + towards(step, rel_step(spot_tolerance())));
            for (ci, c) in lib.cells.iter().enumerate().filter(|(_, c)| scope.holds(&c.name)) {
                for (pin, t) in c.arcs() {
                    for nt in t.tables.iter().filter(|nt| spot_kinds(ty).contains(&nt.kind.as_str())) {
                        if scope.single() && !moved.is_empty() {
                            break;
                        }
                        let (st, k) = table_source(&b.specs[ci], &pin.name, &t.related_pin, &t.timing_type, &t.when, &nt.kind).unwrap();
                        let tab = &nt.table;
                        let all = spot_entries(tab.index_1.len(), tab.index_2.len());
                        // one cell: the middle entry; every cell: all three
                        let ats = if scope.single() { vec![all[1]] } else { all.to_vec() };
                        let mut figure = vec![format!("worst error {:+.1}%", e * 100.0)];
                        for at in ats {
                            let ours = tab.values[at.0][at.1] * tu;
                            let sim = ours / (1.0 + e);
                            let v = &mut refs.spot.get_mut(&(ci, st.to_string(), at)).unwrap()[k];
                            if nt.kind.starts_with("cell_") { v.0 = sim } else { v.1 = sim }
                            if scope.single() {
                                figure.push(format!(
                                    "({:.4} ns vs {:.4} ns at slew {:.4} ns, load {:.4} pF)",
                                    ours * 1e9,
                                    sim * 1e9,
                                    tab.index_1[at.0],
                                    tab.index_2[at.1]
                                ));
                            }
                        }
                        moved.push(Moved { cell: c.name.clone(), arc: t.key(&pin.name).to_string(), what: nt.kind.clone(), reference: "spot", figure, compared: None });
                    }
                }
            }
        }
        Ty::KitDelay | Ty::KitTransition => {
            let m = kit_tolerance() + towards(step, rel_step(kit_tolerance()));
            for c in kit.cells.iter_mut().filter(|c| scope.holds(&c.name)) {
                for p in &mut c.pins {
                    for t in &mut p.timings {
                        let key = t.key(&p.name).to_string();
                        for nt in t.tables.iter_mut().filter(|nt| spot_kinds(ty).contains(&nt.kind.as_str())) {
                            if scope.single() && !moved.is_empty() {
                                break;
                            }
                            // every entry of the kit's table: our table's median error is e
                            nt.table.values.iter_mut().flatten().for_each(|v| *v /= 1.0 + s * m);
                            moved.push(Moved {
                                cell: c.name.clone(),
                                arc: key.clone(),
                                what: nt.kind.clone(),
                                reference: "kit",
                                figure: vec![format!("median error {:.1}%", m * 100.0)],
                                compared: None,
                            });
                        }
                    }
                }
            }
        }
        Ty::ConstraintAbs | Ty::ConstraintFraction => {
            let (a, f) = constraint_terms(&lib);
            let targets = check_constraint::targets(&lib, &b.specs, DEFAULT_ENTRIES).unwrap();
            for (t, found) in targets.iter().zip(refs.constraints.iter_mut()) {
                let cell = &lib.cells[t.cell].name;
                if !scope.holds(cell) || (scope.single() && !moved.is_empty()) {
                    continue;
                }
                // only entries where the term alone decides, both sides, past and inside
                if ![Side::Above, Side::Below].iter().all(|&sd| constraint_reference(&lib, ty, t.lib, sd, step).1) {
                    continue;
                }
                let (r, _) = constraint_reference(&lib, ty, t.lib, side, step);
                found.value_s = Some(r * tu);
                let allowed = if ty == Ty::ConstraintAbs { a } else { f * r.abs() };
                moved.push(Moved {
                    cell: cell.clone(),
                    arc: t.arc.clone(),
                    what: t.entry_type.clone(),
                    reference: "independent",
                    figure: vec![format!("{} error ", t.at), format!("({:.6} vs {:.6} ns)", t.lib, r)],
                    compared: Some((t.at.clone(), t.lib - r, allowed)),
                });
            }
        }
        Ty::Leakage | Ty::CellLeakage => {
            let tol = leakage_tolerance();
            let e = s * (tol + towards(step, rel_step(tol)));
            let unit = lib.header.units.leakage_power_w;
            for (ci, c) in lib.cells.iter_mut().enumerate().filter(|(_, c)| scope.holds(&c.name)) {
                // each state's reference in the library's unit, as the judge reads it
                let reference = |when: &str| {
                    let k = b.specs[ci].leakage.iter().position(|s| same_state(&s.when, when)).unwrap();
                    refs.leakage[&(ci, k)] / unit
                };
                if ty == Ty::Leakage {
                    let n = if scope.single() { 1 } else { c.leakage_power.len() };
                    for l in c.leakage_power.iter_mut().take(n) {
                        let r = reference(&l.when);
                        l.value = r * (1.0 + e);
                        moved.push(Moved {
                            cell: c.name.clone(),
                            arc: leakage_arc(&l.when),
                            what: "leakage_power".into(),
                            reference: "independent",
                            figure: vec![format!("{} error ", l.when), format!("({:.6} vs {:.6} pW)", l.value, r)],
                            compared: Some((l.when.clone(), e, tol)),
                        });
                    }
                } else {
                    let sum: f64 = c.leakage_power.iter().map(|l| reference(&l.when)).sum();
                    let n = c.leakage_power.len();
                    let mean = sum / n as f64;
                    c.cell_leakage_power = Some(mean * (1.0 + e));
                    let at = format!("mean of {n} states");
                    moved.push(Moved {
                        cell: c.name.clone(),
                        arc: CELL_LEAKAGE_ARC.into(),
                        what: "cell_leakage_power".into(),
                        reference: "independent",
                        figure: vec![format!("{at} error "), format!("({:.6} vs {:.6} pW)", mean * (1.0 + e), mean)],
                        compared: Some((at, e, tol)),
                    });
                }
            }
        }
        Ty::RiseCapacitance | Ty::FallCapacitance | Ty::Capacitance => {
            let tol = capacitance_tolerance();
            let e = s * (tol + towards(step, rel_step(tol)));
            let cu = lib.header.units.cap_f;
            for (ci, c) in lib.cells.iter_mut().enumerate().filter(|(_, c)| scope.holds(&c.name)) {
                for p in c.pins.iter_mut().filter(|p| p.direction == "input") {
                    if scope.single() && !moved.is_empty() {
                        break;
                    }
                    // the references in the library's unit, as the judge reads them
                    let (r, f) = refs.capacitance[&(ci, p.name.clone())];
                    let (rr, rf) = (r / cu, f / cu);
                    let (what, field, reference) = match ty {
                        Ty::RiseCapacitance => ("rise_capacitance", &mut p.rise_capacitance, rr),
                        Ty::FallCapacitance => ("fall_capacitance", &mut p.fall_capacitance, rf),
                        _ => ("capacitance", &mut p.capacitance, 0.5 * (rr + rf)),
                    };
                    let at = "the cell file's state".to_string();
                    *field = Some(reference * (1.0 + e));
                    moved.push(Moved {
                        cell: c.name.clone(),
                        arc: pin_arc(&p.name),
                        what: what.into(),
                        reference: "independent",
                        figure: vec![format!("{at} error "), format!("({:.6} vs {:.6} pF)", reference * (1.0 + e), reference)],
                        compared: Some((at, e, tol)),
                    });
                }
            }
        }
        Ty::MaxTransition | Ty::MaxCapacitance | Ty::MinCapacitance => {
            let e = s * (SAME_NUMBER_RELATIVE + towards(step, rel_step(SAME_NUMBER_RELATIVE)));
            for c in lib.cells.iter_mut().filter(|c| scope.holds(&c.name)) {
                let names: Vec<String> = c.pins.iter().filter(|p| p.direction == if ty == Ty::MaxTransition { "input" } else { "output" }).map(|p| p.name.clone()).collect();
                for name in names {
                    if scope.single() && !moved.is_empty() {
                        break;
                    }
                    // the value the rule recomputes from the tables
                    let (what, want) = match ty {
                        Ty::MaxTransition => ("max_transition", pin_slew_max(c, &name).or_else(|| cell_slew_max(c)).unwrap()),
                        Ty::MaxCapacitance => ("max_capacitance", pin_load_range(c, &name).unwrap().1),
                        _ => ("min_capacitance", pin_load_range(c, &name).unwrap().0),
                    };
                    let p = c.pin_mut(&name).unwrap();
                    let field = match ty {
                        Ty::MaxTransition => &mut p.max_transition,
                        Ty::MaxCapacitance => &mut p.max_capacitance,
                        _ => &mut p.min_capacitance,
                    };
                    let v = want * (1.0 + e);
                    *field = Some(v);
                    moved.push(Moved { cell: c.name.clone(), arc: pin_arc(&name), what: what.into(), reference: "index", figure: vec![format!("{what} {v}")], compared: None });
                }
            }
        }
    }
    assert!(!moved.is_empty(), "{ty:?} moved nothing for {scope:?}");
    if let Scope::Cell(c) = scope {
        assert!(moved.len() == 1 && moved[0].cell == c, "{moved:#?}");
    }
    (lib, kit, refs, moved)
}

fn judged(lib: &Library, kit: &Library, refs: &References) -> Judged {
    judge(lib, &base().specs, Some(kit), refs).unwrap()
}

/// Build the case and judge it: past the limit the verdict fails on exactly the moved rows,
/// each showing its figure; inside it passes, the moved rows showing theirs.
fn run(scope: Scope, ty: Ty, side: Side, step: Step) {
    let (lib, kit, refs, moved) = build(scope, ty, side, step);
    let j = judged(&lib, &kit, &refs);
    let rows = j.rows();
    let out: Vec<&ArcCheck> = rows.iter().filter(|r| !r.pass).collect();
    let mut seen = Vec::new();
    for m in &moved {
        let hits: Vec<usize> = (0..rows.len()).filter(|&i| m.is(&rows[i])).collect();
        assert_eq!(hits.len(), 1, "moved row {m:#?} matched {:#?}", hits.iter().map(|&i| &rows[i]).collect::<Vec<_>>());
        let r = &rows[hits[0]];
        assert_eq!(r.pass, step == Step::Within, "{r:#?}");
        seen.push(hits[0]);
        if let Some((at, error, allowed)) = &m.compared {
            let c: Vec<&Compared> = j.entries.iter().filter(|c| c.cell == m.cell && c.arc == m.arc && c.entry_type == m.what && &c.at == at).collect();
            assert_eq!(c.len(), 1, "{m:#?}");
            let c = c[0];
            assert!((c.error() - error).abs() <= 1e-9 * error.abs(), "{} {} {}: error {} for {error}", c.cell, c.arc, c.at, c.error());
            assert!((c.allowed() - allowed).abs() <= 1e-9 * allowed, "{} {} {}: allowed {} for {allowed}", c.cell, c.arc, c.at, c.allowed());
        }
    }
    seen.sort();
    seen.dedup();
    assert_eq!(seen.len(), moved.len(), "two moved items on one row");
    match step {
        Step::Past => {
            assert!(!verdict(&rows));
            assert_eq!(out.len(), moved.len(), "only the moved rows fail: {out:#?}");
        }
        Step::Within => {
            assert!(verdict(&rows), "{out:#?}");
        }
    }
}

/// With every reference exact, every judged row passes, and every type has rows in each cell
/// that has it (so that no case above judges an empty set).
#[test]
fn within_limit_check_exact_references_pass() {
    let b = base();
    let j = judged(&b.lib, &b.lib, &b.refs);
    let rows = j.rows();
    let out: Vec<&ArcCheck> = rows.iter().filter(|r| !r.pass).collect();
    assert!(verdict(&rows), "{out:#?}");
    let has = |cell: &str, reference: &str, what: &dyn Fn(&str) -> bool| rows.iter().any(|r| r.cell == cell && r.reference == reference && what(&r.what));
    for cell in [DFF, INV] {
        for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            assert!(has(cell, "spot", &|w| w == kind) && has(cell, "kit", &|w| w == kind), "{cell} {kind}");
        }
        for what in ["leakage_power", "cell_leakage_power", "rise_capacitance", "fall_capacitance", "capacitance"] {
            assert!(has(cell, "independent", &|w| w == what), "{cell} {what}");
        }
        for what in ["max_transition", "max_capacitance", "min_capacitance"] {
            assert!(has(cell, "index", &|w| w == what), "{cell} {what}");
        }
    }
    assert!(has(DFF, "independent", &|w| w.ends_with("_constraint") || w.starts_with("min_pulse_width")));
    // the judge reads the written constraint values from the library: targets and rows agree
    assert_eq!(j.entries.iter().filter(|c| c.unit == "ns").count(), b.refs.constraints.len());
}

/// A constraint entry with no reference (the group's edge does nothing in the cell) is out on
/// its own, every other item passing.
#[test]
fn past_limit_one_entry_check_constraint_no_reference() {
    let b = base();
    let mut refs = b.refs.clone();
    refs.constraints[0] = Found { value_s: None, note: ": no reference at this edge".into(), delay_s: search_delay(&b.lib) };
    let rows = judged(&b.lib, &b.lib, &refs).rows();
    let out: Vec<&ArcCheck> = rows.iter().filter(|r| !r.pass).collect();
    assert!(!verdict(&rows));
    assert_eq!(out.len(), 1, "{out:#?}");
    let t = &check_constraint::targets(&b.lib, &b.specs, DEFAULT_ENTRIES).unwrap()[0];
    assert_eq!((out[0].cell.as_str(), &out[0].arc, &out[0].what), (DFF, &t.arc, &t.entry_type));
    assert!(out[0].figure.starts_with(&format!("{}: no reference at this edge error ", t.at)), "{}", out[0].figure);
}

macro_rules! cases {
    ($($past:ident $within:ident: $scope:expr, $ty:expr, $side:expr;)*) => {$(
        #[test]
        fn $past() {
            run($scope, $ty, $side, Step::Past)
        }
        #[test]
        fn $within() {
            run($scope, $ty, $side, Step::Within)
        }
    )*};
}

use Scope::{Cell, Every};
use Side::{Above, Below};
use Ty::*;

// ---- over cells: one cell's entry moved, the other cell exact ----
cases! {
    past_limit_one_cell_check_spot_delay_above_dfrbpq_1 within_limit_one_cell_check_spot_delay_above_dfrbpq_1: Cell(DFF), SpotDelay, Above;
    past_limit_one_cell_check_spot_delay_below_dfrbpq_1 within_limit_one_cell_check_spot_delay_below_dfrbpq_1: Cell(DFF), SpotDelay, Below;
    past_limit_one_cell_check_spot_delay_above_inv_1 within_limit_one_cell_check_spot_delay_above_inv_1: Cell(INV), SpotDelay, Above;
    past_limit_one_cell_check_spot_delay_below_inv_1 within_limit_one_cell_check_spot_delay_below_inv_1: Cell(INV), SpotDelay, Below;
    past_limit_one_cell_check_spot_transition_above_dfrbpq_1 within_limit_one_cell_check_spot_transition_above_dfrbpq_1: Cell(DFF), SpotTransition, Above;
    past_limit_one_cell_check_spot_transition_below_dfrbpq_1 within_limit_one_cell_check_spot_transition_below_dfrbpq_1: Cell(DFF), SpotTransition, Below;
    past_limit_one_cell_check_spot_transition_above_inv_1 within_limit_one_cell_check_spot_transition_above_inv_1: Cell(INV), SpotTransition, Above;
    past_limit_one_cell_check_spot_transition_below_inv_1 within_limit_one_cell_check_spot_transition_below_inv_1: Cell(INV), SpotTransition, Below;
    past_limit_one_cell_check_kit_delay_above_dfrbpq_1 within_limit_one_cell_check_kit_delay_above_dfrbpq_1: Cell(DFF), KitDelay, Above;
    past_limit_one_cell_check_kit_delay_below_dfrbpq_1 within_limit_one_cell_check_kit_delay_below_dfrbpq_1: Cell(DFF), KitDelay, Below;
    past_limit_one_cell_check_kit_delay_above_inv_1 within_limit_one_cell_check_kit_delay_above_inv_1: Cell(INV), KitDelay, Above;
    past_limit_one_cell_check_kit_delay_below_inv_1 within_limit_one_cell_check_kit_delay_below_inv_1: Cell(INV), KitDelay, Below;
    past_limit_one_cell_check_kit_transition_above_dfrbpq_1 within_limit_one_cell_check_kit_transition_above_dfrbpq_1: Cell(DFF), KitTransition, Above;
    past_limit_one_cell_check_kit_transition_below_dfrbpq_1 within_limit_one_cell_check_kit_transition_below_dfrbpq_1: Cell(DFF), KitTransition, Below;
    past_limit_one_cell_check_kit_transition_above_inv_1 within_limit_one_cell_check_kit_transition_above_inv_1: Cell(INV), KitTransition, Above;
    past_limit_one_cell_check_kit_transition_below_inv_1 within_limit_one_cell_check_kit_transition_below_inv_1: Cell(INV), KitTransition, Below;
    // the inverter has no constraint: the flop is the only cell with the item
    past_limit_one_cell_check_constraint_abs_above_dfrbpq_1 within_limit_one_cell_check_constraint_abs_above_dfrbpq_1: Cell(DFF), ConstraintAbs, Above;
    past_limit_one_cell_check_constraint_abs_below_dfrbpq_1 within_limit_one_cell_check_constraint_abs_below_dfrbpq_1: Cell(DFF), ConstraintAbs, Below;
    past_limit_one_cell_check_constraint_fraction_above_dfrbpq_1 within_limit_one_cell_check_constraint_fraction_above_dfrbpq_1: Cell(DFF), ConstraintFraction, Above;
    past_limit_one_cell_check_constraint_fraction_below_dfrbpq_1 within_limit_one_cell_check_constraint_fraction_below_dfrbpq_1: Cell(DFF), ConstraintFraction, Below;
    past_limit_one_cell_check_leakage_above_dfrbpq_1 within_limit_one_cell_check_leakage_above_dfrbpq_1: Cell(DFF), Leakage, Above;
    past_limit_one_cell_check_leakage_below_dfrbpq_1 within_limit_one_cell_check_leakage_below_dfrbpq_1: Cell(DFF), Leakage, Below;
    past_limit_one_cell_check_leakage_above_inv_1 within_limit_one_cell_check_leakage_above_inv_1: Cell(INV), Leakage, Above;
    past_limit_one_cell_check_leakage_below_inv_1 within_limit_one_cell_check_leakage_below_inv_1: Cell(INV), Leakage, Below;
    past_limit_one_cell_check_cell_leakage_above_dfrbpq_1 within_limit_one_cell_check_cell_leakage_above_dfrbpq_1: Cell(DFF), CellLeakage, Above;
    past_limit_one_cell_check_cell_leakage_below_dfrbpq_1 within_limit_one_cell_check_cell_leakage_below_dfrbpq_1: Cell(DFF), CellLeakage, Below;
    past_limit_one_cell_check_cell_leakage_above_inv_1 within_limit_one_cell_check_cell_leakage_above_inv_1: Cell(INV), CellLeakage, Above;
    past_limit_one_cell_check_cell_leakage_below_inv_1 within_limit_one_cell_check_cell_leakage_below_inv_1: Cell(INV), CellLeakage, Below;
    past_limit_one_cell_check_rise_capacitance_above_dfrbpq_1 within_limit_one_cell_check_rise_capacitance_above_dfrbpq_1: Cell(DFF), RiseCapacitance, Above;
    past_limit_one_cell_check_rise_capacitance_below_dfrbpq_1 within_limit_one_cell_check_rise_capacitance_below_dfrbpq_1: Cell(DFF), RiseCapacitance, Below;
    past_limit_one_cell_check_rise_capacitance_above_inv_1 within_limit_one_cell_check_rise_capacitance_above_inv_1: Cell(INV), RiseCapacitance, Above;
    past_limit_one_cell_check_rise_capacitance_below_inv_1 within_limit_one_cell_check_rise_capacitance_below_inv_1: Cell(INV), RiseCapacitance, Below;
    past_limit_one_cell_check_fall_capacitance_above_dfrbpq_1 within_limit_one_cell_check_fall_capacitance_above_dfrbpq_1: Cell(DFF), FallCapacitance, Above;
    past_limit_one_cell_check_fall_capacitance_below_dfrbpq_1 within_limit_one_cell_check_fall_capacitance_below_dfrbpq_1: Cell(DFF), FallCapacitance, Below;
    past_limit_one_cell_check_fall_capacitance_above_inv_1 within_limit_one_cell_check_fall_capacitance_above_inv_1: Cell(INV), FallCapacitance, Above;
    past_limit_one_cell_check_fall_capacitance_below_inv_1 within_limit_one_cell_check_fall_capacitance_below_inv_1: Cell(INV), FallCapacitance, Below;
    past_limit_one_cell_check_capacitance_above_dfrbpq_1 within_limit_one_cell_check_capacitance_above_dfrbpq_1: Cell(DFF), Capacitance, Above;
    past_limit_one_cell_check_capacitance_below_dfrbpq_1 within_limit_one_cell_check_capacitance_below_dfrbpq_1: Cell(DFF), Capacitance, Below;
    past_limit_one_cell_check_capacitance_above_inv_1 within_limit_one_cell_check_capacitance_above_inv_1: Cell(INV), Capacitance, Above;
    past_limit_one_cell_check_capacitance_below_inv_1 within_limit_one_cell_check_capacitance_below_inv_1: Cell(INV), Capacitance, Below;
    past_limit_one_cell_check_max_transition_above_dfrbpq_1 within_limit_one_cell_check_max_transition_above_dfrbpq_1: Cell(DFF), MaxTransition, Above;
    past_limit_one_cell_check_max_transition_below_dfrbpq_1 within_limit_one_cell_check_max_transition_below_dfrbpq_1: Cell(DFF), MaxTransition, Below;
    past_limit_one_cell_check_max_transition_above_inv_1 within_limit_one_cell_check_max_transition_above_inv_1: Cell(INV), MaxTransition, Above;
    past_limit_one_cell_check_max_transition_below_inv_1 within_limit_one_cell_check_max_transition_below_inv_1: Cell(INV), MaxTransition, Below;
    past_limit_one_cell_check_max_capacitance_above_dfrbpq_1 within_limit_one_cell_check_max_capacitance_above_dfrbpq_1: Cell(DFF), MaxCapacitance, Above;
    past_limit_one_cell_check_max_capacitance_below_dfrbpq_1 within_limit_one_cell_check_max_capacitance_below_dfrbpq_1: Cell(DFF), MaxCapacitance, Below;
    past_limit_one_cell_check_max_capacitance_above_inv_1 within_limit_one_cell_check_max_capacitance_above_inv_1: Cell(INV), MaxCapacitance, Above;
    past_limit_one_cell_check_max_capacitance_below_inv_1 within_limit_one_cell_check_max_capacitance_below_inv_1: Cell(INV), MaxCapacitance, Below;
    past_limit_one_cell_check_min_capacitance_above_dfrbpq_1 within_limit_one_cell_check_min_capacitance_above_dfrbpq_1: Cell(DFF), MinCapacitance, Above;
    past_limit_one_cell_check_min_capacitance_below_dfrbpq_1 within_limit_one_cell_check_min_capacitance_below_dfrbpq_1: Cell(DFF), MinCapacitance, Below;
    past_limit_one_cell_check_min_capacitance_above_inv_1 within_limit_one_cell_check_min_capacitance_above_inv_1: Cell(INV), MinCapacitance, Above;
    past_limit_one_cell_check_min_capacitance_below_inv_1 within_limit_one_cell_check_min_capacitance_below_inv_1: Cell(INV), MinCapacitance, Below;
}

// ---- over entry types: one type moved in every cell, every other type exact ----
cases! {
    past_limit_one_entry_type_check_spot_delay_above within_limit_one_entry_type_check_spot_delay_above: Every, SpotDelay, Above;
    past_limit_one_entry_type_check_spot_delay_below within_limit_one_entry_type_check_spot_delay_below: Every, SpotDelay, Below;
    past_limit_one_entry_type_check_spot_transition_above within_limit_one_entry_type_check_spot_transition_above: Every, SpotTransition, Above;
    past_limit_one_entry_type_check_spot_transition_below within_limit_one_entry_type_check_spot_transition_below: Every, SpotTransition, Below;
    past_limit_one_entry_type_check_kit_delay_above within_limit_one_entry_type_check_kit_delay_above: Every, KitDelay, Above;
    past_limit_one_entry_type_check_kit_delay_below within_limit_one_entry_type_check_kit_delay_below: Every, KitDelay, Below;
    past_limit_one_entry_type_check_kit_transition_above within_limit_one_entry_type_check_kit_transition_above: Every, KitTransition, Above;
    past_limit_one_entry_type_check_kit_transition_below within_limit_one_entry_type_check_kit_transition_below: Every, KitTransition, Below;
    past_limit_one_entry_type_check_constraint_abs_above within_limit_one_entry_type_check_constraint_abs_above: Every, ConstraintAbs, Above;
    past_limit_one_entry_type_check_constraint_abs_below within_limit_one_entry_type_check_constraint_abs_below: Every, ConstraintAbs, Below;
    past_limit_one_entry_type_check_constraint_fraction_above within_limit_one_entry_type_check_constraint_fraction_above: Every, ConstraintFraction, Above;
    past_limit_one_entry_type_check_constraint_fraction_below within_limit_one_entry_type_check_constraint_fraction_below: Every, ConstraintFraction, Below;
    past_limit_one_entry_type_check_leakage_above within_limit_one_entry_type_check_leakage_above: Every, Leakage, Above;
    past_limit_one_entry_type_check_leakage_below within_limit_one_entry_type_check_leakage_below: Every, Leakage, Below;
    past_limit_one_entry_type_check_cell_leakage_above within_limit_one_entry_type_check_cell_leakage_above: Every, CellLeakage, Above;
    past_limit_one_entry_type_check_cell_leakage_below within_limit_one_entry_type_check_cell_leakage_below: Every, CellLeakage, Below;
    past_limit_one_entry_type_check_rise_capacitance_above within_limit_one_entry_type_check_rise_capacitance_above: Every, RiseCapacitance, Above;
    past_limit_one_entry_type_check_rise_capacitance_below within_limit_one_entry_type_check_rise_capacitance_below: Every, RiseCapacitance, Below;
    past_limit_one_entry_type_check_fall_capacitance_above within_limit_one_entry_type_check_fall_capacitance_above: Every, FallCapacitance, Above;
    past_limit_one_entry_type_check_fall_capacitance_below within_limit_one_entry_type_check_fall_capacitance_below: Every, FallCapacitance, Below;
    past_limit_one_entry_type_check_capacitance_above within_limit_one_entry_type_check_capacitance_above: Every, Capacitance, Above;
    past_limit_one_entry_type_check_capacitance_below within_limit_one_entry_type_check_capacitance_below: Every, Capacitance, Below;
    past_limit_one_entry_type_check_max_transition_above within_limit_one_entry_type_check_max_transition_above: Every, MaxTransition, Above;
    past_limit_one_entry_type_check_max_transition_below within_limit_one_entry_type_check_max_transition_below: Every, MaxTransition, Below;
    past_limit_one_entry_type_check_max_capacitance_above within_limit_one_entry_type_check_max_capacitance_above: Every, MaxCapacitance, Above;
    past_limit_one_entry_type_check_max_capacitance_below within_limit_one_entry_type_check_max_capacitance_below: Every, MaxCapacitance, Below;
    past_limit_one_entry_type_check_min_capacitance_above within_limit_one_entry_type_check_min_capacitance_above: Every, MinCapacitance, Above;
    past_limit_one_entry_type_check_min_capacitance_below within_limit_one_entry_type_check_min_capacitance_below: Every, MinCapacitance, Below;
}
