//! The cell files' functions against DC truth tables of the netlists (issue 16), with the real
//! ngspice (tests/reliability.rs replaces it with a stand-in for the whole binary).

use std::path::Path;

/// A wrong `function` in a cell file is caught by the DC truth table of the netlist (was: it
/// passed `check`); the right one passes.
#[test]
fn a_wrong_function_fails_the_truth_table() {
    let spec = zetherm::cell::CellSpec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2_nand2_1.toml")).unwrap();
    let mut wrong = spec.clone();
    let y = wrong.pins.iter_mut().find(|p| p.name == "Y").unwrap();
    y.function = Some("!(A+B)".into());
    let setup = zetherm::characterize::Setup::new(None).unwrap();
    let cache = tempfile::tempdir().unwrap();
    let rows = zetherm::validate::truth::truth_rows(&[spec, wrong], &setup, cache.path(), 2).unwrap();
    assert_eq!(rows.len(), 2);
    assert!(rows[0].pass, "{:?}", rows[0]);
    assert!(!rows[1].pass && rows[1].figure.contains("A=1 B=0"), "{:?}", rows[1]);
}
