//! Measurements -> Liberty model: tables in the header's units on the point's own axes,
//! timing groups as the cell file names them, pins with measured capacitance.

use anyhow::{Result, anyhow, bail};

use super::{Axes, CellResults, Faults};
use crate::cell::{CellSpec, split_ref};
use crate::kit::header::LibertyHeader;
use crate::liberty::*;
use crate::point::OperatingPoint;

/// A slew x load table from per-entry values (entry = slew index * nloads + load index).
pub fn delay_table(template: &str, axes: &Axes, h: &LibertyHeader, values: impl Fn(usize) -> f64) -> Table {
    let nl = axes.loads.len();
    Table {
        template: template.to_string(),
        index_1: axes.slews.iter().map(|s| s / h.units.time_s).collect(),
        index_2: axes.loads.iter().map(|l| l / h.units.cap_f).collect(),
        values: (0..axes.slews.len()).map(|i| (0..nl).map(|j| values(i * nl + j)).collect()).collect(),
    }
}

pub fn cell(spec: &CellSpec, r: &CellResults, axes: &Axes, h: &LibertyHeader, area: f64) -> Result<Cell> {
    let tpl = h.delay_template()?.name.clone();
    let max_slew = axes.slews.iter().cloned().fold(0.0, f64::max) / h.units.time_s;
    let min_load = axes.loads.iter().cloned().fold(f64::INFINITY, f64::min) / h.units.cap_f;
    let max_load = axes.loads.iter().cloned().fold(0.0, f64::max) / h.units.cap_f;
    let mut pins = Vec::new();
    let mut power_groups: Vec<(String, InternalPower)> = Vec::new();
    for ps in &spec.pins {
        let mut pin = Pin {
            name: ps.name.clone(),
            direction: ps.direction.clone(),
            function: ps.function.clone(),
            clock: ps.clock,
            related_power_pin: Some("VDD".into()),
            related_ground_pin: Some("VSS".into()),
            attrs: ps.attrs.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
            ..Default::default()
        };
        if ps.direction == "input" {
            let (cr, cf) = r.capacitance.get(&ps.name).ok_or_else(|| anyhow!("{}: no capacitance for {}", spec.cell, ps.name))?;
            let (cr, cf) = (cr / h.units.cap_f, cf / h.units.cap_f);
            pin.capacitance = Some(0.5 * (cr + cf));
            pin.rise_capacitance = Some(cr);
            pin.fall_capacitance = Some(cf);
            pin.max_transition = Some(max_slew);
        } else if ps.direction == "output" {
            pin.min_capacitance = Some(min_load);
            pin.max_capacitance = Some(max_load);
        }
        for t in spec.timing.iter().filter(|t| t.pin == ps.name) {
            let mut tables = Vec::new();
            for (r_ref, delay_kind, trans_kind) in
                [(&t.cell_rise, "cell_rise", "rise_transition"), (&t.cell_fall, "cell_fall", "fall_transition")]
            {
                let Some(rf) = r_ref else { continue };
                let (st, probe) = split_ref(rf)?;
                let stim = spec.stimulus(st)?;
                let k = stim.probes.iter().position(|p| p.pin == probe).unwrap();
                let vals = r.delay.get(st).ok_or_else(|| anyhow!("{}: no results for stimulus {st}", spec.cell))?;
                tables.push(NamedTable {
                    kind: delay_kind.into(),
                    table: delay_table(&tpl, axes, h, |e| vals[e][2 * k] / h.units.time_s),
                });
                tables.push(NamedTable {
                    kind: trans_kind.into(),
                    table: delay_table(&tpl, axes, h, |e| vals[e][2 * k + 1] / h.units.time_s),
                });
            }
            for (c_ref, kind) in [(&t.rise_constraint, "rise_constraint"), (&t.fall_constraint, "fall_constraint")] {
                let Some(name) = c_ref else { continue };
                let c = spec.constraint(name)?;
                let vals = r.constraint.get(name).ok_or_else(|| anyhow!("{}: no results for constraint {name}", spec.cell))?;
                let idx: Vec<f64> = axes.constraint_slews.iter().map(|s| s / h.units.time_s).collect();
                let table = if c.same_pin()? {
                    Table {
                        template: h.mpw_template()?.name.clone(),
                        index_1: idx.clone(),
                        index_2: vec![],
                        values: vec![vals.iter().map(|v| v.value / h.units.time_s).collect()],
                    }
                } else {
                    let n = idx.len();
                    Table {
                        template: h.constraint_template()?.name.clone(),
                        index_1: idx.clone(),
                        index_2: idx.clone(),
                        values: (0..n).map(|i| (0..n).map(|j| vals[i * n + j].value / h.units.time_s).collect()).collect(),
                    }
                };
                tables.push(NamedTable { kind: kind.into(), table });
            }
            // output internal power of this arc's events, shared equally among the outputs
            // the stimulus moves (a timing tool adds the groups of every pin that switches)
            if t.cell_rise.is_some() || t.cell_fall.is_some() {
                let ptpl = h.power_template()?.name.clone();
                let mut ptables = Vec::new();
                for (r_ref, kind) in [(&t.cell_rise, "rise_power"), (&t.cell_fall, "fall_power")] {
                    let table = match r_ref {
                        Some(rf) => {
                            let (st, _) = split_ref(rf)?;
                            let stim = spec.stimulus(st)?;
                            let vals = &r.delay[st];
                            let share = stim.probes.len() as f64;
                            delay_table(&ptpl, axes, h, |e| vals[e][2 * stim.probes.len()] / share / h.units.energy_j())
                        }
                        None => Table::scalar(0.0),
                    };
                    ptables.push(NamedTable { kind: kind.into(), table });
                }
                power_groups.push((ps.name.clone(), InternalPower { related_pin: Some(t.related_pin.clone()), when: t.when.clone(), tables: ptables }));
            }
            pin.timings.push(Timing {
                related_pin: t.related_pin.clone(),
                timing_type: t.timing_type.clone(),
                timing_sense: t.timing_sense.clone(),
                when: t.when.clone(),
                sdf_cond: t.sdf_cond.clone(),
                tables,
            });
        }
        pins.push(pin);
    }
    // one group per (related pin, when): a latch's RESET_B clear (Q falls) and preset (Q
    // rises) arcs each give one edge of the same group; two groups with one related pin would
    // leave a reader (and the fit, which keys groups so) to pick one of them
    for (pin, g) in power_groups {
        let groups = &mut pins.iter_mut().find(|p| p.name == pin).unwrap().internal_power;
        match groups.iter_mut().find(|o| o.related_pin == g.related_pin && o.when == g.when) {
            Some(o) => {
                let zero = |t: &Table| t.is_scalar() && t.values[0][0] == 0.0;
                for nt in g.tables {
                    match o.tables.iter_mut().find(|x| x.kind == nt.kind) {
                        Some(x) if zero(&x.table) => *x = nt,
                        Some(_) if zero(&nt.table) => {}
                        Some(_) => bail!("{}: two measured {} tables for pin {pin} related {:?}", spec.cell, nt.kind, g.related_pin),
                        None => o.tables.push(nt),
                    }
                }
            }
            None => groups.push(g),
        }
    }
    input_power(spec, r, axes, h, &mut pins)?;
    let leakage: Vec<LeakageState> = spec
        .leakage
        .iter()
        .enumerate()
        .map(|(k, c)| {
            r.leakage
                .get(&k)
                .map(|w| LeakageState { when: c.when.clone(), value: w / h.units.leakage_power_w })
                .ok_or_else(|| anyhow!("{}: no leakage for state {}", spec.cell, c.when))
        })
        .collect::<Result<_>>()?;
    let mean_leak = if leakage.is_empty() { None } else { Some(leakage.iter().map(|l| l.value).sum::<f64>() / leakage.len() as f64) };
    Ok(Cell {
        name: spec.cell.clone(),
        area,
        attrs: spec.cell_attrs.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
        // the mean over the reachable states, each equally likely
        cell_leakage_power: mean_leak,
        leakage_power: leakage,
        pg_pins: vec![
            PgPin { name: "VDD".into(), voltage_name: "VDD".into(), pg_type: "primary_power".into() },
            PgPin { name: "VSS".into(), voltage_name: "VSS".into(), pg_type: "primary_ground".into() },
        ],
        pins,
        storage: storage_groups(&spec.storage),
        test_cell: spec.test_cell.as_ref().map(|tc| {
            Box::new(Cell {
                name: String::new(),
                pins: tc
                    .pins
                    .iter()
                    .map(|ps| Pin {
                        name: ps.name.clone(),
                        direction: ps.direction.clone(),
                        function: ps.function.clone(),
                        attrs: ps.attrs.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
                        ..Default::default()
                    })
                    .collect(),
                storage: storage_groups(&tc.storage),
                ..Default::default()
            })
        }),
    })
}

fn storage_groups(specs: &[crate::cell::StorageSpec]) -> Vec<StorageGroup> {
    specs
        .iter()
        .map(|s| StorageGroup {
            group: s.group.clone(),
            args: s.args.clone(),
            attrs: s.attrs.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
            table: s.table.clone(),
        })
        .collect()
}

/// The library of one operating point. Its header says where every number came from and
/// whether the point extrapolates the models.
pub fn library(p: &OperatingPoint, h: &LibertyHeader, cells: Vec<Cell>, slew_scales: &[String], faults: &Faults) -> Library {
    let mut comment = vec![format!(
        "zetherm {}: characterised with ngspice on the kit's cell netlists, cornerMOSlv.lib mos_{}, {} V, {} C. Load axes: the kit's. Slew axes (delay and constraint): the kit's index times each cell's own output-transition ratio against tt 1.2 V 25 C at its middle table entry (1 at the kit's corners): {}.",
        env!("CARGO_PKG_VERSION"),
        p.corner,
        p.vdd,
        p.temp,
        slew_scales.join(", ")
    )];
    for n in p.extrapolation_notes() {
        comment.push(format!("EXTRAPOLATED: {n}"));
    }
    if *faults != Faults::default() {
        comment.push(format!("PLANTED FAULT: {faults:?}"));
    }
    Library {
        name: p.library_name(),
        header: h.clone(),
        comment: vec![comment.join(" ")],
        nom_process: 1.0,
        nom_voltage: p.vdd,
        nom_temperature: p.temp,
        cells,
    }
}

/// Input pins' internal power: one group per `[[input_power]]` case (rise_power/fall_power over
/// input slew; the edge that moves an output is 0 here, its energy being in the output's
/// group). No unconditioned group: OpenSTA adds every group of an input pin weighted by the
/// probability of its `when`, and one without `when` at probability 1, on top of the others
/// (the mean of the measured states written there put report_power of scan_regs at +56.6%
/// against a transistor-level run of the same vectors, 51.4 of its 102.1 uW); a state no `when`
/// names draws nothing on its own pin, every edge there moving an output (the cell files name
/// every state in which an edge of the pin moves none).
fn input_power(spec: &CellSpec, r: &CellResults, axes: &Axes, h: &LibertyHeader, pins: &mut [Pin]) -> Result<()> {
    let tpl = h.passive_power_template()?.name.clone();
    let idx: Vec<f64> = axes.slews.iter().map(|s| s / h.units.time_s).collect();
    let row = |v: Vec<f64>| Table { template: tpl.clone(), index_1: idx.clone(), index_2: vec![], values: vec![v] };
    for pin in pins.iter_mut().filter(|p| p.direction == "input") {
        for (k, c) in spec.input_power.iter().enumerate().filter(|(_, c)| c.pin == pin.name) {
            let vals = r.input_power.get(&k).ok_or_else(|| anyhow!("{}: no input power for {} when {}", spec.cell, c.pin, c.when))?;
            let mut tables = Vec::new();
            for (e, kind) in [(0usize, "rise_power"), (1usize, "fall_power")] {
                let edge = if e == 0 { "rise" } else { "fall" };
                if c.switching.as_deref() == Some(edge) {
                    tables.push(NamedTable { kind: kind.into(), table: Table::scalar(0.0) });
                    continue;
                }
                let v: Vec<f64> = vals.iter().map(|x| (if e == 0 { x.0 } else { x.1 }) / h.units.energy_j()).collect();
                tables.push(NamedTable { kind: kind.into(), table: row(v) });
            }
            pin.internal_power.push(InternalPower { related_pin: None, when: Some(c.when.clone()), tables });
        }
    }
    Ok(())
}
