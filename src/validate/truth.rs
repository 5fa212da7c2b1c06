//! Each combinational output's `function` in the cell file against a DC truth table of the
//! netlist: every combination of the inputs applied as DC levels (`templates/truth.sp`), the
//! output read from the operating point as 0 (under 10% of Vdd) or 1 (over 90%). Outputs whose
//! function reads stored state (`IQ`) are judged by the sequential checks, not here.

use anyhow::{Result, bail};
use serde::Serialize;
use std::collections::BTreeMap;

use super::check::ArcCheck;
use crate::cell::CellSpec;
use crate::cell::function::parse;
use crate::characterize::Setup;
use crate::deck::stimulus::{node, port_nodes};
use crate::deck::{render, sp};
use crate::kit::netlist::subckt_ports;
use crate::sim::{DeckJob, run_decks};

/// The supply of the truth-table runs: the kit's typical corner (logic is the same everywhere
/// the cell works; one deck per cell, cached across points).
pub const VDD: f64 = 1.2;

#[derive(Serialize)]
struct Level {
    node: String,
    v: String,
}

#[derive(Serialize)]
struct Combo {
    index: usize,
    levels: Vec<Level>,
}

#[derive(Serialize)]
struct TruthCtx {
    cell: String,
    vdd: String,
    cell_netlist: String,
    inputs: Vec<String>,
    ports: Vec<String>,
    combos: Vec<Combo>,
    outputs: Vec<String>,
}

/// The combinational outputs of a cell (function over input pins only) with their functions.
pub fn combinational_outputs(spec: &CellSpec) -> Result<Vec<(String, crate::cell::function::Expr)>> {
    let inputs: Vec<&str> = spec.inputs().map(|p| p.name.as_str()).collect();
    let mut v = Vec::new();
    for o in spec.outputs() {
        let Some(f) = &o.function else { continue };
        let e = parse(f)?;
        if e.vars().iter().all(|x| inputs.contains(&x.as_str())) {
            v.push((o.name.clone(), e));
        }
    }
    Ok(v)
}

/// Rows "function vs DC truth table", one per combinational output of every cell in `specs`.
pub fn truth_rows(specs: &[CellSpec], setup: &Setup, cache: &std::path::Path, jobs: usize) -> Result<Vec<ArcCheck>> {
    let mut work = Vec::new();
    let mut decks = Vec::new();
    for spec in specs {
        let outs = combinational_outputs(spec)?;
        if outs.is_empty() {
            continue;
        }
        let inputs: Vec<String> = spec.inputs().map(|p| p.name.clone()).collect();
        let combos = (0..1usize << inputs.len())
            .map(|k| Combo { index: k, levels: inputs.iter().enumerate().map(|(i, n)| Level { node: node(n), v: sp(if k >> i & 1 == 1 { VDD } else { 0.0 }) }).collect() })
            .collect();
        let ports = subckt_ports(&setup.netlist, &spec.cell)?;
        let ctx = TruthCtx {
            cell: spec.cell.clone(),
            vdd: sp(VDD),
            cell_netlist: setup.netlist.display().to_string(),
            inputs: inputs.iter().map(|n| node(n)).collect(),
            ports: port_nodes(&ports),
            combos,
            outputs: outs.iter().map(|(n, _)| node(n)).collect(),
        };
        let text = render("truth.sp", &ctx)?;
        decks.push(DeckJob { label: format!("truth table {}", spec.cell), key: setup.inputs.key(&text), text, expected_points: 1 << inputs.len() });
        work.push((spec, inputs, outs));
    }
    if decks.is_empty() {
        return Ok(vec![]);
    }
    let (results, _) = run_decks(&setup.kit, cache, &decks, jobs, "truth tables")?;
    let mut rows = Vec::new();
    for ((spec, inputs, outs), r) in work.into_iter().zip(results) {
        let mut levels: BTreeMap<usize, Vec<f64>> = BTreeMap::new();
        for l in r.results.lines() {
            let t: Vec<&str> = l.split_whitespace().collect();
            if t.first() == Some(&"T") && t.len() == 2 + outs.len() {
                let vals: Vec<f64> = t[2..].iter().filter_map(|x| x.parse().ok()).collect();
                if vals.len() == outs.len() {
                    levels.insert(t[1].parse()?, vals);
                }
            }
        }
        if levels.len() != 1 << inputs.len() {
            bail!("truth table of {}: {} of {} input combinations measured; deck {}", spec.cell, levels.len(), 1 << inputs.len(), r.deck_path().display());
        }
        for (k, (name, e)) in outs.iter().enumerate() {
            let mut wrong = Vec::new();
            for (combo, vals) in &levels {
                let assign: BTreeMap<String, bool> = inputs.iter().enumerate().map(|(i, n)| (n.clone(), combo >> i & 1 == 1)).collect();
                let want = e.eval(&assign)?;
                let v = vals[k] / VDD;
                let got = if v < 0.1 { Some(false) } else if v > 0.9 { Some(true) } else { None };
                if got != Some(want) {
                    let a: Vec<String> = inputs.iter().enumerate().map(|(i, n)| format!("{n}={}", combo >> i & 1)).collect();
                    wrong.push(format!("{} gives {:.3} V, function says {}", a.join(" "), vals[k], want as u8));
                }
            }
            rows.push(ArcCheck {
                cell: spec.cell.clone(),
                arc: format!("pin {name}"),
                what: "function".into(),
                reference: "DC truth table",
                figure: if wrong.is_empty() { format!("all {} input combinations agree", levels.len()) } else { wrong.join("; ") },
                tolerance: "every combination".into(),
                pass: wrong.is_empty(),
            });
        }
    }
    Ok(rows)
}
