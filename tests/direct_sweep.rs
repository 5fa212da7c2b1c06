//! `zetherm direct-sweep` with the real ngspice: sg13g2_inv_1 A->Y at 2 supplies x 2
//! temperatures (8 spot decks a pass, a few seconds), its CSV and report, and the same run again
//! from the cache.

use std::process::Command;

use zetherm::validate::sweep::{from_csv, figures};

fn run(dir: &std::path::Path, cache: &std::path::Path) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_zetherm"))
        .args(["direct-sweep", "--cell", "sg13g2_inv_1", "--pin", "Y", "--related", "A", "--slew", "0.3294", "--load", "0.0648"])
        .args(["--corner", "tt", "--vdd", "0.6,1.2", "--temp=15,35", "--jobs", "2"])
        .arg("--out")
        .arg(dir.join("inv.csv"))
        .arg("--report")
        .arg(dir.join("inv.md"))
        .arg("--cache")
        .arg(cache)
        .output()
        .unwrap();
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

#[test]
fn inverter_at_two_supplies_and_two_temperatures() {
    let d = tempfile::tempdir().unwrap();
    let cache = d.path().join("cache");
    let (ok, text) = run(d.path(), &cache);
    assert!(ok, "{text}");
    assert!(text.contains("direct sweep: 8 rows") && !text.contains(" 0 deck(s) run"), "{text}");
    let csv = std::fs::read_to_string(d.path().join("inv.csv")).unwrap();
    let rows = from_csv(&csv).unwrap();
    assert_eq!(rows.len(), 8, "{csv}");
    for r in &rows {
        assert_eq!((r.cell.as_str(), r.arc.as_str(), r.corner.as_str()), ("sg13g2_inv_1", "A->Y combinational", "tt"));
        assert_eq!((r.slew_ns, r.load_pf), (0.3294, 0.0648));
        assert!(r.delay_ns > 0.0 && r.transition_ns > 0.0, "{r:?}");
    }
    let at = |table: &str, vdd: f64, temp: f64| rows.iter().find(|r| r.table == table && r.vdd == vdd && r.temp == temp).unwrap().clone();
    // the kit's typical table (1.2 V 25 C) at this entry: the 15 and 35 C runs at 1.2 V lie
    // within check's tolerance against the kit's tables, 25% (measured: cell_rise 0.3316 ns
    // against the kit's 0.3633 ns, -8.7%; fall_transition 0.2104 against 0.2576 ns, -18%); a
    // slew or load read in the wrong unit would be far off
    let kit = zetherm::kit::Kit::from_env().unwrap();
    let lib = zetherm::liberty::read::read_library(&kit.typical_liberty()).unwrap();
    let (_, t) = lib.cell("sg13g2_inv_1").unwrap().arcs().find(|(p, t)| p.name == "Y" && t.related_pin == "A").unwrap();
    let tol = zetherm::validate::check::kit_tolerance();
    for (table, tr) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
        let k = t.table(table).unwrap().lookup(0.3294, 0.0648);
        let kt = t.table(tr).unwrap().lookup(0.3294, 0.0648);
        for temp in [15.0, 35.0] {
            let r = at(table, 1.2, temp);
            eprintln!("{table} {temp} C: {} ns, transition {} ns; the kit's {k} ns, {kt} ns", r.delay_ns, r.transition_ns);
            assert!((r.delay_ns / k - 1.0).abs() < tol, "{table} {temp} C: {} ns against the kit's {k} ns", r.delay_ns);
            assert!((r.transition_ns / kt - 1.0).abs() < tol, "{tr} {temp} C: {} ns against the kit's {kt} ns", r.transition_ns);
        }
        // near threshold the inverter is several times slower, and faster hot
        assert!(at(table, 0.6, 15.0).delay_ns > 3.0 * at(table, 1.2, 15.0).delay_ns);
        assert!(at(table, 0.6, 35.0).delay_ns < at(table, 0.6, 15.0).delay_ns);
    }
    let figs = figures(&rows).unwrap();
    assert_eq!(figs.len(), 2);
    assert_eq!(figs[0].slope.as_ref().unwrap().temps, (15.0, 35.0));
    let md = std::fs::read_to_string(d.path().join("inv.md")).unwrap();
    assert!(md.contains("## sg13g2_inv_1 A->Y combinational cell_rise") && md.contains("(a) dD/dT = 0 at 25 C"), "{md}");
    assert!(md.contains("(b) D(-40 C) = D(125 C): not given"), "{md}");

    // again: every deck from the cache, the same CSV
    let (ok, text) = run(d.path(), &cache);
    assert!(ok, "{text}");
    assert!(text.contains(" 0 deck(s) run"), "{text}");
    assert_eq!(std::fs::read_to_string(d.path().join("inv.csv")).unwrap(), csv);
}

/// A stand-in for ngspice in `dir`: answers `--version` like ngspice and runs every deck with
/// `body` (a bash fragment run in the deck's folder).
fn stand_in(dir: &std::path::Path, body: &str) -> std::path::PathBuf {
    use std::os::unix::fs::PermissionsExt;
    let p = dir.join("ngspice.sh");
    let text = format!("#!/usr/bin/env bash\nif [ \"${{1:-}}\" = \"--version\" ]; then echo '** ngspice-45 (stand-in for direct_sweep tests)'; exit 0; fi\n{body}\n");
    std::fs::write(&p, text).unwrap();
    std::fs::set_permissions(&p, std::fs::Permissions::from_mode(0o755)).unwrap();
    p
}

fn run_with(ngspice: &std::path::Path, dir: &std::path::Path) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_zetherm"))
        .args(["direct-sweep", "--cell", "sg13g2_inv_1", "--pin", "Y", "--related", "A", "--slew", "0.3294", "--load", "0.0648"])
        .args(["--vdd", "1.2", "--temp=25", "--jobs", "2"])
        .arg("--out")
        .arg(dir.join("inv.csv"))
        .arg("--cache")
        .arg(dir.join("cache"))
        .env("ZETHERM_NGSPICE", ngspice)
        .output()
        .unwrap();
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

/// An edge that never completes, however wide the window: an error naming the cell, arc, table,
/// point and deck, and no CSV.
#[test]
fn an_edge_that_never_completes_is_an_error_naming_the_deck() {
    let d = tempfile::tempdir().unwrap();
    let ng = stand_in(d.path(), "printf 'S 0 -1 -1\\nDONE\\n' > results.txt");
    let (ok, text) = run_with(&ng, d.path());
    assert!(!ok, "{text}");
    assert!(text.contains("direct sweep of sg13g2_inv_1 A->Y combinational (cell_rise) at tt 1.2 V 25 C"), "{text}");
    assert!(text.contains("never completed its edge, even with a 4096x wider window") && text.contains("deck.sp"), "{text}");
    assert!(!d.path().join("inv.csv").exists());
}

/// A run that fails (ngspice exits non-zero): an error naming the cell, arc, table, point and
/// deck, and no CSV.
#[test]
fn a_failed_run_is_an_error_naming_the_deck() {
    let d = tempfile::tempdir().unwrap();
    let ng = stand_in(d.path(), "echo 'doAnalyses: TRAN:  Timestep too small' ; exit 1");
    let (ok, text) = run_with(&ng, d.path());
    assert!(!ok, "{text}");
    assert!(text.contains("direct sweep of sg13g2_inv_1 A->Y combinational (cell_rise) at tt 1.2 V 25 C"), "{text}");
    assert!(text.contains("ngspice failed") && text.contains("deck.sp") && text.contains("Timestep too small"), "{text}");
    assert!(!d.path().join("inv.csv").exists());
}
