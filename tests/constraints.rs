//! The in-deck bisection against a circuit whose answer is known in closed form
//! (tests/cases/known_answer/and_rc.spice), and its bookkeeping.

use std::path::{Path, PathBuf};

use zetherm::cell::CellSpec;
use zetherm::deck::DeckPoint;
use zetherm::deck::stimulus::{DeckScope, render_constraint_deck};
use zetherm::kit::Kit;
use zetherm::kit::header::LibertyHeader;
use zetherm::measure::{Context, parse_constraints};
use zetherm::point::ProcessCorner;
use zetherm::sim::{DeckInputs, DeckJob, run_decks};

fn case(p: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/known_answer").join(p)
}

/// Runs constraint `name` of the known-answer cell over `slews` x `slews` at tt 1.2 V 25 C and
/// returns its entries (value, steps, ramp-limited).
fn run_known(name: &str, slews: &[f64]) -> Vec<zetherm::characterize::ConstraintValue> {
    let kit = Kit::from_env().unwrap();
    let h = LibertyHeader::from_file(&kit.typical_liberty()).unwrap();
    let spec = CellSpec::load(&case("zt_and_rc.toml")).unwrap();
    let netlist = case("and_rc.spice");
    let ports: Vec<String> = ["Q", "A", "B", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
    let pts = [DeckPoint { vdd: 1.2, temp: 25.0, slew_scale: 1.0, guess_delay: 5e-10 }];
    let scope = DeckScope {
        cell: &spec,
        ports: &ports,
        corner: ProcessCorner::Tt,
        cell_netlist: &netlist.display().to_string(),
        header: &h,
        points: &pts,
        slews: &[18.6e-12],
        loads: &[1e-15],
    };
    let text = render_constraint_deck(&scope, spec.constraint(name).unwrap(), slews, slews, 0.1).unwrap();
    let mut files = kit.model_files().unwrap();
    files.push(netlist.clone());
    let inputs = DeckInputs::new(files).unwrap();
    let cache = tempfile::tempdir().unwrap();
    let n = slews.len() * slews.len();
    let job = DeckJob { label: format!("known answer {name}"), key: inputs.key(&text), text, expected_points: n };
    let (outs, _) = run_decks(&kit, cache.path(), &[job], 1, "test").unwrap();
    let deck = outs[0].deck_path();
    let p = |_: usize| "tt 1.2 V 25 C".to_string();
    let e = |_: usize, i: usize| format!("entry {i}");
    let ctx = Context { cell: "zt_and_rc", arc: name, deck: &deck, point: &p, entry: &e };
    parse_constraints(&outs[0].results, 1, n, &ctx).unwrap().remove(0)
}

#[test]
fn bisection_finds_the_known_setup_of_an_and_rc() {
    // fast edges (18.6 ps) on both pins: the AND steps when its later input crosses
    let slews = [18.6e-12, 40e-12];
    let vals = run_known("setup_b", &slews);
    // relaxed delay: tau ln 2 plus half the A ramp (18.6 ps / 0.6 / 2); the 10% pushout point
    let tau = 1e-9;
    for (k, v) in vals.iter().enumerate() {
        let ramp_a = slews[k % 2] / 0.6;
        let d0 = tau * std::f64::consts::LN_2 + 0.5 * ramp_a;
        let want = -0.1 * d0;
        eprintln!("entry {k}: setup {:.2} ps (expected {:.2} ps), {} steps", v.value * 1e12, want * 1e12, v.steps);
        // resolution: the bracket is max(1 ps x d0/100 ps, 1%) = 7 ps wide; the answer sits within it
        assert!((v.value - want).abs() < 8e-12, "entry {k}: setup {:.1} ps, expected {:.1} ps", v.value * 1e12, want * 1e12);
        assert!(v.steps >= 2 && v.steps < 20, "entry {k}: {} steps", v.steps);
        assert!(!v.ramp_limited);
    }
}

#[test]
fn stay_check_finds_the_known_pulse_limit_at_every_slew() {
    // four slews on each pin, so the calibration runs once per column and every entry after
    // the first starts from its neighbours' answers
    let vals = run_known("stay_b", &[18.6e-12, 40e-12, 60e-12, 80e-12]);
    let want = -1e-9 * std::f64::consts::LN_2;
    for (k, v) in vals.iter().enumerate() {
        eprintln!("entry {k}: {:.2} ps (expected about {:.2} ps), {} steps", v.value * 1e12, want * 1e12, v.steps);
        // bisection resolution 1% of the value (7 ps) plus the ramps: B's fall (31-133 ps)
        // moves the answer by about a quarter of its ramp (measured -698 to -727 ps): 40 ps
        assert!((v.value - want).abs() < 40e-12, "entry {k}: {:.1} ps, expected about {:.1} ps", v.value * 1e12, want * 1e12);
        assert!(v.steps >= 2 && v.steps < 20, "entry {k}: {} steps", v.steps);
    }
}

/// The independent search of `check` (src/validate/check_constraint.rs, its own deck, the search
/// in Rust) against the same closed-form answers, through a library holding them; and the same
/// groups claimed on the other edge of A, where the cell does nothing: no reference, out.
#[test]
fn independent_check_finds_the_known_answers_and_no_other_edge() {
    use zetherm::cell::TimingSpec;
    use zetherm::liberty::{Cell, Library, NamedTable, Pin, Table, Timing};
    use zetherm::validate::check::CheckOptions;
    use zetherm::validate::check_constraint::compare;

    let kit = Kit::from_env().unwrap();
    let h = LibertyHeader::from_file(&kit.typical_liberty()).unwrap();
    let mut spec = CellSpec::load(&case("zt_and_rc.toml")).unwrap();
    let setup = zetherm::characterize::Setup::new(Some(&case("and_rc.spice"))).unwrap();
    let p = zetherm::point::OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap();
    // relaxed delay of the setup entry: tau ln 2 plus half the A ramp (18.6 ps / 0.6 / 2)
    let d0 = 1e-9 * std::f64::consts::LN_2 + 0.5 * 18.6e-12 / 0.6;
    let want = [("setup_b", -0.1 * d0, 8e-12), ("stay_b", -1e-9 * std::f64::consts::LN_2, 40e-12)];
    let slews = vec![0.0186, 0.04];
    let group = |ttype: &str, value: f64| Timing {
        related_pin: "A".into(),
        timing_type: ttype.into(),
        tables: vec![NamedTable {
            kind: "rise_constraint".into(),
            table: Table { template: "CONSTRAINT_2x2".into(), index_1: slews.clone(), index_2: slews.clone(), values: vec![vec![value * 1e9; 2]; 2] },
        }],
        ..Default::default()
    };
    // setup_b as a setup of B to A's rising edge, stay_b as a hold (any two types do)
    let types = ["setup_rising", "hold_rising"];
    for ((name, _, _), ttype) in want.iter().zip(types) {
        spec.timing.push(TimingSpec {
            pin: "B".into(),
            related_pin: "A".into(),
            timing_type: ttype.into(),
            timing_sense: None,
            when: None,
            sdf_cond: None,
            cell_rise: None,
            cell_fall: None,
            rise_constraint: Some(name.to_string()),
            fall_constraint: None,
        });
    }
    let lib_with = |types: [&str; 2]| Library {
        name: "known_answer".into(),
        header: h.clone(),
        comment: vec![],
        nom_process: 1.0,
        nom_voltage: 1.2,
        nom_temperature: 25.0,
        cells: vec![Cell {
            name: "zt_and_rc".into(),
            pins: vec![Pin { name: "B".into(), direction: "input".into(), timings: want.iter().zip(types).map(|((_, v, _), t)| group(t, *v)).collect(), ..Default::default() }],
            ..Default::default()
        }],
    };
    let cache = tempfile::tempdir().unwrap();
    let o = CheckOptions { lib: "known_answer.lib".into(), jobs: 2, cache: cache.path().to_path_buf(), netlist: None, constraint_entries: 1, power_entries: 2 };
    let got = compare(&o, &lib_with(types), &p, std::slice::from_ref(&spec), &setup).unwrap();
    assert_eq!(got.len(), 2);
    for (c, (name, v, tol)) in got.iter().zip(want) {
        eprintln!("{name}: {:.2} ps (closed form {:.2} ps), tolerance {:?}", c.reference * 1e3, v * 1e12, c.tolerance);
        assert!((c.reference * 1e-9 - v).abs() < tol, "{name}: {:.1} ps against {:.1} ps", c.reference * 1e3, v * 1e12);
        assert!(c.pass(), "{name}: the closed-form value written is out: {c:?}");
    }
    // the same groups claimed at A's falling edge: Q = A.B never rises there
    let other = compare(&o, &lib_with(["setup_falling", "hold_falling"]), &p, std::slice::from_ref(&spec), &setup).unwrap();
    for c in &other {
        eprintln!("{} {}: {}", c.entry_type, c.at, c.reference);
        assert!(c.reference.is_nan() && !c.pass(), "{} {}: a reference at the other edge: {c:?}", c.entry_type, c.at);
    }
}
