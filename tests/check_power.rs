//! The internal-power check's deck (templates/check_power.sp) against a known answer: an ideal
//! inverter of two smooth switched conductances, with C_i from its output to VSS and C_m from its input to VDD, in
//! place of the kit's sg13g2_inv_1. VDD gives a rising output's load and C_i their charge
//! ((C_L + C_i) V^2, less C_L V^2 in the definition) and charges C_m as the input falls
//! (C_m V^2); a rising input gives C_m's charge back to VDD (-C_m V^2). So rise_power is
//! (C_i + C_m) V^2 and fall_power -C_m V^2, at every slew and load.

use std::path::Path;

use zetherm::cell::load_cell;
use zetherm::characterize::Setup;
use zetherm::liberty::read::read_library;
use zetherm::point::{OperatingPoint, ProcessCorner};
use zetherm::validate::check::CheckOptions;
use zetherm::validate::check_power::check_power;

const C_I: f64 = 2e-15;
const C_M: f64 = 0.5e-15;

/// Two smooth conductances of 0.5 mS that never conduct together: the pull-up is on below
/// A = 0.3 V, the pull-down above 0.9 V, each turning off over 20 mV steps of e.
const IDEAL_INVERTER: &str = "\
* an ideal inverter for the power check's known-answer test
.subckt sg13g2_inv_1 Y A VDD VSS
bup VDD Y i = (v(VDD) - v(Y)) * 0.5m / (1 + exp((v(A) - v(VSS) - 0.3) / 0.02))
bdn Y VSS i = (v(Y) - v(VSS)) * 0.5m / (1 + exp((0.9 - v(A) + v(VSS)) / 0.02))
ci Y VSS 2f
cm A VDD 0.5f
.ends
";

#[test]
fn power_check_deck_gives_the_ideal_inverters_energies() {
    let dir = tempfile::tempdir().unwrap();
    let netlist = dir.path().join("ideal_inv.spice");
    std::fs::write(&netlist, IDEAL_INVERTER).unwrap();
    let setup = Setup::new(Some(&netlist)).unwrap();
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_sample_tt_1p20V_25C.lib");
    let mut lib = read_library(&sample).unwrap();
    // the sample's inv_1 with its power groups; only the references are checked here
    lib.cells.retain(|c| c.name == "sg13g2_inv_1");
    let p = OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap();
    // the power check reads no constraint setting
    let o = CheckOptions { lib: sample, jobs: 2, cache: dir.path().join("cache"), netlist: Some(netlist), constraint_entries: 1, power_entries: 2 };
    let specs = vec![load_cell("sg13g2_inv_1").unwrap()];
    let got = check_power(&o, &lib, &p, &specs, &setup).unwrap();
    assert_eq!(got.len(), 4, "two entries of each table: {got:?}");
    let v2 = 1.2 * 1.2 / 1e-15;
    let loads = lib.cells[0].pin("Y").unwrap().timings[0].table("cell_rise").unwrap().index_2.clone();
    for c in &got {
        let want = if c.entry_type == "rise_power" { (C_I + C_M) * v2 } else { -C_M * v2 };
        // the load of the entry ([i][j]), in pF
        let j: usize = c.at.trim_end_matches(']').rsplit('[').next().unwrap().parse().unwrap();
        let drawn = (loads[j] * 1e-12 + C_I + C_M) * v2;
        eprintln!("{} {}: {:.6} fJ, known {:.6} fJ (VDD gives {:.3} fJ on the rising edge)", c.entry_type, c.at, c.reference, want, drawn);
        // within 0.01% of the energy drawn from VDD on the rising edge: the internal part of a
        // loaded entry is a small difference of two large energies (measured: 0.00006 fJ off at
        // 1 fF, 0.0036 fJ of 436 fJ at 0.3 pF; gear integration was 0.22 fJ off there, its
        // capacitor currents not summing to the charge under the trapezoidal `integ`)
        assert!((c.reference - want).abs() < 1e-4 * drawn, "{} {}: {} fJ, known {} fJ", c.entry_type, c.at, c.reference, want);
    }
}

/// Entry counts outside what the checks sample are refused before any file is read or deck run.
#[test]
fn entry_counts_outside_their_range_are_refused() {
    let o = |power_entries, constraint_entries| CheckOptions {
        lib: "no_such.lib".into(),
        jobs: 1,
        cache: std::env::temp_dir(),
        netlist: None,
        constraint_entries,
        power_entries,
    };
    for (p, c, what) in [(0, 1, "--power-entries 0"), (3, 1, "--power-entries 3"), (1, 0, "--constraint-entries 0"), (1, 4, "--constraint-entries 4")] {
        let e = zetherm::validate::check::check_all(&o(p, c)).unwrap_err().to_string();
        assert!(e.contains(what), "{e}");
    }
    // in range, the next refusal is the missing file
    let e = format!("{:#}", zetherm::validate::check::check_all(&o(2, 3)).unwrap_err());
    assert!(e.contains("no_such.lib"), "{e}");
}
