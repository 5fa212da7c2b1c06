//! Sign-off runs against Liberty files named in `ZETHERM_SIGNOFF_LIBS` (space separated; every
//! cell of scan_regs.v must be in them; the power playback reads the first alone, which must
//! hold them all). Slow (OpenSTA, Yosys, six ngspice path decks and the whole design's power
//! run, a few minutes on 2 cores), so ignored by default:
//!   ZETHERM_SIGNOFF_LIBS="out/x/sg13g2_zetherm_tt_1p20V_25C.lib" cargo test --release --test playback_signoff -- --ignored
//! Each check fails on any line of the tool's output that reports a problem.

use std::path::PathBuf;
use std::process::Command;

use zetherm::validate::playback::{Options, default_paths_file, playback};
use zetherm::validate::power_playback::{PowerOptions, power_playback, power_within};
use zetherm::validate::tools::{problem_lines, repo_file};

fn libs() -> Vec<PathBuf> {
    let v = std::env::var("ZETHERM_SIGNOFF_LIBS").expect("set ZETHERM_SIGNOFF_LIBS to the Liberty files under test");
    v.split_whitespace().map(PathBuf::from).collect()
}

fn libs_env() -> String {
    libs().iter().map(|p| p.display().to_string()).collect::<Vec<_>>().join(" ")
}

fn run(mut c: Command, yosys: bool) -> String {
    let out = c.output().expect("tool starts");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let bad = problem_lines(&text, yosys);
    let shown = if bad.is_empty() { text.clone() } else { bad.join("\n") };
    assert!(out.status.success() && bad.is_empty(), "{c:?} failed:\n{shown}");
    text
}

#[test]
#[ignore]
fn opensta_times_scan_regs_and_round_trips_sdf() {
    let d = tempfile::tempdir().unwrap();
    let mut c = Command::new("sta");
    c.args(["-no_init", "-no_splash", "-exit"]).arg(repo_file("tcl/sta_signoff.tcl")).env("ZETHERM_LIBS", libs_env()).env("ZETHERM_SDF", d.path().join("scan_regs.sdf"));
    let t = run(c, false);
    for want in ["Path Group: asynchronous", "recovery check", "removal check", "clock gating-check end-point", "level-sensitive latch", "wrote and read back"] {
        assert!(t.contains(want), "no '{want}' in the sign-off report");
    }
}

#[test]
#[ignore]
fn yosys_maps_shift_latch_and_opensta_times_it() {
    let d = tempfile::tempdir().unwrap();
    let mapped = d.path().join("shift_latch_mapped.v");
    let mut y = Command::new("yosys");
    y.args(["-q", "-c"]).arg(repo_file("yosys/map.tcl")).env("ZETHERM_LIBS", libs_env()).env("ZETHERM_MAPPED", &mapped).env("TMPDIR", "/tmp");
    run(y, true);
    let v = std::fs::read_to_string(&mapped).unwrap();
    // the storage cells Yosys picks from ours must be those it picks from the kit's Liberty
    // (read at run time as the reference): dfrbpq_1, dlhq_1 and dllrq_1
    let kit_mapped = d.path().join("shift_latch_kit.v");
    let kit = zetherm::kit::Kit::from_env().unwrap().typical_liberty();
    let mut yk = Command::new("yosys");
    yk.args(["-q", "-c"]).arg(repo_file("yosys/map.tcl")).env("ZETHERM_LIBS", kit.display().to_string()).env("ZETHERM_MAPPED", &kit_mapped).env("TMPDIR", "/tmp");
    let _ = yk.output().unwrap();
    let vk = std::fs::read_to_string(&kit_mapped).unwrap();
    let storage = |text: &str| {
        let mut s: Vec<String> = ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_dlhrq_1", "sg13g2_sdfbbp_1"]
            .iter()
            .filter(|c| text.contains(&format!("{c} ")))
            .map(|c| c.to_string())
            .collect();
        s.sort();
        s
    };
    assert_eq!(storage(&v), vec!["sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"], "storage cells mapped from ours");
    assert_eq!(storage(&v), storage(&vk), "ours and the kit's Liberty give different storage cells");
    let mut s = Command::new("sta");
    s.args(["-no_init", "-no_splash", "-exit"]).arg(repo_file("tcl/sta_mapped.tcl")).env("ZETHERM_LIBS", libs_env()).env("ZETHERM_DESIGN", &mapped);
    let t = run(s, false);
    assert!(t.contains("worst slack max"), "{t}");
}

#[test]
#[ignore]
fn played_back_paths_within_the_path_limit() {
    let libs = libs();
    let lib = read_point(&libs[0]);
    let d = tempfile::tempdir().unwrap();
    let opts = Options {
        extra_libs: libs[1..].to_vec(),
        paths_file: default_paths_file(),
        jobs: 2,
        cache: zetherm::sim::cache::default_cache_dir(),
        work: d.path().to_path_buf(),
        only: vec![],
    };
    let res = playback(&libs[0], lib.corner, lib.vdd, lib.temp, &opts).unwrap();
    assert!(res.len() >= 3);
    let limit = zetherm::spec::limits().playback.path_worst.value;
    for r in &res {
        assert!(r.error.abs() <= limit, "{}: STA off ngspice by {:+.1}% (limit {:.0}%)", r.name, r.error * 100.0, limit * 100.0);
    }
}

#[test]
#[ignore]
fn power_playback_within_the_power_limit() {
    let lib = libs()[0].clone();
    let p = read_point(&lib);
    let d = tempfile::tempdir().unwrap();
    let opts = PowerOptions::scan_regs(2, zetherm::sim::cache::default_cache_dir(), d.path().to_path_buf());
    let r = power_playback(&lib, p.corner, p.vdd, p.temp, &opts).unwrap();
    let limit = zetherm::spec::limits().playback.power_total.value;
    // the ledger counts the run's time points; the log shows them too
    eprintln!(
        "power playback: OpenSTA {:.3} uW (internal {:.3}, switching {:.3}, leakage {:.5}), ngspice {:.3} uW, error {:+.2}%, {} time points",
        r.sta.total * 1e6,
        r.sta.internal * 1e6,
        r.sta.switching * 1e6,
        r.sta.leakage * 1e6,
        r.spice * 1e6,
        r.error * 100.0,
        r.time_points
    );
    assert_eq!(r.sta.unannotated, 0, "every pin's activity comes from the run");
    assert!(
        power_within(r.error, limit),
        "OpenSTA's total {:.3} uW is {:+.1}% off ngspice's {:.3} uW (limit {:.0}%); the report:\n{}",
        r.sta.total * 1e6,
        r.error * 100.0,
        r.spice * 1e6,
        limit * 100.0,
        zetherm::validate::power_playback::markdown(&r, limit)
    );
}

fn read_point(lib: &std::path::Path) -> zetherm::point::OperatingPoint {
    let l = zetherm::liberty::read::read_library(lib).unwrap();
    zetherm::validate::compare::point_of(&l).unwrap()
}
