//! UNMET.md, the one list of figures not met and parts not built, kept honest: every cell of
//! the kit's Liberty that `cells/` does not describe has a row naming it, no described cell
//! keeps a row saying it is not described, and the table is well formed.

use std::collections::{BTreeSet, HashMap};
use std::path::{Path, PathBuf};

use zetherm::kit::liberty_tree::parse_file;

const HEADER: &str = "| what | target | measured now | command |";

fn repo() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The cells of a table row, split on `|` not escaped as `\|`, trimmed (the empty pieces
/// before the first and after the last `|` dropped).
fn split_row(line: &str) -> Vec<String> {
    let mut cells = Vec::new();
    let mut cur = String::new();
    let mut prev = '\0';
    for c in line.trim().chars() {
        if c == '|' && prev != '\\' {
            cells.push(cur.trim().to_string());
            cur.clear();
        } else {
            cur.push(c);
        }
        prev = c;
    }
    cells.push(cur.trim().to_string());
    // a row starts and ends with `|`: drop the pieces outside them
    if cells.first().is_some_and(|s| s.is_empty()) {
        cells.remove(0);
    }
    if cells.last().is_some_and(|s| s.is_empty()) {
        cells.pop();
    }
    cells
}

/// The data rows of UNMET.md's table as (line number, cells). Panics unless the file holds the
/// header exactly once, followed by its separator line.
fn rows() -> Vec<(usize, Vec<String>)> {
    let path = repo().join("UNMET.md");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let lines: Vec<&str> = text.lines().collect();
    let headers: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.trim() == HEADER).map(|(i, _)| i).collect();
    assert_eq!(headers.len(), 1, "UNMET.md must hold the header `{HEADER}` exactly once (found {})", headers.len());
    let h = headers[0];
    let sep = lines.get(h + 1).copied().unwrap_or("");
    let sep_cells = split_row(sep);
    assert!(
        sep_cells.len() == 4 && sep_cells.iter().all(|c| !c.is_empty() && c.chars().all(|ch| ch == '-' || ch == ':')),
        "UNMET.md line {}: the header must be followed by a separator of four columns, found `{sep}`",
        h + 2
    );
    let mut out = Vec::new();
    for (i, l) in lines.iter().enumerate().skip(h + 2) {
        if !l.trim_start().starts_with('|') {
            break;
        }
        out.push((i + 1, split_row(l)));
    }
    // one table only: no second table further down
    for (i, l) in lines.iter().enumerate().skip(h + 2 + out.len()) {
        assert!(!l.trim_start().starts_with('|'), "UNMET.md line {}: a second table; the list is one table", i + 1);
    }
    assert!(!out.is_empty(), "UNMET.md's table has no rows");
    out
}

/// Cell names of the kit's typical 1.20 V 25 C Liberty.
fn kit_cells() -> BTreeSet<String> {
    let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
    let lib = root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let tree = parse_file(&lib).unwrap_or_else(|e| panic!("the kit's Liberty {}: {e:#}", lib.display()));
    let cells: BTreeSet<String> = tree.groups("cell").map(|g| g.name().to_string()).collect();
    assert!(!cells.is_empty(), "no cell group in {}", lib.display());
    cells
}

/// Stems of cells/*.toml: the cells this project describes.
fn described_cells() -> BTreeSet<String> {
    let dir = repo().join("cells");
    std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("cannot list {}: {e}", dir.display()))
        .filter_map(|e| e.ok())
        .map(|e| e.path())
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .filter_map(|p| p.file_stem().map(|s| s.to_string_lossy().to_string()))
        .collect()
}

/// Names written in backticks in a `what` cell.
fn quoted_names(what: &str) -> BTreeSet<String> {
    what.split('`').skip(1).step_by(2).map(|s| s.trim().to_string()).collect()
}

#[test]
fn every_kit_cell_not_described_is_a_row() {
    let kit = kit_cells();
    let ours = described_cells();
    let rows = rows();
    let named: Vec<(usize, BTreeSet<String>, &str)> = rows.iter().map(|(n, c)| (*n, quoted_names(&c[0]), c[0].as_str())).collect();

    let mut missing = Vec::new();
    for cell in kit.iter().filter(|c| !ours.contains(*c)) {
        if !named.iter().any(|(_, names, _)| names.contains(cell)) {
            missing.push(cell.clone());
        }
    }
    assert!(
        missing.is_empty(),
        "{} kit cell(s) that cells/ does not describe have no row in UNMET.md (write `name` in the what column): {}",
        missing.len(),
        missing.join(", ")
    );

    let mut stale = Vec::new();
    for (line, names, what) in &named {
        if !what.contains("not described") {
            continue;
        }
        for cell in names.iter().filter(|n| ours.contains(*n)) {
            stale.push(format!("{cell} (UNMET.md line {line}: cells/{cell}.toml exists)"));
        }
        for cell in names.iter().filter(|n| n.starts_with("sg13g2_") && !kit.contains(*n)) {
            stale.push(format!("{cell} (UNMET.md line {line}: not a cell of the kit's Liberty)"));
        }
    }
    assert!(stale.is_empty(), "rows saying a cell is not described, wrongly: {}", stale.join("; "));
}

#[test]
fn unmet_rows_are_well_formed() {
    let rows = rows();
    let mut seen: HashMap<String, usize> = HashMap::new();
    let mut bad = Vec::new();
    for (line, cells) in &rows {
        if cells.len() != 4 {
            bad.push(format!("line {line}: {} cells, not 4", cells.len()));
            continue;
        }
        for (name, c) in ["what", "target", "measured now", "command"].iter().zip(cells) {
            if c.is_empty() {
                bad.push(format!("line {line}: empty {name}"));
            }
        }
        if let Some(first) = seen.insert(cells[0].clone(), *line) {
            bad.push(format!("line {line}: the same what as line {first}: {}", cells[0]));
        }
    }
    assert!(bad.is_empty(), "UNMET.md's table:\n{}", bad.join("\n"));
}

/// A scratch repository holding the release scripts, Cargo.toml and an UNMET.md of `rows` rows.
fn scratch_release(rows: usize) -> (tempfile::TempDir, std::process::Output) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let d = tempfile::tempdir().unwrap();
    std::fs::create_dir(d.path().join("scripts")).unwrap();
    for f in ["scripts/release.sh", "scripts/unmet_rows.sh", "Cargo.toml"] {
        std::fs::copy(root.join(f), d.path().join(f)).unwrap();
    }
    let mut unmet = String::from("# Unmet\n\n| what | target | measured now | command |\n|---|---|---|---|\n");
    for i in 0..rows {
        unmet += &format!("| figure {i} | 0 | 1 | `zetherm check` |\n");
    }
    std::fs::write(d.path().join("UNMET.md"), unmet).unwrap();
    let git = |args: &[&str]| {
        let o = std::process::Command::new("git").args(args).current_dir(d.path()).output().unwrap();
        assert!(o.status.success(), "git {args:?}: {}", String::from_utf8_lossy(&o.stderr));
    };
    git(&["init", "-q"]);
    git(&["-c", "user.name=t", "-c", "user.email=t@t", "add", "."]);
    git(&["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "scratch"]);
    let out = std::process::Command::new("bash")
        .arg("scripts/release.sh")
        .current_dir(d.path())
        .env("GIT_COMMITTER_NAME", "t")
        .env("GIT_COMMITTER_EMAIL", "t@t")
        .env("GIT_AUTHOR_NAME", "t")
        .env("GIT_AUTHOR_EMAIL", "t@t")
        .output()
        .unwrap();
    (d, out)
}

/// The release gate: one row in UNMET.md refuses the release.
#[test]
fn past_limit_release_with_one_unmet_row_is_refused() {
    let (_d, out) = scratch_release(1);
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("holds 1 rows"), "{}", String::from_utf8_lossy(&out.stderr));
}

/// An empty list (the header alone) lets the release through.
#[test]
fn within_limit_release_with_no_unmet_row_is_tagged() {
    let (_d, out) = scratch_release(0);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert!(String::from_utf8_lossy(&out.stdout).contains("tagged v"));
}
