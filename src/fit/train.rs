//! `zetherm fit`: one model per number of the Liberty files (every table entry at its index
//! position (i, j), every axis value, capacitance and leakage) per process corner, written
//! to FIT.json.

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::data::{Class, CornerData, NumberId, Pos, load_dir};
use super::lsq::{FitReport, MAX_INTERPOLATION_EXCESS, Sample, fit_drive_from, fit_drive_guarded, fit_linear, interpolation_excess};
use super::model::{Device, LinearBasis, Model};
use crate::liberty::Library;
use crate::point::ProcessCorner;

/// Format version of FIT.json.
pub const FIT_FORMAT: u32 = 1;

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct NumberFit {
    pub id: NumberId,
    pub model: Model,
    pub report: FitReport,
    /// covariance of `model.params()` (row-major), kept for delay entries only: the
    /// inversion voltage's uncertainty comes from it
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub covariance: Vec<f64>,
    /// a delay whose training values reach zero or below (a slow input ramp into a small
    /// load: the output crosses 50% before the input does), fitted with signed residuals
    /// ([`signed_delay`]): its model may change sign, and the Liberty from the fit writes it so
    #[serde(default, skip_serializing_if = "std::ops::Not::not")]
    pub signed: bool,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CornerFit {
    pub corner: ProcessCorner,
    /// the supply and temperature range of the training points: the fit's valid range
    pub vdd_range: (f64, f64),
    pub temp_range: (f64, f64),
    /// training points (V, T)
    pub points: Vec<(f64, f64)>,
    pub sources: Vec<String>,
    /// effective devices in the drive model
    pub devices: usize,
    /// the structure of the Liberty written from the fit (its numbers are replaced)
    pub skeleton: Library,
    pub numbers: Vec<NumberFit>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct FitFile {
    pub format: u32,
    pub zetherm: String,
    pub corners: Vec<CornerFit>,
}

impl FitFile {
    pub fn load(path: &Path) -> Result<FitFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading fit {}", path.display()))?;
        let f: FitFile = serde_json::from_str(&text).with_context(|| format!("parsing fit {}", path.display()))?;
        if f.format != FIT_FORMAT {
            bail!("{} is fit format {}, this zetherm reads format {FIT_FORMAT}: fit again", path.display(), f.format);
        }
        Ok(f)
    }
    pub fn corner(&self, c: ProcessCorner) -> Result<&CornerFit> {
        self.corners.iter().find(|k| k.corner == c).ok_or_else(|| {
            anyhow!(
                "the fit has no corner {c}; it has {}",
                self.corners.iter().map(|k| k.corner.to_string()).collect::<Vec<_>>().join(", ")
            )
        })
    }
}

impl CornerFit {
    /// Refuse a point outside the training range, naming the range.
    pub fn check_range(&self, vdd: f64, temp: f64) -> Result<()> {
        let (v0, v1) = self.vdd_range;
        let (t0, t1) = self.temp_range;
        if vdd < v0 - 1e-9 || vdd > v1 + 1e-9 {
            bail!("supply {vdd} V is outside the fit's range {v0} V to {v1} V (corner {}); characterise instead", self.corner);
        }
        if temp < t0 - 1e-9 || temp > t1 + 1e-9 {
            bail!("temperature {temp} C is outside the fit's range {t0} C to {t1} C (corner {}); characterise instead", self.corner);
        }
        Ok(())
    }
    pub fn models(&self) -> BTreeMap<&NumberId, &Model> {
        self.numbers.iter().map(|n| (&n.id, &n.model)).collect()
    }
}

fn constant(vals: &[f64]) -> Option<f64> {
    let x0 = vals[0];
    vals.iter().all(|x| (x - x0).abs() <= 1e-9 * x0.abs().max(1e-30)).then_some(x0)
}

/// Is a delay series fitted signed? When one of its values is at or below `time_floor` (1 ps):
/// a delay that reaches zero has no relative error to fit, and one that crosses it cannot be
/// a sum of positive drive terms. Measured: sg13g2_inv_1 A->Y cell_rise [6][0] at 0.45 V
/// 150 C is -0.784 ns (a 58.6 ns input slew into 1 fF; the spot deck gives -0.783 ns).
pub fn signed_delay(vals: &[f64], time_floor: f64) -> bool {
    vals.iter().any(|y| *y <= time_floor)
}

/// The scale a delay entry's error is measured in: its own |value|, or where that is smaller,
/// `verify.delay_floor_of_transition` times the output transition of the same entry
/// (spec/limits.toml; a delay near zero has no relative error to speak of). The fit of a
/// signed delay series and `verify` both use it.
pub fn delay_scale(delay: f64, transition: f64) -> f64 {
    delay.abs().max(crate::spec::limits().verify.delay_floor_of_transition.value * transition.abs())
}

/// Fit one number's series. `scale` is the per-point residual scale for classes judged
/// against their table (constraint, power); `transition` the series of a delay entry's
/// transition at the same position (the scale of a signed delay's residuals).
/// The training samples of one number's series, with each one's residual scale: relative to
/// the value for delay (or its delay scale when the series is signed), transition and axes;
/// relative to the table (`scale`, mean |value| per point) for constraint and power. Returns
/// the samples and whether the series is a signed delay.
pub fn series_samples(
    id: &NumberId,
    pts: &[(f64, f64)],
    vals: &[f64],
    scale: Option<&Vec<f64>>,
    transition: Option<&Vec<f64>>,
    time_floor: f64,
) -> Result<(Vec<Sample>, bool)> {
    let signed = id.class == Class::Delay && signed_delay(vals, time_floor);
    let table_scale = |k: usize| scale.map(|s| s[k]).unwrap_or(vals[k].abs()).max(time_floor);
    let sc: Vec<f64> = match id.class {
        // a delay through zero: residuals in the entry's delay scale
        Class::Delay if signed => {
            let tr = transition.ok_or_else(|| anyhow!("{id}: reaches {} and has no transition series to scale it", vals.iter().cloned().fold(f64::INFINITY, f64::min)))?;
            (0..vals.len()).map(|k| delay_scale(vals[k], tr[k]).max(time_floor)).collect()
        }
        Class::Delay | Class::Transition | Class::SlewAxis => {
            if let Some((k, _)) = vals.iter().enumerate().find(|(_, y)| !(**y > 0.0)) {
                bail!("{id}: value {} at {} V {} C is not positive", vals[k], pts[k].0, pts[k].1);
            }
            vals.to_vec()
        }
        Class::Constraint | Class::Power => (0..vals.len()).map(table_scale).collect(),
        Class::Leakage => vals.iter().map(|y| y.abs()).collect(),
        Class::Capacitance | Class::LoadAxis => vals.iter().map(|y| y.abs().max(1e-30)).collect(),
    };
    let samples = pts.iter().zip(vals).zip(sc).map(|((&(v, t), &y), scale)| Sample { v, t, y, scale }).collect();
    Ok((samples, signed))
}

/// The drive fits that must stay between their training values: constraints are differences
/// of delays, and a signed delay's terms cancel too; their fitted terms can cancel at the
/// training points and swing between them.
fn guarded(class: Class, signed: bool) -> bool {
    class == Class::Constraint || signed
}

/// Fit one number's series (see [`series_samples`] for the residual scales).
#[allow(clippy::too_many_arguments)]
fn fit_number(
    id: &NumberId,
    pts: &[(f64, f64)],
    vals: &[f64],
    scale: Option<&Vec<f64>>,
    transition: Option<&Vec<f64>>,
    nd: usize,
    warm: &[Vec<Device>],
    time_floor: f64,
) -> Result<(Model, FitReport, Vec<f64>, bool)> {
    if let Some(v) = constant(vals) {
        let r = FitReport { stop: "constant over the training points".into(), evaluations: 0, n: vals.len(), p: 1, rms: 0.0, max: 0.0, starts: 0, stray: 0.0 };
        return Ok((Model::Constant { value: v }, r, vec![], false));
    }
    let (samples, signed) = series_samples(id, pts, vals, scale, transition, time_floor)?;
    let out = match id.class {
        Class::Delay | Class::Transition | Class::SlewAxis | Class::Constraint => {
            let g = guarded(id.class, signed);
            let out = fit_drive_guarded(&samples, nd, warm, g)?;
            // a timing fit that swings between its training points is fitted again guarded:
            // sg13g2_nand2_1 B->Y cell_rise [5][0] (0.09 to 238 ns over the grid, a slow ramp
            // into a small load) fitted 1.1% rms unguarded with two terms cancelling, and gave
            // -0.63 ns at 0.65 V 10 C. Fits that stay are kept as they are (the guarded choice
            // would be the same one: the least residual among those that stay).
            if !g && interpolation_excess(&out.model, &samples) > MAX_INTERPOLATION_EXCESS {
                fit_drive_guarded(&samples, nd, warm, true)?
            } else {
                out
            }
        }
        Class::Power => fit_linear(LinearBasis::Energy, &samples)?,
        Class::Leakage => fit_linear(LinearBasis::LogLeakage, &samples)?,
        Class::Capacitance | Class::LoadAxis => fit_linear(LinearBasis::Capacitance, &samples)?,
    };
    let keep_cov = matches!(id.class, Class::Delay | Class::Constraint);
    Ok((out.model, out.report, if keep_cov { out.covariance } else { vec![] }, signed))
}

/// A fitted number refitted on a subset of its training points (`pts`, `vals`: the subset),
/// its drive model started from the full fit's devices alone: how much the model moves when
/// a supply row is left out (the inversion voltage's jackknife).
pub fn refit(
    n: &NumberFit,
    pts: &[(f64, f64)],
    vals: &[f64],
    scale: Option<&Vec<f64>>,
    transition: Option<&Vec<f64>>,
    time_floor: f64,
) -> Result<Model> {
    if let Some(v) = constant(vals) {
        return Ok(Model::Constant { value: v });
    }
    let (samples, signed) = series_samples(&n.id, pts, vals, scale, transition, time_floor)?;
    Ok(match &n.model {
        Model::Drive { devices, .. } => fit_drive_from(&samples, devices, guarded(n.id.class, signed))?.model,
        Model::Linear { basis, .. } => fit_linear(*basis, &samples)?.model,
        Model::Constant { .. } => bail!("{}: constant in the full fit, varying on a subset of its points", n.id),
    })
}

/// Fit every number of one corner. Tables are fitted in parallel; entries of one table in
/// order, each starting from its neighbour's devices.
pub fn fit_corner(d: &CornerData, nd: usize, threads: usize) -> Result<CornerFit> {
    let pts: Vec<(f64, f64)> = d.points.iter().map(|p| (p.vdd, p.temp)).collect();
    let time_floor = 1e-12 / d.skeleton.header.units.time_s; // 1 ps in library units
    // group by table, keeping walk order
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut last: Option<(String, String, String)> = None;
    for (k, (id, _)) in d.series.iter().enumerate() {
        let key = id.table_key();
        if last.as_ref() != Some(&key) {
            groups.push(Vec::new());
            last = Some(key);
        }
        groups.last_mut().unwrap().push(k);
    }
    // each delay entry's transition series at the same position (cell_rise -> rise_transition)
    let by_id: BTreeMap<&NumberId, &Vec<f64>> = d.series.iter().map(|(id, v)| (id, v)).collect();
    let transition_of = |id: &NumberId| -> Option<&Vec<f64>> {
        let kind = transition_kind(&id.kind)?;
        by_id.get(&NumberId { kind: kind.to_string(), class: Class::Transition, ..id.clone() }).copied()
    };
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: std::sync::Mutex<Vec<Option<Result<NumberFit>>>> = std::sync::Mutex::new(Vec::new());
    results.lock().unwrap().resize_with(d.series.len(), || None);
    std::thread::scope(|s| {
        for _ in 0..threads.max(1) {
            s.spawn(|| {
                loop {
                    let g = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                    let Some(members) = groups.get(g) else { break };
                    let mut warm: Vec<Vec<Device>> = Vec::new();
                    for &k in members {
                        let (id, vals) = &d.series[k];
                        let scale = d.table_scale.get(&id.table_key());
                        let r = fit_number(id, &pts, vals, scale, transition_of(id), nd, &warm, time_floor).map(|(model, report, covariance, signed)| {
                            if let Model::Drive { devices, .. } = &model {
                                warm = vec![devices.clone()];
                            }
                            NumberFit { id: id.clone(), model, report, covariance, signed }
                        });
                        results.lock().unwrap()[k] = Some(r.with_context(|| format!("fitting {id} ({})", d.corner)));
                    }
                }
            });
        }
    });
    let numbers = results.into_inner().unwrap().into_iter().map(|r| r.expect("every number visited")).collect::<Result<Vec<_>>>()?;
    let fold = |f: fn(&(f64, f64)) -> f64| {
        pts.iter().map(f).fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), x| (a.min(x), b.max(x)))
    };
    Ok(CornerFit {
        corner: d.corner,
        vdd_range: fold(|p| p.0),
        temp_range: fold(|p| p.1),
        points: pts.clone(),
        sources: d.files.iter().map(|f| f.display().to_string()).collect(),
        devices: nd,
        skeleton: d.skeleton.clone(),
        numbers,
    })
}

/// The transition table kind of a delay table kind: cell_rise -> rise_transition.
pub fn transition_kind(delay_kind: &str) -> Option<&'static str> {
    match delay_kind {
        "cell_rise" => Some("rise_transition"),
        "cell_fall" => Some("fall_transition"),
        _ => None,
    }
}

/// Residual summary of a corner's fit per class: (numbers, rms of rms, worst).
pub fn residual_summary(c: &CornerFit) -> Vec<(Class, usize, f64, f64)> {
    let mut m: BTreeMap<Class, (usize, f64, f64)> = BTreeMap::new();
    for n in &c.numbers {
        if matches!(n.id.pos, Pos::Value(..)) || n.id.class == Class::SlewAxis {
            let e = m.entry(n.id.class).or_insert((0, 0.0, 0.0));
            e.0 += 1;
            e.1 += n.report.rms * n.report.rms;
            e.2 = e.2.max(n.report.max);
        }
    }
    m.into_iter().map(|(c, (n, s, w))| (c, n, (s / n as f64).sqrt(), w)).collect()
}

pub struct FitOptions {
    pub libs: PathBuf,
    pub out: PathBuf,
    pub devices: usize,
    pub threads: usize,
}

/// Fit every corner found in `libs`, write FIT.json. Returns the fit and its training data.
pub fn run_fit(o: &FitOptions) -> Result<(FitFile, Vec<CornerData>)> {
    if !(1..=3).contains(&o.devices) {
        bail!("--devices must be 1, 2 or 3 (got {})", o.devices);
    }
    let data = load_dir(&o.libs)?;
    let mut corners = Vec::new();
    for d in &data {
        let nv = {
            let mut v: Vec<f64> = d.points.iter().map(|p| p.vdd).collect();
            v.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            v.len()
        };
        let nt = {
            let mut t: Vec<f64> = d.points.iter().map(|p| p.temp).collect();
            t.sort_by(|a, b| a.partial_cmp(b).unwrap());
            t.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            t.len()
        };
        if nv < 3 || nt < 3 {
            bail!(
                "corner {}: {} supplies and {} temperatures in {}; the fit needs at least 3 of each",
                d.corner,
                nv,
                nt,
                o.libs.display()
            );
        }
        corners.push(fit_corner(d, o.devices, o.threads)?);
    }
    let f = FitFile { format: FIT_FORMAT, zetherm: env!("CARGO_PKG_VERSION").into(), corners };
    crate::liberty::write::write_atomic(&o.out, &serde_json::to_string(&f)?)?;
    Ok((f, data))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A real series (tests/cases/fit_series_nand2_1_b_y_rise_5_0.csv, our own grid) whose
    /// least-residual fit without the guard swung below zero between training points: the
    /// fit now stays between its training values and positive at the point it failed.
    #[test]
    fn a_delay_fit_that_swings_between_its_points_is_fitted_guarded() {
        let text = include_str!("../../tests/cases/fit_series_nand2_1_b_y_rise_5_0.csv");
        let rows: Vec<Vec<f64>> = text
            .lines()
            .filter(|l| !l.starts_with('#') && !l.starts_with("vdd"))
            .map(|l| l.split(',').map(|x| x.parse().unwrap()).collect())
            .collect();
        assert_eq!(rows.len(), 65);
        let pts: Vec<(f64, f64)> = rows.iter().map(|r| (r[0], r[1])).collect();
        let vals: Vec<f64> = rows.iter().map(|r| r[2]).collect();
        let tr: Vec<f64> = rows.iter().map(|r| r[3]).collect();
        let id = NumberId { cell: "sg13g2_nand2_1".into(), group: "B->Y combinational".into(), kind: "cell_rise".into(), pos: Pos::Value(5, 0), class: Class::Delay };
        let (model, report, _, signed) = fit_number(&id, &pts, &vals, None, Some(&tr), 3, &[], 1e-3).unwrap();
        assert!(!signed);
        let (samples, _) = series_samples(&id, &pts, &vals, None, Some(&tr), 1e-3).unwrap();
        assert!(interpolation_excess(&model, &samples) <= MAX_INTERPOLATION_EXCESS, "strays {}", interpolation_excess(&model, &samples));
        // the direct run at 0.65 V 10 C (an unseen point of docs/fit.md) reads 3.61087 ns
        let y = model.eval(0.65, 10.0);
        assert!((y / 3.61087 - 1.0).abs() < 0.05, "{y}");
        assert!(report.max < 0.10, "training residual {}", report.max);
    }
}
