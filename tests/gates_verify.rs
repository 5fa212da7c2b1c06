//! Issue 13: the gates of `zetherm verify` (5% unseen-point worst for delay and transition, the
//! absolute bound for constraints), `zetherm playback` (10% whole-path error) and `zetherm
//! energy` (model against sweep Vmin, 25 mV), each shown failing just past its limit on each
//! side and passing just inside it. Every case is built from the committed Liberty sample
//! `tests/cases/gate_sample_tt_1p20V_25C.lib` (our dfrbpq_1 and inv_1 at tt 1.2 V 25 C, full arc
//! set), never from a new simulation; every limit comes from spec/limits.toml.
//!
//! The verify verdict over several unseen points is also shown failing when one point alone is
//! just past (delay, transition, and a constraint's absolute bound or 5% of its value), naming
//! that point, and passing when it is just inside.

use std::path::{Path, PathBuf};

use zetherm::energy::chain::{ChainOutcome, ChainTemp, VminRow};
use zetherm::energy::ffbank::{BankOptions, BankOutcome, BankTemp};
use zetherm::energy::fit::FitReport;
use zetherm::energy::report::{bank_pass, chain_pass, vmin_agreement, vmin_agrees};
use zetherm::energy::sweep::SweepMin;
use zetherm::fit::data::{Class, Pos, value_class};
use zetherm::fit::verify::{EntryError, Verification, compare_libs, compare_points, tol_rel};
use zetherm::liberty::Library;
use zetherm::liberty::read::read_library;
use zetherm::liberty::write::write_library;
use zetherm::point::{OperatingPoint, ProcessCorner, read_points_file};
use zetherm::validate::playback::{path_error, path_limit, path_within};

const VDD: f64 = 1.2;
const TEMP: f64 = 25.0;

fn sample_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_sample_tt_1p20V_25C.lib")
}

fn sample() -> Library {
    read_library(&sample_path()).unwrap()
}

// ---------------------------------------------------------------------------------------------
// zetherm verify

/// The class `compare_libs` gives a timing table kind (the tables the verify gate judges).
fn timing_class(kind: &str) -> Option<Class> {
    value_class(kind).filter(|c| *c != Class::Power)
}

/// A copy of `lib` with every value of every table of `class` multiplied by `factor`.
fn scaled(lib: &Library, class: Class, factor: f64) -> Library {
    let mut l = lib.clone();
    let mut n = 0;
    for c in &mut l.cells {
        for p in &mut c.pins {
            for t in &mut p.timings {
                for nt in t.tables.iter_mut().filter(|nt| timing_class(&nt.kind) == Some(class)) {
                    nt.table.values.iter_mut().flatten().for_each(|v| *v *= factor);
                    n += 1;
                }
            }
        }
    }
    assert!(n > 0, "the sample holds no {class:?} tables");
    l
}

/// The verdict `zetherm verify` exits with ([`Verification::passed`]) on a direct and a fitted
/// library at one point, and the entries it judged out of tolerance.
fn verdict(direct: &Library, fitted: &Library, constraints_only: bool) -> (bool, Vec<EntryError>, Vec<EntryError>) {
    let mut unmatched = Vec::new();
    let entries = compare_libs(direct, fitted, None, VDD, TEMP, &mut unmatched, constraints_only).unwrap();
    assert!(unmatched.is_empty(), "{unmatched:?}");
    let failing: Vec<EntryError> = entries.iter().filter(|e| e.judged() == Some(false)).cloned().collect();
    let v = Verification {
        corner: ProcessCorner::Tt,
        points: vec![(VDD, TEMP)],
        direct: vec![sample_path()],
        fitted: vec![],
        entries: entries.clone(),
        unmatched,
        kit_files: vec![],
        wall_characterize_s: 0.0,
        direct_from: None,
    };
    (v.passed(), failing, entries)
}

/// The sample against itself passes with every judged entry at zero error: the fixture is sound.
#[test]
fn within_limit_verify_sample_against_itself_passes() {
    let s = sample();
    let (pass, failing, entries) = verdict(&s, &s, false);
    assert!(pass && failing.is_empty());
    for c in [Class::Delay, Class::Transition, Class::Constraint] {
        assert!(entries.iter().filter(|e| e.class == c).count() > 10, "{c:?}");
    }
    assert!(entries.iter().filter(|e| e.judged().is_some()).all(|e| e.err == 0.0));
}

/// Scale one class's tables by `factor`: the verdict, and whether exactly that class fails
/// (every one of its entries, when it fails).
fn relative_case(class: Class, factor: f64) -> bool {
    let s = sample();
    let (pass, failing, entries) = verdict(&s, &scaled(&s, class, factor), false);
    assert!(failing.iter().all(|e| e.class == class), "another kind failed: {:?}", failing.iter().map(|e| e.class).collect::<Vec<_>>());
    if !pass {
        let n = entries.iter().filter(|e| e.class == class).count();
        assert_eq!(failing.len(), n, "every scaled entry is past the limit");
        assert!(failing.iter().all(|e| (e.err.abs() - (factor - 1.0).abs()).abs() < 1e-9), "{:?}", failing[0].err);
    }
    assert_eq!(pass, failing.is_empty());
    pass
}

/// 5% past the limit by 0.01%: x1.0501 and x0.9499 with a 5% limit.
fn past(side: f64) -> f64 {
    1.0 + side * (tol_rel() + 1e-4)
}

/// 0.01% inside it: x1.0499 and x0.9501.
fn within(side: f64) -> f64 {
    1.0 + side * (tol_rel() - 1e-4)
}

#[test]
fn past_limit_verify_delay_slow_fails() {
    assert!(!relative_case(Class::Delay, past(1.0)));
}

#[test]
fn past_limit_verify_delay_fast_fails() {
    assert!(!relative_case(Class::Delay, past(-1.0)));
}

#[test]
fn within_limit_verify_delay_slow_passes() {
    assert!(relative_case(Class::Delay, within(1.0)));
}

#[test]
fn within_limit_verify_delay_fast_passes() {
    assert!(relative_case(Class::Delay, within(-1.0)));
}

#[test]
fn past_limit_verify_transition_slow_fails() {
    assert!(!relative_case(Class::Transition, past(1.0)));
}

#[test]
fn past_limit_verify_transition_fast_fails() {
    assert!(!relative_case(Class::Transition, past(-1.0)));
}

#[test]
fn within_limit_verify_transition_slow_passes() {
    assert!(relative_case(Class::Transition, within(1.0)));
}

#[test]
fn within_limit_verify_transition_fast_passes() {
    assert!(relative_case(Class::Transition, within(-1.0)));
}

/// The fit's Liberty goes through the project's writer before `verify` reads it back in
/// `zetherm verify`; the writer's 6 significant digits do not move a case across the limit.
#[test]
fn past_limit_verify_delay_written_and_read_back_fails_and_within_passes() {
    let s = sample();
    let dir = tempfile::tempdir().unwrap();
    for (factor, want) in [(past(1.0), false), (past(-1.0), false), (within(1.0), true), (within(-1.0), true)] {
        let f = dir.path().join("fit.lib");
        write_library(&scaled(&s, Class::Delay, factor), &f).unwrap();
        let (pass, failing, _) = verdict(&s, &read_library(&f).unwrap(), false);
        assert_eq!(pass, want, "x{factor}");
        assert!(failing.iter().all(|e| e.class == Class::Delay));
    }
}

/// A delay entry near zero (a slow input ramp into a small load: the output crosses 50% before
/// the input does) is held to 5% of spec verify.delay_floor_of_transition times its output
/// transition. The sample's sg13g2_inv_1 A->Y cell_fall [6][0] is set to -0.01 ns in the direct
/// library and moved by the limit +/- 0.01% of it in the fitted one, on each side, alone.
fn near_zero_case(side: f64, margin: f64) -> (bool, Vec<EntryError>) {
    let mut direct = sample();
    let floor = zetherm::spec::limits().verify.delay_floor_of_transition.value;
    let (tr, at) = {
        let c = direct.cells.iter_mut().find(|c| c.name == "sg13g2_inv_1").expect("inv_1 in the sample");
        let t = c.pins.iter_mut().flat_map(|p| p.timings.iter_mut()).find(|t| t.related_pin == "A").expect("A->Y");
        let tr = t.tables.iter().find(|nt| nt.kind == "fall_transition").unwrap().table.values[6][0];
        let d = &mut t.tables.iter_mut().find(|nt| nt.kind == "cell_fall").unwrap().table.values[6][0];
        *d = -0.01;
        (tr, *d)
    };
    assert!(floor * tr > 0.01, "the case needs |delay| below the floor: transition {tr}");
    let mut fitted = direct.clone();
    {
        let c = fitted.cells.iter_mut().find(|c| c.name == "sg13g2_inv_1").unwrap();
        let t = c.pins.iter_mut().flat_map(|p| p.timings.iter_mut()).find(|t| t.related_pin == "A").unwrap();
        t.tables.iter_mut().find(|nt| nt.kind == "cell_fall").unwrap().table.values[6][0] = at + side * tol_rel() * floor * tr * (1.0 + margin);
    }
    let (pass, failing, _) = verdict(&direct, &fitted, false);
    (pass, failing)
}

#[test]
fn past_limit_verify_near_zero_delay_late_fails() {
    let (pass, failing) = near_zero_case(1.0, 1e-4);
    assert!(!pass);
    assert_eq!(failing.len(), 1);
    assert_eq!((failing[0].cell.as_str(), failing[0].kind.as_str(), failing[0].pos), ("sg13g2_inv_1", "cell_fall", Pos::Value(6, 0)));
}

#[test]
fn past_limit_verify_near_zero_delay_early_fails() {
    let (pass, failing) = near_zero_case(-1.0, 1e-4);
    assert!(!pass && failing.len() == 1, "{failing:?}");
}

#[test]
fn within_limit_verify_near_zero_delay_late_passes() {
    assert!(near_zero_case(1.0, -1e-4).0);
}

#[test]
fn within_limit_verify_near_zero_delay_early_passes() {
    assert!(near_zero_case(-1.0, -1e-4).0);
}

/// Where a constraint entry sits in a library: (cell, group, kind, position).
fn entry_key(e: &EntryError) -> (String, String, String, Pos) {
    (e.cell.clone(), e.group.clone(), e.kind.clone(), e.pos)
}

/// A copy of `lib` with the constraint entry `e` moved by `ps` picoseconds.
fn moved(lib: &Library, e: &EntryError, ps: f64) -> Library {
    let mut l = lib.clone();
    move_entry(&mut l, e, ps);
    l
}

/// Move the constraint entry `e` of `l` by `ps` picoseconds.
fn move_entry(l: &mut Library, e: &EntryError, ps: f64) {
    let time_ps = l.header.units.time_s / 1e-12;
    let Pos::Value(i, j) = e.pos else { panic!("{:?}", e.pos) };
    let c = l.cells.iter_mut().find(|c| c.name == e.cell).unwrap();
    let mut hit = 0;
    for p in &mut c.pins {
        let name = p.name.clone();
        for t in p.timings.iter_mut().filter(|t| t.key(&name).to_string() == e.group) {
            for nt in t.tables.iter_mut().filter(|nt| nt.kind == e.kind) {
                nt.table.values[i][j] += ps / time_ps;
                hit += 1;
            }
        }
    }
    assert_eq!(hit, 1, "{} {} {} {:?}", e.cell, e.group, e.kind, e.pos);
}

/// Which term of the bound an entry's allowance comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Term {
    OwnValue,
    Absolute,
}

/// The term a constraint entry's allowance comes from.
fn term_of(e: &EntryError) -> Term {
    if e.bound.unwrap() >= e.own_allowed_ps() { Term::Absolute } else { Term::OwnValue }
}

/// Move every constraint entry of `direct`, one at a time, by `side` x (its own allowance +
/// `margin_ps`) and judge it; returns how many entries were moved and the terms their
/// allowances came from. `want_pass` is the verdict every case must have; a failing case must
/// fail on the moved entry alone.
fn constraint_cases(direct: &Library, constraints_only: bool, side: f64, margin_ps: f64, want_pass: bool) -> (usize, Vec<Term>) {
    let (_, _, entries) = verdict(direct, direct, constraints_only);
    let cons: Vec<&EntryError> = entries.iter().filter(|e| e.class == Class::Constraint).collect();
    assert!(cons.len() > 50, "{} constraint entries", cons.len());
    let mut terms = Vec::new();
    for e in &cons {
        let allowed = e.own_allowed_ps();
        assert!(allowed > 0.0 && margin_ps.abs() < allowed);
        terms.push(term_of(e));
        let f = moved(direct, e, side * (allowed + margin_ps));
        let (pass, failing, _) = verdict(direct, &f, constraints_only);
        assert_eq!(pass, want_pass, "{} {} {} {:?}: moved {:+.3} ps, allowed {allowed:.3} ps", e.cell, e.group, e.kind, e.pos, side * (allowed + margin_ps));
        if !want_pass {
            assert_eq!(failing.len(), 1, "only the moved entry fails");
            assert_eq!(entry_key(&failing[0]), entry_key(e));
        }
    }
    terms.sort();
    terms.dedup();
    (cons.len(), terms)
}

#[test]
fn past_limit_verify_constraint_late_fails() {
    let s = sample();
    let (n, terms) = constraint_cases(&s, false, 1.0, 0.01, false);
    // both kinds of allowance are exercised: 5% of the value and the absolute bound
    assert_eq!(terms, vec![Term::OwnValue, Term::Absolute]);
    // and every kind of constraint the sample holds: each of its entries was moved
    let (_, _, entries) = verdict(&s, &s, false);
    for kind in ["setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"] {
        assert!(entries.iter().any(|e| e.class == Class::Constraint && e.group.contains(kind)), "{kind}");
    }
    assert_eq!(n, entries.iter().filter(|e| e.class == Class::Constraint).count());
}

#[test]
fn past_limit_verify_constraint_early_fails() {
    constraint_cases(&sample(), false, -1.0, 0.01, false);
}

#[test]
fn within_limit_verify_constraint_late_passes() {
    constraint_cases(&sample(), false, 1.0, -0.01, true);
}

#[test]
fn within_limit_verify_constraint_early_passes() {
    constraint_cases(&sample(), false, -1.0, -0.01, true);
}

/// The sample with its delay and transition tables removed (a `--constraints-only` run): the
/// absolute bound is then the bisection-resolution term alone.
fn constraints_only_sample() -> Library {
    let mut s = sample();
    for c in &mut s.cells {
        for p in &mut c.pins {
            for t in &mut p.timings {
                t.tables.retain(|nt| timing_class(&nt.kind) == Some(Class::Constraint));
            }
            p.timings.retain(|t| !t.tables.is_empty());
        }
    }
    s
}

#[test]
fn past_limit_verify_constraint_resolution_term_fails_both_ways() {
    let s = constraints_only_sample();
    let (_, terms) = constraint_cases(&s, true, 1.0, 0.01, false);
    assert!(terms.contains(&Term::Absolute));
    constraint_cases(&s, true, -1.0, 0.01, false);
}

#[test]
fn within_limit_verify_constraint_resolution_term_passes_both_ways() {
    let s = constraints_only_sample();
    constraint_cases(&s, true, 1.0, -0.01, true);
    constraint_cases(&s, true, -1.0, -0.01, true);
}

// ---------------------------------------------------------------------------------------------
// zetherm verify over its unseen points: one point just past or just inside, the others exact

/// The unseen points: CI's (tests/cases/verify_points.toml) and a third, off the fit's grid too.
fn unseen() -> Vec<OperatingPoint> {
    let mut p = read_points_file(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/verify_points.toml")).unwrap();
    p.push(OperatingPoint::new(ProcessCorner::Tt, 0.9, 60.0).unwrap());
    assert_eq!(p.len(), 3);
    p
}

/// The direct run of each unseen point: the sample labelled with the point (the Liberty name
/// and nominal conditions `compare_points` checks against it), written where `verify
/// --direct-from` looks for it, and read back.
struct Direct {
    _dir: tempfile::TempDir,
    points: Vec<OperatingPoint>,
    files: Vec<PathBuf>,
    libs: Vec<Library>,
}

fn direct_runs() -> Direct {
    let dir = tempfile::tempdir().unwrap();
    let points = unseen();
    let (mut files, mut libs) = (Vec::new(), Vec::new());
    for p in &points {
        let mut l = sample();
        l.name = p.library_name();
        l.nom_voltage = p.vdd;
        l.nom_temperature = p.temp;
        l.comment = vec![format!("a copy of tests/cases/gate_sample_tt_1p20V_25C.lib labelled {p}")];
        let f = dir.path().join(format!("{}.lib", p.library_name()));
        write_library(&l, &f).unwrap();
        libs.push(read_library(&f).unwrap());
        files.push(f);
    }
    Direct { _dir: dir, points, files, libs }
}

impl Direct {
    /// The verdict of `zetherm verify` over every point, the fit there being the direct run
    /// exactly but at point `k`, where it is `fitted`.
    fn verdict(&self, k: usize, fitted: Library) -> Verification {
        let mut fits = self.libs.clone();
        fits[k] = fitted;
        let mut unmatched = Vec::new();
        let entries = compare_points(&self.points, &self.files, &fits, None, false, None, &mut unmatched).unwrap();
        assert!(unmatched.is_empty(), "{unmatched:?}");
        Verification {
            corner: ProcessCorner::Tt,
            points: self.points.iter().map(|p| (p.vdd, p.temp)).collect(),
            direct: self.files.clone(),
            fitted: vec![],
            entries,
            unmatched,
            kit_files: vec![],
            wall_characterize_s: 0.0,
            direct_from: None,
        }
    }
}

fn at(e: &EntryError, p: &OperatingPoint) -> bool {
    e.vdd == p.vdd && e.temp == p.temp
}

/// The verdict of `v`, after checking that it judged every point, and that no entry of a point
/// other than `k` is off by anything: only the planted point moved.
fn checked(v: &Verification, d: &Direct, k: usize) -> (bool, Vec<EntryError>) {
    for (j, p) in d.points.iter().enumerate() {
        let judged: Vec<&EntryError> = v.entries.iter().filter(|e| at(e, p) && e.judged().is_some()).collect();
        assert!(judged.len() > 100, "{p}: {} judged entries", judged.len());
        if j != k {
            assert!(judged.iter().all(|e| e.err == 0.0), "{p} was left exact");
        }
    }
    let failing: Vec<EntryError> = v.entries.iter().filter(|e| e.judged() == Some(false)).cloned().collect();
    assert_eq!(v.passed(), failing.is_empty());
    let named: Vec<(f64, f64)> = failing.iter().map(|e| (e.vdd, e.temp)).fold(Vec::new(), |mut n, p| {
        if !n.contains(&p) {
            n.push(p);
        }
        n
    });
    assert_eq!(v.failing_points(), named);
    (v.passed(), failing)
}

/// Point `k`'s `class` tables alone scaled just past (or just inside) the limit on `side`, the
/// other points exact, for each of the points in turn: just past, the verdict fails on that
/// point alone, on every entry of the class there, each off by the scaling; just inside, it
/// passes with the class's worst error at the scaling.
fn one_point_relative(class: Class, side: f64, is_past: bool) {
    let d = direct_runs();
    let factor = if is_past { past(side) } else { within(side) };
    for k in 0..d.points.len() {
        let v = d.verdict(k, scaled(&d.libs[k], class, factor));
        let (pass, failing) = checked(&v, &d, k);
        let of_class: Vec<&EntryError> = v.entries.iter().filter(|e| at(e, &d.points[k]) && e.class == class).collect();
        let worst = of_class.iter().map(|e| e.err.abs()).fold(0.0, f64::max);
        assert!((worst - (factor - 1.0).abs()).abs() < 1e-9, "{}: worst {class:?} error {worst}", d.points[k]);
        assert_eq!(pass, !is_past, "{} x{factor}", d.points[k]);
        if is_past {
            assert_eq!(v.failing_points(), vec![(d.points[k].vdd, d.points[k].temp)]);
            assert_eq!(failing.len(), of_class.len(), "every scaled entry is past the limit");
            assert!(failing.iter().all(|e| e.class == class && at(e, &d.points[k])));
        }
    }
}

#[test]
fn past_limit_one_point_verify_delay_above() {
    one_point_relative(Class::Delay, 1.0, true);
}
#[test]
fn within_limit_one_point_verify_delay_above() {
    one_point_relative(Class::Delay, 1.0, false);
}
#[test]
fn past_limit_one_point_verify_delay_below() {
    one_point_relative(Class::Delay, -1.0, true);
}
#[test]
fn within_limit_one_point_verify_delay_below() {
    one_point_relative(Class::Delay, -1.0, false);
}
#[test]
fn past_limit_one_point_verify_transition_above() {
    one_point_relative(Class::Transition, 1.0, true);
}
#[test]
fn within_limit_one_point_verify_transition_above() {
    one_point_relative(Class::Transition, 1.0, false);
}
#[test]
fn past_limit_one_point_verify_transition_below() {
    one_point_relative(Class::Transition, -1.0, true);
}
#[test]
fn within_limit_one_point_verify_transition_below() {
    one_point_relative(Class::Transition, -1.0, false);
}

/// Point `k`'s constraint entries whose allowance comes from `term` all moved `side` x (their
/// allowance + `margin_ps`) at once, the other points exact, for each of the points in turn:
/// just past, the verdict fails on that point alone, on exactly the moved entries, each off by
/// what was planted; just inside, it passes.
fn one_point_constraint(term: Term, side: f64, margin_ps: f64) {
    let d = direct_runs();
    for k in 0..d.points.len() {
        let exact = d.verdict(k, d.libs[k].clone());
        let picked: Vec<&EntryError> = exact
            .entries
            .iter()
            .filter(|e| at(e, &d.points[k]) && e.class == Class::Constraint && term_of(e) == term)
            .collect();
        assert!(picked.len() > 5, "{}: {} {term:?} entries", d.points[k], picked.len());
        let mut fitted = d.libs[k].clone();
        for e in &picked {
            move_entry(&mut fitted, e, side * (e.own_allowed_ps() + margin_ps));
        }
        let v = d.verdict(k, fitted);
        let (pass, failing) = checked(&v, &d, k);
        // the figures the verdict judged: each moved entry off by exactly what was planted
        for e in &picked {
            let got = v.entries.iter().find(|x| at(x, &d.points[k]) && entry_key(x) == entry_key(e)).unwrap();
            assert!((got.err - side * (e.own_allowed_ps() + margin_ps)).abs() < 1e-6, "{} {} {:?}: {}", e.group, e.kind, e.pos, got.err);
        }
        let is_past = margin_ps > 0.0;
        assert_eq!(pass, !is_past, "{}", d.points[k]);
        if is_past {
            assert_eq!(v.failing_points(), vec![(d.points[k].vdd, d.points[k].temp)]);
            let mut want: Vec<_> = picked.iter().map(|e| entry_key(e)).collect();
            let mut got: Vec<_> = failing.iter().map(entry_key).collect();
            want.sort();
            got.sort();
            assert_eq!(got, want, "exactly the moved entries fail");
        }
    }
}

#[test]
fn past_limit_one_point_verify_constraint_bound_above() {
    one_point_constraint(Term::Absolute, 1.0, 0.01);
}
#[test]
fn within_limit_one_point_verify_constraint_bound_above() {
    one_point_constraint(Term::Absolute, 1.0, -0.01);
}
#[test]
fn past_limit_one_point_verify_constraint_bound_below() {
    one_point_constraint(Term::Absolute, -1.0, 0.01);
}
#[test]
fn within_limit_one_point_verify_constraint_bound_below() {
    one_point_constraint(Term::Absolute, -1.0, -0.01);
}
#[test]
fn past_limit_one_point_verify_constraint_value_above() {
    one_point_constraint(Term::OwnValue, 1.0, 0.01);
}
#[test]
fn within_limit_one_point_verify_constraint_value_above() {
    one_point_constraint(Term::OwnValue, 1.0, -0.01);
}
#[test]
fn past_limit_one_point_verify_constraint_value_below() {
    one_point_constraint(Term::OwnValue, -1.0, 0.01);
}
#[test]
fn within_limit_one_point_verify_constraint_value_below() {
    one_point_constraint(Term::OwnValue, -1.0, -0.01);
}

/// A direct library written under another point's name is refused, naming the file: the
/// points are matched to their libraries, not taken in order on trust.
#[test]
fn verify_refuses_a_direct_library_of_another_point() {
    let d = direct_runs();
    let mut files = d.files.clone();
    files.swap(0, 1);
    let mut unmatched = Vec::new();
    let e = compare_points(&d.points, &files, &d.libs, None, false, None, &mut unmatched).unwrap_err().to_string();
    assert!(e.contains(&format!("{} is not a library of {}", files[0].display(), d.points[0])), "{e}");
}

// ---------------------------------------------------------------------------------------------
// zetherm playback

/// An STA arrival (s) built from the sample: dfrbpq_1 CLK->Q rise then inv_1 A->Y fall, each at
/// its table's middle entry, as OpenSTA would add them along a two-cell path.
fn sample_sta_arrival() -> f64 {
    let s = sample();
    let mid = |cell: &str, pin: &str, related: &str, kind: &str| -> f64 {
        let c = s.cell(cell).unwrap();
        let (_, t) = c.arcs().find(|(p, t)| p.name == pin && t.related_pin == related && t.table(kind).is_some()).unwrap();
        let v = &t.table(kind).unwrap().values;
        v[v.len() / 2][v[0].len() / 2]
    };
    (mid("sg13g2_dfrbpq_1", "Q", "CLK", "cell_rise") + mid("sg13g2_inv_1", "Y", "A", "cell_fall")) * s.header.units.time_s
}

/// The playback verdict on a path whose ngspice arrival is STA / `ratio`: error = ratio - 1.
fn playback_case(ratio: f64) -> bool {
    let sta = sample_sta_arrival();
    assert!(sta > 1e-10 && sta < 1e-9, "{sta}");
    let err = path_error(sta, sta / ratio);
    assert!((err - (ratio - 1.0)).abs() < 1e-12, "{err}");
    path_within(err, path_limit())
}

#[test]
fn past_limit_playback_path_slow_fails() {
    // STA 10.01% above ngspice
    assert!(!playback_case(1.0 + path_limit() + 1e-4));
}

#[test]
fn past_limit_playback_path_fast_fails() {
    // STA 10.01% below ngspice
    assert!(!playback_case(1.0 - path_limit() - 1e-4));
}

#[test]
fn within_limit_playback_path_slow_passes() {
    assert!(playback_case(1.0 + path_limit() - 1e-4));
}

#[test]
fn within_limit_playback_path_fast_passes() {
    assert!(playback_case(1.0 - path_limit() + 1e-4));
}

// ---------------------------------------------------------------------------------------------
// zetherm energy: Vmin of the model against the sweep

/// The chain's sweep Vmin at alpha = 1, 25 C (reports/energy/README.md), V.
const SWEEP_VMIN: f64 = 0.2079;

fn model_vmin(side: f64, margin_v: f64) -> f64 {
    SWEEP_VMIN + side * (vmin_agreement() + margin_v)
}

#[test]
fn past_limit_vmin_model_above_sweep_fails() {
    assert!(!vmin_agrees(model_vmin(1.0, 1e-5), SWEEP_VMIN));
}

#[test]
fn past_limit_vmin_model_below_sweep_fails() {
    assert!(!vmin_agrees(model_vmin(-1.0, 1e-5), SWEEP_VMIN));
}

#[test]
fn within_limit_vmin_model_above_sweep_passes() {
    assert!(vmin_agrees(model_vmin(1.0, -1e-5), SWEEP_VMIN));
}

#[test]
fn within_limit_vmin_model_below_sweep_passes() {
    assert!(vmin_agrees(model_vmin(-1.0, -1e-5), SWEEP_VMIN));
}

fn fit_report() -> FitReport {
    FitReport {
        name: "x",
        value: 1.0,
        residuals: vec![],
        rms_residual: 0.0,
        max_abs_residual: 0.0,
        locals: vec![],
        fit_range: (0.15, 0.4),
        holds_range: None,
        points: 0,
        solver: String::new(),
    }
}

/// A chain outcome at -40, 25 and 125 C whose alpha = 1, 25 C model Vmin is `model`; the other
/// temperatures and activities are far off, and must not decide the verdict.
fn chain(model: f64) -> ChainOutcome {
    let row = |alpha: f64, m: f64, sweep: f64| VminRow {
        alpha,
        n_eff: 50.0 / alpha,
        model: Some(m),
        model_evaluations: 0,
        sweep,
        sweep_lowest: (sweep, 1e-15),
        sweep_points: 5,
        e_min_sweep: 1e-15,
        e_min_model: Some(1e-15),
    };
    let temp = |t: f64, rows: Vec<VminRow>| ChainTemp {
        temp: t,
        points: vec![],
        eta: fit_report(),
        m: fit_report(),
        m_n: fit_report(),
        m_p: fit_report(),
        c_s: 1e-15,
        vmin: rows,
        sc_at_vmin: (0.2, 0.0, 0.0),
        ratio_check: vec![],
    };
    ChainOutcome {
        temps: vec![
            temp(-40.0, vec![row(1.0, 0.1, 0.2)]),
            temp(25.0, vec![row(1.0, model, SWEEP_VMIN), row(0.1, 0.1, 0.3)]),
            temp(125.0, vec![row(1.0, 0.5, 0.2)]),
        ],
        stats: vec![],
    }
}

#[test]
fn past_limit_chain_vmin_fails_both_ways() {
    assert_eq!(chain_pass(&chain(model_vmin(1.0, 1e-5))), Some(false));
    assert_eq!(chain_pass(&chain(model_vmin(-1.0, 1e-5))), Some(false));
}

#[test]
fn within_limit_chain_vmin_passes_both_ways() {
    assert_eq!(chain_pass(&chain(model_vmin(1.0, -1e-5))), Some(true));
    assert_eq!(chain_pass(&chain(model_vmin(-1.0, -1e-5))), Some(true));
}

/// The flop bank's sweep Vmin at 25 C (reports/energy/README.md), V.
const BANK_SWEEP_VMIN: f64 = 0.2394;

fn bank(models: &[(f64, Option<f64>)]) -> BankOutcome {
    BankOutcome {
        opts: BankOptions { flops: 8, activity: 0.5, period_factor: 10.0 },
        temps: models
            .iter()
            .map(|&(t, m)| BankTemp {
                temp: t,
                points: vec![],
                k: fit_report(),
                a: 1e-15,
                m: 1.4,
                model_vmin: m,
                sweep: SweepMin { vmin: BANK_SWEEP_VMIN, lowest: (BANK_SWEEP_VMIN, 2e-14), points: 5 },
            })
            .collect(),
        stats: vec![],
    }
}

#[test]
fn past_limit_bank_vmin_fails_both_ways() {
    let off = |side: f64| BANK_SWEEP_VMIN + side * (vmin_agreement() + 1e-5);
    assert_eq!(bank_pass(&bank(&[(25.0, Some(off(1.0)))])), Some(false));
    assert_eq!(bank_pass(&bank(&[(25.0, Some(off(-1.0)))])), Some(false));
    // one temperature past the limit fails the bank even when another agrees
    assert_eq!(bank_pass(&bank(&[(25.0, Some(BANK_SWEEP_VMIN)), (125.0, Some(off(1.0)))])), Some(false));
}

#[test]
fn within_limit_bank_vmin_passes_both_ways() {
    let off = |side: f64| BANK_SWEEP_VMIN + side * (vmin_agreement() - 1e-5);
    assert_eq!(bank_pass(&bank(&[(25.0, Some(off(1.0)))])), Some(true));
    assert_eq!(bank_pass(&bank(&[(25.0, Some(off(-1.0))), (125.0, Some(off(1.0)))])), Some(true));
    // no model minimum: nothing to judge
    assert_eq!(bank_pass(&bank(&[(25.0, None)])), None);
}
