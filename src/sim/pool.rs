//! A process pool over ngspice decks: `jobs` worker threads each take the next deck, start one
//! ngspice process for it and wait. Progress (decks, points, ETA) goes to stderr.

use anyhow::{Context, Result, anyhow, bail};
use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::time::{Duration, Instant};

use super::cache::{CacheKey, ngspice_bin};
use crate::kit::Kit;

/// One deck to run.
#[derive(Debug, Clone)]
pub struct DeckJob {
    /// What the deck measures, for messages: "sg13g2_dfrbpq_1 clk_q_rise tt".
    pub label: String,
    pub text: String,
    pub key: CacheKey,
    /// Result lines the deck writes when complete (for progress only).
    pub expected_points: usize,
}

#[derive(Debug, Clone)]
pub struct DeckOutcome {
    /// The deck's folder: deck.sp, .spiceinit, ngspice.log, results.txt
    pub dir: PathBuf,
    pub results: String,
    pub cached: bool,
    /// ngspice's own CPU and wall time for this deck (0 when cached)
    pub cpu_s: f64,
    pub wall_s: f64,
    /// analyses and accepted time points of this deck's run (0 when cached)
    pub analyses: u64,
    pub time_points: u64,
}

impl DeckOutcome {
    pub fn deck_path(&self) -> PathBuf {
        self.dir.join("deck.sp")
    }
}

#[derive(Debug, Clone, Default)]
pub struct RunStats {
    pub wall_s: f64,
    /// user+system CPU of the ngspice processes started (0 when all were cached)
    pub ngspice_cpu_s: f64,
    /// the longest single deck's wall time: the floor on the run's wall time
    pub longest_deck_s: f64,
    /// CPU of this process itself over the run (the tool's own overhead)
    pub self_cpu_s: f64,
    pub decks_run: usize,
    pub decks_cached: usize,
    /// analyses and accepted time points of the decks run (see `ledger`)
    pub analyses: u64,
    pub time_points: u64,
}

/// CPU seconds (user + system) of this process (`RUSAGE_SELF`) or its waited-for children.
pub fn cpu_seconds(who: i32) -> f64 {
    // SAFETY: getrusage writes into the zeroed struct we pass and has no other effect.
    unsafe {
        let mut u: libc::rusage = std::mem::zeroed();
        libc::getrusage(who, &mut u);
        let t = |tv: libc::timeval| tv.tv_sec as f64 + tv.tv_usec as f64 * 1e-6;
        t(u.ru_utime) + t(u.ru_stime)
    }
}

/// The environment every ngspice run gets: the kit's `.spiceinit` resolves its OSDI and model
/// paths from PDK_ROOT and PDK, and this machine's default PDK is another kit's.
pub fn ngspice_command(kit: &Kit, dir: &Path, deck: &str) -> Command {
    let mut c = Command::new(ngspice_bin());
    c.arg("-b")
        .arg(deck)
        .current_dir(dir)
        .env("PDK", crate::kit::KIT_NAME)
        .env("PDK_ROOT", &kit.pdk_root)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null());
    c
}

/// The marker a finished entry carries: the SHA-256 of its results.txt. An entry is trusted only
/// when its results hash to the marker's value (a changed digit or two entries' results
/// exchanged would otherwise be read as valid).
fn marker_text(results: &str) -> String {
    use sha2::{Digest, Sha256};
    format!("results.txt sha256 {}\n", hex::encode(Sha256::digest(results.as_bytes())))
}

/// A published entry's results, verified against its marker. Ok(None): no entry. Err: an
/// entry that is there but damaged (missing results, a marker that does not match), naming
/// the path.
fn read_entry(dir: &Path) -> Result<Option<String>> {
    let ok = dir.join("ok");
    let marker = match std::fs::read_to_string(&ok) {
        Ok(m) => m,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(e) => return Err(e).with_context(|| format!("reading {}", ok.display())),
    };
    let path = dir.join("results.txt");
    let results = std::fs::read_to_string(&path).with_context(|| format!("cache entry {}: cannot read {}", dir.display(), path.display()))?;
    if marker != marker_text(&results) {
        bail!("cache entry {}: {} does not match the hash in its marker", dir.display(), path.display());
    }
    Ok(Some(results))
}

/// Move a damaged entry out of the way (atomically, so another process never sees half of
/// it) and remove it.
fn set_aside(dir: &Path, why: &str) {
    let aside = dir.with_extension(format!("bad{}", std::process::id()));
    if std::fs::rename(dir, &aside).is_ok() {
        let _ = std::fs::remove_dir_all(&aside);
    }
    eprintln!("warning: {why}; simulating it again");
}

/// Publish a finished run folder as the entry `dir`, safe against any number of processes
/// publishing the same key: the rename is atomic; if an entry is already there and verifies,
/// ours is dropped (the two are the same deck); a damaged one in the way is set aside first.
fn publish(work: &Path, dir: &Path) -> Result<()> {
    for _ in 0..8 {
        match std::fs::rename(work, dir) {
            Ok(()) => return Ok(()),
            Err(e) if dir.exists() => match read_entry(dir) {
                Ok(Some(_)) => {
                    let _ = std::fs::remove_dir_all(work);
                    return Ok(());
                }
                Ok(None) | Err(_) => {
                    // a folder without a valid marker: another process's half-published or a
                    // damaged entry; move it aside and try again
                    let _ = e;
                    let aside = dir.with_extension(format!("stale{}", std::process::id()));
                    if std::fs::rename(dir, &aside).is_ok() {
                        let _ = std::fs::remove_dir_all(&aside);
                    }
                }
            },
            Err(e) => return Err(e).with_context(|| format!("publishing {} as {}", work.display(), dir.display())),
        }
    }
    bail!("could not publish {} as {} after 8 tries", work.display(), dir.display())
}

/// Remove run folders (`<key>.run<PID>`, `.bad<PID>`, `.stale<PID>`) left by processes that no
/// longer run (an interrupted run); a live process's folders are left alone.
pub fn remove_stale_runs(cache: &Path) {
    let Ok(rd) = std::fs::read_dir(cache) else { return };
    for e in rd.filter_map(|e| e.ok()) {
        let name = e.file_name().to_string_lossy().to_string();
        let Some((_, ext)) = name.rsplit_once('.') else { continue };
        let pid = ["run", "bad", "stale"].iter().find_map(|p| ext.strip_prefix(p)).and_then(|n| n.parse::<i32>().ok());
        if let Some(pid) = pid {
            // SAFETY: kill with signal 0 only asks whether the process exists
            let alive = unsafe { libc::kill(pid, 0) } == 0 || std::io::Error::last_os_error().raw_os_error() == Some(libc::EPERM);
            if !alive {
                let _ = std::fs::remove_dir_all(e.path());
            }
        }
    }
}

/// Child ngspice processes now running, so a SIGINT or SIGTERM to zetherm ends them too.
static CHILDREN: [std::sync::atomic::AtomicI32; 256] = [const { std::sync::atomic::AtomicI32::new(0) }; 256];

fn register_child(pid: i32) {
    for slot in &CHILDREN {
        if slot.compare_exchange(0, pid, Ordering::SeqCst, Ordering::SeqCst).is_ok() {
            return;
        }
    }
}

fn unregister_child(pid: i32) {
    for slot in &CHILDREN {
        if slot.compare_exchange(pid, 0, Ordering::SeqCst, Ordering::SeqCst).is_ok() {
            return;
        }
    }
}

extern "C" fn end_children(sig: libc::c_int) {
    // async-signal-safe only: kill, signal, raise
    for slot in &CHILDREN {
        let pid = slot.load(Ordering::SeqCst);
        if pid > 0 {
            // SAFETY: signalling our own child
            unsafe { libc::kill(pid, libc::SIGTERM) };
        }
    }
    // SAFETY: restore the default action and re-raise, so the process ends as the signal says
    unsafe {
        libc::signal(sig, libc::SIG_DFL);
        libc::raise(sig);
    }
}

/// Install the SIGINT/SIGTERM handler that ends running ngspice children (once).
fn end_children_on_signal() {
    static ONCE: std::sync::Once = std::sync::Once::new();
    ONCE.call_once(|| {
        // SAFETY: installing a handler that only makes async-signal-safe calls
        unsafe {
            libc::signal(libc::SIGINT, end_children as *const () as libc::sighandler_t);
            libc::signal(libc::SIGTERM, end_children as *const () as libc::sighandler_t);
        }
    });
}

fn count_points(path: &Path) -> usize {
    std::fs::read_to_string(path).map(|s| s.lines().filter(|l| l.starts_with("R ")).count()).unwrap_or(0)
}

/// Run one deck in `<cache>/<key>` unless a finished run is there already.
fn run_one(kit: &Kit, cache: &Path, job: &DeckJob, running: &Mutex<Vec<PathBuf>>) -> Result<DeckOutcome> {
    let dir = cache.join(&job.key.0);
    match read_entry(&dir) {
        Ok(Some(results)) => return Ok(DeckOutcome { dir, results, cached: true, cpu_s: 0.0, wall_s: 0.0, analyses: 0, time_points: 0 }),
        Ok(None) => {}
        Err(e) => set_aside(&dir, &format!("{e:#} ({})", job.label)),
    }
    // Work in a private folder and rename it into place only when the run finished cleanly,
    // so a killed run never leaves a cache entry that looks complete.
    let work = cache.join(format!("{}.run{}", job.key.0, std::process::id()));
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work).with_context(|| format!("creating {}", work.display()))?;
    std::fs::write(work.join("deck.sp"), &job.text)?;
    std::fs::copy(kit.spiceinit(), work.join(".spiceinit"))
        .with_context(|| format!("copying {}", kit.spiceinit().display()))?;
    let log = std::fs::File::create(work.join("ngspice.log"))?;
    running.lock().unwrap().push(work.join("results.txt"));
    let t0 = Instant::now();
    let child = ngspice_command(kit, &work, "deck.sp")
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .with_context(|| format!("cannot start '{}' for {}", ngspice_bin(), job.label))?;
    let pid = child.id() as i32;
    register_child(pid);
    let waited = wait_with_cpu(child);
    unregister_child(pid);
    let (code, cpu) = waited?;
    let wall = t0.elapsed().as_secs_f64();
    let (analyses, time_points) = super::ledger::log_counts(&String::from_utf8_lossy(&std::fs::read(work.join("ngspice.log")).unwrap_or_default()));
    std::fs::write(work.join("time.txt"), format!("wall_s {wall:.3}\ncpu_s {cpu:.3}\nanalyses {analyses}\ntime_points {time_points}\n"))?;
    // a failed run is counted too: it was simulated
    super::ledger::record(&job.label, &super::ledger::Counts { processes: 1, analyses, time_points, cpu_s: cpu, wall_s: wall })?;
    running.lock().unwrap().retain(|p| p != &work.join("results.txt"));
    let results = std::fs::read_to_string(work.join("results.txt")).unwrap_or_default();
    let failed = cache.join(format!("{}.failed", job.key.0));
    if code != 0 || !results.lines().any(|l| l == "DONE") {
        let _ = std::fs::remove_dir_all(&failed);
        std::fs::rename(&work, &failed)?;
        let log = std::fs::read_to_string(failed.join("ngspice.log")).unwrap_or_default();
        let tail: Vec<&str> = log.lines().filter(|l| !l.contains("Reference value")).rev().take(12).collect();
        bail!(
            "ngspice failed on {} ({}): deck {}\n  last log lines:\n    {}",
            job.label,
            if code == 0 { "no DONE line in results.txt".to_string() } else { format!("exit status {code}") },
            failed.join("deck.sp").display(),
            tail.into_iter().rev().collect::<Vec<_>>().join("\n    ")
        );
    }
    std::fs::write(work.join("ok"), marker_text(&results))?;
    publish(&work, &dir)?;
    let _ = std::fs::remove_dir_all(&failed);
    Ok(DeckOutcome { dir, results, cached: false, cpu_s: cpu, wall_s: wall, analyses, time_points })
}

/// Wait for the child and return its exit code (or 128 + signal) and its user+system CPU,
/// read from the kernel's accounting of that one process.
fn wait_with_cpu(child: std::process::Child) -> Result<(i32, f64)> {
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: wait4 on our own child's pid, writing into locals we own.
    let mut ru: libc::rusage = unsafe { std::mem::zeroed() };
    let r = unsafe { libc::wait4(pid, &mut status, 0, &mut ru) };
    if r < 0 {
        bail!("waiting for ngspice (pid {pid}) failed: {}", std::io::Error::last_os_error());
    }
    std::mem::forget(child);
    let t = |tv: libc::timeval| tv.tv_sec as f64 + tv.tv_usec as f64 * 1e-6;
    let code = if libc::WIFEXITED(status) { libc::WEXITSTATUS(status) } else { 128 + libc::WTERMSIG(status) };
    Ok((code, t(ru.ru_utime) + t(ru.ru_stime)))
}

/// Run every deck, `jobs` at a time, in order of submission; outcomes come back in the same
/// order. The first failure is reported after the running decks finish (nothing is cached
/// for a failed deck).
pub fn run_decks(kit: &Kit, cache: &Path, decks: &[DeckJob], jobs: usize, what: &str) -> Result<(Vec<DeckOutcome>, RunStats)> {
    let (outs, stats) = run_decks_each(kit, cache, decks, jobs, what)?;
    Ok((outs.into_iter().collect::<Result<Vec<_>>>()?, stats))
}

/// [`run_decks`], with each deck's own outcome: a failed deck does not hide the others'.
pub fn run_decks_each(kit: &Kit, cache: &Path, decks: &[DeckJob], jobs: usize, what: &str) -> Result<(Vec<Result<DeckOutcome>>, RunStats)> {
    // the same deck twice in one call runs once (two workers would share one run folder)
    let mut first: std::collections::HashMap<&str, usize> = std::collections::HashMap::new();
    let unique: Vec<usize> = (0..decks.len()).filter(|&i| *first.entry(decks[i].key.0.as_str()).or_insert(i) == i).collect();
    if unique.len() < decks.len() {
        let once: Vec<DeckJob> = unique.iter().map(|&i| decks[i].clone()).collect();
        let (outs, stats) = run_decks_each(kit, cache, &once, jobs, what)?;
        let at: std::collections::HashMap<&str, usize> = unique.iter().enumerate().map(|(k, &i)| (decks[i].key.0.as_str(), k)).collect();
        let each = decks.iter().map(|d| outs[at[d.key.0.as_str()]].as_ref().map(|o| o.clone()).map_err(|e| anyhow!("{e:#}"))).collect();
        return Ok((each, stats));
    }
    std::fs::create_dir_all(cache).with_context(|| format!("creating cache folder {}", cache.display()))?;
    end_children_on_signal();
    remove_stale_runs(cache);
    let t0 = Instant::now();
    let cpu_self0 = cpu_seconds(libc::RUSAGE_SELF);
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let points_done = AtomicUsize::new(0);
    let finished = AtomicBool::new(false);
    let running: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());
    let results: Mutex<Vec<Option<Result<DeckOutcome>>>> = Mutex::new((0..decks.len()).map(|_| None).collect());
    let total_points: usize = decks.iter().map(|d| d.expected_points).sum();
    let jobs = jobs.max(1).min(decks.len().max(1));
    std::thread::scope(|s| {
        for _ in 0..jobs {
            s.spawn(|| {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    if i >= decks.len() {
                        break;
                    }
                    let r = run_one(kit, cache, &decks[i], &running);
                    if r.is_ok() {
                        points_done.fetch_add(decks[i].expected_points, Ordering::SeqCst);
                    }
                    done.fetch_add(1, Ordering::SeqCst);
                    results.lock().unwrap()[i] = Some(r);
                }
            });
        }
        s.spawn(|| {
            let mut last = Instant::now();
            while !finished.load(Ordering::SeqCst) {
                std::thread::sleep(Duration::from_millis(10));
                if done.load(Ordering::SeqCst) >= decks.len() {
                    break;
                }
                if last.elapsed() < Duration::from_secs(5) {
                    continue;
                }
                last = Instant::now();
                let partial: usize = running.lock().unwrap().iter().map(|p| count_points(p)).sum();
                let pts = points_done.load(Ordering::SeqCst) + partial;
                let el = t0.elapsed().as_secs_f64();
                let eta = if pts > 0 { el * (total_points as f64 / pts as f64 - 1.0) } else { f64::NAN };
                let _ = writeln!(
                    std::io::stderr(),
                    "{what}: decks {}/{}, points {}/{}, elapsed {:.0} s, ETA {}",
                    done.load(Ordering::SeqCst),
                    decks.len(),
                    pts,
                    total_points,
                    el,
                    if eta.is_finite() { format!("{eta:.0} s") } else { "unknown".into() }
                );
            }
        });
        // the progress thread stops once every worker is done
        while done.load(Ordering::SeqCst) < decks.len() {
            std::thread::sleep(Duration::from_millis(5));
        }
        finished.store(true, Ordering::SeqCst);
    });
    let mut outs = Vec::new();
    let mut stats = RunStats::default();
    for r in results.into_inner().unwrap() {
        let r = r.ok_or_else(|| anyhow!("internal: a deck was not run"))?;
        if let Ok(o) = &r {
            if o.cached {
                stats.decks_cached += 1;
            } else {
                stats.decks_run += 1;
            }
            stats.ngspice_cpu_s += o.cpu_s;
            stats.analyses += o.analyses;
            stats.time_points += o.time_points;
            stats.longest_deck_s = stats.longest_deck_s.max(o.wall_s);
        }
        outs.push(r);
    }
    stats.wall_s = t0.elapsed().as_secs_f64();
    stats.self_cpu_s = cpu_seconds(libc::RUSAGE_SELF) - cpu_self0;
    eprintln!(
        "{what}: {} decks ({} run, {} cached), {} analyses, {} time points, in {:.1} s wall, ngspice CPU {:.1} s",
        decks.len(),
        stats.decks_run,
        stats.decks_cached,
        stats.analyses,
        stats.time_points,
        stats.wall_s,
        stats.ngspice_cpu_s
    );
    Ok((outs, stats))
}
