//! The transistor currents of sg13g2_inv_1 from `templates/energy_device.sp`: on- and off-
//! currents at each (Vdd, T) for the eta fit, and I_ds(V_gs) curves for the slope factor m.

use anyhow::{Result, bail};
use serde::Serialize;
use std::collections::BTreeMap;

use super::{list_num, RunConfig, round_v, rows};
use crate::deck::{render, sp};
use crate::sim::{DeckInputs, DeckJob, RunStats, run_decks};

/// |V_ds| of the slope-factor curves (V): near the minimum-energy supply of the chain.
pub const VDS_M: f64 = 0.25;
/// Gate-voltage range and step of the curves (V).
pub const VG_MAX: f64 = 0.6;
pub const VG_STEP: f64 = 0.005;

#[derive(Debug, Clone, Copy)]
pub struct DeviceCurrents {
    pub vdd: f64,
    pub n_on: f64,
    pub n_off: f64,
    pub p_on: f64,
    pub p_off: f64,
}

impl DeviceCurrents {
    /// The inverter's mean on-current (The limit of dynamic voltage scaling (Zhai et al.), Sec. III.A, eq. 12 uses one I_on for both edges).
    pub fn i_on(&self) -> f64 {
        0.5 * (self.n_on + self.p_on)
    }
    /// The inverter's mean leakage over its two input states.
    pub fn i_leak(&self) -> f64 {
        0.5 * (self.n_off + self.p_off)
    }
}

#[derive(Debug, Clone, Default)]
pub struct DeviceData {
    /// temperature (as key: milli-degrees) -> currents by supply
    pub currents: BTreeMap<i64, Vec<DeviceCurrents>>,
    /// temperature -> (V_gs, I_n, I_p) at |V_ds| = VDS_M
    pub curves: BTreeMap<i64, Vec<(f64, f64, f64)>>,
    pub stats: RunStats,
}

pub fn tkey(t: f64) -> i64 {
    (t * 1000.0).round() as i64
}

impl DeviceData {
    pub fn at(&self, vdd: f64, temp: f64) -> Result<DeviceCurrents> {
        self.currents
            .get(&tkey(temp))
            .and_then(|v| v.iter().find(|c| (c.vdd - vdd).abs() < 1e-6))
            .copied()
            .ok_or_else(|| anyhow::anyhow!("no device currents at {vdd} V, {temp} C"))
    }
    /// (V_gs, mean of the nmos and pmos currents) at |V_ds| = VDS_M.
    pub fn mean_curve(&self, temp: f64) -> Result<Vec<(f64, f64)>> {
        let c = self.curves.get(&tkey(temp)).ok_or_else(|| anyhow::anyhow!("no I(V_gs) curve at {temp} C"))?;
        Ok(c.iter().map(|(v, n, p)| (*v, 0.5 * (n + p))).collect())
    }
}

#[derive(Serialize)]
struct Ctx {
    corner: String,
    cell_netlist: String,
    vdd0: String,
    vdd_list: Vec<String>,
    temp_list: Vec<String>,
    m_temps: Vec<String>,
    vds_m: String,
    vg_max: String,
    vg_step: String,
}

/// Measure the currents at every (supply, temperature) pair given, one deck per temperature.
pub fn measure(cfg: &RunConfig, vdds: &[f64], temps: &[f64]) -> Result<DeviceData> {
    let inputs = DeckInputs::new(cfg.kit.model_files()?)?;
    let mut jobs = Vec::new();
    for &t in temps {
        let ctx = Ctx {
            corner: cfg.corner.name().into(),
            cell_netlist: cfg.kit.stdcell_spice().display().to_string(),
            vdd0: sp(1.2),
            vdd_list: vdds.iter().map(|v| list_num(*v)).collect(),
            temp_list: vdds.iter().map(|_| list_num(t)).collect(),
            m_temps: vec![list_num(t)],
            vds_m: sp(VDS_M),
            vg_max: sp(VG_MAX),
            vg_step: sp(VG_STEP),
        };
        let text = render("energy_device.sp", &ctx)?;
        jobs.push(DeckJob {
            label: format!("energy device sg13g2_inv_1 {} {t} C", cfg.corner),
            key: inputs.key(&text),
            text,
            expected_points: 0,
        });
    }
    let (outs, stats) = run_decks(&cfg.kit, &cfg.cache, &jobs, cfg.jobs, "energy device")?;
    let mut d = DeviceData { stats, ..Default::default() };
    for (o, &t) in outs.iter().zip(temps) {
        let cur: Vec<DeviceCurrents> = rows(o, "I")?
            .iter()
            .map(|r| DeviceCurrents { vdd: round_v(r[1]), n_on: r[3], n_off: r[4], p_on: r[5], p_off: r[6] })
            .collect();
        if cur.len() != vdds.len() {
            bail!("{} of {} device points in {}", cur.len(), vdds.len(), o.deck_path().display());
        }
        let n = rows(o, "N")?;
        let mut p = rows(o, "P")?;
        p.sort_by(|a, b| a[2].total_cmp(&b[2]));
        if n.len() != p.len() || n.len() < 10 {
            bail!("I(V_gs) curves of unequal length ({} nmos, {} pmos) in {}", n.len(), p.len(), o.deck_path().display());
        }
        let mut curve = Vec::new();
        for (a, b) in n.iter().zip(&p) {
            if (a[2] - b[2]).abs() > 1e-6 {
                bail!("I(V_gs) curves on different grids ({} vs {}) in {}", a[2], b[2], o.deck_path().display());
            }
            curve.push((round_v(a[2]), a[3], b[3]));
        }
        d.currents.insert(tkey(t), cur);
        d.curves.insert(tkey(t), curve);
    }
    Ok(d)
}
