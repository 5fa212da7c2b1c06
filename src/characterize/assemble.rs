//! Measurements -> Liberty model: tables in the header's units on the point's own axes,
//! timing groups as the cell file names them, pins with measured capacitance.

use anyhow::{Result, anyhow};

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
        } else {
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
    Ok(Cell {
        name: spec.cell.clone(),
        area,
        attrs: spec.cell_attrs.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
        cell_leakage_power: None,
        leakage_power: vec![],
        pg_pins: vec![
            PgPin { name: "VDD".into(), voltage_name: "VDD".into(), pg_type: "primary_power".into() },
            PgPin { name: "VSS".into(), voltage_name: "VSS".into(), pg_type: "primary_ground".into() },
        ],
        pins,
        storage: spec
            .storage
            .iter()
            .map(|s| StorageGroup {
                group: s.group.clone(),
                args: s.args.clone(),
                attrs: s.attrs.iter().map(|(k, v)| (k.clone(), v.clone())).collect(),
                table: s.table.clone(),
            })
            .collect(),
        test_cell: None,
    })
}

/// The library of one operating point. Its header says where every number came from and
/// whether the point extrapolates the models.
pub fn library(p: &OperatingPoint, h: &LibertyHeader, cells: Vec<Cell>, axes: &Axes, faults: &Faults) -> Library {
    let mut comment = vec![format!(
        "zetherm {}: characterised with ngspice on the kit's cell netlists, cornerMOSlv.lib mos_{}, {} V, {} C. Slew axis: kit index scaled by {:.4}; load axis: kit index.",
        env!("CARGO_PKG_VERSION"),
        p.corner,
        p.vdd,
        p.temp,
        axes.slews[0] / (h.delay_template().map(|t| t.indices[0][0]).unwrap_or(1.0) * h.units.time_s)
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
