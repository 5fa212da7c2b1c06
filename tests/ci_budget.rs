//! The CI budget gate by count (`zetherm ci-budget`): the ngspice time points of a run's ledger
//! against spec/limits.toml `ci.time_points`, shown failing one time point past the limit and
//! passing at it, whichever stage holds the points; the wall time is printed, never judged.

use std::path::Path;
use std::process::Command;

fn limit() -> u64 {
    zetherm::spec::limits().ci.time_points.value as u64
}

/// A ledger of three stages whose time points add up to `total`, the stage `heavy` holding all
/// but two of them; and the stage-times file (one stage far over any wall-clock budget).
fn budget(dir: &Path, total: u64, heavy: usize) -> (bool, String) {
    let mut ledger = String::new();
    for (k, stage) in ["characterise", "check", "fit"].iter().enumerate() {
        let n = if k == heavy { total - 2 } else { 1 };
        ledger += &format!("deck {stage}\t1 3 {n} 1.000 1.000\tcell {k}\n");
    }
    let (l, t) = (dir.join("ledger.txt"), dir.join("stage_times.tsv"));
    std::fs::write(&l, ledger).unwrap();
    std::fs::write(&t, "100000\tcharacterise\n5\tcheck\n5\tfit\n").unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_zetherm"))
        .args(["ci-budget", "--ledger"])
        .arg(&l)
        .arg("--stage-times")
        .arg(&t)
        .args(["--seconds", "100010"])
        .output()
        .unwrap();
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

#[test]
fn past_limit_one_stage_ci_budget_time_points() {
    for heavy in 0..3 {
        let d = tempfile::tempdir().unwrap();
        let (ok, text) = budget(d.path(), limit() + 1, heavy);
        assert!(!ok, "{text}");
        assert!(text.contains(&format!("{} ngspice time points, over the CI budget", limit() + 1)), "{text}");
    }
}

#[test]
fn within_limit_one_stage_ci_budget_time_points() {
    for heavy in 0..3 {
        let d = tempfile::tempdir().unwrap();
        let (ok, text) = budget(d.path(), limit(), heavy);
        assert!(ok, "{text}");
        // counts and wall time per stage are printed; 100000 s of wall time does not fail it
        assert!(text.contains(&format!("| total | 3 | 9 | {} | 3 | 100010 |", limit())), "{text}");
        assert!(text.contains("printed, not judged"), "{text}");
    }
}

#[test]
fn a_bad_ledger_line_is_an_error_naming_the_file() {
    let d = tempfile::tempdir().unwrap();
    let l = d.path().join("ledger.txt");
    std::fs::write(&l, "deck a\t1 2 x 1.0 1.0\tcell\n").unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_zetherm")).args(["ci-budget", "--ledger"]).arg(&l).output().unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && err.contains("ledger.txt") && err.contains("line 1"), "{err}");
}
