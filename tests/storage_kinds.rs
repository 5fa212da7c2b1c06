//! Each storage kind's Liberty structure, from its cell file: edge flop (dfrbpq_1), latch
//! transparent high (dlhq_1) and low (dllrq_1), clock gate (slgcp_1), scan flop with set and
//! reset (sdfbbp_1). The measurement values here are placeholders shaped like real ones (this
//! test is about the groups a timing tool sees, not about numbers); the file must be read by
//! OpenSTA and Yosys with no warning and read back with every group the cell file names.

use std::collections::BTreeMap;
use std::path::Path;

use zetherm::cell::CellSpec;
use zetherm::characterize::assemble;
use zetherm::characterize::{Axes, CellResults, ConstraintValue, Faults};
use zetherm::kit::Kit;
use zetherm::kit::header::LibertyHeader;
use zetherm::liberty::read::read_library;
use zetherm::liberty::write::write_library;
use zetherm::point::{OperatingPoint, ProcessCorner};

fn placeholder_results(spec: &CellSpec, axes: &Axes) -> CellResults {
    let n = axes.slews.len() * axes.loads.len();
    let mut r = CellResults::default();
    for st in &spec.stimulus {
        let row: Vec<f64> = st.probes.iter().flat_map(|_| [1e-10, 5e-11]).chain([2e-14]).collect();
        r.delay.insert(st.name.clone(), vec![row; n]);
    }
    for c in &spec.capacitance {
        r.capacitance.insert(c.pin.clone(), (2e-15, 2e-15));
    }
    let nc = axes.constraint_slews.len();
    for c in &spec.constraint {
        let m = if c.same_pin().unwrap() { nc } else { nc * nc };
        r.constraint.insert(c.name.clone(), vec![ConstraintValue { value: 5e-11, steps: 5, ramp_limited: false }; m]);
    }
    for (k, _) in spec.input_power.iter().enumerate() {
        r.input_power.insert(k, vec![(1e-14, 1e-14); axes.slews.len()]);
    }
    for (k, _) in spec.leakage.iter().enumerate() {
        r.leakage.insert(k, 4e-10);
    }
    r
}

fn check_kind(cell: &str, storage_group: &str, extra: &[&str]) {
    let kit = Kit::from_env().unwrap();
    let h = LibertyHeader::from_file(&kit.typical_liberty()).unwrap();
    let spec = CellSpec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("cells/{cell}.toml"))).unwrap();
    let axes = Axes { slews: vec![2e-11, 2e-10], loads: vec![1e-15, 1e-13], constraint_slews: vec![2e-11, 1e-9] };
    let c = assemble::cell(&spec, &placeholder_results(&spec, &axes), &axes, &h, 10.0).unwrap();
    let p = OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap();
    let lib = assemble::library(&p, &h, vec![c], &[], &Faults::default());
    let d = tempfile::tempdir().unwrap();
    let f = d.path().join(format!("{}.lib", lib.name));
    write_library(&lib, &f).unwrap();
    zetherm::validate::tools::tools_read(&[f.clone()]).unwrap();
    let text = std::fs::read_to_string(&f).unwrap();
    for want in [format!("{storage_group} ("), "pg_pin (VDD)".into(), "related_power_pin : VDD".into()] {
        assert!(text.contains(&want), "{cell}: no `{want}` written");
    }
    for want in extra {
        assert!(text.contains(want), "{cell}: no `{want}` written");
    }
    // every timing group of the cell file comes back with its type, sense and when
    let back = read_library(&f).unwrap();
    let bc = back.cell(cell).unwrap();
    let mut seen = BTreeMap::new();
    for (pin, t) in bc.arcs() {
        seen.insert((pin.name.clone(), t.related_pin.clone(), t.timing_type.clone(), t.when.clone()), t.timing_sense.clone());
    }
    for t in &spec.timing {
        let k = (t.pin.clone(), t.related_pin.clone(), t.timing_type.clone(), t.when.clone());
        assert_eq!(seen.get(&k), Some(&t.timing_sense), "{cell}: timing group {k:?} missing or with another sense");
    }
    assert_eq!(bc.leakage_power.len(), spec.leakage.len(), "{cell}: leakage states");
    // one internal_power group per (related pin, when) on every pin (dllrq_1's RESET_B clear
    // and preset arcs share one)
    for pin in &bc.pins {
        let mut keys: Vec<_> = pin.internal_power.iter().map(|g| (g.related_pin.clone(), g.when.clone())).collect();
        let n = keys.len();
        keys.sort();
        keys.dedup();
        assert_eq!(keys.len(), n, "{cell} pin {}: two internal_power groups with one related pin and when", pin.name);
    }
    // read then written again gives the same file (the fit writes Liberty from a library it
    // read: an expression such as slgcp_1's state_function must keep its quotes)
    let again = d.path().join("again.lib");
    write_library(&back, &again).unwrap();
    let again = std::fs::read_to_string(&again).unwrap();
    for (k, (a, b)) in again.lines().zip(text.lines()).enumerate() {
        assert_eq!(a, b, "{cell}: read-then-write changes line {}", k + 1);
    }
    assert_eq!(again.lines().count(), text.lines().count(), "{cell}: read-then-write changes the line count");
}

#[test]
fn edge_flop_dfrbpq_1() {
    check_kind("sg13g2_dfrbpq_1", "ff", &["clear : \"!RESET_B\"", "setup_rising", "recovery_rising", "min_pulse_width"]);
}

#[test]
fn latch_transparent_high_dlhq_1() {
    check_kind("sg13g2_dlhq_1", "latch", &["enable : \"GATE\"", "setup_falling", "hold_falling"]);
}

#[test]
fn latch_transparent_low_with_reset_dllrq_1() {
    check_kind("sg13g2_dllrq_1", "latch", &["enable : \"!GATE_N\"", "clear : \"!RESET_B\"", "removal_rising"]);
}

#[test]
fn clock_gate_slgcp_1() {
    check_kind(
        "sg13g2_slgcp_1",
        "statetable",
        &["clock_gating_integrated_cell : \"latch_posedge_precontrol\"", "clock_gate_enable_pin : true", "state_function : \"CLK * int_GATE\""],
    );
}

#[test]
fn scan_flop_with_set_and_reset_sdfbbp_1() {
    check_kind(
        "sg13g2_sdfbbp_1",
        "ff",
        &["test_cell ()", "signal_type : test_scan_in", "preset : \"!SET_B\"", "non_seq_setup_rising", "non_seq_hold_rising", "when : \"SCE\""],
    );
}
