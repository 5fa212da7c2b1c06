//! `zetherm faults`: plants each fault the user listed into a copy of a characterised library
//! (or into the decks that make one) and requires `zetherm check` to report it as a value out
//! of tolerance on the arc it was planted on. A fault that goes unnoticed, or is noticed only
//! on other arcs, fails the run. All on sg13g2_dfrbpq_1, delay arcs, at 0.6 V: a supply well
//! below the arcs' temperature-inversion voltage (about 1 V), where -40 C and 125 C differ.

use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::check::{ArcCheck, CheckOptions, check};
use crate::characterize::{self, Faults};
use crate::kit::Kit;
use crate::liberty::read::read_library;
use crate::liberty::write::{write_atomic, write_library};
use crate::liberty::{Library, Timing};
use crate::point::{OperatingPoint, ProcessCorner};

pub const CELL: &str = "sg13g2_dfrbpq_1";
/// The transistor whose length is doubled: the pull-up of the output stage (drives Q high).
pub const LONGER_DEVICE: &str = "XP15";

pub struct FaultOptions {
    pub out: PathBuf,
    pub jobs: usize,
    pub cache: PathBuf,
    /// plant the entry-type faults into copies of this full-arc-set library instead
    pub entry_lib: Option<PathBuf>,
    /// entries checked per constraint table (`check --constraint-entries`)
    pub constraint_entries: usize,
    /// entries checked per internal-power table (`check --power-entries`)
    pub power_entries: usize,
}

/// Where a fault planted into a library must show: its description, the arc (`ArcKey` text, or
/// the group name the entry-type check uses) and the entry types (`what`) of the rows.
#[derive(Debug, Clone)]
pub struct Planted {
    pub fault: String,
    pub arc: String,
    pub what: Vec<String>,
}

/// Plants one fault into a library (in memory) and says where it must show.
pub type Planter = fn(&mut Library) -> Result<Planted>;

/// The entry-type faults (issue 15), each planted into its own copy of a full-arc-set library
/// and required to show on its own entry and nowhere else. Each entry-type check module
/// contributes its planters here.
pub fn entry_faults() -> Vec<(&'static str, Planter)> {
    vec![
        ("leakage_when_swapped", super::check_leakage::plant_leakage_swap),
        ("pin_capacitance_x2", super::check_leakage::plant_capacitance_x2),
        ("max_transition_smallest_index", super::check_structure::plant_max_transition_smallest),
        ("setup_written_as_hold", super::check_constraint::fault_setup_written_as_hold),
        ("pulse_widths_swapped", super::check_constraint::fault_pulse_widths_swapped),
        ("other_clock_edge", super::check_constraint::fault_other_clock_edge),
        ("output_power_x2", super::check_power::plant_output_power_x2),
        ("output_power_swap", super::check_power::plant_output_power_swap),
    ]
}

/// Plant every entry-type fault into a copy of `lib` and check each copy.
pub fn run_entry(o: &FaultOptions, lib: &Path) -> Result<Vec<FaultResult>> {
    std::fs::create_dir_all(&o.out)?;
    let rows = check_lib(o, lib)?;
    let bad: Vec<String> = rows.iter().filter(|r| !r.pass).map(|r| r.line()).collect();
    if !bad.is_empty() {
        bail!("the unfaulted library {} is already out of tolerance:\n{}", lib.display(), bad.join("\n"));
    }
    let base = read_library(lib)?;
    let mut results = Vec::new();
    for (name, plant) in entry_faults() {
        let mut l = base.clone();
        let p = plant(&mut l).with_context(|| format!("planting fault {name}"))?;
        let f = o.out.join(format!("fault_{name}.lib"));
        write_library(&l, &f)?;
        let what: Vec<&str> = p.what.iter().map(String::as_str).collect();
        results.push(judge(&p.fault, &p.arc, &what, check_lib(o, &f)?));
    }
    Ok(results)
}

#[derive(Debug, Clone)]
pub struct FaultResult {
    pub fault: String,
    /// the arc (ArcKey text) and table kinds where it must show
    pub expect_arc: String,
    pub expect_what: Vec<String>,
    pub caught: bool,
    /// the out-of-tolerance rows on the expected arc (figure and tolerance)
    pub on_arc: Vec<ArcCheck>,
    /// out-of-tolerance rows elsewhere
    pub elsewhere: Vec<ArcCheck>,
}

fn arc_mut<'a>(lib: &'a mut Library, pin: &str, related: &str, ttype: &str) -> Result<&'a mut Timing> {
    let cell = lib.cells.iter_mut().find(|c| c.name == CELL).context("cell missing")?;
    let p = cell.pins.iter_mut().find(|p| p.name == pin).context("pin missing")?;
    p.timings
        .iter_mut()
        .find(|t| t.related_pin == related && t.timing_type == ttype)
        .with_context(|| format!("no {related}->{pin} {ttype} arc"))
}

fn judge(fault: &str, arc: &str, what: &[&str], rows: Vec<ArcCheck>) -> FaultResult {
    let (on_arc, elsewhere): (Vec<ArcCheck>, Vec<ArcCheck>) =
        rows.into_iter().filter(|r| !r.pass).partition(|r| r.arc == arc && what.iter().any(|w| *w == r.what));
    FaultResult {
        fault: fault.to_string(),
        expect_arc: arc.to_string(),
        expect_what: what.iter().map(|s| s.to_string()).collect(),
        caught: !on_arc.is_empty(),
        on_arc,
        elsewhere,
    }
}

/// Values per axis of the faults' tables: `check` judges each delay and transition table at
/// its first, middle and last entry, which a 3-value sample of the kit's 7 holds exactly (the
/// same index values, so the same numbers as a whole table), at 27 of the 147 entries' cost.
pub const SAMPLE_AXES: usize = 3;

fn characterise(o: &FaultOptions, name: &str, p: OperatingPoint, faults: Faults, netlist: Option<PathBuf>) -> Result<PathBuf> {
    let out = o.out.join(name);
    let r = characterize::run(&characterize::Options {
        cells: vec![CELL.into()],
        points: vec![p],
        out,
        jobs: o.jobs,
        cache: o.cache.clone(),
        netlist,
        faults,
        axes: None,
        sample_axes: Some(SAMPLE_AXES),
        pushout: crate::spec::default_pushout(),
        cell_dir: None,
        process_per_point: false,
        delay_only: true,
        constraints_only: false,
    })?;
    Ok(r.libraries[0].clone())
}

fn check_lib(o: &FaultOptions, lib: &Path) -> Result<Vec<ArcCheck>> {
    check(&CheckOptions { lib: lib.to_path_buf(), jobs: o.jobs, cache: o.cache.clone(), netlist: None, constraint_entries: o.constraint_entries, power_entries: o.power_entries })
}

/// A copy of the kit's cell netlist with one transistor of `CELL` twice as long.
pub fn longer_netlist(kit: &Kit, dest: &Path) -> Result<()> {
    let text = std::fs::read_to_string(kit.stdcell_spice())?;
    let mut out = String::new();
    let mut in_cell = false;
    let mut done = false;
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        if t.first().map(|s| s.eq_ignore_ascii_case(".subckt")).unwrap_or(false) {
            in_cell = t.get(1) == Some(&CELL);
        }
        if in_cell && t.first() == Some(&LONGER_DEVICE) && line.contains("l=130.00n") {
            out.push_str(&line.replace("l=130.00n", "l=260.00n"));
            done = true;
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    if !done {
        bail!("{LONGER_DEVICE} with l=130.00n not found in {CELL}");
    }
    write_atomic(dest, &out)
}

pub fn run(o: &FaultOptions) -> Result<Vec<FaultResult>> {
    std::fs::create_dir_all(&o.out)?;
    let v = 0.6;
    let p = OperatingPoint::new(ProcessCorner::Tt, v, 25.0)?;
    let clk_q = "CLK->Q rising_edge";
    let reset_q = "RESET_B->Q clear";
    let mut results = Vec::new();

    // the clean library first: it must pass, or nothing below means anything
    let base = characterise(o, "base", p, Faults::default(), None)?;
    let rows = check_lib(o, &base)?;
    let bad: Vec<String> = rows.iter().filter(|r| !r.pass).map(|r| r.line()).collect();
    if !bad.is_empty() {
        bail!("the unfaulted library {} is already out of tolerance:\n{}", base.display(), bad.join("\n"));
    }
    let lib = read_library(&base)?;

    // 1. rise and fall swapped, on an arc where they differ by more than the tolerance
    {
        let mut l = lib.clone();
        let t = arc_mut(&mut l, "Q", "CLK", "rising_edge")?;
        let (r, f) = (t.table("cell_rise").unwrap().clone(), t.table("cell_fall").unwrap().clone());
        let differ = r.values.iter().flatten().zip(f.values.iter().flatten()).map(|(a, b)| ((a - b) / b).abs()).fold(0.0, f64::max);
        if differ <= super::check::spot_tolerance() {
            bail!("CLK->Q cell_rise and cell_fall differ by at most {:.1}%: no use for the swap fault", differ * 100.0);
        }
        for nt in t.tables.iter_mut() {
            nt.kind = match nt.kind.as_str() {
                "cell_rise" => "cell_fall".into(),
                "cell_fall" => "cell_rise".into(),
                "rise_transition" => "fall_transition".into(),
                "fall_transition" => "rise_transition".into(),
                k => k.into(),
            };
        }
        let f = o.out.join("fault_swap_rise_fall.lib");
        write_library(&l, &f)?;
        results.push(judge(
            &format!("rise and fall swapped on CLK->Q (they differ by up to {:.0}%)", differ * 100.0),
            clk_q,
            &["cell_rise", "cell_fall", "rise_transition", "fall_transition"],
            check_lib(o, &f)?,
        ));
    }
    // 2. a unit off by 1000 on one table
    {
        let mut l = lib.clone();
        let t = arc_mut(&mut l, "Q", "CLK", "rising_edge")?;
        for nt in t.tables.iter_mut().filter(|n| n.kind == "cell_fall") {
            nt.table.values.iter_mut().flatten().for_each(|x| *x *= 1000.0);
        }
        let f = o.out.join("fault_unit_1000.lib");
        write_library(&l, &f)?;
        results.push(judge("CLK->Q cell_fall written in ps where the library says ns (x1000)", clk_q, &["cell_fall"], check_lib(o, &f)?));
    }
    // 3. a wrong timing_sense
    {
        let mut l = lib.clone();
        arc_mut(&mut l, "Q", "RESET_B", "clear")?.timing_sense = Some("negative_unate".into());
        let f = o.out.join("fault_timing_sense.lib");
        write_library(&l, &f)?;
        results.push(judge("RESET_B->Q clear written negative_unate", reset_q, &["timing_sense"], check_lib(o, &f)?));
    }
    // 4. one transistor's length doubled in a copy of the cell netlist, re-characterised
    {
        let kit = Kit::from_env()?;
        let nl = o.out.join("netlist_longer_XP15.spice");
        longer_netlist(&kit, &nl)?;
        let f = characterise(o, "fault_longer", p, Faults::default(), Some(nl))?;
        results.push(judge(
            &format!("{LONGER_DEVICE} (Q pull-up) of {CELL} twice as long, re-characterised"),
            clk_q,
            &["cell_rise", "rise_transition"],
            check_lib(o, &f)?,
        ));
    }
    // 5. temperature written in kelvin into the decks
    {
        let f = characterise(o, "fault_kelvin", p, Faults { temp_in_kelvin: true, corner_section: None }, None)?;
        results.push(judge("temperature written in kelvin (298.15 for 25 C)", clk_q, &["cell_rise", "cell_fall"], check_lib(o, &f)?));
    }
    // 6. the -40 C and 125 C decks swapped
    {
        let pc = OperatingPoint::new(ProcessCorner::Tt, v, -40.0)?;
        let ph = OperatingPoint::new(ProcessCorner::Tt, v, 125.0)?;
        let cold = read_library(&characterise(o, "cold", pc, Faults::default(), None)?)?;
        let hot = read_library(&characterise(o, "hot", ph, Faults::default(), None)?)?;
        for (name, keep, take) in [("fault_swapped_m40C.lib", &cold, &hot), ("fault_swapped_125C.lib", &hot, &cold)] {
            let mut l = keep.clone();
            l.cells = take.cells.clone();
            let f = o.out.join(name);
            write_library(&l, &f)?;
            results.push(judge(
                &format!("-40 C and 125 C results swapped at {v} V: {} holds the other's tables", l.name),
                clk_q,
                &["cell_rise", "cell_fall"],
                check_lib(o, &f)?,
            ));
        }
    }
    // 7. a slow section of cornerMOSlv loaded in place of typical
    {
        let f = characterise(o, "fault_slow_section", p, Faults { temp_in_kelvin: false, corner_section: Some(ProcessCorner::Ss) }, None)?;
        results.push(judge("cornerMOSlv mos_ss loaded where mos_tt is named", clk_q, &["cell_rise", "cell_fall"], check_lib(o, &f)?));
    }
    Ok(results)
}

pub fn report(results: &[FaultResult]) -> String {
    let mut s = String::from("# Planted faults\n\nEach is planted on one arc of sg13g2_dfrbpq_1 (or into the decks that make it) and must be reported by `zetherm check` as out of tolerance on that arc.\n\n| fault | arc | caught there | figure | tolerance | also out elsewhere |\n|---|---|---|---|---|---|\n");
    for r in results {
        let first = r.on_arc.first();
        let _ = writeln!(
            s,
            "| {} | {} ({}) | {} | {} | {} | {} |",
            r.fault,
            r.expect_arc,
            r.expect_what.join(", "),
            if r.caught { "yes" } else { "**NO**" },
            first.map(|c| format!("{}: {}", c.what, c.figure)).unwrap_or_else(|| "-".into()),
            first.map(|c| c.tolerance.clone()).unwrap_or_else(|| "-".into()),
            r.elsewhere.len()
        );
    }
    s
}

pub fn run_cli(o: &FaultOptions) -> Result<bool> {
    let (results, alone) = match &o.entry_lib {
        // an entry-type fault must show on its own entry and nowhere else
        Some(lib) => (run_entry(o, lib)?, true),
        None => (run(o)?, false),
    };
    let md = report(&results);
    write_atomic(&o.out.join("faults.md"), &md)?;
    print!("{md}");
    Ok(results.iter().all(|r| r.caught && (!alone || r.elsewhere.is_empty())))
}
