//! Liberty statement tree -> model. Reads our own files back (write-then-read tests, `compare`,
//! `fit --libs`) and the kit's shipped files as references.

use anyhow::{Context, Result, anyhow};
use std::path::Path;

use super::model::*;
use crate::kit::header::LibertyHeader;
use crate::kit::liberty_tree::{Group, Stmt, parse_file, parse_numbers};

pub fn read_library(path: &Path) -> Result<Library> {
    let tree = parse_file(path)?;
    library_from_tree(&tree).with_context(|| format!("reading {}", path.display()))
}

fn f(g: &Group, name: &str) -> Option<f64> {
    g.attr(name).and_then(|v| v.trim().parse().ok())
}

pub fn library_from_tree(lib: &Group) -> Result<Library> {
    let header = LibertyHeader::from_library(lib)?;
    let comment = lib.attr("comment").map(|c| vec![c.to_string()]).unwrap_or_default();
    let mut cells = Vec::new();
    for c in lib.groups("cell") {
        cells.push(read_cell(c)?);
    }
    Ok(Library {
        name: lib.name().to_string(),
        header,
        comment,
        nom_process: f(lib, "nom_process").unwrap_or(1.0),
        nom_voltage: f(lib, "nom_voltage").ok_or_else(|| anyhow!("no nom_voltage"))?,
        nom_temperature: f(lib, "nom_temperature").ok_or_else(|| anyhow!("no nom_temperature"))?,
        cells,
    })
}

pub fn read_table(kind: &str, g: &Group) -> Result<NamedTable> {
    let nums = |name: &str| -> Result<Vec<f64>> {
        match g.complex(name).and_then(|a| a.first()) {
            Some(s) => parse_numbers(s).map_err(|e| anyhow!("{kind} line {}: {e}", g.line)),
            None => Ok(vec![]),
        }
    };
    let values = g
        .complex("values")
        .ok_or_else(|| anyhow!("{kind} at line {} has no values", g.line))?
        .iter()
        .map(|row| parse_numbers(row).map_err(|e| anyhow!("{kind} line {}: {e}", g.line)))
        .collect::<Result<Vec<_>>>()?;
    let (index_1, index_2) = (nums("index_1")?, nums("index_2")?);
    // the table's shape against its own indices: a short or long row is an error, not a
    // table read with a hole in it
    let bad = |msg: String| Err(anyhow!("{kind} at line {}: {msg}", g.line));
    if !index_2.is_empty() {
        if values.len() != index_1.len() {
            return bad(format!("{} rows, index_1 has {} values", values.len(), index_1.len()));
        }
        if let Some((i, r)) = values.iter().enumerate().find(|(_, r)| r.len() != index_2.len()) {
            return bad(format!("row {i} has {} values, index_2 has {}", r.len(), index_2.len()));
        }
    } else if !index_1.is_empty() {
        let n: usize = values.iter().map(Vec::len).sum();
        if n != index_1.len() {
            return bad(format!("{n} values, index_1 has {}", index_1.len()));
        }
    } else if let Some(r) = values.iter().find(|r| r.len() != values[0].len()) {
        return bad(format!("rows of {} and {} values", values[0].len(), r.len()));
    }
    Ok(NamedTable { kind: kind.to_string(), table: Table { template: g.name().to_string(), index_1, index_2, values } })
}

fn tables(g: &Group) -> Result<Vec<NamedTable>> {
    g.all_groups().filter(|t| t.complex("values").is_some()).map(|t| read_table(&t.kind, t)).collect()
}

/// The statement tree keeps simple values unquoted; the model keeps them as they are written
/// (cell files hold `state_function = '"CLK * int_GATE"'`), so a quoted value is quoted again,
/// or a read-then-write would not parse.
fn as_written(value: &str, quoted: bool) -> String {
    if quoted { format!("\"{value}\"") } else { value.to_string() }
}

fn simple_attrs(g: &Group, skip: &[&str]) -> Vec<(String, String)> {
    g.stmts
        .iter()
        .filter_map(|s| match s {
            Stmt::Simple { name, value, quoted, .. } if !skip.contains(&name.as_str()) => Some((name.clone(), as_written(value, *quoted))),
            _ => None,
        })
        .collect()
}

fn read_cell(c: &Group) -> Result<Cell> {
    let mut cell = Cell {
        name: c.name().to_string(),
        area: f(c, "area").unwrap_or(0.0),
        cell_leakage_power: f(c, "cell_leakage_power"),
        // dont_use, dont_touch, clock_gating_integrated_cell: a library written from this one
        // (liberty-from-fit) must keep them, or the clock gate is no longer one
        attrs: simple_attrs(c, &["area", "cell_leakage_power"]),
        ..Default::default()
    };
    for lp in c.groups("leakage_power") {
        cell.leakage_power.push(LeakageState {
            when: lp.attr("when").unwrap_or("").to_string(),
            value: f(lp, "value").ok_or_else(|| anyhow!("leakage_power without value in {}", cell.name))?,
        });
    }
    for pg in c.groups("pg_pin") {
        cell.pg_pins.push(PgPin {
            name: pg.name().to_string(),
            voltage_name: pg.attr("voltage_name").unwrap_or("").to_string(),
            pg_type: pg.attr("pg_type").unwrap_or("").to_string(),
        });
    }
    for p in c.groups("pin") {
        cell.pins.push(read_pin(p)?);
    }
    for kind in ["ff", "latch", "statetable"] {
        for g in c.groups(kind) {
            cell.storage.push(StorageGroup {
                group: kind.to_string(),
                args: g.args.clone(),
                attrs: simple_attrs(g, &["table"]),
                table: g.attr("table").map(str::to_string),
            });
        }
    }
    if let Some(tc) = c.groups("test_cell").next() {
        cell.test_cell = Some(Box::new(read_cell(tc)?));
    }
    Ok(cell)
}

fn read_pin(p: &Group) -> Result<Pin> {
    let mut pin = Pin {
        name: p.name().to_string(),
        direction: p.attr("direction").unwrap_or("").to_string(),
        function: p.attr("function").map(str::to_string),
        clock: p.attr("clock") == Some("true"),
        capacitance: f(p, "capacitance"),
        rise_capacitance: f(p, "rise_capacitance"),
        fall_capacitance: f(p, "fall_capacitance"),
        max_transition: f(p, "max_transition"),
        max_capacitance: f(p, "max_capacitance"),
        min_capacitance: f(p, "min_capacitance"),
        related_power_pin: p.attr("related_power_pin").map(str::to_string),
        related_ground_pin: p.attr("related_ground_pin").map(str::to_string),
        attrs: simple_attrs(
            p,
            &[
                "direction", "function", "clock", "capacitance", "rise_capacitance", "fall_capacitance",
                "max_transition", "max_capacitance", "min_capacitance", "related_power_pin", "related_ground_pin",
            ],
        ),
        ..Default::default()
    };
    for t in p.groups("timing") {
        pin.timings.push(Timing {
            related_pin: t.attr("related_pin").unwrap_or("").to_string(),
            timing_type: t.attr("timing_type").unwrap_or("combinational").to_string(),
            timing_sense: t.attr("timing_sense").map(str::to_string),
            when: t.attr("when").map(str::to_string),
            sdf_cond: t.attr("sdf_cond").map(str::to_string),
            tables: tables(t)?,
        });
    }
    for ip in p.groups("internal_power") {
        pin.internal_power.push(InternalPower {
            related_pin: ip.attr("related_pin").map(str::to_string),
            when: ip.attr("when").map(str::to_string),
            tables: tables(ip)?,
        });
    }
    Ok(pin)
}
