//! Nothing skipped: every ignored test (the `ignore` attribute) in src/ and tests/ is run by name in CI's test
//! command (scripts/test.sh), and no CI script swallows a failure (`|| true`, `set +e`).
//! Each miss names its file and line.

use std::path::{Path, PathBuf};

fn repo() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn rel(p: &Path) -> String {
    p.strip_prefix(repo()).unwrap_or(p).display().to_string()
}

fn rust_files(dir: &Path, out: &mut Vec<PathBuf>) {
    let mut es: Vec<PathBuf> = std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().path()).collect();
    es.sort();
    for p in es {
        if p.is_dir() {
            rust_files(&p, out);
        } else if p.extension().is_some_and(|e| e == "rs") {
            out.push(p);
        }
    }
}

/// The opening of the `ignore` attribute, written in two pieces so that this file, which reads
/// and plants the attribute as text, holds no ignored test of its own to a textual count.
const IGNORE_ATTR: &str = concat!("#", "[ignore");

/// The ignored test functions of a Rust source: (function name, line of its `ignore` attribute).
fn ignored_tests(src: &str) -> Vec<(String, usize)> {
    let lines: Vec<&str> = src.lines().collect();
    let mut out = Vec::new();
    for (i, l) in lines.iter().enumerate() {
        let t = l.trim_start();
        let Some(rest) = t.strip_prefix(IGNORE_ATTR) else { continue };
        if !(rest.starts_with(']') || rest.starts_with(" =") || rest.starts_with('=')) {
            continue;
        }
        // the function the attribute belongs to: the next `fn` after it
        let name = lines[i..].iter().find_map(|l| {
            let t = l.trim_start();
            let t = t.strip_prefix("pub ").unwrap_or(t);
            let t = t.strip_prefix("async ").unwrap_or(t);
            let rest = t.strip_prefix("fn ")?;
            Some(rest.split(|c: char| !(c.is_alphanumeric() || c == '_')).next().unwrap_or("").to_string())
        });
        out.push((name.unwrap_or_default(), i + 1));
    }
    out
}

/// A shell line without its comment (a `#` at the start of a word).
fn shell_code(line: &str) -> &str {
    let b = line.as_bytes();
    for (i, &c) in b.iter().enumerate() {
        if c == b'#' && (i == 0 || b[i - 1] == b' ' || b[i - 1] == b'\t') {
            return &line[..i];
        }
    }
    line
}

/// `word` occurs in the code (not the comments) of a shell script as a whole word.
fn names_in_code(script: &str, word: &str) -> bool {
    let is_word = |c: char| c.is_alphanumeric() || c == '_';
    script.lines().map(shell_code).any(|code| {
        code.match_indices(word).any(|(i, _)| {
            code[..i].chars().next_back().is_none_or(|c| !is_word(c)) && code[i + word.len()..].chars().next().is_none_or(|c| !is_word(c))
        })
    })
}

/// Ignored tests (name, file:line) that a CI script does not name.
fn unnamed_ignored(files: &[(String, String)], script: &str) -> Vec<String> {
    let mut out = Vec::new();
    for (file, src) in files {
        for (name, line) in ignored_tests(src) {
            if name.is_empty() {
                out.push(format!("{file}:{line}: an ignore attribute on no test function"));
            } else if !names_in_code(script, &name) {
                out.push(format!("{file}:{line}: ignored test {name} is not named in scripts/test.sh"));
            }
        }
    }
    out
}

/// Lines of a shell script that swallow a failure: `|| true` (or `|| :`), `set +e`.
fn swallowed(file: &str, script: &str) -> Vec<String> {
    let mut out = Vec::new();
    for (n, line) in script.lines().enumerate() {
        let code: String = shell_code(line).split_whitespace().collect::<Vec<_>>().join(" ");
        let squeezed: String = code.chars().filter(|c| !c.is_whitespace()).collect();
        let bad = squeezed.contains("||true") || squeezed.ends_with("||:") || squeezed.contains("||:;")
            || code.split([';', '&', '|']).any(|cmd| {
                let w: Vec<&str> = cmd.split_whitespace().collect();
                w.first() == Some(&"set") && (w[1..].iter().any(|a| a.starts_with('+') && a.contains('e')) || w[1..].windows(2).any(|p| p == ["+o", "errexit"]))
            });
        if bad {
            out.push(format!("{file}:{}: {}", n + 1, line.trim()));
        }
    }
    out
}

fn ci_scripts() -> Vec<(String, String)> {
    let mut ps: Vec<PathBuf> = std::fs::read_dir(repo().join("scripts"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "sh"))
        .collect();
    ps.sort();
    ps.push(repo().join(".ci/run"));
    ps.iter().map(|p| (rel(p), std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display())))).collect()
}

#[test]
fn every_ignored_test_is_run_by_name_in_ci() {
    let mut paths = Vec::new();
    rust_files(&repo().join("src"), &mut paths);
    rust_files(&repo().join("tests"), &mut paths);
    let files: Vec<(String, String)> = paths.iter().map(|p| (rel(p), std::fs::read_to_string(p).unwrap())).collect();
    let script = std::fs::read_to_string(repo().join("scripts/test.sh")).unwrap();
    let bad = unnamed_ignored(&files, &script);
    assert!(bad.is_empty(), "ignored tests CI does not run by name:\n  {}", bad.join("\n  "));
}

#[test]
fn no_ci_script_swallows_a_failure() {
    let bad: Vec<String> = ci_scripts().iter().flat_map(|(f, s)| swallowed(f, s)).collect();
    assert!(bad.is_empty(), "failures swallowed:\n  {}", bad.join("\n  "));
}

// ---- the checks themselves ----

/// Two ignored tests (lines 2 and 6) and a plain one.
fn ignored_fixture() -> String {
    "#[test]\n@]\nfn slow_one() {}\n\n#[test]\n@ = \"needs a kit\"]\npub fn slow_two() {}\n#[test]\nfn quick() {}\n".replace('@', IGNORE_ATTR)
}

#[test]
fn finds_ignored_tests_and_their_lines() {
    assert_eq!(ignored_tests(&ignored_fixture()), [("slow_one".to_string(), 2), ("slow_two".to_string(), 6)]);
}

#[test]
fn within_limit_ci_policy_ignored_tests_named() {
    let files = [("tests/x.rs".to_string(), ignored_fixture())];
    let script = "set -euo pipefail\ncargo test --test x -- --ignored --exact slow_one slow_two\n";
    assert!(unnamed_ignored(&files, script).is_empty());
}

#[test]
fn past_limit_ci_policy_ignored_test_not_named() {
    let files = [("tests/x.rs".to_string(), ignored_fixture())];
    // named only in a comment, or as part of a longer name: not run by name
    let script = "# slow_two runs here\ncargo test --test x -- --ignored slow_one_more slow_one\n";
    assert_eq!(unnamed_ignored(&files, script), ["tests/x.rs:6: ignored test slow_two is not named in scripts/test.sh"]);
}

#[test]
fn within_limit_ci_policy_script_fails_on_failure() {
    let s = "#!/usr/bin/env bash\nset -euo pipefail\n# never `|| true` or set +e here\nneed x || missing+=(x)\ncmd && other\n";
    assert!(swallowed("scripts/a.sh", s).is_empty());
}

#[test]
fn past_limit_ci_policy_script_swallows_failure() {
    for (body, line) in [
        ("set -e\nmake check || true\n", 2),
        ("set -e\nmake check ||true # tolerated\n", 2),
        ("set -euo pipefail\nset +e\nmake\n", 2),
        ("x=1; set +eu; make\n", 1),
        ("set +o errexit\n", 1),
        ("make || :\n", 1),
    ] {
        let bad = swallowed("scripts/a.sh", body);
        assert_eq!(bad.len(), 1, "{body:?}: {bad:?}");
        assert!(bad[0].starts_with(&format!("scripts/a.sh:{line}:")), "{bad:?}");
    }
}

// ---- the fixed sample: every characterisation in CI names its cells ----

/// Commands of a shell script that characterise without naming their cells (`--cells`): such a
/// stage would run every described cell, and CI would grow with every cell file added.
/// Continuation lines (`\` at the end) are joined first; (file:line of the command's start).
fn unnamed_cells(file: &str, script: &str) -> Vec<String> {
    let mut out = Vec::new();
    let lines: Vec<&str> = script.lines().collect();
    let mut i = 0;
    while i < lines.len() {
        let start = i;
        let mut cmd = shell_code(lines[i]).to_string();
        while cmd.trim_end().ends_with('\\') && i + 1 < lines.len() {
            cmd = cmd.trim_end().trim_end_matches('\\').to_string();
            i += 1;
            cmd.push(' ');
            cmd.push_str(shell_code(lines[i]));
        }
        let w: Vec<&str> = cmd.split_whitespace().collect();
        if w.contains(&"characterize") && !w.iter().any(|a| *a == "--cells" || a.starts_with("--cells=")) {
            out.push(format!("{file}:{}: {}", start + 1, lines[start].trim()));
        }
        i += 1;
    }
    out
}

#[test]
fn every_characterisation_in_ci_names_its_cells() {
    let bad: Vec<String> = ci_scripts().iter().flat_map(|(f, s)| unnamed_cells(f, s)).collect();
    assert!(bad.is_empty(), "characterisations that run every described cell:\n  {}", bad.join("\n  "));
}

#[test]
fn past_limit_ci_policy_characterisation_without_cells() {
    let s = "stage \"a\" \\\n  \"$z\" characterize --out x \\\n  --jobs 2\nstage \"b\" \"$z\" characterize --cells a,b --out y\n";
    assert_eq!(unnamed_cells("scripts/a.sh", s), ["scripts/a.sh:1: stage \"a\" \\"]);
}

#[test]
fn within_limit_ci_policy_characterisation_names_cells() {
    let s = "# characterize every cell? never\nstage \"a\" \\\n  \"$z\" characterize --out x \\\n  --cells \"$cells\" --jobs 2\n";
    assert!(unnamed_cells("scripts/a.sh", s).is_empty());
}
