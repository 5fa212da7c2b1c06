//! Model -> Liberty text, in the order a reader expects: library header, templates, cells,
//! pins, timing and internal_power groups, tables. Output goes to a temporary file that is
//! renamed into place, so an interrupted run never leaves a half-written library.

use anyhow::Result;
use std::path::Path;

use super::model::*;

/// Shortest decimal form with 6 significant digits, as Liberty files print numbers.
pub fn num(x: f64) -> String {
    if x == 0.0 || !x.is_finite() {
        return "0".into();
    }
    let mag = x.abs().log10().floor() as i32;
    let s = if (-4..6).contains(&mag) {
        let decimals = (5 - mag).max(0) as usize;
        let s = format!("{x:.decimals$}");
        if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s }
    } else {
        format!("{x:.5e}")
    };
    if s == "-0" { "0".into() } else { s }
}

fn list(v: &[f64]) -> String {
    v.iter().map(|x| num(*x)).collect::<Vec<_>>().join(", ")
}

struct W {
    s: String,
    depth: usize,
}

impl W {
    fn line(&mut self, text: &str) {
        for _ in 0..self.depth {
            self.s.push_str("  ");
        }
        self.s.push_str(text);
        self.s.push('\n');
    }
    fn open(&mut self, text: &str) {
        self.line(&format!("{text} {{"));
        self.depth += 1;
    }
    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
    fn attr(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }
    fn quoted(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }
}

pub fn library_text(lib: &Library) -> String {
    let mut w = W { s: String::new(), depth: 0 };
    let h = &lib.header;
    w.open(&format!("library ({})", lib.name));
    for c in &lib.comment {
        w.quoted("comment", c);
    }
    w.attr("delay_model", &h.delay_model);
    w.line(&format!("capacitive_load_unit ({},{});", h.units.cap_args.0, h.units.cap_args.1));
    w.quoted("current_unit", &h.units.current);
    w.quoted("leakage_power_unit", &h.units.leakage_power);
    w.quoted("pulling_resistance_unit", &h.units.pulling_resistance);
    w.quoted("time_unit", &h.units.time);
    w.quoted("voltage_unit", &h.units.voltage);
    let t = &h.thresholds;
    w.attr("input_threshold_pct_fall", &num(t.input_fall));
    w.attr("input_threshold_pct_rise", &num(t.input_rise));
    w.attr("output_threshold_pct_fall", &num(t.output_fall));
    w.attr("output_threshold_pct_rise", &num(t.output_rise));
    w.attr("slew_derate_from_library", &num(t.slew_derate));
    w.attr("slew_lower_threshold_pct_fall", &num(t.slew_lower_fall));
    w.attr("slew_lower_threshold_pct_rise", &num(t.slew_lower_rise));
    w.attr("slew_upper_threshold_pct_fall", &num(t.slew_upper_fall));
    w.attr("slew_upper_threshold_pct_rise", &num(t.slew_upper_rise));
    w.attr("nom_process", &num(lib.nom_process));
    w.attr("nom_temperature", &num(lib.nom_temperature));
    w.attr("nom_voltage", &num(lib.nom_voltage));
    w.line(&format!("voltage_map (VDD, {});", num(lib.nom_voltage)));
    w.line("voltage_map (VSS, 0);");
    w.open(&format!("operating_conditions ({})", lib.name));
    w.attr("process", &num(lib.nom_process));
    w.attr("temperature", &num(lib.nom_temperature));
    w.attr("voltage", &num(lib.nom_voltage));
    w.close();
    w.attr("default_operating_conditions", &lib.name);
    for tpl in &h.templates {
        w.open(&format!("{} ({})", tpl.group, tpl.name));
        for (k, v) in tpl.variables.iter().enumerate() {
            w.attr(&format!("variable_{}", k + 1), v);
        }
        for (k, idx) in tpl.indices.iter().enumerate() {
            w.line(&format!("index_{} (\"{}\");", k + 1, list(idx)));
        }
        w.close();
    }
    for c in &lib.cells {
        write_cell(&mut w, c, "cell");
    }
    w.close();
    w.s
}

fn write_cell(w: &mut W, c: &Cell, group: &str) {
    if group == "test_cell" {
        w.open("test_cell ()");
    } else {
        w.open(&format!("cell ({})", c.name));
        w.attr("area", &num(c.area));
    }
    for (k, v) in &c.attrs {
        w.attr(k, v);
    }
    if let Some(l) = c.cell_leakage_power {
        w.attr("cell_leakage_power", &num(l));
    }
    for l in &c.leakage_power {
        w.open("leakage_power ()");
        w.attr("value", &num(l.value));
        w.quoted("when", &l.when);
        w.attr("related_pg_pin", "VDD");
        w.close();
    }
    for pg in &c.pg_pins {
        w.open(&format!("pg_pin ({})", pg.name));
        w.attr("voltage_name", &pg.voltage_name);
        w.attr("pg_type", &pg.pg_type);
        w.close();
    }
    for s in &c.storage {
        let args = if s.group == "statetable" {
            s.args.iter().map(|a| format!("\"{a}\"")).collect::<Vec<_>>().join(", ")
        } else {
            s.args.join(",")
        };
        w.open(&format!("{} ({args})", s.group));
        for (k, v) in &s.attrs {
            w.attr(k, v);
        }
        if let Some(t) = &s.table {
            let rows: Vec<&str> = t.split(',').map(str::trim).collect();
            w.line("table : \"\\");
            for (i, r) in rows.iter().enumerate() {
                let end = if i + 1 == rows.len() { "\";" } else { ",\\" };
                w.line(&format!("  {r}{end}"));
            }
        }
        w.close();
    }
    for p in &c.pins {
        write_pin(w, p);
    }
    if let Some(tc) = &c.test_cell {
        write_cell(w, tc, "test_cell");
    }
    w.close();
}

fn write_pin(w: &mut W, p: &Pin) {
    w.open(&format!("pin ({})", p.name));
    w.attr("direction", &p.direction);
    if p.clock {
        w.attr("clock", "true");
    }
    if let Some(f) = &p.function {
        w.quoted("function", f);
    }
    for (k, v) in &p.attrs {
        w.attr(k, v);
    }
    if let Some(v) = &p.related_power_pin {
        w.attr("related_power_pin", v);
    }
    if let Some(v) = &p.related_ground_pin {
        w.attr("related_ground_pin", v);
    }
    for (name, v) in [
        ("capacitance", p.capacitance),
        ("rise_capacitance", p.rise_capacitance),
        ("fall_capacitance", p.fall_capacitance),
        ("max_transition", p.max_transition),
        ("min_capacitance", p.min_capacitance),
        ("max_capacitance", p.max_capacitance),
    ] {
        if let Some(v) = v {
            w.attr(name, &num(v));
        }
    }
    for t in &p.timings {
        w.open("timing ()");
        w.quoted("related_pin", &t.related_pin);
        if let Some(s) = &t.timing_sense {
            w.attr("timing_sense", s);
        }
        w.attr("timing_type", &t.timing_type);
        if let Some(s) = &t.when {
            w.quoted("when", s);
        }
        if let Some(s) = &t.sdf_cond {
            w.quoted("sdf_cond", s);
        }
        for nt in &t.tables {
            write_table(w, nt);
        }
        w.close();
    }
    for ip in &p.internal_power {
        w.open("internal_power ()");
        if let Some(r) = &ip.related_pin {
            w.quoted("related_pin", r);
        }
        if let Some(s) = &ip.when {
            w.quoted("when", s);
        }
        w.attr("related_pg_pin", "VDD");
        for nt in &ip.tables {
            write_table(w, nt);
        }
        w.close();
    }
    w.close();
}

fn write_table(w: &mut W, nt: &NamedTable) {
    let t = &nt.table;
    w.open(&format!("{} ({})", nt.kind, t.template));
    if !t.index_1.is_empty() {
        w.line(&format!("index_1 (\"{}\");", list(&t.index_1)));
    }
    if !t.index_2.is_empty() {
        w.line(&format!("index_2 (\"{}\");", list(&t.index_2)));
    }
    if t.values.len() == 1 {
        w.line(&format!("values (\"{}\");", list(&t.values[0])));
    } else {
        w.line("values ( \\");
        for (i, row) in t.values.iter().enumerate() {
            let end = if i + 1 == t.values.len() { " \\" } else { ", \\" };
            w.line(&format!("  \"{}\"{end}", list(row)));
        }
        w.line(");");
    }
    w.close();
}

/// Write to `<path>.tmp` and rename, so a reader never sees a partial file.
/// Check before any simulation that `dir` can take our files: it is (or can be made) a folder
/// we may write into. The error names the path.
pub fn check_output_dir(dir: &Path) -> Result<()> {
    std::fs::create_dir_all(dir).map_err(|e| anyhow::anyhow!("output folder {}: cannot create it ({e})", dir.display()))?;
    let probe = dir.join(format!(".zetherm_probe{}", std::process::id()));
    std::fs::write(&probe, b"probe").map_err(|e| anyhow::anyhow!("output folder {}: cannot write into it ({e})", dir.display()))?;
    let _ = std::fs::remove_file(&probe);
    Ok(())
}

/// Does this Liberty come from a fit alone (its header says so)? Such a file must never be
/// taken for a characterisation.
pub fn made_from_fit(comment: &[String]) -> bool {
    comment.iter().any(|c| c.contains("from the fit") && c.contains("no simulation"))
}

pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d)?;
    }
    let tmp = path.with_extension(format!(
        "{}.tmp{}",
        path.extension().and_then(|e| e.to_str()).unwrap_or(""),
        std::process::id()
    ));
    std::fs::write(&tmp, text)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}

pub fn write_library(lib: &Library, path: &Path) -> Result<()> {
    write_atomic(path, &library_text(lib))
}


#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn numbers_print_like_liberty() {
        assert_eq!(num(0.156308), "0.156308");
        assert_eq!(num(1.2), "1.2");
        assert_eq!(num(-40.0), "-40");
        assert_eq!(num(125.0), "125");
        assert_eq!(num(0.0000123456), "1.23456e-5");
        assert_eq!(num(444.566), "444.566");
        assert_eq!(num(0.0), "0");
    }
}
