//! Reliability of the shared cache and of interrupted runs (issue 16), with a stand-in for
//! ngspice (`tests/cases/fake_ngspice.sh`) so that many rounds of racing processes stay cheap.
//! The racing processes are copies of this test binary running `worker_child` (which does
//! nothing unless `ZETHERM_RELIABILITY_WORKER` names a cache).

use std::path::{Path, PathBuf};
use std::process::Command;

use zetherm::kit::Kit;
use zetherm::sim::{DeckInputs, DeckJob, run_decks};

fn fake() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fake_ngspice.sh")
}

fn jobs(inputs: &DeckInputs, n: usize) -> Vec<DeckJob> {
    (0..n)
        .map(|i| {
            let text = format!("* reliability deck {i}\n* value {}\n.end\n", 1.25 + i as f64);
            DeckJob { label: format!("deck {i}"), key: inputs.key(&text), text, expected_points: 1 }
        })
        .collect()
}

/// Run `n` decks on `cache` with the fake ngspice; the results, one line per deck.
fn run(cache: &Path, n: usize) -> anyhow::Result<String> {
    // SAFETY (edition 2024): tests of this binary that set it set the same value
    unsafe { std::env::set_var("ZETHERM_NGSPICE", fake()) };
    let kit = Kit::from_env()?;
    let inputs = DeckInputs::new(vec![])?;
    let (outs, _) = run_decks(&kit, cache, &jobs(&inputs, n), 4, "reliability")?;
    Ok(outs.iter().map(|o| o.results.lines().next().unwrap_or("").to_string()).collect::<Vec<_>>().join("\n"))
}

/// One racing process: runs the decks on the cache named in the environment and writes what it
/// read to `$ZETHERM_RELIABILITY_OUT`.
#[test]
fn worker_child() {
    let Ok(cache) = std::env::var("ZETHERM_RELIABILITY_WORKER") else { return };
    let text = run(Path::new(&cache), 12).unwrap();
    std::fs::write(std::env::var("ZETHERM_RELIABILITY_OUT").unwrap(), text).unwrap();
}

fn spawn_worker(cache: &Path, out: &Path, slow_pidfile: Option<&Path>) -> std::process::Child {
    let mut c = Command::new(std::env::current_exe().unwrap());
    c.args(["--exact", "worker_child", "--nocapture", "--test-threads", "1"])
        .env("ZETHERM_RELIABILITY_WORKER", cache)
        .env("ZETHERM_RELIABILITY_OUT", out)
        .env("ZETHERM_NGSPICE", fake())
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::piped());
    if let Some(p) = slow_pidfile {
        c.env("FAKE_NGSPICE_SLOW", "1").env("FAKE_NGSPICE_PIDFILE", p);
    }
    c.spawn().unwrap()
}

/// Four processes on one cache, started together, 20 rounds: no failure, and every process
/// reads the same results (was 14 failures in 108 processes: `Directory not empty`).
#[test]
fn four_processes_share_one_cache_for_20_rounds() {
    let d = tempfile::tempdir().unwrap();
    let want = (0..12).map(|i| format!("R {}", 1.25 + i as f64)).collect::<Vec<_>>().join("\n");
    for round in 0..20 {
        let cache = d.path().join(format!("cache{round}"));
        let kids: Vec<_> = (0..4).map(|k| spawn_worker(&cache, &d.path().join(format!("out{round}_{k}")), None)).collect();
        for (k, kid) in kids.into_iter().enumerate() {
            let o = kid.wait_with_output().unwrap();
            assert!(o.status.success(), "round {round}, process {k} failed:\n{}", String::from_utf8_lossy(&o.stderr));
            let got = std::fs::read_to_string(d.path().join(format!("out{round}_{k}"))).unwrap();
            assert_eq!(got, want, "round {round}, process {k}");
        }
    }
}

/// One changed digit in a cached results.txt: the entry no longer matches its marker, so it is
/// simulated again (was: 12.2671 ns read where 1.22671 ns belongs, exit 0).
#[test]
fn a_changed_digit_in_a_cached_result_is_simulated_again() {
    let d = tempfile::tempdir().unwrap();
    let first = run(d.path(), 3).unwrap();
    let entry = std::fs::read_dir(d.path()).unwrap().filter_map(|e| e.ok()).find(|e| e.path().join("results.txt").is_file()).unwrap().path();
    let f = entry.join("results.txt");
    let t = std::fs::read_to_string(&f).unwrap();
    std::fs::write(&f, t.replacen('2', "7", 1).replacen('3', "8", 1)).unwrap();
    assert_ne!(std::fs::read_to_string(&f).unwrap(), t);
    assert_eq!(run(d.path(), 3).unwrap(), first);
    assert_eq!(std::fs::read_to_string(&f).unwrap(), t, "the damaged entry was not replaced");
}

/// Two entries' results exchanged: each fails its marker and both are simulated again.
#[test]
fn two_entries_results_exchanged_are_simulated_again() {
    let d = tempfile::tempdir().unwrap();
    let first = run(d.path(), 2).unwrap();
    let dirs: Vec<PathBuf> = std::fs::read_dir(d.path()).unwrap().filter_map(|e| e.ok()).map(|e| e.path()).filter(|p| p.join("ok").is_file()).collect();
    assert_eq!(dirs.len(), 2);
    let (a, b) = (dirs[0].join("results.txt"), dirs[1].join("results.txt"));
    let (ta, tb) = (std::fs::read_to_string(&a).unwrap(), std::fs::read_to_string(&b).unwrap());
    std::fs::write(&a, &tb).unwrap();
    std::fs::write(&b, &ta).unwrap();
    assert_eq!(run(d.path(), 2).unwrap(), first);
}

/// A deleted results.txt: simulated again (was: every rerun failed with os error 2, no path).
#[test]
fn a_deleted_results_file_is_simulated_again() {
    let d = tempfile::tempdir().unwrap();
    let first = run(d.path(), 2).unwrap();
    let entry = std::fs::read_dir(d.path()).unwrap().filter_map(|e| e.ok()).map(|e| e.path()).find(|p| p.join("ok").is_file()).unwrap();
    std::fs::remove_file(entry.join("results.txt")).unwrap();
    assert_eq!(run(d.path(), 2).unwrap(), first);
    assert!(entry.join("results.txt").is_file());
}

/// Run folders of a process that no longer runs are removed by the next run; a live one's stay.
#[test]
fn stale_run_folders_are_removed_by_the_next_run() {
    let d = tempfile::tempdir().unwrap();
    // a pid above the kernel's pid_max (4194304 at most) names no process
    let dead = d.path().join("0123456789abcdef.run9999999");
    let live = d.path().join(format!("0123456789abcdef.run{}", std::process::id()));
    std::fs::create_dir_all(&dead).unwrap();
    std::fs::create_dir_all(&live).unwrap();
    run(d.path(), 1).unwrap();
    assert!(!dead.exists(), "the dead process's run folder is still there");
    assert!(live.exists(), "a live process's run folder was removed");
}

fn alive(pid: i32) -> bool {
    // SAFETY: signal 0 only asks whether the process exists
    unsafe { libc::kill(pid, 0) == 0 }
}

/// SIGTERM to zetherm's own pid ends its running ngspice children (was: they kept running).
#[test]
fn sigterm_to_zetherm_ends_its_ngspice_children() {
    let d = tempfile::tempdir().unwrap();
    let pidfile = d.path().join("pids");
    let mut kid = spawn_worker(&d.path().join("cache"), &d.path().join("out"), Some(&pidfile));
    // wait (by count) until the four slow fakes have started
    let mut pids: Vec<i32> = Vec::new();
    for _ in 0..400 {
        pids = std::fs::read_to_string(&pidfile).unwrap_or_default().lines().filter_map(|l| l.trim().parse().ok()).collect();
        if pids.len() >= 4 {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(25));
    }
    assert!(pids.len() >= 4, "the fake ngspice runs did not start: {pids:?}");
    // SAFETY: signalling our own child process
    unsafe { libc::kill(kid.id() as i32, libc::SIGTERM) };
    let status = kid.wait().unwrap();
    assert!(!status.success());
    let mut left = pids.clone();
    for _ in 0..400 {
        left.retain(|p| alive(*p));
        if left.is_empty() {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(25));
    }
    assert!(left.is_empty(), "ngspice children still running after SIGTERM to their parent: {left:?}");
}

fn sample() -> (PathBuf, String) {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_sample_tt_1p20V_25C.lib");
    let t = std::fs::read_to_string(&p).unwrap();
    (p, t)
}

fn read_text(text: &str) -> anyhow::Result<zetherm::liberty::Library> {
    let d = tempfile::tempdir().unwrap();
    let f = d.path().join("m.lib");
    std::fs::write(&f, text).unwrap();
    zetherm::liberty::read::read_library(&f)
}

/// A stray `}` closes the library early: refused with file:line (was: compare read 98 of 294
/// entries, check ran 8 of 21 checks, exit 0).
#[test]
fn a_stray_brace_is_refused_with_its_line() {
    let (_, t) = sample();
    let at = t.find("  cell (sg13g2_inv_1)").unwrap();
    let bad = format!("{}}}\n{}", &t[..at], &t[at..]);
    let line = bad[..at].lines().count() + 2;
    let e = format!("{:#}", read_text(&bad).unwrap_err());
    assert!(e.contains(&format!("m.lib:{line}")), "{e}");
}

/// A row of 6 values in a 7-column table, a row too many, and `nan`: refused, naming the table
/// and its line (was: the short row passed; `nan` panicked with exit 101).
#[test]
fn short_and_long_rows_and_non_finite_numbers_are_refused() {
    let (_, t) = sample();
    let start = t.find("cell_rise (").unwrap();
    let v = start + t[start..].find("values (").unwrap();
    let row_start = v + t[v..].find('"').unwrap() + 1;
    let comma = row_start + t[row_start..].find(", ").unwrap();
    let short = format!("{}{}", &t[..row_start], &t[comma + 2..]);
    let e = format!("{:#}", read_text(&short).unwrap_err());
    assert!(e.contains("cell_rise at line") && e.contains("index_2 has 7"), "{e}");
    let long = format!("{}0.5, {}", &t[..row_start], &t[row_start..]);
    assert!(format!("{:#}", read_text(&long).unwrap_err()).contains("has 8 values"));
    let nan = format!("{}nan{}", &t[..row_start], &t[comma..]);
    let e = format!("{:#}", read_text(&nan).unwrap_err());
    assert!(e.contains("not a finite number: 'nan'"), "{e}");
}

/// No input makes the reader panic: 3000 mutated copies of the sample (a byte deleted,
/// duplicated or replaced by one of `{}();:,"` or a digit, or the file cut short), fixed seed.
#[test]
fn mutated_copies_never_panic_the_reader() {
    let (_, t) = sample();
    let bytes = t.as_bytes();
    let mut seed: u64 = 0x5eed_2026_1216;
    let mut next = |n: usize| {
        seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        ((seed >> 33) as usize) % n
    };
    let alphabet = b"{}();:,\"0123456789.-e ";
    let (mut ok, mut refused) = (0, 0);
    for k in 0..3000 {
        let i = next(bytes.len());
        let mut m = bytes.to_vec();
        match k % 4 {
            0 => {
                m.remove(i);
            }
            1 => m.insert(i, bytes[i]),
            2 => m[i] = alphabet[next(alphabet.len())],
            _ => m.truncate(i),
        }
        let text = String::from_utf8_lossy(&m).to_string();
        match std::panic::catch_unwind(|| read_text(&text).is_ok()) {
            Ok(true) => ok += 1,
            Ok(false) => refused += 1,
            Err(_) => panic!("the reader panicked on mutation {k} at byte {i}"),
        }
    }
    assert!(refused > 1000 && ok > 100, "{ok} read, {refused} refused");
}

fn zetherm(args: &[&str], envs: &[(&str, &Path)]) -> (bool, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_zetherm"));
    c.args(args);
    for (k, v) in envs {
        c.env(k, v);
    }
    let o = c.output().unwrap();
    (o.status.success(), format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr)))
}

/// A copied cell file left unedited (its `cell` names another cell) is refused, naming the file.
#[test]
fn a_cell_file_named_after_another_cell_is_refused() {
    let d = tempfile::tempdir().unwrap();
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2_inv_1.toml");
    std::fs::copy(&src, d.path().join("sg13g2_buf_1.toml")).unwrap();
    let out = d.path().join("out");
    let (ok, text) = zetherm(&["characterize", "--cells", "sg13g2_buf_1", "--out", out.to_str().unwrap()], &[("ZETHERM_CELLS", d.path())]);
    assert!(!ok && text.contains("sg13g2_buf_1.toml describes cell 'sg13g2_inv_1'"), "{text}");
}

/// The same cell twice in --cells is refused (was: written twice).
#[test]
fn a_cell_named_twice_is_refused() {
    let d = tempfile::tempdir().unwrap();
    let out = d.path().join("out");
    let (ok, text) = zetherm(&["characterize", "--cells", "sg13g2_inv_1,sg13g2_inv_1", "--out", out.to_str().unwrap()], &[]);
    assert!(!ok && text.contains("sg13g2_inv_1 is named twice"), "{text}");
}

/// An empty cells folder is refused (was: a Liberty with no cell).
#[test]
fn an_empty_cells_folder_is_refused() {
    let d = tempfile::tempdir().unwrap();
    let out = d.path().join("out");
    let (ok, text) = zetherm(&["characterize", "--out", out.to_str().unwrap()], &[("ZETHERM_CELLS", d.path())]);
    assert!(!ok && text.contains("no cell file"), "{text}");
    assert!(!out.join("sg13g2_zetherm_tt_1p20V_25C.lib").exists());
}

/// A file where the output folder should be: refused before any simulation, naming the path
/// (was: found only after all simulation, with no path).
#[test]
fn an_output_folder_that_is_a_file_is_refused_before_simulation() {
    let d = tempfile::tempdir().unwrap();
    let out = d.path().join("out");
    std::fs::write(&out, "in the way").unwrap();
    let cache = d.path().join("cache");
    let (ok, text) = zetherm(&["characterize", "--cells", "sg13g2_inv_1", "--out", out.to_str().unwrap(), "--cache", cache.to_str().unwrap()], &[]);
    assert!(!ok && text.contains(&format!("output folder {}", out.display())), "{text}");
    assert!(!cache.exists(), "a simulation started before the output folder was checked");
}


/// One point whose decks fail: the other point's Liberty is still written, the failed one is
/// named, and the run exits non-zero (was: no Liberty at all).
#[test]
fn a_failed_point_does_not_lose_the_other_points_files() {
    let d = tempfile::tempdir().unwrap();
    let points = d.path().join("points.toml");
    std::fs::write(&points, "[[point]]\ncorner = \"tt\"\nvdd = 1.2\ntemp = 25\n[[point]]\ncorner = \"ss\"\nvdd = 1.08\ntemp = 125\n").unwrap();
    let out = d.path().join("out");
    let cache = d.path().join("cache");
    let ng = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice_failing_ss.sh");
    let (ok, text) = zetherm(
        &["characterize", "--cells", "sg13g2_inv_1", "--delay-only", "--points", points.to_str().unwrap(), "--out", out.to_str().unwrap(), "--cache", cache.to_str().unwrap(), "--no-tool-check"],
        &[("ZETHERM_NGSPICE", &ng)],
    );
    assert!(!ok, "{text}");
    assert!(text.contains("1 of 2 points failed") && text.contains("sg13g2_zetherm_ss_1p08V_125C"), "{text}");
    assert!(out.join("sg13g2_zetherm_tt_1p20V_25C.lib").is_file(), "{text}");
    assert!(!out.join("sg13g2_zetherm_ss_1p08V_125C.lib").exists());
}
