//! `zetherm tool-check` over several Liberty files, shown failing when one file alone has one
//! problem line (past spec `tools.warnings`, "no error or warning") while the others are clean,
//! with the error naming that file and no other; and passing on the same files all clean.
//!
//! The files are the committed sample (our dfrbpq_1 and inv_1, tests/cases/gate_sample.md)
//! renamed to three points and written by the project's Liberty writer, so each names its own
//! library and operating conditions. The problems are those of src/validate/tools.rs's tests:
//! an unknown time unit (OpenSTA warns once, Yosys does not read units) and a pin without a
//! direction (Yosys stops with one ERROR line, OpenSTA reads it silently).

use std::path::{Path, PathBuf};
use std::process::Command;

use zetherm::liberty::read::read_library;
use zetherm::liberty::write::write_library;
use zetherm::point::{OperatingPoint, ProcessCorner};
use zetherm::validate::tools::{opensta_reads, repo_file, tools_read, yosys_reads};

#[derive(Clone, Copy, Debug)]
enum Problem {
    /// `time_unit : "1xs"`: one OpenSTA warning
    OpenStaWarning,
    /// sg13g2_inv_1's pin A without `direction`: one Yosys error
    YosysError,
}

/// The three points: the kit's typical point, the sleep domain's near-threshold point, the
/// slow corner hot.
fn points() -> Vec<OperatingPoint> {
    [(ProcessCorner::Tt, 1.2, 25.0), (ProcessCorner::Tt, 0.55, -40.0), (ProcessCorner::Ss, 1.08, 125.0)]
        .into_iter()
        .map(|(c, v, t)| OperatingPoint::new(c, v, t).unwrap())
        .collect()
}

/// The sample at each point, in `dir`; the file at index `bad` with `problem`.
fn three_libs(dir: &Path, bad: Option<(usize, Problem)>) -> Vec<PathBuf> {
    let sample = read_library(&repo_file("tests/cases/gate_sample_tt_1p20V_25C.lib")).unwrap();
    let mut out = Vec::new();
    for (i, p) in points().into_iter().enumerate() {
        let mut lib = sample.clone();
        lib.name = p.library_name();
        lib.nom_voltage = p.vdd;
        lib.nom_temperature = p.temp;
        lib.comment = vec![format!("the committed sample renamed to {}, for the tool-check gate's tests", lib.name)];
        let problem = bad.filter(|(b, _)| *b == i).map(|(_, k)| k);
        if let Some(Problem::OpenStaWarning) = problem {
            lib.header.units.time = "1xs".into();
        }
        let path = dir.join(format!("{}.lib", lib.name));
        write_library(&lib, &path).unwrap();
        if let Some(Problem::YosysError) = problem {
            let text = std::fs::read_to_string(&path).unwrap();
            let from = "pin (A) {\n      direction : input;\n";
            assert_eq!(text.matches(from).count(), 1, "the written sample must hold one pin A with a direction");
            std::fs::write(&path, text.replacen(from, "pin (A) {\n", 1)).unwrap();
        }
        out.push(path);
    }
    out
}

fn file_name(p: &Path) -> String {
    p.file_name().unwrap().to_string_lossy().into_owned()
}

/// `text` names the file at `bad` and none of the others.
fn names_only(text: &str, libs: &[PathBuf], bad: usize) {
    assert!(text.contains(&libs[bad].display().to_string()), "{} not named:\n{text}", file_name(&libs[bad]));
    for (i, l) in libs.iter().enumerate().filter(|(i, _)| *i != bad) {
        assert!(!text.contains(&file_name(l)), "file {i} ({}) named besides the one with the problem:\n{text}", file_name(l));
    }
}

/// `zetherm tool-check` on the files: its success and its stdout and stderr.
fn cli(libs: &[PathBuf]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_zetherm")).arg("tool-check").args(libs).output().unwrap();
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

/// One problem line is past the spec's limit.
fn one_line_is_past_the_limit() {
    let limit = &zetherm::spec::limits().tools.warnings;
    assert!(1.0 > limit.value, "one problem line is within tools.warnings ({}): these cases are not past it", limit.text);
}

#[test]
fn past_limit_one_tool_check_file_opensta_warning_fails() {
    one_line_is_past_the_limit();
    for bad in 0..points().len() {
        let d = tempfile::tempdir().unwrap();
        let libs = three_libs(d.path(), Some((bad, Problem::OpenStaWarning)));
        let e = format!("{:#}", tools_read(&libs).unwrap_err());
        assert!(e.starts_with(&format!("OpenSTA read_liberty of {}: 1 problem line(s)", libs[bad].display())), "{e}");
        assert!(e.contains("unknown unit scale x"), "{e}");
        names_only(&e, &libs, bad);
        // the same file alone: OpenSTA fails it, Yosys passes it
        let one = std::slice::from_ref(&libs[bad]);
        assert!(opensta_reads(one).is_err() && yosys_reads(one).is_ok());
        let (ok, text) = cli(&libs);
        assert!(!ok, "{text}");
        names_only(&text, &libs, bad);
    }
}

#[test]
fn past_limit_one_tool_check_file_yosys_error_fails() {
    one_line_is_past_the_limit();
    for bad in 0..points().len() {
        let d = tempfile::tempdir().unwrap();
        let libs = three_libs(d.path(), Some((bad, Problem::YosysError)));
        let e = format!("{:#}", tools_read(&libs).unwrap_err());
        assert!(e.starts_with(&format!("Yosys read_liberty of {}", libs[bad].display())), "{e}");
        assert!(e.contains("ERROR: Missing or invalid direction for pin A on cell sg13g2_inv_1."), "{e}");
        names_only(&e, &libs, bad);
        let one = std::slice::from_ref(&libs[bad]);
        assert!(yosys_reads(one).is_err() && opensta_reads(one).is_ok());
        let (ok, text) = cli(&libs);
        assert!(!ok, "{text}");
        names_only(&text, &libs, bad);
    }
}

#[test]
fn within_limit_one_tool_check_file_clean_passes() {
    let d = tempfile::tempdir().unwrap();
    let libs = three_libs(d.path(), None);
    for l in &libs {
        let one = std::slice::from_ref(l);
        opensta_reads(one).unwrap();
        yosys_reads(one).unwrap();
    }
    tools_read(&libs).unwrap();
    let (ok, text) = cli(&libs);
    assert!(ok, "{text}");
    assert!(text.contains(&format!("read {} file(s) with no warning", libs.len())), "{text}");
}
