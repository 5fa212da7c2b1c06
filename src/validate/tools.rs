//! The timing tools must read every Liberty we write with no warning: OpenSTA (`sta`) and
//! Yosys (`read_liberty -lib`). Both exit 0 on warnings, so their output is read for lines
//! that start with `Warning`/`Error` (OpenSTA) or contain `Warning:`/`ERROR:` (Yosys), and
//! their count is held to `tools.warnings` of spec/limits.toml (0: "no error or warning"); a
//! crash or non-zero exit is a failure too.

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::process::Command;

pub fn repo_file(rel: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(rel)
}

fn libs_env(libs: &[PathBuf]) -> String {
    libs.iter().map(|p| p.display().to_string()).collect::<Vec<_>>().join(" ")
}

/// Lines of a tool's output that report a problem.
pub fn problem_lines(text: &str, yosys: bool) -> Vec<String> {
    text.lines()
        .filter(|l| {
            let t = l.trim_start();
            if yosys {
                t.contains("Warning:") || t.contains("ERROR:") || t.starts_with("Warning") || t.starts_with("Error")
            } else {
                t.starts_with("Warning") || t.starts_with("Error")
            }
        })
        .map(str::to_string)
        .collect()
}

/// The warning gate: a tool's problem lines against `tools.warnings` of spec/limits.toml.
pub fn warnings_within(bad: &[String], what: &str) -> Result<()> {
    let limit = &crate::spec::limits().tools.warnings;
    if bad.len() as f64 > limit.value {
        bail!(
            "{what}: {} problem line(s), the limit is {} ({}):\n{}",
            bad.len(),
            limit.value,
            limit.text,
            bad.join("\n")
        );
    }
    Ok(())
}

/// Run a tool; its exit status and its stdout and stderr together.
fn output(mut c: Command, what: &str) -> Result<(std::process::ExitStatus, String)> {
    let out = c.output().with_context(|| format!("cannot start {what}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    Ok((out.status, text))
}

fn run(c: Command, what: &str, yosys: bool) -> Result<String> {
    let (status, text) = output(c, what)?;
    let bad = problem_lines(&text, yosys);
    if !status.success() {
        bail!("{what} failed ({status}):\n{}", if bad.is_empty() { text.clone() } else { bad.join("\n") });
    }
    warnings_within(&bad, what)?;
    Ok(text)
}

fn opensta_command(libs: &[PathBuf]) -> Command {
    let mut c = Command::new("sta");
    c.args(["-no_init", "-no_splash", "-exit"]).arg(repo_file("tcl/read_liberty.tcl")).env("ZETHERM_LIBS", libs_env(libs));
    c
}

fn yosys_command(libs: &[PathBuf]) -> Command {
    let mut c = Command::new("yosys");
    c.args(["-q", "-c"]).arg(repo_file("yosys/read_liberty.tcl")).env("ZETHERM_LIBS", libs_env(libs)).env("TMPDIR", "/tmp");
    c
}

/// OpenSTA reads the libraries with no Warning or Error line.
pub fn opensta_reads(libs: &[PathBuf]) -> Result<()> {
    run(opensta_command(libs), &format!("OpenSTA read_liberty of {}", libs_env(libs)), false).map(|_| ())
}

/// Yosys `read_liberty -lib` reads the libraries with no warning.
pub fn yosys_reads(libs: &[PathBuf]) -> Result<()> {
    run(yosys_command(libs), &format!("Yosys read_liberty of {}", libs_env(libs)), true).map(|_| ())
}

/// Both tools.
///
/// Each file is read in a session of its own, as a user loads one corner: OpenSTA compares the
/// timing groups of a cell that appears in several libraries of one session (warning 1111) and
/// refuses a library name read twice (warning 1140), which says nothing about either file.
pub fn tools_read(libs: &[PathBuf]) -> Result<()> {
    for lib in libs {
        let one = std::slice::from_ref(lib);
        opensta_reads(one)?;
        yosys_reads(one)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    //! The warning gate just past its limit (one problem line: fails) and just inside it (the
    //! committed sample, none: passes), on each tool. The cases are copies of
    //! tests/cases/gate_sample_tt_1p20V_25C.lib with one small text substitution each, chosen
    //! so that exactly one tool complains, with exactly one line.
    use super::*;

    const SAMPLE: &str = "tests/cases/gate_sample_tt_1p20V_25C.lib";

    /// The sample with `from` (which must occur exactly once) replaced by `to`, in `dir`.
    fn mutated(dir: &Path, name: &str, from: &str, to: &str) -> PathBuf {
        let text = std::fs::read_to_string(repo_file(SAMPLE)).unwrap();
        assert_eq!(text.matches(from).count(), 1, "'{from}' must occur once in {SAMPLE}");
        let p = dir.join(name);
        std::fs::write(&p, text.replacen(from, to, 1)).unwrap();
        p
    }

    /// OpenSTA's and Yosys's problem lines on one file.
    fn lines(lib: &Path) -> (Vec<String>, Vec<String>) {
        let libs = [lib.to_path_buf()];
        let (_, sta) = output(opensta_command(&libs), "sta").unwrap();
        let (_, yosys) = output(yosys_command(&libs), "yosys").unwrap();
        (problem_lines(&sta, false), problem_lines(&yosys, true))
    }

    #[test]
    fn the_gate_reads_its_limit_from_the_spec() {
        let n = crate::spec::limits().tools.warnings.value as usize;
        let lines = |k: usize| vec!["Warning 1: x".to_string(); k];
        assert!(warnings_within(&lines(n), "x").is_ok());
        assert!(warnings_within(&lines(n + 1), "x").is_err());
    }

    /// An unknown unit scale (`1xs` for `1ns`): OpenSTA warns once, Yosys does not look at units.
    #[test]
    fn past_limit_tool_check_opensta_one_warning_fails() {
        let d = tempfile::tempdir().unwrap();
        let lib = mutated(d.path(), "unknown_time_unit.lib", "time_unit : \"1ns\";", "time_unit : \"1xs\";");
        let (sta, yosys) = lines(&lib);
        assert_eq!(sta.len(), 1, "OpenSTA problem lines: {sta:?}");
        assert!(sta[0].starts_with("Warning 1151:") && sta[0].contains("unknown unit scale x"), "{}", sta[0]);
        assert!(yosys.is_empty(), "Yosys problem lines: {yosys:?}");
        let libs = [lib];
        let e = opensta_reads(&libs).unwrap_err().to_string();
        assert!(e.contains("1 problem line(s)"), "{e}");
        assert!(yosys_reads(&libs).is_ok());
        assert!(tools_read(&libs).is_err());
    }

    /// A pin without `direction` (sg13g2_inv_1's A): Yosys stops with one ERROR line, OpenSTA
    /// reads it silently. (Yosys's `read_liberty -lib` has no warnings, only errors.)
    #[test]
    fn past_limit_tool_check_yosys_one_warning_fails() {
        let d = tempfile::tempdir().unwrap();
        let lib = mutated(d.path(), "pin_without_direction.lib", "pin (A) {\n      direction : input;\n", "pin (A) {\n");
        let (sta, yosys) = lines(&lib);
        assert_eq!(yosys.len(), 1, "Yosys problem lines: {yosys:?}");
        assert_eq!(yosys[0].trim(), "ERROR: Missing or invalid direction for pin A on cell sg13g2_inv_1.");
        assert!(sta.is_empty(), "OpenSTA problem lines: {sta:?}");
        let libs = [lib];
        assert!(yosys_reads(&libs).is_err());
        assert!(opensta_reads(&libs).is_ok());
        assert!(tools_read(&libs).is_err());
    }

    #[test]
    fn within_limit_tool_check_clean_sample_passes() {
        let lib = repo_file(SAMPLE);
        let (sta, yosys) = lines(&lib);
        assert!(sta.is_empty() && yosys.is_empty(), "{sta:?} {yosys:?}");
        let libs = [lib];
        opensta_reads(&libs).unwrap();
        yosys_reads(&libs).unwrap();
        tools_read(&libs).unwrap();
    }
}
