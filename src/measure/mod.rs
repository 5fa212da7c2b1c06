//! Turns the lines a deck appends to results.txt into measured values, and every failure line
//! into an error that names the cell, arc, operating point, table entry and deck.

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// What a failure refers to, for the message.
pub struct Context<'a> {
    pub cell: &'a str,
    pub arc: &'a str,
    pub deck: &'a Path,
    /// describes point `ipt` (e.g. "tt 1.2 V 25 C")
    pub point: &'a dyn Fn(usize) -> String,
    /// describes entry `ie` of that point (e.g. "slew 0.0186 ns, load 0.001 pF")
    pub entry: &'a dyn Fn(usize, usize) -> String,
}

/// Results of a delay deck: (point, entry) -> numbers on the line (delay, transition per probe).
pub type Rows = BTreeMap<(usize, usize), Vec<f64>>;

fn parse_f(s: &str) -> Result<f64> {
    s.parse::<f64>().map_err(|_| anyhow!("not a number in results: '{s}'"))
}

/// Parse `R <ipt> <ie> v...` lines; `first_entry` is the first `ie` that is a table entry
/// (scout runs come before it). The first `npositive` values are (delay, transition) pairs:
/// a delay may be negative (an output crossing its 50% point before a slow input ramp reaches
/// its own) but never the -1 sentinel a failed `meas` leaves, a transition must be positive;
/// the rest (energies) finite. Any `FAIL` line, a missing entry, or a
/// value out of range is an error.
pub fn parse_rows(text: &str, first_entry: usize, npoints: usize, nentries: usize, npositive: usize, nvalues: usize, ctx: &Context) -> Result<Rows> {
    let mut rows = Rows::new();
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.first() {
            Some(&"R") => {
                let ipt: usize = t[1].parse()?;
                let ie: usize = t[2].parse::<usize>()? - first_entry;
                let vals = t[3..].iter().map(|s| parse_f(s)).collect::<Result<Vec<_>>>()?;
                if vals.len() != nvalues {
                    bail!("{}: results line has {} values, expected {nvalues}: {line}", ctx.deck.display(), vals.len());
                }
                for (k, v) in vals.iter().enumerate() {
                    let delay = k < npositive && k % 2 == 0;
                    let transition = k < npositive && k % 2 == 1;
                    if !v.is_finite() || (delay && *v == -1.0) || (transition && *v <= 0.0) {
                        bail!(
                            "{} {}: measurement failed at {}, {} (value {v}); deck {}",
                            ctx.cell,
                            ctx.arc,
                            (ctx.point)(ipt),
                            (ctx.entry)(ipt, ie),
                            ctx.deck.display()
                        );
                    }
                }
                rows.insert((ipt, ie), vals);
            }
            Some(&"FAIL") => {
                let ipt: usize = t.get(1).and_then(|s| s.parse().ok()).unwrap_or(0);
                let ie: usize = t.get(2).and_then(|s| s.parse().ok()).unwrap_or(0);
                let what = if ie < first_entry {
                    format!("scout run {ie}")
                } else {
                    (ctx.entry)(ipt, ie - first_entry)
                };
                bail!(
                    "{} {}: no converged measurement at {}, {}: the output edge did not complete inside the widest window tried, or the transient did not converge ({}); deck {}",
                    ctx.cell,
                    ctx.arc,
                    (ctx.point)(ipt),
                    what,
                    t[3..].join(" "),
                    ctx.deck.display()
                );
            }
            _ => {}
        }
    }
    for ipt in 0..npoints {
        for ie in 0..nentries {
            if !rows.contains_key(&(ipt, ie)) {
                bail!(
                    "{} {}: no result at {}, {}; deck {}",
                    ctx.cell,
                    ctx.arc,
                    (ctx.point)(ipt),
                    (ctx.entry)(ipt, ie),
                    ctx.deck.display()
                );
            }
        }
    }
    Ok(rows)
}

/// Parse `<tag> <ipt> <case> [<sub>] values...` lines of the static decks (input power `P`,
/// leakage `L`): returns (ipt, case, sub, values); `FAIL` lines are errors naming the deck.
pub fn parse_tagged(text: &str, tag: &str, with_sub: bool, ctx: &Context) -> Result<Vec<(usize, usize, usize, Vec<f64>)>> {
    let mut out = Vec::new();
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.first() {
            Some(x) if *x == tag => {
                let ipt: usize = t[1].parse()?;
                let k: usize = t[2].parse()?;
                let (sub, rest) = if with_sub { (t[3].parse::<usize>()?, &t[4..]) } else { (0, &t[3..]) };
                let vals = rest.iter().map(|s| parse_f(s)).collect::<Result<Vec<_>>>()?;
                if vals.iter().any(|v| !v.is_finite()) {
                    bail!("{} {}: non-finite result at {}: {line}; deck {}", ctx.cell, ctx.arc, (ctx.point)(ipt), ctx.deck.display());
                }
                out.push((ipt, k, sub, vals));
            }
            Some(&"FAIL") => {
                let ipt: usize = t.get(1).and_then(|s| s.parse().ok()).unwrap_or(0);
                let k: usize = t.get(2).and_then(|s| s.parse().ok()).unwrap_or(0);
                bail!(
                    "{} {}: case {k} failed at {}, {}: {}; deck {}",
                    ctx.cell,
                    ctx.arc,
                    (ctx.point)(ipt),
                    (ctx.entry)(ipt, k),
                    t[3..].join(" "),
                    ctx.deck.display()
                );
            }
            _ => {}
        }
    }
    Ok(out)
}

/// Parse `K <ipt> <ie> <x> <steps> <limited>` lines of a constraint deck into per-point
/// entry values; `FAIL` lines (calibration, bracketing, verification, convergence) are errors
/// naming the deck.
pub fn parse_constraints(
    text: &str,
    npoints: usize,
    nentries: usize,
    ctx: &Context,
) -> Result<Vec<Vec<crate::characterize::ConstraintValue>>> {
    let mut out: Vec<Vec<Option<crate::characterize::ConstraintValue>>> = vec![vec![None; nentries]; npoints];
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.first() {
            Some(&"K") if t.len() >= 6 => {
                let ipt: usize = t[1].parse()?;
                let ie: usize = t[2].parse()?;
                let value = parse_f(t[3])?;
                let steps = parse_f(t[4])? as u32;
                let ramp_limited = parse_f(t[5])? != 0.0;
                out[ipt][ie] = Some(crate::characterize::ConstraintValue { value, steps, ramp_limited });
            }
            Some(&"FAIL") => {
                let ipt: usize = t.get(1).and_then(|s| s.parse().ok()).unwrap_or(0);
                let ie: usize = t.get(2).and_then(|s| s.parse().ok()).unwrap_or(0);
                let why = t.get(3).copied().unwrap_or("");
                let reason = match why {
                    "calibration" => "the relaxed (or failing) calibration run never showed the expected output edge",
                    "no_passing_offset_below" => "the search could not bracket its answer: no offset up to the relaxed one passes",
                    "no_failing_offset_above" => "the search could not bracket its answer: every offset down to the floor passes",
                    "calibration_window" => "the relaxed calibration run kept measuring a delay longer than its own slots allow",
                    "nonconvergence" => "a transient did not converge",
                    _ => "the search failed",
                };
                bail!(
                    "{} {}: {reason} at {}, {} ({}); deck {}",
                    ctx.cell,
                    ctx.arc,
                    (ctx.point)(ipt),
                    (ctx.entry)(ipt, ie),
                    t[3..].join(" "),
                    ctx.deck.display()
                );
            }
            _ => {}
        }
    }
    out.into_iter()
        .enumerate()
        .map(|(ipt, row)| {
            row.into_iter()
                .enumerate()
                .map(|(ie, v)| {
                    v.ok_or_else(|| {
                        anyhow!("{} {}: no result at {}, {}; deck {}", ctx.cell, ctx.arc, (ctx.point)(ipt), (ctx.entry)(ipt, ie), ctx.deck.display())
                    })
                })
                .collect()
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ctx<'a>(p: &'a dyn Fn(usize) -> String, e: &'a dyn Fn(usize, usize) -> String) -> Context<'a> {
        Context { cell: "sg13g2_dfrbpq_1", arc: "clk_q_rise", deck: Path::new("/tmp/x/deck.sp"), point: p, entry: e }
    }

    #[test]
    fn reads_rows_and_rejects_failures() {
        let p = |i: usize| format!("point {i}");
        let e = |_: usize, j: usize| format!("entry {j}");
        let ok = "R 0 3 1.5E-10 2E-11\nR 0 4 2E-10 3E-11\nDONE\n";
        let r = parse_rows(ok, 3, 1, 2, 2, 2, &ctx(&p, &e)).unwrap();
        assert_eq!(r[&(0, 1)], vec![2e-10, 3e-11]);
        let fail = "R 0 3 1.5E-10 2E-11\nFAIL 0 4 tstop=1e-9 tend=1e-9\nDONE\n";
        let msg = parse_rows(fail, 3, 1, 2, 2, 2, &ctx(&p, &e)).unwrap_err().to_string();
        assert!(msg.contains("sg13g2_dfrbpq_1") && msg.contains("clk_q_rise") && msg.contains("entry 1") && msg.contains("/tmp/x/deck.sp"), "{msg}");
        // the sentinel value a failed meas leaves must never pass as a measurement
        let sentinel = "R 0 3 -1 2E-11\nR 0 4 2E-10 3E-11\nDONE\n";
        assert!(parse_rows(sentinel, 3, 1, 2, 2, 2, &ctx(&p, &e)).is_err());
        // a negative delay is a measurement; a transition must be positive
        let negative = "R 0 3 -5.0E-10 2E-11\nR 0 4 2E-10 3E-11\nDONE\n";
        assert_eq!(parse_rows(negative, 3, 1, 2, 2, 2, &ctx(&p, &e)).unwrap()[&(0, 0)], vec![-5e-10, 2e-11]);
        let no_transition = "R 0 3 1.5E-10 -2E-11\nR 0 4 2E-10 3E-11\nDONE\n";
        assert!(parse_rows(no_transition, 3, 1, 2, 2, 2, &ctx(&p, &e)).is_err());
        let missing = "R 0 3 1E-10 2E-11\nDONE\n";
        assert!(parse_rows(missing, 3, 1, 2, 2, 2, &ctx(&p, &e)).unwrap_err().to_string().contains("no result"));
    }
}
