//! What a run cost, counted: every ngspice process the pool starts adds one line to the ledger
//! named by `$ZETHERM_LEDGER` (when set), tagged with `$ZETHERM_STAGE`. The counts (processes,
//! analyses, accepted time points) are properties of the decks and of ngspice, the same on any
//! machine and under any load; CPU and wall seconds are written beside them as information.
//! `zetherm ci-budget` sums a ledger per stage and judges the time points against the CI budget
//! (spec/limits.toml `ci.time_points`).

use anyhow::{Context, Result, bail};
use std::io::Write as _;
use std::path::Path;

/// The counts of one ngspice process, read from its log.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Counts {
    /// ngspice processes started (a cached deck starts none)
    pub processes: u64,
    /// analyses run (tran, op, dc ...): one `No. of Data Rows` line each
    pub analyses: u64,
    /// accepted time points (sweep points, 1 for an operating point) summed over the analyses
    pub time_points: u64,
    /// ngspice user+system CPU (information only)
    pub cpu_s: f64,
    /// the decks' own wall time, summed (information only)
    pub wall_s: f64,
}

impl Counts {
    pub fn add(&mut self, o: &Counts) {
        self.processes += o.processes;
        self.analyses += o.analyses;
        self.time_points += o.time_points;
        self.cpu_s += o.cpu_s;
        self.wall_s += o.wall_s;
    }
}

/// Analyses and accepted time points of an ngspice batch log. In batch mode ngspice ends every
/// analysis with `No. of Data Rows : N`, N being the points it kept (every accepted time point
/// of a transient); unlike `rusage`, which `reset` and `mc_source` clear, these lines add up
/// over the whole session.
pub fn log_counts(log: &str) -> (u64, u64) {
    let mut analyses = 0;
    let mut points = 0;
    for l in log.lines() {
        if let Some(rest) = l.trim_start().strip_prefix("No. of Data Rows") {
            if let Some(n) = rest.trim_start().strip_prefix(':').and_then(|n| n.trim().parse::<u64>().ok()) {
                analyses += 1;
                points += n;
            }
        }
    }
    (analyses, points)
}

/// The ledger line of one deck: `deck <stage>\t<processes> <analyses> <points> <cpu> <wall>\t<label>`.
fn line(stage: &str, c: &Counts, label: &str) -> String {
    let clean = |s: &str| s.replace(['\t', '\n'], " ");
    format!(
        "deck {}\t{} {} {} {:.3} {:.3}\t{}\n",
        clean(stage),
        c.processes,
        c.analyses,
        c.time_points,
        c.cpu_s,
        c.wall_s,
        clean(label)
    )
}

/// Append one deck's counts to `$ZETHERM_LEDGER`, if set. One `write` of one line to a file
/// opened for appending: lines from concurrent workers and processes do not interleave.
pub fn record(label: &str, c: &Counts) -> Result<()> {
    let Some(path) = std::env::var_os("ZETHERM_LEDGER") else { return Ok(()) };
    let stage = std::env::var("ZETHERM_STAGE").unwrap_or_else(|_| "-".into());
    let mut f = std::fs::OpenOptions::new()
        .create(true)
        .append(true)
        .open(&path)
        .with_context(|| format!("opening the ledger {}", Path::new(&path).display()))?;
    f.write_all(line(&stage, c, label).as_bytes())
        .with_context(|| format!("writing the ledger {}", Path::new(&path).display()))
}

/// A ledger's lines summed per stage, in the order the stages first appear.
pub fn read(path: &Path) -> Result<Vec<(String, Counts)>> {
    let text = match std::fs::read_to_string(path) {
        Ok(t) => t,
        // a run whose stages started no ngspice writes no ledger
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => String::new(),
        Err(e) => return Err(e).with_context(|| format!("reading the ledger {}", path.display())),
    };
    parse(&text).with_context(|| format!("ledger {}", path.display()))
}

pub fn parse(text: &str) -> Result<Vec<(String, Counts)>> {
    let mut out: Vec<(String, Counts)> = Vec::new();
    for (i, l) in text.lines().enumerate() {
        let bad = || format!("line {}: not a ledger line: {l:?}", i + 1);
        let mut parts = l.splitn(3, '\t');
        let (Some(head), Some(nums)) = (parts.next(), parts.next()) else { bail!(bad()) };
        let Some(stage) = head.strip_prefix("deck ") else { bail!(bad()) };
        let v: Vec<&str> = nums.split(' ').collect();
        if v.len() != 5 {
            bail!(bad());
        }
        let int = |s: &str| s.parse::<u64>().with_context(bad);
        let flt = |s: &str| s.parse::<f64>().ok().filter(|x| x.is_finite() && *x >= 0.0).with_context(bad);
        let c = Counts { processes: int(v[0])?, analyses: int(v[1])?, time_points: int(v[2])?, cpu_s: flt(v[3])?, wall_s: flt(v[4])? };
        match out.iter_mut().find(|(s, _)| s == stage) {
            Some((_, t)) => t.add(&c),
            None => out.push((stage.to_string(), c)),
        }
    }
    Ok(out)
}

/// The stage times `scripts/test.sh` writes: `<seconds>\t<stage>` per line.
pub fn read_stage_times(path: &Path) -> Result<Vec<(String, f64)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading stage times {}", path.display()))?;
    text.lines()
        .enumerate()
        .map(|(i, l)| {
            let (s, name) = l.split_once('\t').with_context(|| format!("{} line {}: not `<seconds>\\t<stage>`", path.display(), i + 1))?;
            let s = s.trim().parse::<f64>().with_context(|| format!("{} line {}: seconds {s:?}", path.display(), i + 1))?;
            Ok((name.to_string(), s))
        })
        .collect()
}

/// The stage table: counts per stage (stages that started no ngspice show zeros), wall time
/// per stage from `times`, and the totals.
pub fn table(stages: &[(String, Counts)], times: &[(String, f64)]) -> String {
    let mut names: Vec<&str> = times.iter().map(|(n, _)| n.as_str()).collect();
    for (s, _) in stages {
        if !names.contains(&s.as_str()) {
            names.push(s);
        }
    }
    let mut s = String::from("| stage | ngspice processes | analyses | time points | ngspice CPU s | wall s |\n|---|---:|---:|---:|---:|---:|\n");
    let mut total = Counts::default();
    let mut total_wall = 0.0;
    for n in names {
        let c = stages.iter().find(|(s, _)| s == n).map(|(_, c)| *c).unwrap_or_default();
        let w = times.iter().filter(|(t, _)| t == n).map(|(_, w)| *w).sum::<f64>();
        total.add(&c);
        total_wall += w;
        let wall = if times.iter().any(|(t, _)| t == n) { format!("{w:.0}") } else { "-".into() };
        s += &format!("| {n} | {} | {} | {} | {:.0} | {wall} |\n", c.processes, c.analyses, c.time_points, c.cpu_s);
    }
    s += &format!("| total | {} | {} | {} | {:.0} | {total_wall:.0} |\n", total.processes, total.analyses, total.time_points, total.cpu_s);
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_log_counts_every_analysis_and_its_points() {
        let log = "Initial Transient Solution\nNo. of Data Rows : 2032\nfoo\nNo. of Data Rows : 1\n  No. of Data Rows :   83\nNo. of Data Rows : x\n";
        assert_eq!(log_counts(log), (3, 2116));
        assert_eq!(log_counts(""), (0, 0));
    }

    #[test]
    fn a_ledger_sums_per_stage_in_order_and_refuses_a_bad_line() {
        let c = Counts { processes: 1, analyses: 2, time_points: 300, cpu_s: 0.5, wall_s: 0.6 };
        let text = [line("b", &c, "x\ty"), line("a", &c, "z"), line("b", &c, "w")].concat();
        let p = parse(&text).unwrap();
        assert_eq!(p.len(), 2);
        assert_eq!(p[0].0, "b");
        assert_eq!((p[0].1.processes, p[0].1.analyses, p[0].1.time_points), (2, 4, 600));
        assert_eq!(p[1].1.time_points, 300);
        assert!(parse("deck a\t1 2 3 0.1\tx\n").unwrap_err().to_string().contains("line 1"));
        assert!(parse("deck a\t1 2 3 0.1 nan\tx\n").is_err());
        assert!(parse("something else\n").is_err());
    }

    #[test]
    fn the_table_lists_stages_without_ngspice_and_totals_every_column() {
        let c = Counts { processes: 3, analyses: 5, time_points: 1000, cpu_s: 2.0, wall_s: 2.0 };
        let t = table(&[("sim".into(), c)], &[("build".into(), 100.0), ("sim".into(), 40.0)]);
        assert!(t.contains("| build | 0 | 0 | 0 | 0 | 100 |"), "{t}");
        assert!(t.contains("| sim | 3 | 5 | 1000 | 2 | 40 |"), "{t}");
        assert!(t.contains("| total | 3 | 5 | 1000 | 2 | 140 |"), "{t}");
    }
}
