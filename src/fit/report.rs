//! Markdown, CSV and histograms for `fit` (residuals, inversion voltages) and `verify` (fit
//! against direct runs, next to the derating baselines and the kit comparison).

use anyhow::Result;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::data::{Class, Pos};
use super::derate::Method;
use super::lsq::MAX_INTERPOLATION_EXCESS;
use super::plot::histogram;
use super::train::{FitFile, residual_summary};
use super::verify::{EntryError, Verification, tol_rel};
use crate::point::OperatingPoint;
use crate::validate::compare::median;

pub fn slug(s: &str) -> String {
    let mut o: String = s.chars().map(|c| if c.is_ascii_alphanumeric() { c.to_ascii_lowercase() } else { '_' }).collect();
    while o.contains("__") {
        o = o.replace("__", "_");
    }
    o.trim_matches('_').to_string()
}

fn pct(x: f64) -> String {
    if x.is_finite() { format!("{:.2}%", 100.0 * x) } else { "n/a".into() }
}

pub fn fit_markdown(f: &FitFile, fit_path: &Path) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "# Fit {}\n", fit_path.display());
    for c in &f.corners {
        let _ = writeln!(
            s,
            "## Corner {}\n\n{} training points, {:.2}-{:.2} V, {}-{} C; drive model with {} device(s). Residuals relative to each \
             entry (delay, transition, slew axis) or to the table's mean |value| (constraint, power).\n",
            c.corner,
            c.points.len(),
            c.vdd_range.0,
            c.vdd_range.1,
            c.temp_range.0,
            c.temp_range.1,
            c.devices
        );
        let _ = writeln!(s, "| class | numbers | rms residual | worst residual |\n|---|---|---|---|");
        for (class, n, rms, worst) in residual_summary(c) {
            let _ = writeln!(s, "| {} | {n} | {} | {} |", class.name(), pct(rms), pct(worst));
        }
        let mut stops: BTreeMap<String, usize> = BTreeMap::new();
        for n in &c.numbers {
            *stops.entry(n.report.stop.clone()).or_default() += 1;
        }
        let _ = writeln!(s, "\nWhy the solver stopped:\n");
        for (k, n) in stops {
            let _ = writeln!(s, "- {k}: {n}");
        }
        if c.numbers.iter().any(|n| n.id.class == Class::Constraint) {
            let strays: Vec<f64> = c.numbers.iter().map(|n| n.report.stray).filter(|x| *x > MAX_INTERPOLATION_EXCESS).collect();
            let _ = writeln!(
                s,
                "\nConstraint fits are kept only if they stay between their training values (midpoints of neighbouring training points and grid-cell centres, within half the local spread plus {} of the scale; `src/fit/lsq.rs`): {} numbers found no such solution and keep the one that strays least{}.",
                pct(MAX_INTERPOLATION_EXCESS),
                strays.len(),
                if strays.is_empty() { String::new() } else { format!(" (worst {})", pct(worst_of(&strays))) }
            );
        }
        let mut worst: Vec<_> = c.numbers.iter().filter(|n| matches!(n.id.pos, Pos::Value(..))).collect();
        worst.sort_by(|a, b| b.report.max.partial_cmp(&a.report.max).unwrap());
        let _ = writeln!(s, "\nLargest residuals:\n\n| number | rms | worst |\n|---|---|---|");
        for n in worst.iter().take(8) {
            let _ = writeln!(s, "| {} | {} | {} |", n.id, pct(n.report.rms), pct(n.report.max));
        }
        let _ = writeln!(s);
    }
    s
}

fn judged_metric(e: &EntryError) -> String {
    match e.class {
        Class::Constraint => format!("{:.2} ps", e.err),
        _ => pct(e.err),
    }
}

struct Agg {
    n: usize,
    abs: Vec<f64>,
    worst: Option<EntryError>,
    base: BTreeMap<Method, Vec<f64>>,
}

fn aggregate<'a>(entries: impl Iterator<Item = &'a EntryError>, key: impl Fn(&EntryError) -> String) -> BTreeMap<String, Agg> {
    let mut m: BTreeMap<String, Agg> = BTreeMap::new();
    for e in entries {
        let a = m.entry(key(e)).or_insert(Agg { n: 0, abs: vec![], worst: None, base: BTreeMap::new() });
        a.n += 1;
        a.abs.push(e.err.abs());
        if a.worst.as_ref().is_none_or(|w| e.err.abs() > w.err.abs()) {
            a.worst = Some(e.clone());
        }
        for (mth, _, be) in &e.baselines {
            a.base.entry(*mth).or_default().push(if be.is_finite() { be.abs() } else { f64::INFINITY });
        }
    }
    m
}

fn worst_of(v: &[f64]) -> f64 {
    v.iter().cloned().fold(0.0, f64::max)
}

fn pos_txt(p: &Pos) -> String {
    match p {
        Pos::Value(i, j) => format!("[{i}][{j}]"),
        Pos::Index1(i) => format!("index_1[{i}]"),
        Pos::Index2(j) => format!("index_2[{j}]"),
        Pos::Scalar => String::new(),
    }
}

/// Kit comparison entries: (point, cell, arc, kind, relative error).
pub type KitEntries = Vec<(OperatingPoint, String, String, String, f64)>;

/// Write verify.md, verify.csv and the histograms into `dir`. Returns the Markdown path.
pub fn write_verify(v: &Verification, kit: &KitEntries, fit_path: &Path, dir: &Path) -> Result<PathBuf> {
    let plots = dir.join("plots");
    let corner = v.corner;
    let mut links: Vec<(String, PathBuf)> = Vec::new();
    let timing: Vec<&EntryError> = v.entries.iter().filter(|e| matches!(e.class, Class::Delay | Class::Transition)).collect();
    let mut plot = |name: String, title: String, vals: Vec<f64>| -> Result<()> {
        let p = histogram(&plots.join(&name), &title, "error (%)", &vals)?;
        if let Some(svg) = p.into_iter().find(|p| p.extension().is_some_and(|e| e == "svg")) {
            links.push((title, svg));
        }
        Ok(())
    };
    // fit against direct: per corner and per arc
    plot(
        format!("fit_vs_direct_{corner}"),
        format!("fit vs direct, corner {corner}: delay and transition, {} entries", timing.len()),
        timing.iter().map(|e| 100.0 * e.err).collect(),
    )?;
    let arcs: BTreeMap<(String, String), Vec<f64>> = timing.iter().fold(BTreeMap::new(), |mut m, e| {
        m.entry((e.cell.clone(), e.group.clone())).or_insert_with(Vec::new).push(100.0 * e.err);
        m
    });
    for ((cell, arc), vals) in &arcs {
        plot(format!("fit_vs_direct_{corner}_{}", slug(&format!("{cell} {arc}"))), format!("fit vs direct, {cell} {arc} ({corner})"), vals.clone())?;
    }
    let cons: Vec<&EntryError> = v.entries.iter().filter(|e| e.class == Class::Constraint).collect();
    if !cons.is_empty() {
        plot(
            format!("constraints_vs_direct_{corner}"),
            format!("fit vs direct, corner {corner}: constraints, error in % of each entry's bound"),
            cons.iter().map(|e| 100.0 * e.err / e.allowed_ps()).collect(),
        )?;
    }
    for m in Method::ALL {
        let vals: Vec<f64> = timing
            .iter()
            .flat_map(|e| e.baselines.iter().filter(|b| b.0 == m).map(|b| 100.0 * b.2))
            .filter(|x| x.is_finite())
            .collect();
        plot(format!("{}_vs_direct_{corner}", m.short()), format!("{} vs direct, corner {corner}", m.name()), vals)?;
    }
    // the kit comparison, per corner and per arc
    let kit_by_corner: BTreeMap<String, Vec<f64>> = kit.iter().fold(BTreeMap::new(), |mut m, e| {
        m.entry(e.0.library_name()).or_insert_with(Vec::new).push(100.0 * e.4);
        m
    });
    for (lib, vals) in &kit_by_corner {
        plot(format!("kit_{}", slug(lib)), format!("{lib} vs the kit, delay and transition"), vals.clone())?;
    }
    let kit_by_arc: BTreeMap<(String, String, String), Vec<f64>> = kit.iter().fold(BTreeMap::new(), |mut m, e| {
        m.entry((e.0.library_name(), e.1.clone(), e.2.clone())).or_insert_with(Vec::new).push(100.0 * e.4);
        m
    });
    for ((lib, cell, arc), vals) in &kit_by_arc {
        plot(format!("kit_{}_{}", slug(lib), slug(&format!("{cell} {arc}"))), format!("{cell} {arc} vs the kit ({lib})"), vals.clone())?;
    }

    let mut s = String::new();
    let pass = v.passed();
    let worst_t = timing.iter().map(|e| e.err.abs()).fold(0.0, f64::max);
    let _ = writeln!(s, "# Fit against direct characterisation, corner {corner}\n");
    let _ = writeln!(
        s,
        "Fit: `{}`. Unseen points ({}): {}. Direct runs: {}.\n",
        fit_path.display(),
        v.points.len(),
        v.points.iter().map(|(a, b)| format!("({a} V, {b} C)")).collect::<Vec<_>>().join(", "),
        match &v.direct_from {
            Some(d) => format!("`zetherm characterize` at each point on its own, read from `{}`", d.display()),
            None => format!("`zetherm::characterize::run` at each point on its own, {:.0} s wall", v.wall_characterize_s),
        }
    );
    let _ = writeln!(
        s,
        "**{}**: {}; {} of {} constraint entries outside their bound.{}\n",
        if pass { "PASS" } else { "FAIL" },
        if timing.is_empty() {
            "no delay or transition entries compared (a constraints-only fit)".to_string()
        } else {
            format!("worst |error| over {} delay and transition entries {} (limit {})", timing.len(), pct(worst_t), pct(tol_rel()))
        },
        cons.iter().filter(|e| e.judged() == Some(false)).count(),
        cons.len(),
        if v.unmatched.is_empty() { String::new() } else { format!(" {} tables on one side only (listed below).", v.unmatched.len()) }
    );
    let _ = writeln!(
        s,
        "Baselines, from the kit's shipped tables read at run time ({}): **{}** and **{}** (see `src/fit/derate.rs`).\n",
        v.kit_files.iter().map(|f| format!("`{}`", Path::new(f).file_name().unwrap_or_default().to_string_lossy())).collect::<Vec<_>>().join(", "),
        Method::KFactor.name(),
        Method::CornerPlane.name()
    );
    let _ = writeln!(s, "## Delay and transition, per arc and table\n");
    let _ = writeln!(s, "| cell | arc | table | entries | ours: median | ours: worst | worst at | k-factor: median | k-factor: worst | corner interp.: median | corner interp.: worst |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|---|---|");
    let agg = aggregate(timing.iter().copied(), |e| format!("{}\t{}\t{}", e.cell, e.group, e.kind));
    for (k, a) in &agg {
        let w = a.worst.as_ref().unwrap();
        let parts: Vec<&str> = k.split('\t').collect();
        let b = |m: Method| {
            a.base.get(&m).map(|v| (pct(median(&mut v.clone())), pct(worst_of(v)))).unwrap_or(("n/a".into(), "n/a".into()))
        };
        let (km, kw) = b(Method::KFactor);
        let (cm, cw) = b(Method::CornerPlane);
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {} | {} | {} V {} C {} | {km} | {kw} | {cm} | {cw} |",
            parts[0],
            parts[1],
            parts[2],
            a.n,
            pct(median(&mut a.abs.clone())),
            pct(worst_of(&a.abs)),
            w.vdd,
            w.temp,
            pos_txt(&w.pos)
        );
    }
    let _ = writeln!(s, "\n## Per point (delay and transition)\n");
    let _ = writeln!(s, "| point | ours: worst | k-factor: worst | k-factor: median | corner interp.: worst | corner interp.: median |\n|---|---|---|---|---|---|");
    let per_pt = aggregate(timing.iter().copied(), |e| format!("{:08.3} V {:+07.1} C", e.vdd, e.temp));
    for (k, a) in &per_pt {
        let bw = |m: Method| a.base.get(&m).map(|v| (pct(worst_of(v)), pct(median(&mut v.clone())))).unwrap_or(("n/a".into(), "n/a".into()));
        let (kw, km) = bw(Method::KFactor);
        let (cw, cm) = bw(Method::CornerPlane);
        let _ = writeln!(s, "| {} | {} | {kw} | {km} | {cw} | {cm} |", k.trim_start_matches('0'), pct(worst_of(&a.abs)));
    }
    if !cons.is_empty() {
        let l = crate::spec::limits();
        let (worst, times, floor, frac, cq) = (
            &l.verify.unseen_worst.text,
            &l.verify.constraint_resolution_multiple.text,
            &l.constraint.bisection_floor_ps.text,
            &l.constraint.bisection_fraction.text,
            &l.verify.constraint_clock_to_output.text,
        );
        let _ = writeln!(
            s,
            "\n## Constraints (absolute error, ps)\n\nA constraint entry passes when |fit - direct| is at most the largest of {worst} of the direct \
             value, {times} the deck's bisection resolution at that point (`templates/constraint.sp` closes the bracket at \
             max({floor} x d/100 ps, {frac} of the value), d the point's clock-to-output delay; the direct run and each training run \
             carry up to one resolution each), and {cq} of the cell's clock-to-output delay at the point when the direct run \
             holds it (a setup or hold error of e ps moves a path's slack as a clock-to-output error of e ps does, and those \
             are held to {worst}; see docs/fit.md).\n"
        );
        let _ = writeln!(s, "| cell | arc | table | entries | worst |error| | its bound | failing entries | k-factor: worst | corner interp.: worst |\n|---|---|---|---|---|---|---|---|---|");
        let agg = aggregate(cons.iter().copied(), |e| format!("{}\t{}\t{}", e.cell, e.group, e.kind));
        for (k, a) in &agg {
            let parts: Vec<&str> = k.split('\t').collect();
            let w = a.worst.as_ref().unwrap();
            let fails = cons.iter().filter(|e| format!("{}\t{}\t{}", e.cell, e.group, e.kind) == *k && e.judged() == Some(false)).count();
            let bw = |m: Method| a.base.get(&m).map(|v| format!("{:.1} ps", worst_of(v))).unwrap_or("n/a".into());
            let _ = writeln!(
                s,
                "| {} | {} | {} | {} | {} | {:.2} ps | {fails} | {} | {} |",
                parts[0],
                parts[1],
                parts[2],
                a.n,
                judged_metric(w),
                w.allowed_ps(),
                bw(Method::KFactor),
                bw(Method::CornerPlane)
            );
        }
    }
    if !cons.is_empty() {
        // per point: how many entries miss, how large the errors and the bounds are
        let _ = writeln!(
            s,
            "\n### Constraints per point\n\nWhere an independent search of the point was given (`--independent-from`), each entry is also allowed the two references' difference (`repeat`); the column before it counts the entries outside the bound without it.\n\n| point | entries | outside bound without repeat | outside bound | worst |error| (ps) | median |error| (ps) | median bound (ps) | median repeat (ps) | worst repeat (ps) |\n|---|---|---|---|---|---|---|---|---|"
        );
        for &(pv, pt) in &v.points {
            let at: Vec<&&EntryError> = cons.iter().filter(|e| e.vdd == pv && e.temp == pt).collect();
            let mut errs: Vec<f64> = at.iter().map(|e| e.err.abs()).collect();
            let mut bounds: Vec<f64> = at.iter().map(|e| e.allowed_ps()).collect();
            let mut reps: Vec<f64> = at.iter().filter_map(|e| e.repeat).collect();
            let own = at.iter().filter(|e| e.err.abs() > e.own_allowed_ps()).count();
            let rw = if reps.is_empty() { "-".to_string() } else { format!("{:.1}", worst_of(&reps)) };
            let rm = if reps.is_empty() { "-".to_string() } else { format!("{:.1}", median(&mut reps)) };
            let _ = writeln!(
                s,
                "| {pv} V {pt} C | {} | {own} | {} | {:.1} | {:.1} | {:.1} | {rm} | {rw} |",
                at.len(),
                at.iter().filter(|e| e.judged() == Some(false)).count(),
                worst_of(&errs),
                median(&mut errs),
                median(&mut bounds)
            );
        }
        let out: Vec<&&EntryError> = cons.iter().filter(|e| e.judged() == Some(false)).collect();
        if !out.is_empty() {
            let _ = writeln!(s, "\n### Constraint entries outside their bound\n\n| point | cell | arc | table | entry | direct (ps) | fit (ps) | error (ps) | bound (ps) | repeat (ps) |\n|---|---|---|---|---|---|---|---|---|---|");
            for e in out {
                let _ = writeln!(
                    s,
                    "| {} V {} C | {} | {} | {} | {} | {:.1} | {:.1} | {:.1} | {:.1} | {} |",
                    e.vdd,
                    e.temp,
                    e.cell,
                    e.group,
                    e.kind,
                    pos_txt(&e.pos),
                    e.direct,
                    e.fit,
                    e.err,
                    e.allowed_ps(),
                    e.repeat.map(|r| format!("{r:.1}")).unwrap_or("-".into())
                );
            }
        }
    }
    let other: Vec<&EntryError> = v.entries.iter().filter(|e| !matches!(e.class, Class::Delay | Class::Transition | Class::Constraint)).collect();
    if !other.is_empty() {
        let _ = writeln!(s, "\n## Other numbers (reported, not judged)\n\n| class | numbers | median |error| | worst |error| |\n|---|---|---|---|");
        let agg = aggregate(other.iter().copied(), |e| e.class.name().to_string());
        for (k, a) in &agg {
            let _ = writeln!(s, "| {k} | {} | {} | {} |", a.n, pct(median(&mut a.abs.clone())), pct(worst_of(&a.abs)));
        }
    }
    if !kit.is_empty() {
        let _ = writeln!(s, "\n## Our training libraries at the kit's corners, against the kit\n\n| library | entries | median |error| | worst |error| |\n|---|---|---|---|");
        for (lib, vals) in &kit_by_corner {
            let mut a: Vec<f64> = vals.iter().map(|x| x.abs() / 100.0).collect();
            let _ = writeln!(s, "| {lib} | {} | {} | {} |", a.len(), pct(median(&mut a)), pct(worst_of(&a)));
        }
    }
    if !v.unmatched.is_empty() {
        let _ = writeln!(s, "\n## Tables on one side only\n");
        for u in &v.unmatched {
            let _ = writeln!(s, "- {u}");
        }
    }
    let _ = writeln!(s, "\n## Histograms\n");
    for (title, p) in &links {
        let rel = p.strip_prefix(dir).unwrap_or(p);
        let _ = writeln!(s, "- [{title}]({}) ([PNG]({}))", rel.display(), rel.with_extension("png").display());
    }
    let md = dir.join("verify.md");
    crate::liberty::write::write_atomic(&md, &s)?;
    let mut c = String::from("vdd,temp,cell,arc,table,class,entry,direct,fit,error,bound_ps,kfactor,kfactor_error,corners,corners_error\n");
    for e in &v.entries {
        let b = |m: Method| e.baselines.iter().find(|b| b.0 == m).map(|b| (format!("{:.6e}", b.1), format!("{:.6}", b.2))).unwrap_or_default();
        let (kv, ke) = b(Method::KFactor);
        let (cv, ce) = b(Method::CornerPlane);
        let _ = writeln!(
            c,
            "{},{},{},\"{}\",{},{},{},{:.6e},{:.6e},{:.6},{},{kv},{ke},{cv},{ce}",
            e.vdd,
            e.temp,
            e.cell,
            e.group,
            e.kind,
            e.class.name(),
            pos_txt(&e.pos),
            e.direct,
            e.fit,
            e.err,
            e.bound.map(|b| format!("{b:.3}")).unwrap_or_default()
        );
    }
    crate::liberty::write::write_atomic(&dir.join("verify.csv"), &c)?;
    Ok(md)
}
