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

use std::path::{Path, PathBuf};

use zetherm::fit::verify::clock_to_output_ps;
use zetherm::liberty::Library;
use zetherm::liberty::read::read_library;
use zetherm::liberty::write::write_library;
use zetherm::validate::check::{kit_table_within, spot_within};
use zetherm::validate::compare::{Comparison, compare, constraint_limit_ps, default_delay_limit, entry_errors};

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

/// A copy of the sample with every value of `kind`'s timing tables mapped by `f` (value in the
/// library's time unit), written by the project's Liberty writer; compared with the sample as
/// the kit library.
fn compare_mapped(kind: &str, f: impl Fn(f64) -> f64) -> (Comparison, tempfile::TempDir) {
    let mut lib = sample();
    for c in &mut lib.cells {
        for p in &mut c.pins {
            for t in &mut p.timings {
                for nt in &mut t.tables {
                    if is_kind(kind, &nt.kind) {
                        for row in &mut nt.table.values {
                            for v in row.iter_mut() {
                                *v = f(*v);
                            }
                        }
                    }
                }
            }
        }
    }
    let d = tempfile::tempdir().unwrap();
    let path = d.path().join("sg13g2_zetherm_tt_1p20V_25C.lib");
    write_library(&lib, &path).unwrap();
    let c = compare(&path, Some(&sample_path())).unwrap();
    assert!(c.missing.is_empty(), "every arc of the sample has its counterpart: {:?}", c.missing);
    (c, d)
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
