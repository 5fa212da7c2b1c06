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
/// model gives a value a Liberty reader would reject (a non-positive delay, transition or
/// axis step).
pub fn library_at(c: &CornerFit, fit_name: &str, vdd: f64, temp: f64) -> Result<Library> {
    let p = OperatingPoint::new(c.corner, vdd, temp)?;
    c.check_range(vdd, temp)?;
    let models = c.models();
    let mut lib = c.skeleton.clone();
    let mut err: Option<String> = None;
    walk(&mut lib, &mut |id, x| {
        let Some(m) = models.get(id) else {
            err.get_or_insert_with(|| format!("the fit has no model for {id}"));
            return;
        };
        let y = m.eval(vdd, temp);
        if !y.is_finite() || (matches!(id.class, Class::Delay | Class::Transition | Class::SlewAxis | Class::LoadAxis) && y <= 0.0 && *x > 0.0) {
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
    crate::liberty::write::write_library(&lib, &path).map_err(|e| anyhow!("writing {}: {e}", path.display()))?;
    Ok(path)
}

/// Is `id` a table entry (as opposed to an axis or a scalar)?
pub fn is_entry(pos: &Pos) -> bool {
    matches!(pos, Pos::Value(..))
}
