//! The gates of `zetherm compare` and `zetherm check`, each shown failing just past its limit
//! and passing just inside it (issue 13), on scaled copies of the committed Liberty sample
//! `tests/cases/gate_sample_tt_1p20V_25C.lib` (our dfrbpq_1 and inv_1 at tt 1.2 V 25 C): no
//! simulation.
//!
//! compare: the scaled copy (written with the project's own Liberty writer) is compared with the
//! sample itself as the kit library, so each entry's error is exactly the scaling (to the
//! writer's six significant digits: at most 5e-6 relative, 0.005 ps on a constraint value
//! under 10 ns, against a margin of 1e-4 relative and 0.01 ps). Limits come from
//! `spec/limits.toml`; "just past" is 0.01% (relative) or 0.01 ps (constraints) past.
//!
//! Each verdict over several items (cells; the kit's six corners) is also shown failing when one
//! item alone is just past, naming that item, and passing when it is just inside.

use std::path::{Path, PathBuf};

use zetherm::fit::verify::clock_to_output_ps;
use zetherm::liberty::Library;
use zetherm::liberty::read::read_library;
use zetherm::liberty::write::write_library;
use zetherm::validate::check::{kit_table_within, spot_within};
use zetherm::kit::KIT_CORNERS;
use zetherm::point::OperatingPoint;
use zetherm::validate::compare::{
    Comparison, LibraryFailure, compare, compare_many, constraint_limit_ps, default_delay_limit, entry_errors, gate_many, point_of,
};

const DFF: &str = "sg13g2_dfrbpq_1";
const INV: &str = "sg13g2_inv_1";
/// a step just past (or just inside) a relative limit
const REL_STEP: f64 = 1e-4;
/// a step just past (or just inside) the constraint limit, ps
const PS_STEP: f64 = 0.01;

fn sample_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_sample_tt_1p20V_25C.lib")
}

fn sample() -> Library {
    read_library(&sample_path()).unwrap()
}

fn is_kind(kind: &str, table: &str) -> bool {
    match kind {
        "delay" => matches!(table, "cell_rise" | "cell_fall"),
        "transition" => matches!(table, "rise_transition" | "fall_transition"),
        "constraint" => matches!(table, "rise_constraint" | "fall_constraint"),
        _ => panic!("no kind {kind}"),
    }
}

/// A copy of `lib` with every value of `kind`'s timing tables mapped by `f` (value in the
/// library's time unit), in the cells `only` names (every cell when `None`).
fn mapped(lib: &Library, only: Option<&str>, kind: &str, f: impl Fn(f64) -> f64) -> Library {
    let mut lib = lib.clone();
    let mut n = 0;
    for c in lib.cells.iter_mut().filter(|c| only.is_none_or(|o| o == c.name)) {
        for p in &mut c.pins {
            for t in &mut p.timings {
                for nt in t.tables.iter_mut().filter(|nt| is_kind(kind, &nt.kind)) {
                    nt.table.values.iter_mut().flatten().for_each(|v| *v = f(*v));
                    n += 1;
                }
            }
        }
    }
    assert!(n > 0, "no {kind} table in {only:?}");
    lib
}

/// `lib` written by the project's Liberty writer and compared with `reference` as the kit
/// library; every arc of the reference has its counterpart.
fn compare_written(lib: &Library, reference: &Path) -> (Comparison, tempfile::TempDir) {
    let d = tempfile::tempdir().unwrap();
    let path = d.path().join(format!("{}.lib", lib.name));
    write_library(lib, &path).unwrap();
    let c = compare(&path, Some(reference)).unwrap();
    assert!(c.missing.is_empty(), "every arc of the reference has its counterpart: {:?}", c.missing);
    (c, d)
}

/// A copy of the sample with every value of `kind`'s timing tables mapped by `f`, compared
/// with the sample as the kit library.
fn compare_mapped(kind: &str, f: impl Fn(f64) -> f64) -> (Comparison, tempfile::TempDir) {
    compare_written(&mapped(&sample(), None, kind, f), &sample_path())
}

fn scaled(kind: &str, factor: f64) -> Comparison {
    compare_mapped(kind, |v| v * factor).0
}

/// Every constraint entry shifted by `ps`.
fn shifted(ps: f64) -> Comparison {
    let time_ps = sample().header.units.time_s / 1e-12;
    compare_mapped("constraint", |v| v + ps / time_ps).0
}

/// The constraint limit of the sample's flop (ps): the spec's share of its clock-to-output
/// delay in the kit library (here the sample itself).
fn constraint_limit() -> f64 {
    constraint_limit_ps(clock_to_output_ps(&sample(), DFF).expect("the sample's flop has a clock-to-output delay"))
}

fn figure(c: &Comparison, cell: &str, kind: &str) -> f64 {
    let f = c.cells.iter().find(|f| f.cell == cell).unwrap();
    match kind {
        "delay" => f.delay_median,
        "transition" => f.transition_median,
        "constraint" => f.constraint_median_ps,
        _ => unreachable!(),
    }
}

/// The gate fails on `kind` for exactly `cells`, and on no other kind.
fn fails_only(c: &Comparison, limit: f64, kind: &str, cells: &[&str]) {
    let bad = c.gate(limit);
    assert_eq!(bad.len(), cells.len(), "expected {kind} failures of {cells:?}, got {bad:#?}");
    for cell in cells {
        assert!(bad.iter().any(|b| b.starts_with(&format!("{cell} {kind}:"))), "no {kind} failure of {cell} in {bad:#?}");
    }
    for other in ["delay", "transition", "constraint"].into_iter().filter(|k| *k != kind) {
        assert!(!bad.iter().any(|b| b.contains(&format!(" {other}:"))), "{other} failed too: {bad:#?}");
    }
}

fn passes(c: &Comparison, limit: f64) {
    let bad = c.gate(limit);
    assert!(bad.is_empty(), "{bad:#?}");
}

// ---- compare: delay (cell_rise, cell_fall), limit compare.kit_median_plain ----

fn delay_case(kind: &str, sign: f64, step: f64, limit: f64) -> Comparison {
    let c = scaled(kind, 1.0 + sign * (limit + step));
    for cell in [DFF, INV] {
        let m = figure(&c, cell, kind);
        assert!((m - (limit + step)).abs() < 2e-5, "{cell} {kind} median {m}, wanted {}", limit + step);
    }
    c
}

#[test]
fn past_limit_compare_delay_above() {
    let l = default_delay_limit();
    fails_only(&delay_case("delay", 1.0, REL_STEP, l), l, "delay", &[DFF, INV]);
}
#[test]
fn within_limit_compare_delay_above() {
    let l = default_delay_limit();
    passes(&delay_case("delay", 1.0, -REL_STEP, l), l);
}
#[test]
fn past_limit_compare_delay_below() {
    let l = default_delay_limit();
    fails_only(&delay_case("delay", -1.0, REL_STEP, l), l, "delay", &[DFF, INV]);
}
#[test]
fn within_limit_compare_delay_below() {
    let l = default_delay_limit();
    passes(&delay_case("delay", -1.0, -REL_STEP, l), l);
}

// ---- compare: transition (rise_transition, fall_transition) ----

#[test]
fn past_limit_compare_transition_above() {
    let l = default_delay_limit();
    fails_only(&delay_case("transition", 1.0, REL_STEP, l), l, "transition", &[DFF, INV]);
}
#[test]
fn within_limit_compare_transition_above() {
    let l = default_delay_limit();
    passes(&delay_case("transition", 1.0, -REL_STEP, l), l);
}
#[test]
fn past_limit_compare_transition_below() {
    let l = default_delay_limit();
    fails_only(&delay_case("transition", -1.0, REL_STEP, l), l, "transition", &[DFF, INV]);
}
#[test]
fn within_limit_compare_transition_below() {
    let l = default_delay_limit();
    passes(&delay_case("transition", -1.0, -REL_STEP, l), l);
}

// ---- compare --max-median 0.10: the extracted-netlist limit as the override ----

#[test]
fn past_limit_compare_delay_extracted_above() {
    let l = zetherm::spec::limits().compare.kit_median_extracted.value;
    fails_only(&delay_case("delay", 1.0, REL_STEP, l), l, "delay", &[DFF, INV]);
}
#[test]
fn within_limit_compare_delay_extracted_above() {
    let l = zetherm::spec::limits().compare.kit_median_extracted.value;
    passes(&delay_case("delay", 1.0, -REL_STEP, l), l);
}
#[test]
fn past_limit_compare_delay_extracted_below() {
    let l = zetherm::spec::limits().compare.kit_median_extracted.value;
    fails_only(&delay_case("delay", -1.0, REL_STEP, l), l, "delay", &[DFF, INV]);
}
#[test]
fn within_limit_compare_delay_extracted_below() {
    let l = zetherm::spec::limits().compare.kit_median_extracted.value;
    passes(&delay_case("delay", -1.0, -REL_STEP, l), l);
}

// ---- compare: constraints, median |error| in ps against a share of clock-to-output ----

fn constraint_case(sign: f64, step: f64) -> Comparison {
    let l = constraint_limit();
    let c = shifted(sign * (l + step));
    let m = figure(&c, DFF, "constraint");
    assert!((m - (l + step)).abs() < 0.006, "constraint median {m} ps, wanted {} ps", l + step);
    let f = c.cells.iter().find(|f| f.cell == DFF).unwrap();
    assert!(f.constraint_entries > 0);
    assert_eq!(f.constraint_limit_ps(), Some(l));
    // the inverter has no constraint tables: nothing to judge
    assert_eq!(c.cells.iter().find(|f| f.cell == INV).unwrap().constraint_entries, 0);
    c
}

#[test]
fn past_limit_compare_constraint_above() {
    fails_only(&constraint_case(1.0, PS_STEP), default_delay_limit(), "constraint", &[DFF]);
}
#[test]
fn within_limit_compare_constraint_above() {
    passes(&constraint_case(1.0, -PS_STEP), default_delay_limit());
}
#[test]
fn past_limit_compare_constraint_below() {
    fails_only(&constraint_case(-1.0, PS_STEP), default_delay_limit(), "constraint", &[DFF]);
}
#[test]
fn within_limit_compare_constraint_below() {
    passes(&constraint_case(-1.0, -PS_STEP), default_delay_limit());
}

/// The unscaled copy passes every judgement, with every figure at (about) zero.
#[test]
fn compare_identical_copy_passes() {
    let c = scaled("delay", 1.0);
    passes(&c, default_delay_limit());
    for f in &c.cells {
        assert!(f.delay_median < 1e-5 && f.transition_median < 1e-5, "{f:?}");
    }
}

/// A cell whose constraints are compared but whose kit library has no clock-to-output delay
/// to set their limit fails, naming the cell.
#[test]
fn compare_constraint_without_clock_to_output_fails() {
    let mut c = scaled("delay", 1.0);
    let f = c.cells.iter_mut().find(|f| f.cell == DFF).unwrap();
    f.clock_to_output_ps = None;
    let bad = c.gate(default_delay_limit());
    assert_eq!(bad.len(), 1, "{bad:#?}");
    assert!(bad[0].starts_with(&format!("{DFF} constraint:")) && bad[0].contains("no clock-to-output"), "{bad:#?}");
}

// ---- compare over cells: one cell just past or just inside, every other cell exact ----

/// A second flop for the single-cell cases: the sample's flop under a name of its own, so that
/// the constraint term too is judged over more than one cell.
const TWIN: &str = "sg13g2_dfrbpq_1_twin";

/// The kinds the compare gate judges per cell.
const KINDS: [&str; 3] = ["delay", "transition", "constraint"];

/// The sample with its flop twice (the second as [`TWIN`]), written to `dir` by the project's
/// writer and read back: the reference of the single-cell cases.
fn with_twin(dir: &Path) -> (Library, PathBuf) {
    let mut lib = sample();
    let mut twin = lib.cell(DFF).unwrap().clone();
    twin.name = TWIN.into();
    lib.cells.push(twin);
    let path = dir.join("reference.lib");
    write_library(&lib, &path).unwrap();
    (read_library(&path).unwrap(), path)
}

/// A figure the gate judges, with the number of entries behind it.
fn figure_of(c: &Comparison, cell: &str, kind: &str) -> (f64, usize) {
    let f = c.cells.iter().find(|f| f.cell == cell).unwrap_or_else(|| panic!("no {cell} in the comparison"));
    match kind {
        "delay" => (f.delay_median, f.delay_entries),
        "transition" => (f.transition_median, f.transition_entries),
        "constraint" => (f.constraint_median_ps, f.constraint_entries),
        _ => unreachable!(),
    }
}

/// How close a figure comes out to the one planted: the writer's six significant digits.
fn figure_tolerance(kind: &str) -> f64 {
    if kind == "constraint" { 0.006 } else { 2e-5 }
}

/// `kind`'s limit for `cell`, with `reference` as the kit library: the spec's median for delay
/// and transition, its share of the cell's clock-to-output delay (ps) for constraints.
fn limit_of(reference: &Library, cell: &str, kind: &str) -> f64 {
    if kind == "constraint" {
        constraint_limit_ps(clock_to_output_ps(reference, cell).expect("a clock-to-output delay"))
    } else {
        default_delay_limit()
    }
}

/// A copy of `reference` with `kind`'s tables of `only` (every cell when `None`) moved `side` x
/// (the limit + `step`): scaled for delay and transition, shifted in ps for constraints.
fn moved_past(reference: &Library, only: Option<&str>, kind: &str, side: f64, step: f64) -> Library {
    if kind == "constraint" {
        let l = limit_of(reference, only.unwrap_or(DFF), kind);
        let time_ps = reference.header.units.time_s / 1e-12;
        mapped(reference, only, kind, |v| v + side * (l + step) / time_ps)
    } else {
        let l = limit_of(reference, "", kind);
        mapped(reference, only, kind, |v| v * (1.0 + side * (l + step)))
    }
}

/// Every figure of `c` at zero but those of `moved` (cell, kind) at the limit + `step`.
fn figures_as_planted(c: &Comparison, reference: &Library, moved: &[(&str, &str)], step: f64) {
    for f in &c.cells {
        for kind in KINDS {
            let (m, n) = figure_of(c, &f.cell, kind);
            if n == 0 {
                continue;
            }
            let want = if moved.contains(&(f.cell.as_str(), kind)) { limit_of(reference, &f.cell, kind) + step } else { 0.0 };
            assert!((m - want).abs() < figure_tolerance(kind), "{} {kind}: median {m} over {n} entries, planted {want}", f.cell);
        }
    }
}

/// `cell`'s `kind` tables alone moved `side` x (the limit +- a step), every other cell and
/// kind exact: just past, the gate fails on that cell and kind alone, with the figure it
/// computed in the failure; just inside, it passes.
fn one_cell(cell: &str, kind: &str, side: f64, past: bool) {
    let step = if kind == "constraint" { PS_STEP } else { REL_STEP } * if past { 1.0 } else { -1.0 };
    let d = tempfile::tempdir().unwrap();
    let (reference, ref_path) = with_twin(d.path());
    let (c, _d) = compare_written(&moved_past(&reference, Some(cell), kind, side, step), &ref_path);
    assert_eq!(c.cells.len(), 3);
    figures_as_planted(&c, &reference, &[(cell, kind)], step);
    let limit = default_delay_limit();
    if past {
        fails_only(&c, limit, kind, &[cell]);
        let (m, _) = figure_of(&c, cell, kind);
        let figure = if kind == "constraint" { format!("{m:.3} ps") } else { format!("{:.2}%", m * 100.0) };
        let bad = c.gate(limit);
        assert!(bad[0].contains(&format!("median |error| {figure}")), "the failure gives the figure {figure}: {bad:#?}");
    } else {
        passes(&c, limit);
    }
}

#[test]
fn past_limit_one_cell_compare_inv_1_delay_above() {
    one_cell(INV, "delay", 1.0, true);
}
#[test]
fn within_limit_one_cell_compare_inv_1_delay_above() {
    one_cell(INV, "delay", 1.0, false);
}
#[test]
fn past_limit_one_cell_compare_inv_1_delay_below() {
    one_cell(INV, "delay", -1.0, true);
}
#[test]
fn within_limit_one_cell_compare_inv_1_delay_below() {
    one_cell(INV, "delay", -1.0, false);
}
#[test]
fn past_limit_one_cell_compare_inv_1_transition_above() {
    one_cell(INV, "transition", 1.0, true);
}
#[test]
fn within_limit_one_cell_compare_inv_1_transition_above() {
    one_cell(INV, "transition", 1.0, false);
}
#[test]
fn past_limit_one_cell_compare_inv_1_transition_below() {
    one_cell(INV, "transition", -1.0, true);
}
#[test]
fn within_limit_one_cell_compare_inv_1_transition_below() {
    one_cell(INV, "transition", -1.0, false);
}
#[test]
fn past_limit_one_cell_compare_dfrbpq_1_delay_above() {
    one_cell(DFF, "delay", 1.0, true);
}
#[test]
fn within_limit_one_cell_compare_dfrbpq_1_delay_above() {
    one_cell(DFF, "delay", 1.0, false);
}
#[test]
fn past_limit_one_cell_compare_dfrbpq_1_delay_below() {
    one_cell(DFF, "delay", -1.0, true);
}
#[test]
fn within_limit_one_cell_compare_dfrbpq_1_delay_below() {
    one_cell(DFF, "delay", -1.0, false);
}
#[test]
fn past_limit_one_cell_compare_dfrbpq_1_transition_above() {
    one_cell(DFF, "transition", 1.0, true);
}
#[test]
fn within_limit_one_cell_compare_dfrbpq_1_transition_above() {
    one_cell(DFF, "transition", 1.0, false);
}
#[test]
fn past_limit_one_cell_compare_dfrbpq_1_transition_below() {
    one_cell(DFF, "transition", -1.0, true);
}
#[test]
fn within_limit_one_cell_compare_dfrbpq_1_transition_below() {
    one_cell(DFF, "transition", -1.0, false);
}
#[test]
fn past_limit_one_cell_compare_dfrbpq_1_constraint_above() {
    one_cell(DFF, "constraint", 1.0, true);
}
#[test]
fn within_limit_one_cell_compare_dfrbpq_1_constraint_above() {
    one_cell(DFF, "constraint", 1.0, false);
}
#[test]
fn past_limit_one_cell_compare_dfrbpq_1_constraint_below() {
    one_cell(DFF, "constraint", -1.0, true);
}
#[test]
fn within_limit_one_cell_compare_dfrbpq_1_constraint_below() {
    one_cell(DFF, "constraint", -1.0, false);
}

// ---- compare over the kit's six corners: one corner's library just past or just inside ----
//
// Six of our libraries, one per kit corner (named and labelled as `characterize --kit-corners`
// names them), each compared with its own reference by `compare_many` and judged together by
// `gate_many`, as `zetherm compare` does with --lib given once per corner. Each reference is
// the sample with its timing tables scaled by a factor of the corner's own, so that a library
// judged against another corner's reference fails; each library is its reference read back.

/// Each kit corner's scale of the sample's timing tables, in the order of `KIT_CORNERS`.
const CORNER_SCALE: [f64; 6] = [1.0, 0.8, 1.6, 1.25, 0.7, 0.6];

/// A copy of `lib` labelled with the point `p`: the Liberty name `compare::point_of` reads the
/// corner from, and the nominal supply and temperature.
fn labelled(lib: &Library, p: &OperatingPoint) -> Library {
    let mut l = lib.clone();
    l.name = p.library_name();
    l.nom_voltage = p.vdd;
    l.nom_temperature = p.temp;
    l.comment = vec![format!("a copy of tests/cases/gate_sample_tt_1p20V_25C.lib, timing scaled, labelled {p}")];
    l
}

struct Corners {
    dir: tempfile::TempDir,
    points: Vec<OperatingPoint>,
    /// each corner's reference, read back, and its file
    references: Vec<(Library, PathBuf)>,
    /// each corner's library, exactly its reference
    exact: Vec<PathBuf>,
}

fn corners() -> Corners {
    let dir = tempfile::tempdir().unwrap();
    for sub in ["reference", "ours", "moved"] {
        std::fs::create_dir(dir.path().join(sub)).unwrap();
    }
    let points: Vec<OperatingPoint> = KIT_CORNERS.iter().map(|&(_, c, v, t)| OperatingPoint::new(c, v, t).unwrap()).collect();
    let (mut references, mut exact) = (Vec::new(), Vec::new());
    for (p, scale) in points.iter().zip(CORNER_SCALE) {
        let mut r = labelled(&sample(), p);
        for kind in KINDS {
            r = mapped(&r, None, kind, |v| v * scale);
        }
        let rp = dir.path().join("reference").join(format!("{}.lib", r.name));
        write_library(&r, &rp).unwrap();
        let r = read_library(&rp).unwrap();
        let op = dir.path().join("ours").join(format!("{}.lib", r.name));
        write_library(&r, &op).unwrap();
        references.push((r, rp));
        exact.push(op);
    }
    Corners { dir, points, references, exact }
}

impl Corners {
    /// Every library with its own reference, the library of corner `k` replaced by `lib`.
    fn pairs_with(&self, k: usize, lib: &Library) -> Vec<(PathBuf, Option<PathBuf>)> {
        let moved = self.dir.path().join("moved").join(format!("{}.lib", lib.name));
        write_library(lib, &moved).unwrap();
        (0..6).map(|j| (if j == k { moved.clone() } else { self.exact[j].clone() }, Some(self.references[j].1.clone()))).collect()
    }
}

/// The cells of the sample that have `kind`'s tables.
fn cells_with(kind: &str) -> Vec<&'static str> {
    if kind == "constraint" { vec![DFF] } else { vec![DFF, INV] }
}

/// Corner `k`'s library with `kind`'s tables moved `side` x (its limit +- a step), the other
/// five exact, for each of the six corners in turn: just past, the verdict fails on that
/// corner's library alone, on `kind` alone, for every cell with `kind`'s tables; just inside,
/// it passes.
fn one_corner(kind: &str, side: f64, past: bool) {
    let step = if kind == "constraint" { PS_STEP } else { REL_STEP } * if past { 1.0 } else { -1.0 };
    let cs = corners();
    let limit = default_delay_limit();
    for k in 0..6 {
        let (reference, _) = &cs.references[k];
        let lib = moved_past(reference, None, kind, side, step);
        let all = compare_many(&cs.pairs_with(k, &lib)).unwrap();
        assert_eq!(all.len(), 6);
        for (j, c) in all.iter().enumerate() {
            assert_eq!(c.library, cs.points[j].library_name());
            assert_eq!(point_of(&read_library(&c.ours).unwrap()).unwrap(), cs.points[j]);
            assert_eq!(c.kit, cs.references[j].1, "each library against its own reference");
            let moved: Vec<(&str, &str)> = if j == k { cells_with(kind).into_iter().map(|c| (c, kind)).collect() } else { vec![] };
            figures_as_planted(c, &cs.references[j].0, &moved, step);
        }
        let bad = gate_many(&all, limit);
        if !past {
            assert!(bad.is_empty(), "{} just inside: {bad:#?}", cs.points[k]);
            continue;
        }
        let name = cs.points[k].library_name();
        assert_eq!(bad.len(), cells_with(kind).len(), "{}: {bad:#?}", cs.points[k]);
        for b in &bad {
            assert_eq!(b.library, name, "only the moved corner fails: {bad:#?}");
            assert!(b.to_string().starts_with(&format!("{name}: ")), "{b}");
        }
        for cell in cells_with(kind) {
            assert!(bad.iter().any(|b| b.failure.starts_with(&format!("{cell} {kind}:"))), "no {kind} failure of {cell} at {name}: {bad:#?}");
        }
        // the same failures as the moved library's own gate, with its name
        let own: Vec<LibraryFailure> = all[k].gate(limit).into_iter().map(|failure| LibraryFailure { library: name.clone(), failure }).collect();
        assert_eq!(bad, own);
    }
}

#[test]
fn past_limit_one_corner_compare_delay_above() {
    one_corner("delay", 1.0, true);
}
#[test]
fn within_limit_one_corner_compare_delay_above() {
    one_corner("delay", 1.0, false);
}
#[test]
fn past_limit_one_corner_compare_delay_below() {
    one_corner("delay", -1.0, true);
}
#[test]
fn within_limit_one_corner_compare_delay_below() {
    one_corner("delay", -1.0, false);
}
#[test]
fn past_limit_one_corner_compare_transition_above() {
    one_corner("transition", 1.0, true);
}
#[test]
fn within_limit_one_corner_compare_transition_above() {
    one_corner("transition", 1.0, false);
}
#[test]
fn past_limit_one_corner_compare_transition_below() {
    one_corner("transition", -1.0, true);
}
#[test]
fn within_limit_one_corner_compare_transition_below() {
    one_corner("transition", -1.0, false);
}
#[test]
fn past_limit_one_corner_compare_constraint_above() {
    one_corner("constraint", 1.0, true);
}
#[test]
fn within_limit_one_corner_compare_constraint_above() {
    one_corner("constraint", 1.0, false);
}
#[test]
fn past_limit_one_corner_compare_constraint_below() {
    one_corner("constraint", -1.0, true);
}
#[test]
fn within_limit_one_corner_compare_constraint_below() {
    one_corner("constraint", -1.0, false);
}

/// Two corners' references swapped: each of the two libraries is judged against the other's
/// tables (scaled by another factor) and fails, named; the other four pass.
#[test]
fn past_limit_corner_compare_against_another_corners_reference() {
    let cs = corners();
    let mut pairs: Vec<(PathBuf, Option<PathBuf>)> = (0..6).map(|j| (cs.exact[j].clone(), Some(cs.references[j].1.clone()))).collect();
    let (a, b) = (2, 4);
    let (ra, rb) = (pairs[a].1.take(), pairs[b].1.take());
    (pairs[a].1, pairs[b].1) = (rb, ra);
    let bad = gate_many(&compare_many(&pairs).unwrap(), default_delay_limit());
    let mut named: Vec<&str> = bad.iter().map(|f| f.library.as_str()).collect();
    named.dedup();
    assert_eq!(named, vec![cs.points[a].library_name(), cs.points[b].library_name()], "{bad:#?}");
}

/// `zetherm compare` with --lib and --kit-lib once per corner: the command's verdict over the
/// six corners, one corner's delay just past (fails, naming that library alone) or just
/// inside (passes).
fn compare_command(past: bool) -> (bool, String) {
    let cs = corners();
    let k = 2;
    let lib = moved_past(&cs.references[k].0, None, "delay", 1.0, if past { REL_STEP } else { -REL_STEP });
    let out = cs.dir.path().join("reports");
    let mut args: Vec<String> = vec!["compare".into(), "--out".into(), out.display().to_string()];
    for (l, r) in cs.pairs_with(k, &lib) {
        args.extend(["--lib".into(), l.display().to_string(), "--kit-lib".into(), r.unwrap().display().to_string()]);
    }
    let o = std::process::Command::new(env!("CARGO_BIN_EXE_zetherm")).args(&args).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    for p in &cs.points {
        assert!(out.join(format!("{}.compare.md", p.library_name())).is_file(), "a report per library: {text}");
    }
    let name = cs.points[k].library_name();
    if past {
        assert!(text.contains(&format!("1 of 6 libraries against the kit failed ({name})")), "{text}");
        for cell in [DFF, INV] {
            assert!(text.contains(&format!("{name}: {cell} delay: median |error| ")), "{text}");
        }
        // the error names no other library, and only the moved library's cell lines fail
        let err = String::from_utf8_lossy(&o.stderr);
        for p in cs.points.iter().filter(|p| p.library_name() != name) {
            assert!(!err.contains(&p.library_name()), "{err}");
        }
        let failing: Vec<&str> = text.lines().filter(|l| l.ends_with("FAIL")).collect();
        assert_eq!(failing.len(), 2, "{text}");
        assert!(failing.iter().all(|l| l.starts_with(&format!("{name}: "))), "{text}");
    }
    (o.status.success(), text)
}

#[test]
fn past_limit_one_corner_compare_command_fails_naming_the_corner() {
    let (ok, text) = compare_command(true);
    assert!(!ok, "{text}");
}

#[test]
fn within_limit_one_corner_compare_command_passes() {
    let (ok, text) = compare_command(false);
    assert!(ok && text.contains("6 libraries against the kit: every judgement passed"), "{text}");
}

/// One --lib: the command's output and error as they were before --lib could be repeated (no
/// library name before each line).
#[test]
fn past_limit_compare_command_one_library() {
    let (_, d) = compare_mapped("delay", |v| v * (1.0 + default_delay_limit() + REL_STEP));
    let lib = d.path().join("sg13g2_zetherm_tt_1p20V_25C.lib");
    let o = std::process::Command::new(env!("CARGO_BIN_EXE_zetherm"))
        .args(["compare", "--lib", &lib.display().to_string(), "--kit-lib", &sample_path().display().to_string()])
        .output()
        .unwrap();
    let (out, err) = (String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    assert!(!o.status.success());
    assert!(err.contains(&format!("{} against the kit: 2 judgement(s) failed:\n{DFF} delay: median |error| ", lib.display())), "{err}");
    for cell in [DFF, INV] {
        assert!(out.lines().any(|l| l.starts_with(&format!("{cell}: median |error| delay ")) && l.ends_with("FAIL")), "{out}");
    }
    assert!(d.path().join("sg13g2_zetherm_tt_1p20V_25C.compare.md").is_file());
}

/// --kit-lib given, but not once per --lib: refused before anything is compared.
#[test]
fn compare_command_refuses_unpaired_kit_libs() {
    let s = sample_path().display().to_string();
    let o = std::process::Command::new(env!("CARGO_BIN_EXE_zetherm"))
        .args(["compare", "--lib", &s, "--lib", &s, "--kit-lib", &s])
        .output()
        .unwrap();
    assert!(!o.status.success());
    assert!(String::from_utf8_lossy(&o.stderr).contains("1 --kit-lib for 2 --lib"), "{}", String::from_utf8_lossy(&o.stderr));
}

// ---- check: the spot tolerance (worst error against direct runs) and the kit table median ----

/// The middle entry of a table of the sample's CLK->Q arc.
fn clk_q(kind: &str) -> zetherm::liberty::Table {
    let lib = sample();
    let c = lib.cell(DFF).unwrap();
    let (_, t) = c.arcs().find(|(p, t)| p.name == "Q" && t.related_pin == "CLK" && t.timing_type == "rising_edge").unwrap();
    t.table(kind).unwrap().clone()
}

fn mid(t: &zetherm::liberty::Table) -> f64 {
    t.values[t.values.len() / 2][t.values[0].len() / 2]
}

fn spot_case(kind: &str, sign: f64, step: f64) -> bool {
    let spot = mid(&clk_q(kind));
    let tol = zetherm::validate::check::spot_tolerance();
    let (e, pass) = spot_within(spot * (1.0 + sign * (tol + step)), spot);
    assert!((e - sign * (tol + step)).abs() < 1e-12, "{e}");
    pass
}

#[test]
fn past_limit_check_spot_delay_above() {
    assert!(!spot_case("cell_rise", 1.0, REL_STEP));
}
#[test]
fn within_limit_check_spot_delay_above() {
    assert!(spot_case("cell_rise", 1.0, -REL_STEP));
}
#[test]
fn past_limit_check_spot_delay_below() {
    assert!(!spot_case("cell_fall", -1.0, REL_STEP));
}
#[test]
fn within_limit_check_spot_delay_below() {
    assert!(spot_case("cell_fall", -1.0, -REL_STEP));
}
#[test]
fn past_limit_check_spot_transition_above() {
    assert!(!spot_case("rise_transition", 1.0, REL_STEP));
}
#[test]
fn within_limit_check_spot_transition_above() {
    assert!(spot_case("rise_transition", 1.0, -REL_STEP));
}
#[test]
fn past_limit_check_spot_transition_below() {
    assert!(!spot_case("fall_transition", -1.0, REL_STEP));
}
#[test]
fn within_limit_check_spot_transition_below() {
    assert!(spot_case("fall_transition", -1.0, -REL_STEP));
}

/// A table's worst spot error decides: one entry just past fails the table, all just inside
/// pass (the real path folds `spot_within` over the three entries).
#[test]
fn past_limit_check_spot_one_entry_of_three() {
    let t = clk_q("cell_rise");
    let tol = zetherm::validate::check::spot_tolerance();
    let (n, m) = (t.values.len(), t.values[0].len());
    let spots: Vec<f64> = [(0, 0), (n / 2, m / 2), (n - 1, m - 1)].iter().map(|&(i, j)| t.values[i][j]).collect();
    let within = |k: usize, f: f64| spots.iter().enumerate().all(|(i, s)| spot_within(s * if i == k { f } else { 1.0 }, *s).1);
    assert!(!within(2, 1.0 + tol + REL_STEP));
    assert!(within(2, 1.0 + tol - REL_STEP));
}

fn kit_case(kind: &str, sign: f64, step: f64) -> bool {
    let kit = clk_q(kind);
    let tol = zetherm::validate::check::kit_tolerance();
    let mut ours = kit.clone();
    for row in &mut ours.values {
        for v in row.iter_mut() {
            *v *= 1.0 + sign * (tol + step);
        }
    }
    let (m, pass) = kit_table_within(&entry_errors(&ours, &kit, true, 1.0));
    assert!((m - (tol + step)).abs() < 1e-9, "{m}");
    pass
}

#[test]
fn past_limit_check_kit_delay_above() {
    assert!(!kit_case("cell_rise", 1.0, REL_STEP));
}
#[test]
fn within_limit_check_kit_delay_above() {
    assert!(kit_case("cell_rise", 1.0, -REL_STEP));
}
#[test]
fn past_limit_check_kit_delay_below() {
    assert!(!kit_case("cell_fall", -1.0, REL_STEP));
}
#[test]
fn within_limit_check_kit_delay_below() {
    assert!(kit_case("cell_fall", -1.0, -REL_STEP));
}
#[test]
fn past_limit_check_kit_transition_above() {
    assert!(!kit_case("rise_transition", 1.0, REL_STEP));
}
#[test]
fn within_limit_check_kit_transition_above() {
    assert!(kit_case("rise_transition", 1.0, -REL_STEP));
}
#[test]
fn past_limit_check_kit_transition_below() {
    assert!(!kit_case("fall_transition", -1.0, REL_STEP));
}
#[test]
fn within_limit_check_kit_transition_below() {
    assert!(kit_case("fall_transition", -1.0, -REL_STEP));
}
