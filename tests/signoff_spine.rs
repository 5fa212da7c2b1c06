//! The layout spine's gates, each shown to fail on a planted miss. The planted misses need a
//! finished `zetherm signoff` (its --out folder in `ZETHERM_SIGNOFF_OUT`) and the Liberty it
//! timed at tt 1.2 V 25 C (`ZETHERM_SIGNOFF_LIB`), so they are ignored by default and run by
//! name in the CI stage after the spine:
//!   ZETHERM_SIGNOFF_OUT=out/signoff ZETHERM_SIGNOFF_LIB=out/signoff/libs/sg13g2_zetherm_tt_1p20V_25C.lib \
//!     cargo test --release --test signoff_spine -- --ignored
//! Each copy is changed in one place, and the same check on the unchanged files passes.

use std::path::{Path, PathBuf};
use std::process::Command;

use zetherm::kit::Kit;
use zetherm::liberty::read::read_library;
use zetherm::liberty::write::write_library;
use zetherm::point::{OperatingPoint, ProcessCorner};
use zetherm::validate::signoff::{Layout, StaCorner, drc_gate, run_drc, run_lvs, run_sta, sdc_for};
use zetherm::validate::tools::repo_file;

fn out_dir() -> PathBuf {
    PathBuf::from(std::env::var("ZETHERM_SIGNOFF_OUT").expect("set ZETHERM_SIGNOFF_OUT to a finished `zetherm signoff --out` folder"))
}

fn tt_lib() -> PathBuf {
    PathBuf::from(std::env::var("ZETHERM_SIGNOFF_LIB").expect("set ZETHERM_SIGNOFF_LIB to our Liberty at tt 1.2 V 25 C"))
}

fn tt_corner(lib: &Path, layout: &Layout) -> StaCorner {
    StaCorner { name: "tt_1p20V_25C".into(), point: OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap(), lib: lib.to_path_buf(), spef: layout.spef.clone() }
}

fn sta(netlist: &Path, lib: &Path, d: &Path) -> Vec<String> {
    let layout = Layout::in_dir(&out_dir());
    let c = tt_corner(lib, &layout);
    let r = run_sta(netlist, "scan_regs", &sdc_for("scan_regs", &c.point), &[c], &d.join("sta.log")).unwrap();
    r.failures
}

/// Reference: the unchanged layout and Liberty pass the STA gate.
#[test]
#[ignore]
fn within_limit_spine_sta_unchanged_passes() {
    let d = tempfile::tempdir().unwrap();
    let f = sta(&Layout::in_dir(&out_dir()).netlist, &tt_lib(), d.path());
    assert!(f.is_empty(), "{f:?}");
}

/// A cell of the design missing from the Liberty: its instances have no Liberty cell.
#[test]
#[ignore]
fn planted_miss_cell_missing_from_liberty_fails_sta() {
    let d = tempfile::tempdir().unwrap();
    let mut lib = read_library(&tt_lib()).unwrap();
    let before = lib.cells.len();
    lib.cells.retain(|c| c.name != "sg13g2_buf_4");
    assert_eq!(lib.cells.len() + 1, before, "the Liberty holds no sg13g2_buf_4 to remove");
    let planted = d.path().join("no_buf_4.lib");
    write_library(&lib, &planted).unwrap();
    let f = sta(&Layout::in_dir(&out_dir()).netlist, &planted, d.path());
    assert!(f.iter().any(|l| l.contains("sg13g2_buf_4")), "{f:?}");
}

/// A register's clock pin tied low in a copy of the routed netlist: it is unclocked.
#[test]
#[ignore]
fn planted_miss_unclocked_register_fails_sta() {
    let d = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(Layout::in_dir(&out_dir()).netlist).unwrap();
    let start = text.find("sg13g2_dfrbpq_1 ").expect("a dfrbpq_1 instance");
    let clk = start + text[start..].find(".CLK(").unwrap() + ".CLK(".len();
    let end = clk + text[clk..].find(')').unwrap();
    let planted = d.path().join("unclocked.v");
    std::fs::write(&planted, format!("{}1'b0{}", &text[..clk], &text[end..])).unwrap();
    let f = sta(&planted, &tt_lib(), d.path());
    assert!(f.iter().any(|l| l.contains("unclocked")), "{f:?}");
}

/// The LVS netlist with two pins of the mux swapped (A0 and A1 are not interchangeable).
#[test]
#[ignore]
fn planted_miss_lvs_pins_swapped_fails() {
    let kit = Kit::from_env().unwrap();
    let layout = Layout::in_dir(&out_dir());
    let d = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(&layout.cdl).unwrap();
    let mut swapped = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            if swapped == 0 && w.last() == Some(&"sg13g2_mux2_1") && w.len() >= 4 && w[2] != w[3] {
                swapped += 1;
                let mut v = w.clone();
                v.swap(2, 3);
                v.join(" ")
            } else {
                l.to_string()
            }
        })
        .collect();
    assert_eq!(swapped, 1, "no sg13g2_mux2_1 instance line in {}", layout.cdl.display());
    let planted = d.path().join("swapped.cdl");
    std::fs::write(&planted, lines.join("\n")).unwrap();
    assert!(!run_lvs(&kit, &layout.gds, &planted, "scan_regs", &d.path().join("lvs")).unwrap(), "LVS matched a netlist with two pins swapped");
}

/// A Metal1 square narrower than the minimum width drawn into a copy of the GDS; the metal1
/// table alone is run, on the copy and (reference) on the original.
#[test]
#[ignore]
fn planted_miss_drc_violation_drawn_fails() {
    let kit = Kit::from_env().unwrap();
    let layout = Layout::in_dir(&out_dir());
    let d = tempfile::tempdir().unwrap();
    let clean = run_drc(&kit, &layout.gds, "scan_regs", &d.path().join("drc_ref"), 2, &["metal1"]).unwrap();
    assert!(drc_gate(&clean).0, "the unchanged layout fails metal1: {clean:?}");
    let planted = d.path().join("planted.gds");
    let py = std::env::var_os("PYTHON_EXE").map(PathBuf::from).unwrap_or_else(|| "python3".into());
    let script = repo_file("tests/cases/draw_metal1_sliver.py");
    let o = Command::new(py).arg(script).arg(&layout.gds).arg(&planted).arg("scan_regs").output().unwrap();
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let v = run_drc(&kit, &planted, "scan_regs", &d.path().join("drc"), 2, &["metal1"]).unwrap();
    let (pass, verdict) = drc_gate(&v);
    assert!(!pass && verdict.contains("M1."), "{verdict}");
}

/// Two Liberty files holding one cell in one OpenSTA session are refused
/// (tcl/sta_common.tcl): OpenSTA would link one and time the other.
#[test]
fn past_limit_sta_two_libraries_holding_one_cell_are_refused() {
    let d = tempfile::tempdir().unwrap();
    let sample = repo_file("tests/cases/gate_sample_tt_1p20V_25C.lib");
    let text = std::fs::read_to_string(&sample).unwrap();
    let other = d.path().join("other.lib");
    std::fs::write(&other, text.replacen("library (sg13g2_zetherm_tt_1p20V_25C)", "library (other)", 1)).unwrap();
    let script = d.path().join("load.tcl");
    std::fs::write(&script, format!("source {}\nzetherm_load_design\nputs loaded\n", repo_file("tcl/sta_common.tcl").display())).unwrap();
    let run = |libs: String| {
        let o = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).env("ZETHERM_LIBS", libs).output().unwrap();
        format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr))
    };
    let t = run(format!("{} {}", sample.display(), other.display()));
    assert!(t.contains("Error: cell sg13g2_inv_1 is in 2 Liberty files") && !t.contains("loaded"), "{t}");
}
