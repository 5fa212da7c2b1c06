//! The timing tools must read every Liberty we write with no warning: OpenSTA (`sta`) and
//! Yosys (`read_liberty -lib`). Both exit 0 on warnings, so their output is read for lines
//! that start with `Warning`/`Error` (OpenSTA) or contain `Warning:`/`ERROR:` (Yosys); a crash
//! or non-zero exit is a failure too.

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

fn run(mut c: Command, what: &str, yosys: bool) -> Result<String> {
    let out = c.output().with_context(|| format!("cannot start {what}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let bad = problem_lines(&text, yosys);
    if !out.status.success() || !bad.is_empty() {
        bail!("{what} failed ({}):\n{}", out.status, if bad.is_empty() { text.clone() } else { bad.join("\n") });
    }
    Ok(text)
}

/// OpenSTA reads the libraries with no Warning or Error line.
pub fn opensta_reads(libs: &[PathBuf]) -> Result<()> {
    let mut c = Command::new("sta");
    c.args(["-no_init", "-no_splash", "-exit"]).arg(repo_file("tcl/read_liberty.tcl")).env("ZETHERM_LIBS", libs_env(libs));
    run(c, &format!("OpenSTA read_liberty of {}", libs_env(libs)), false).map(|_| ())
}

/// Yosys `read_liberty -lib` reads the libraries with no warning.
pub fn yosys_reads(libs: &[PathBuf]) -> Result<()> {
    let mut c = Command::new("yosys");
    c.args(["-q", "-c"]).arg(repo_file("yosys/read_liberty.tcl")).env("ZETHERM_LIBS", libs_env(libs)).env("TMPDIR", "/tmp");
    run(c, &format!("Yosys read_liberty of {}", libs_env(libs)), true).map(|_| ())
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
