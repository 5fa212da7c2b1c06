//! `zetherm check`, the structure of each cell, recomputed from the tables and the cell files,
//! pass/fail exact (at the Liberty's printed precision):
//!
//! - `max_transition` of an input pin: the largest input-transition index of the tables that pin
//!   drives (delay and transition tables of the timing groups related to it, the internal-power
//!   tables indexed by its slew); a pin with none takes the largest of the cell's delay tables.
//!   The writer's rule is the largest slew of the cell's delay axis (src/characterize/assemble.rs):
//!   a timing tool then never extrapolates a table past the slews a pin is allowed.
//! - `max_capacitance` / `min_capacitance` of an output pin: the largest / smallest load index of
//!   its own delay, transition and internal-power tables.
//! - the edge of every constraint group (timing_type, so rising or falling, and related_pin)
//!   against the cell file's `[[timing]]` groups of that pin and `when`.

use super::check::ArcCheck;
use super::check_leakage::pin_arc;
use crate::cell::CellSpec;
use crate::liberty::{Cell, Library, Table};

/// How far apart two printed Liberty numbers may be and still be the same (6 significant
/// digits each), relative to the larger: the structure checks' only tolerance.
pub const SAME_NUMBER_RELATIVE: f64 = 1e-6;

/// Two printed Liberty numbers are the same (6 significant digits each).
pub fn same_number(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME_NUMBER_RELATIVE * a.abs().max(b.abs())
}

fn delay_kind(k: &str) -> bool {
    matches!(k, "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition")
}

fn two_d(t: &Table) -> bool {
    !t.is_scalar() && !t.index_2.is_empty()
}

/// The largest input-transition index of the tables pin `pin` drives (None: no such table).
pub fn pin_slew_max(cell: &Cell, pin: &str) -> Option<f64> {
    let mut idx: Vec<f64> = Vec::new();
    for (_, t) in cell.arcs().filter(|(_, t)| t.related_pin == pin) {
        for nt in t.tables.iter().filter(|nt| delay_kind(&nt.kind) && two_d(&nt.table)) {
            idx.extend(&nt.table.index_1);
        }
    }
    for q in &cell.pins {
        for g in &q.internal_power {
            // the pin's own (input) groups, and output groups related to it
            let mine = (q.name == pin && g.related_pin.is_none()) || g.related_pin.as_deref() == Some(pin);
            if mine {
                for nt in g.tables.iter().filter(|nt| !nt.table.is_scalar()) {
                    idx.extend(&nt.table.index_1);
                }
            }
        }
    }
    idx.into_iter().reduce(f64::max)
}

/// The largest input-transition index of any delay table of the cell.
pub fn cell_slew_max(cell: &Cell) -> Option<f64> {
    cell.arcs().flat_map(|(_, t)| t.tables.iter()).filter(|nt| delay_kind(&nt.kind) && two_d(&nt.table)).flat_map(|nt| nt.table.index_1.iter().copied()).reduce(f64::max)
}

/// The (smallest, largest) load index of an output pin's own tables.
pub fn pin_load_range(cell: &Cell, pin: &str) -> Option<(f64, f64)> {
    let p = cell.pin(pin)?;
    let mut idx: Vec<f64> = Vec::new();
    for t in &p.timings {
        for nt in t.tables.iter().filter(|nt| delay_kind(&nt.kind) && two_d(&nt.table)) {
            idx.extend(&nt.table.index_2);
        }
    }
    for g in &p.internal_power {
        for nt in g.tables.iter().filter(|nt| two_d(&nt.table)) {
            idx.extend(&nt.table.index_2);
        }
    }
    let lo = idx.iter().copied().reduce(f64::min)?;
    Some((lo, idx.into_iter().reduce(f64::max)?))
}

fn is_constraint(t: &crate::liberty::Timing) -> bool {
    t.tables.iter().any(|nt| nt.kind == "rise_constraint" || nt.kind == "fall_constraint")
}

fn row(cell: &str, arc: String, what: &str, reference: &'static str, figure: String, tolerance: String, pass: bool) -> ArcCheck {
    ArcCheck { cell: cell.to_string(), arc, what: what.into(), reference, figure, tolerance, pass }
}

fn show(x: Option<f64>) -> String {
    x.map_or("not written".into(), |v| format!("{v}"))
}

/// The structure rows of every cell (`specs[i]` describes `lib.cells[i]`).
pub fn rows(lib: &Library, specs: &[CellSpec]) -> Vec<ArcCheck> {
    let mut v = Vec::new();
    for (c, spec) in lib.cells.iter().zip(specs) {
        for p in &c.pins {
            match p.direction.as_str() {
                "input" => {
                    let Some(want) = pin_slew_max(c, &p.name).or_else(|| cell_slew_max(c)) else { continue };
                    v.push(row(
                        &c.name,
                        pin_arc(&p.name),
                        "max_transition",
                        "index",
                        format!("max_transition {}", show(p.max_transition)),
                        format!("{want} (the largest slew index of its tables)"),
                        p.max_transition.is_some_and(|x| same_number(x, want)),
                    ));
                }
                "output" => {
                    let Some((lo, hi)) = pin_load_range(c, &p.name) else { continue };
                    for (what, got, want, word) in [("max_capacitance", p.max_capacitance, hi, "largest"), ("min_capacitance", p.min_capacitance, lo, "smallest")] {
                        v.push(row(
                            &c.name,
                            pin_arc(&p.name),
                            what,
                            "index",
                            format!("{what} {}", show(got)),
                            format!("{want} (the {word} load index of its tables)"),
                            got.is_some_and(|x| same_number(x, want)),
                        ));
                    }
                }
                _ => {}
            }
        }
        // the edge and related pin of every constraint group, against the cell file
        for (p, t) in c.arcs().filter(|(_, t)| is_constraint(t)) {
            let same_when = |w: &Option<String>| w.as_deref().unwrap_or("") == t.when.as_deref().unwrap_or("");
            let family = |tt: &str| tt.trim_end_matches("_rising").trim_end_matches("_falling").to_string();
            let found = spec.timing.iter().any(|s| {
                s.pin == p.name && s.related_pin == t.related_pin && s.timing_type == t.timing_type && same_when(&s.when) && (s.rise_constraint.is_some() || s.fall_constraint.is_some())
            });
            let expected: Vec<String> = spec
                .timing
                .iter()
                .filter(|s| s.pin == p.name && same_when(&s.when) && family(&s.timing_type) == family(&t.timing_type) && (s.rise_constraint.is_some() || s.fall_constraint.is_some()))
                .map(|s| format!("{} on {}", s.timing_type, s.related_pin))
                .collect();
            v.push(row(
                &c.name,
                t.key(&p.name).to_string(),
                "constraint edge",
                "cell file",
                format!("{} on {}", t.timing_type, t.related_pin),
                if expected.is_empty() { "no such constraint in the cell file".into() } else { expected.join(", ") },
                found,
            ));
        }
    }
    v
}

/// Planted fault: an input pin's max_transition written as the smallest slew index of its tables.
pub fn plant_max_transition_smallest(lib: &mut Library) -> anyhow::Result<super::faults::Planted> {
    let ci = lib.cells.iter().position(|c| c.name == super::faults::CELL).unwrap_or(0);
    let c = lib.cells.get(ci).ok_or_else(|| anyhow::anyhow!("empty library"))?;
    // a clock pin if the cell has one: its tables are the delay arcs'
    let p = c
        .pins
        .iter()
        .filter(|p| p.direction == "input" && p.max_transition.is_some())
        .max_by_key(|p| p.clock)
        .ok_or_else(|| anyhow::anyhow!("{}: no input pin with max_transition", c.name))?;
    let mut idx: Vec<f64> = c.arcs().filter(|(_, t)| t.related_pin == p.name).flat_map(|(_, t)| t.tables.iter()).filter(|nt| delay_kind(&nt.kind) && two_d(&nt.table)).flat_map(|nt| nt.table.index_1.iter().copied()).collect();
    if idx.is_empty() {
        idx = c.arcs().flat_map(|(_, t)| t.tables.iter()).filter(|nt| delay_kind(&nt.kind) && two_d(&nt.table)).flat_map(|nt| nt.table.index_1.iter().copied()).collect();
    }
    let smallest = idx.into_iter().reduce(f64::min).ok_or_else(|| anyhow::anyhow!("{}: no delay table", c.name))?;
    let (cell, pin, was) = (c.name.clone(), p.name.clone(), p.max_transition.unwrap());
    lib.cells[ci].pin_mut(&pin).unwrap().max_transition = Some(smallest);
    Ok(super::faults::Planted {
        fault: format!("{cell} pin {pin} max_transition written as the smallest slew index ({smallest} for {was})"),
        arc: pin_arc(&pin),
        what: vec!["max_transition".into()],
    })
}

#[cfg(test)]
mod tests {
    //! The structure checks on the committed sample (tests/cases/gate_sample_tt_1p20V_25C.lib):
    //! as written every row passes; each value just past its rule fails on its own row only.
    use super::*;
    use crate::cell::load_cell;
    use crate::liberty::read::read_library;

    fn sample() -> (Library, Vec<CellSpec>) {
        let lib = read_library(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_sample_tt_1p20V_25C.lib")).unwrap();
        let specs = lib.cells.iter().map(|c| load_cell(&c.name).unwrap()).collect();
        (lib, specs)
    }

    fn out(lib: &Library, specs: &[CellSpec]) -> Vec<(String, String, String)> {
        rows(lib, specs).into_iter().filter(|r| !r.pass).map(|r| (r.cell, r.arc, r.what)).collect()
    }

    fn pin_mut<'a>(lib: &'a mut Library, cell: &str, pin: &str) -> &'a mut crate::liberty::Pin {
        lib.cells.iter_mut().find(|c| c.name == cell).unwrap().pin_mut(pin).unwrap()
    }

    #[test]
    fn within_limit_check_structure_sample_passes() {
        let (lib, specs) = sample();
        let r = rows(&lib, &specs);
        assert!(r.iter().any(|r| r.what == "max_transition") && r.iter().any(|r| r.what == "max_capacitance"));
        assert!(r.iter().any(|r| r.what == "constraint edge"));
        assert!(out(&lib, &specs).is_empty(), "{:?}", out(&lib, &specs));
        // within the printed precision
        let (mut lib, specs) = sample();
        let p = pin_mut(&mut lib, "sg13g2_dfrbpq_1", "Q");
        p.max_capacitance = p.max_capacitance.map(|x| x * (1.0 + 5e-7));
        assert!(out(&lib, &specs).is_empty());
    }

    #[test]
    fn past_limit_check_structure_max_transition_smallest_index_fails() {
        let (mut lib, specs) = sample();
        let p = plant_max_transition_smallest(&mut lib).unwrap();
        assert_eq!(out(&lib, &specs), vec![("sg13g2_dfrbpq_1".to_string(), p.arc, "max_transition".to_string())]);
        // and just above the largest index
        let (mut lib, specs) = sample();
        let p = pin_mut(&mut lib, "sg13g2_dfrbpq_1", "D");
        p.max_transition = p.max_transition.map(|x| x * (1.0 + 2e-6));
        assert_eq!(out(&lib, &specs), vec![("sg13g2_dfrbpq_1".to_string(), "pin D".to_string(), "max_transition".to_string())]);
    }

    #[test]
    fn past_limit_check_structure_load_limits_fail() {
        for (what, f) in [("max_capacitance", 1.0 + 2e-6), ("max_capacitance", 1.0 - 2e-6), ("min_capacitance", 1.0 + 2e-6), ("min_capacitance", 1.0 - 2e-6)] {
            let (mut lib, specs) = sample();
            let p = pin_mut(&mut lib, "sg13g2_inv_1", "Y");
            let v = if what == "max_capacitance" { &mut p.max_capacitance } else { &mut p.min_capacitance };
            *v = v.map(|x| x * f);
            assert_eq!(out(&lib, &specs), vec![("sg13g2_inv_1".to_string(), "pin Y".to_string(), what.to_string())], "{what} x{f}");
        }
    }

    #[test]
    fn past_limit_check_structure_constraint_edge_fails() {
        // the other clock edge, and the other related pin
        for (field, to) in [("timing_type", "setup_falling"), ("related_pin", "RESET_B")] {
            let (mut lib, specs) = sample();
            let t = lib.cells.iter_mut().find(|c| c.name == "sg13g2_dfrbpq_1").unwrap().pin_mut("D").unwrap().timings.iter_mut().find(|t| t.timing_type == "setup_rising").unwrap();
            if field == "timing_type" {
                t.timing_type = to.into();
            } else {
                t.related_pin = to.into();
            }
            let key = t.key("D").to_string();
            assert_eq!(out(&lib, &specs), vec![("sg13g2_dfrbpq_1".to_string(), key, "constraint edge".to_string())], "{field}");
        }
    }
}
