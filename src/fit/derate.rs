//! The baselines the fit replaces, computed the way users do it today from the kit's shipped
//! tables (read at run time with `read_library`, never copied into our output):
//!
//! - k-factor derating: D(V,T) = D_typ(1 + k_volt (V - 1.2 V))(1 + k_temp (T - 25 C)), with
//!   k_volt from the typical 1.20 V and 1.50 V tables (same process, same 25 C) and k_temp by
//!   least squares from the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) tables once k_volt
//!   is taken out. The kit ships no k_* attributes, so this is how they would be derived.
//! - corner interpolation: the plane D = c0 + c1 V + c2 T through the slow, typical and fast
//!   tables of the 1.2 V family, evaluated (interpolating or extrapolating) at (V, T).
//!
//! Both work entry by entry at our index points (the kit's tables looked up bilinearly).

use anyhow::{Result, anyhow};
use nalgebra::{Matrix3, Vector3};
use std::collections::BTreeMap;

use crate::kit::Kit;
use crate::liberty::read::read_library;
use crate::liberty::{ArcKey, Library, Table};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Method {
    KFactor,
    CornerPlane,
}

impl Method {
    pub const ALL: [Method; 2] = [Method::KFactor, Method::CornerPlane];
    pub fn name(&self) -> &'static str {
        match self {
            Method::KFactor => "k-factor derating",
            Method::CornerPlane => "corner interpolation",
        }
    }
    pub fn short(&self) -> &'static str {
        match self {
            Method::KFactor => "kfactor",
            Method::CornerPlane => "corners",
        }
    }
}

/// (V, T) of the kit tables used.
pub const TYP: (f64, f64) = (1.20, 25.0);
pub const TYP_HIGH_V: (f64, f64) = (1.50, 25.0);
pub const SLOW: (f64, f64) = (1.08, 125.0);
pub const FAST: (f64, f64) = (1.32, -40.0);

pub struct KitCorners {
    pub typ: Library,
    pub typ_high_v: Library,
    pub slow: Library,
    pub fast: Library,
    pub files: Vec<String>,
}

impl KitCorners {
    pub fn load(kit: &Kit) -> Result<KitCorners> {
        let f = |w: &str, p: (f64, f64)| kit.corner_liberty(w, p.0, p.1);
        let paths = [f("typ", TYP), f("typ", TYP_HIGH_V), f("slow", SLOW), f("fast", FAST)];
        let mut libs = paths.iter().map(|p| read_library(p)).collect::<Result<Vec<_>>>()?;
        let fast = libs.pop().unwrap();
        let slow = libs.pop().unwrap();
        let typ_high_v = libs.pop().unwrap();
        let typ = libs.pop().unwrap();
        Ok(KitCorners { typ, typ_high_v, slow, fast, files: paths.iter().map(|p| p.display().to_string()).collect() })
    }

    fn table<'a>(lib: &'a Library, cell: &str, key: &ArcKey, kind: &str) -> Option<&'a Table> {
        lib.cell(cell)?.arcs().find(|(p, t)| t.key(&p.name) == *key).and_then(|(_, t)| t.table(kind))
    }

    /// The four kit tables of one arc table, if the kit has that arc in all of them.
    pub fn tables(&self, cell: &str, key: &ArcKey, kind: &str) -> Option<[&Table; 4]> {
        Some([
            Self::table(&self.typ, cell, key, kind)?,
            Self::table(&self.typ_high_v, cell, key, kind)?,
            Self::table(&self.slow, cell, key, kind)?,
            Self::table(&self.fast, cell, key, kind)?,
        ])
    }
}

/// The baseline's value at (V, T) from the four kit values at one index point
/// [typ 1.2 V, typ 1.5 V, slow, fast].
pub fn predict(method: Method, k: [f64; 4], v: f64, t: f64) -> f64 {
    let [typ, typ_hv, slow, fast] = k;
    match method {
        Method::KFactor => {
            let kv = (typ_hv / typ - 1.0) / (TYP_HIGH_V.0 - TYP.0);
            let (mut num, mut den) = (0.0, 0.0);
            for (kc, (vc, tc)) in [(slow, SLOW), (fast, FAST)] {
                let y = kc / (typ * (1.0 + kv * (vc - TYP.0))) - 1.0;
                num += (tc - TYP.1) * y;
                den += (tc - TYP.1) * (tc - TYP.1);
            }
            let kt = num / den;
            typ * (1.0 + kv * (v - TYP.0)) * (1.0 + kt * (t - TYP.1))
        }
        Method::CornerPlane => {
            let a = Matrix3::new(1.0, SLOW.0, SLOW.1, 1.0, TYP.0, TYP.1, 1.0, FAST.0, FAST.1);
            let b = Vector3::new(slow, typ, fast);
            match a.lu().solve(&b) {
                Some(c) => c[0] + c[1] * v + c[2] * t,
                None => f64::NAN,
            }
        }
    }
}

/// Baseline values of a whole table of ours (at our index points), per method.
pub fn baseline_table(kc: &KitCorners, cell: &str, key: &ArcKey, kind: &str, ours: &Table, v: f64, t: f64) -> Result<BTreeMap<Method, Vec<Vec<f64>>>> {
    let tabs = kc.tables(cell, key, kind).ok_or_else(|| anyhow!("the kit has no {kind} for {cell} {key}"))?;
    let idx2: Vec<f64> = if ours.index_2.is_empty() { vec![0.0] } else { ours.index_2.clone() };
    let mut out = BTreeMap::new();
    for m in Method::ALL {
        let vals = ours
            .index_1
            .iter()
            .map(|x1| {
                idx2.iter()
                    .map(|x2| {
                        let k = [0, 1, 2, 3].map(|c| tabs[c].lookup(*x1, *x2));
                        predict(m, k, v, t)
                    })
                    .collect()
            })
            .collect();
        out.insert(m, vals);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn both_baselines_reproduce_the_kit_corners_they_are_built_from() {
        let k = [0.15, 0.11, 0.19, 0.10];
        for m in Method::ALL {
            assert!((predict(m, k, TYP.0, TYP.1) - 0.15).abs() < 1e-12, "{m:?}");
        }
        assert!((predict(Method::KFactor, k, TYP_HIGH_V.0, TYP_HIGH_V.1) - 0.11).abs() < 1e-12);
        for (v, (x, _)) in [(0.19, SLOW), (0.10, FAST)].iter().map(|(y, p)| (*y, (p, 0))) {
            assert!((predict(Method::CornerPlane, k, x.0, x.1) - v).abs() < 1e-12);
        }
    }
    #[test]
    fn k_factor_derating_is_linear_in_v_and_t() {
        let k = [0.15, 0.11, 0.19, 0.10];
        let d = |v, t| predict(Method::KFactor, k, v, t);
        // equal steps give equal differences: it cannot follow an exponential
        let (a, b, c) = (d(0.5, 25.0), d(0.7, 25.0), d(0.9, 25.0));
        assert!(((b - a) - (c - b)).abs() < 1e-12);
    }
}
