//! `zetherm liberty-from-fit`: the Liberty of a point no simulation saw, from the fit alone.
//! The skeleton library of the corner (cells, pins, functions, storage groups, header) is
//! kept; every number that depends on the point is replaced by its model's value. The file
//! is named and laid out as `characterize` writes it.

use anyhow::{Result, anyhow, bail};
use std::path::{Path, PathBuf};

use super::data::{Class, Pos, walk};
use super::train::CornerFit;
use crate::liberty::Library;
use crate::point::OperatingPoint;

/// The fit's library at (V, T). Refuses points outside the fit's range, and any entry whose
/// model gives a value a Liberty reader would reject (a non-positive transition or axis step)
/// or the fit did not train it to (a non-positive delay whose training values were all
/// positive).
pub fn library_at(c: &CornerFit, fit_name: &str, vdd: f64, temp: f64) -> Result<Library> {
    let p = OperatingPoint::new(c.corner, vdd, temp)?;
    c.check_range(vdd, temp)?;
    let models = c.models();
    // delays fitted signed may pass through zero (slow input ramps); every other time, and an
    // axis, must stay positive
    let signed: std::collections::BTreeSet<&super::data::NumberId> = c.numbers.iter().filter(|n| n.signed).map(|n| &n.id).collect();
    let mut lib = c.skeleton.clone();
    let mut err: Option<String> = None;
    walk(&mut lib, &mut |id, x| {
        let Some(m) = models.get(id) else {
            err.get_or_insert_with(|| format!("the fit has no model for {id}"));
            return;
        };
        let y = m.eval(vdd, temp);
        let positive = matches!(id.class, Class::Transition | Class::SlewAxis | Class::LoadAxis) || (id.class == Class::Delay && !signed.contains(id));
        if !y.is_finite() || (positive && y <= 0.0 && *x > 0.0) {
            err.get_or_insert_with(|| format!("{id}: the fit gives {y} at {vdd} V {temp} C"));
        }
        *x = y;
    })?;
    if let Some(e) = err {
        bail!(e);
    }
    for cell in &lib.cells {
        for (pin, t) in cell.arcs() {
            for nt in &t.tables {
                for (name, ax) in [("index_1", &nt.table.index_1), ("index_2", &nt.table.index_2)] {
                    if ax.windows(2).any(|w| w[1] <= w[0]) {
                        bail!("{} {} {}: fitted {name} is not increasing at {vdd} V {temp} C: {ax:?}", cell.name, t.key(&pin.name), nt.kind);
                    }
                }
            }
        }
    }
    let (v0, v1) = c.vdd_range;
    let (t0, t1) = c.temp_range;
    let slew0 = lib
        .cells
        .iter()
        .flat_map(|c| c.arcs())
        .flat_map(|(_, t)| t.tables.iter())
        .find(|nt| nt.kind.starts_with("cell_"))
        .and_then(|nt| nt.table.index_1.first().copied());
    let kit0 = lib.header.delay_template().ok().and_then(|t| t.indices.first().and_then(|i| i.first().copied()));
    let scale = match (slew0, kit0) {
        (Some(a), Some(b)) if b > 0.0 => format!(" Slew axis: kit index scaled by {:.4}; load axis: kit index.", a / b),
        _ => String::new(),
    };
    let mut comment = format!(
        "zetherm {}: from the fit {fit_name} alone, no simulation at this point: cornerMOSlv.lib mos_{}, {} V, {} C. The fit was trained on {} ngspice characterisations over {v0}-{v1} V and {t0}-{t1} C.{scale}",
        env!("CARGO_PKG_VERSION"),
        c.corner,
        vdd,
        temp,
        c.points.len()
    );
    for n in p.extrapolation_notes() {
        comment.push_str(&format!(" EXTRAPOLATED: {n}"));
    }
    lib.name = p.library_name();
    lib.comment = vec![comment];
    lib.nom_voltage = vdd;
    lib.nom_temperature = temp;
    // max_transition follows the written slew axis, as characterize writes it
    for cell in &mut lib.cells {
        let max_slew = cell
            .arcs()
            .flat_map(|(_, t)| t.tables.iter())
            .filter(|nt| nt.kind.starts_with("cell_"))
            .flat_map(|nt| nt.table.index_1.iter().copied())
            .fold(f64::NAN, f64::max);
        if max_slew.is_finite() {
            for pin in cell.pins.iter_mut().filter(|p| p.max_transition.is_some()) {
                pin.max_transition = Some(max_slew);
            }
        }
    }
    Ok(lib)
}

/// Write the fit's library at (V, T) into `dir` as `sg13g2_zetherm_<corner>_<V>V_<T>C.lib`.
pub fn write_at(c: &CornerFit, fit_name: &str, vdd: f64, temp: f64, dir: &Path) -> Result<PathBuf> {
    let lib = library_at(c, fit_name, vdd, temp)?;
    let path = dir.join(format!("{}.lib", lib.name));
    // never replace a characterised Liberty with one made from a fit (fit would then train on it)
    if let Ok(old) = crate::liberty::read::read_library(&path) {
        if !crate::liberty::write::made_from_fit(&old.comment) {
            bail!("{} holds a characterised Liberty: write the fit's Liberty into another folder", path.display());
        }
    }
    crate::liberty::write::write_library(&lib, &path).map_err(|e| anyhow!("writing {}: {e}", path.display()))?;
    Ok(path)
}

/// Is `id` a table entry (as opposed to an axis or a scalar)?
pub fn is_entry(pos: &Pos) -> bool {
    matches!(pos, Pos::Value(..))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::data::{corner_data, tests::tiny_library};
    use crate::fit::model::{Device, Model};
    use crate::fit::train::fit_corner;
    use crate::point::ProcessCorner;

    fn truth() -> Model {
        Model::Drive { devices: vec![Device { vth0: 0.42, kappa_mv: 0.9, s: 1.35, alpha: 1.3, m: 1.6 }], a: vec![0.0, 1.0] }
    }

    /// A fitted corner from synthetic libraries whose delays follow the model exactly.
    fn fitted() -> CornerFit {
        let m = truth();
        let f = move |v: f64, t: f64, i: usize, j: usize| 1e-2 * m.eval(v, t) * (1.0 + 0.3 * i as f64 + 0.5 * j as f64) / m.eval(1.2, 25.0);
        let mut libs = Vec::new();
        for v in [0.45, 0.6, 0.8, 1.0, 1.2, 1.32] {
            for t in [-40.0, 25.0, 85.0, 150.0] {
                let p = OperatingPoint::new(ProcessCorner::Tt, v, t).unwrap();
                libs.push((p, PathBuf::from(format!("{}.lib", p.library_name())), tiny_library(v, t, &f)));
            }
        }
        fit_corner(&corner_data(libs).unwrap(), 1, 2).unwrap()
    }

    #[test]
    fn writes_the_point_from_the_fit_and_the_tools_read_it() {
        let c = fitted();
        let d = tempfile::tempdir().unwrap();
        let path = write_at(&c, "FIT.json", 0.55, -40.0, d.path()).unwrap();
        assert_eq!(path.file_name().unwrap(), "sg13g2_zetherm_tt_0p55V_m40C.lib");
        let lib = crate::liberty::read::read_library(&path).unwrap();
        assert_eq!((lib.nom_voltage, lib.nom_temperature), (0.55, -40.0));
        assert!(lib.comment[0].contains("no simulation"), "{}", lib.comment[0]);
        let m = truth();
        let want = 1e-2 * m.eval(0.55, -40.0) / m.eval(1.2, 25.0) * 1.8; // entry [1][1]
        let got = lib.cells[0].pins[0].timings[0].tables[0].table.values[1][1];
        assert!((got / want - 1.0).abs() < 0.005, "{got} vs {want}");
        crate::validate::tools::tools_read(&[path]).unwrap();
    }

    /// A fit's Liberty never replaces a characterised one, and `fit` never trains on it.
    #[test]
    fn a_fit_liberty_never_replaces_a_characterisation_nor_trains_a_fit() {
        let c = fitted();
        let d = tempfile::tempdir().unwrap();
        let simulated = d.path().join("sg13g2_zetherm_tt_0p55V_m40C.lib");
        let f = |_: f64, _: f64, _: usize, _: usize| 0.1;
        crate::liberty::write::write_library(&tiny_library(0.55, -40.0, &f), &simulated).unwrap();
        let before = std::fs::read_to_string(&simulated).unwrap();
        let e = write_at(&c, "FIT.json", 0.55, -40.0, d.path()).unwrap_err().to_string();
        assert!(e.contains("holds a characterised Liberty"), "{e}");
        assert_eq!(std::fs::read_to_string(&simulated).unwrap(), before);
        let e2 = tempfile::tempdir().unwrap();
        write_at(&c, "FIT.json", 0.55, -40.0, e2.path()).unwrap();
        let e = crate::fit::data::load_dir(e2.path()).unwrap_err().to_string();
        assert!(e.contains("was made from a fit"), "{e}");
    }

    #[test]
    fn refuses_points_outside_the_fit_with_its_range() {
        let c = fitted();
        let e = library_at(&c, "FIT.json", 0.4, 25.0).unwrap_err().to_string();
        assert!(e.contains("0.45 V to 1.32 V"), "{e}");
        let e = library_at(&c, "FIT.json", 1.0, 160.0).unwrap_err().to_string();
        assert!(e.contains("-40 C to 150 C"), "{e}");
    }

    /// A delay entry that crosses zero (slow input ramp, small load) is fitted signed, in the
    /// scale of its transition, and written negative where the fit gives it so; an entry whose
    /// training values are all positive is still refused a non-positive value.
    #[test]
    fn a_delay_through_zero_is_fitted_signed_and_written_negative() {
        let ratio = |v: f64, t: f64| truth().eval(v, t) / truth().eval(1.2, 25.0);
        let mut libs = Vec::new();
        for v in [0.45, 0.6, 0.8, 1.0, 1.2, 1.32] {
            for t in [-40.0, 25.0, 85.0, 150.0] {
                let p = OperatingPoint::new(ProcessCorner::Tt, v, t).unwrap();
                // [1][0] = 1e-2 (ratio - 1.5): negative near 1.2 V, positive below
                let f = |v: f64, t: f64, i: usize, j: usize| 1e-2 * (ratio(v, t) * (1.0 + 0.5 * j as f64) - if (i, j) == (1, 0) { 1.5 } else { 0.0 });
                let mut lib = tiny_library(v, t, &f);
                let tr = &mut lib.cells[0].pins[0].timings[0].tables[1].table;
                for (i, row) in tr.values.iter_mut().enumerate() {
                    for (j, x) in row.iter_mut().enumerate() {
                        *x = 0.8e-2 * ratio(v, t) * (1.0 + 0.5 * j as f64 + 0.2 * i as f64);
                    }
                }
                libs.push((p, PathBuf::from(format!("{}.lib", p.library_name())), lib));
            }
        }
        let c = fit_corner(&corner_data(libs).unwrap(), 1, 2).unwrap();
        let signed: Vec<String> = c.numbers.iter().filter(|n| n.signed).map(|n| n.id.to_string()).collect();
        assert_eq!(signed.len(), 1, "{signed:?}");
        assert!(signed[0].ends_with("cell_rise [1][0]"), "{signed:?}");
        let lib = library_at(&c, "FIT.json", 1.25, 40.0).unwrap();
        let got = lib.cells[0].pins[0].timings[0].tables[0].table.values[1][0];
        let want = 1e-2 * (ratio(1.25, 40.0) - 1.5);
        assert!(want < 0.0 && got < 0.0, "{got} vs {want}");
        // within 5% of its delay scale (here the transition's 10%)
        let tr = 0.8e-2 * ratio(1.25, 40.0) * 1.2;
        let scale = crate::fit::train::delay_scale(want, tr);
        assert!((got - want).abs() <= 0.05 * scale, "{got} vs {want} (scale {scale})");
        // a positive-only entry whose model is pushed below zero is refused
        let mut c2 = c.clone();
        let n = c2.numbers.iter_mut().find(|n| n.id.to_string().ends_with("cell_rise [0][0]")).unwrap();
        n.model = Model::Constant { value: -1e-3 };
        let e = library_at(&c2, "FIT.json", 1.25, 40.0).unwrap_err().to_string();
        assert!(e.contains("cell_rise [0][0]") && e.contains("gives -0.001"), "{e}");
    }
}
