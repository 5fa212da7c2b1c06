//! The layout spine's gates over several items at once, each shown failing when one item alone
//! lies just past its limit while every other item passes, and passing when that item lies
//! just inside. No flow run, no DRC deck, no simulation:
//!
//! - STA over corners and check kinds (`judge_sta`): logs in the format of tcl/sta_spine.tcl
//!   at three corners with all five check kinds, built by `StaLog`; one corner-and-kind (or one
//!   corner, one corner's Liberty or SPEF, one instance, the session's end) changed at a time.
//!   `run_sta` itself on a two-instance design at the same three corners (OpenSTA takes well
//!   under a second): one corner's Liberty unreadable, one corner's SPEF naming a pin that is
//!   not there, one corner's Liberty lacking an arc.
//! - DRC over rules and layers (`drc_violations`, `drc_gate`): report databases in the form of
//!   the kit's run_drc.py, with the kit's rule names and descriptions, built by `lyrdb`.
//!
//! The slack limit is zero (a met check); the warning limit is spec `tools.warnings`.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use zetherm::liberty::read::read_library;
use zetherm::liberty::write::write_library;
use zetherm::point::{OperatingPoint, ProcessCorner};
use zetherm::validate::signoff::{CHECK_KINDS, DrcRule, StaCorner, drc_gate, drc_violations, judge_sta, libraries_for, run_sta};
use zetherm::validate::tools::repo_file;

// ---------------------------------------------------------------- STA: the corners and the log

/// Slack just past the limit of a met check (ns): the last digit OpenSTA's reports print.
const JUST_NEGATIVE: f64 = -0.0001;

/// The three corners: the kit's typical point, the sleep domain's near-threshold point, and
/// the slow corner hot; named as `zetherm signoff` names them, each with a Liberty and a SPEF
/// of its own under `dir`.
fn corners_in(dir: &Path) -> Vec<StaCorner> {
    [(ProcessCorner::Tt, 1.2, 25.0), (ProcessCorner::Tt, 0.55, -40.0), (ProcessCorner::Ss, 1.08, 125.0)]
        .into_iter()
        .map(|(c, v, t)| {
            let point = OperatingPoint::new(c, v, t).unwrap();
            let name = format!("{}_{}V_{}C", point.corner, point.vdd_tag(), point.temp_tag());
            StaCorner { lib: dir.join(format!("{}.lib", point.library_name())), spef: dir.join(format!("{name}.spef")), name, point }
        })
        .collect()
}

fn corners() -> Vec<StaCorner> {
    corners_in(Path::new("/spine"))
}

/// The problem lines the spec allows in one session (tools.warnings: none).
fn allowed_warnings() -> usize {
    zetherm::spec::limits().tools.warnings.value as usize
}

/// The endpoint a check kind's worst path ends at.
fn endpoint(kind: &str) -> &'static str {
    match kind {
        "setup" | "hold" => "u_ff/D",
        "recovery" | "removal" => "u_ff/RESET_B",
        _ => "u_cg/GATE",
    }
}

/// The log of one tcl/sta_spine.tcl session: what OpenSTA prints while reading, the instance
/// count, what the link check and check_setup print, then per corner its `zetherm-slack` lines
/// (kinds in `lsort` order, as the script prints them) and its reports, then `zetherm-done`.
#[derive(Clone)]
struct StaLog {
    corners: Vec<String>,
    /// (corner, kind) -> (worst slack in ns, endpoints); a kind without an entry has no line
    slacks: BTreeMap<(String, String), (f64, usize)>,
    reading: Vec<String>,
    linking: Vec<String>,
    /// the session stops after this many corners, before `zetherm-done`
    stops_after: Option<usize>,
}

impl StaLog {
    /// Every corner times every check kind with positive slack, each its own value.
    fn clean(corners: &[StaCorner]) -> StaLog {
        let mut slacks = BTreeMap::new();
        for (i, c) in corners.iter().enumerate() {
            for (j, k) in CHECK_KINDS.iter().enumerate() {
                slacks.insert((c.name.clone(), k.to_string()), (0.5 + 0.25 * (i * CHECK_KINDS.len() + j) as f64, 2 + j));
            }
        }
        StaLog { corners: corners.iter().map(|c| c.name.clone()).collect(), slacks, reading: vec![], linking: vec![], stops_after: None }
    }

    fn key(&self, corner: &str, kind: &str) -> (String, String) {
        let key = (corner.to_string(), kind.to_string());
        assert!(self.slacks.contains_key(&key), "the log has no {kind} line at {corner}");
        key
    }

    fn slack(mut self, corner: &str, kind: &str, slack_ns: f64) -> StaLog {
        let key = self.key(corner, kind);
        self.slacks.get_mut(&key).unwrap().0 = slack_ns;
        self
    }

    fn endpoints(mut self, corner: &str, kind: &str, n: usize) -> StaLog {
        let key = self.key(corner, kind);
        self.slacks.get_mut(&key).unwrap().1 = n;
        self
    }

    fn without_kind(mut self, corner: &str, kind: &str) -> StaLog {
        let key = self.key(corner, kind);
        self.slacks.remove(&key);
        self
    }

    /// OpenSTA never timed the corner: no section, not in the count line.
    fn without_corner(mut self, corner: &str) -> StaLog {
        self.corners.retain(|c| c != corner);
        self.slacks.retain(|(c, _), _| c != corner);
        self
    }

    fn only_corner(self, corner: &str) -> StaLog {
        let others: Vec<String> = self.corners.iter().filter(|c| *c != corner).cloned().collect();
        others.iter().fold(self, |log, c| log.without_corner(c))
    }

    fn reading(mut self, line: &str, times: usize) -> StaLog {
        self.reading.extend(std::iter::repeat_n(line.to_string(), times));
        self
    }

    fn linking(mut self, line: &str, times: usize) -> StaLog {
        self.linking.extend(std::iter::repeat_n(line.to_string(), times));
        self
    }

    fn stops_after(mut self, n: usize) -> StaLog {
        self.stops_after = Some(n);
        self
    }

    fn text(&self) -> String {
        let mut t: Vec<String> = self.reading.clone();
        t.push(format!("zetherm: 3 instances, corners {}", self.corners.join(" ")));
        t.extend(self.linking.iter().cloned());
        for (i, c) in self.corners.iter().enumerate() {
            if self.stops_after == Some(i) {
                break;
            }
            let mut kinds: Vec<&str> = CHECK_KINDS.to_vec();
            kinds.sort();
            for k in kinds {
                if let Some((s, n)) = self.slacks.get(&(c.clone(), k.to_string())) {
                    t.push(format!("zetherm-slack {c} {k} {s} {n} {}", endpoint(k)));
                }
            }
            for report in ["setup", "hold", "pulse width"] {
                t.push(String::new());
                t.push(format!("### corner {c}: {report}"));
                t.push("Startpoint: u_ff (rising edge-triggered flip-flop clocked by clk)".into());
                t.push("           1.0000   slack (MET)".into());
            }
        }
        if self.stops_after.is_none() {
            t.push("zetherm-done".into());
        }
        t.join("\n") + "\n"
    }
}

/// `line` names `corner` and no other corner.
fn names_corner_only(line: &str, corner: &str, all: &[StaCorner]) {
    assert!(line.contains(corner), "'{line}' does not name {corner}");
    for c in all.iter().filter(|c| c.name != corner) {
        assert!(!line.contains(&c.name), "'{line}' names {} besides {corner}", c.name);
    }
}

/// `line` names `kind` and no other check kind.
fn names_kind_only(line: &str, kind: &str) {
    assert!(line.contains(kind), "'{line}' does not name {kind}");
    for k in CHECK_KINDS.iter().filter(|k| **k != kind) {
        assert!(!line.contains(k), "'{line}' names {k} besides {kind}");
    }
}

fn judge(log: &StaLog, corners: &[StaCorner]) -> Vec<String> {
    judge_sta(&log.text(), corners).1
}

#[test]
fn within_limit_one_sta_clean_log_of_three_corners_passes() {
    let cs = corners();
    let (slacks, f) = judge_sta(&StaLog::clean(&cs).text(), &cs);
    assert!(f.is_empty(), "{f:?}");
    assert_eq!(slacks.len(), cs.len() * CHECK_KINDS.len());
    for c in &cs {
        for k in CHECK_KINDS {
            assert_eq!(slacks.iter().filter(|s| s.corner == c.name && s.kind == k && s.slack_ns > 0.0).count(), 1, "{} {k}", c.name);
        }
    }
}

// ---- negative slack: one corner and kind just negative; the same exactly zero

#[test]
fn past_limit_one_sta_corner_kind_negative_slack_fails() {
    let cs = corners();
    for c in &cs {
        for k in CHECK_KINDS {
            let f = judge(&StaLog::clean(&cs).slack(&c.name, k, JUST_NEGATIVE), &cs);
            assert_eq!(f.len(), 1, "{} {k}: {f:?}", c.name);
            assert!(f[0].contains(&format!("{k} slack {JUST_NEGATIVE:.4} ns at {}", endpoint(k))), "{}", f[0]);
            names_corner_only(&f[0], &c.name, &cs);
            names_kind_only(&f[0], k);
        }
    }
}

#[test]
fn within_limit_one_sta_corner_kind_zero_slack_passes() {
    let cs = corners();
    for c in &cs {
        for k in CHECK_KINDS {
            let (slacks, f) = judge_sta(&StaLog::clean(&cs).slack(&c.name, k, 0.0).text(), &cs);
            assert!(f.is_empty(), "{} {k}: {f:?}", c.name);
            let s = slacks.iter().find(|s| s.corner == c.name && s.kind == k).unwrap();
            assert_eq!(s.slack_ns, 0.0);
        }
    }
}

/// A slack that is not a number (OpenSTA's `NaN`) is no met check either.
#[test]
fn past_limit_one_sta_corner_kind_nan_slack_fails() {
    let cs = corners();
    for c in &cs {
        for k in CHECK_KINDS {
            let f = judge(&StaLog::clean(&cs).slack(&c.name, k, f64::NAN), &cs);
            assert_eq!(f.len(), 1, "{} {k}: {f:?}", c.name);
            assert!(f[0].contains(&format!("{k} slack NaN")), "{}", f[0]);
            names_corner_only(&f[0], &c.name, &cs);
            names_kind_only(&f[0], k);
        }
    }
}

// ---- a check kind missing at one corner only; the same timed at a single endpoint

#[test]
fn past_limit_one_sta_corner_kind_missing_fails() {
    let cs = corners();
    for c in &cs {
        for k in CHECK_KINDS {
            let f = judge(&StaLog::clean(&cs).without_kind(&c.name, k), &cs);
            assert_eq!(f.len(), 1, "{} {k}: {f:?}", c.name);
            assert!(f[0].contains(&format!("no {k} check timed")), "{}", f[0]);
            names_corner_only(&f[0], &c.name, &cs);
            names_kind_only(&f[0], k);
        }
    }
}

#[test]
fn within_limit_one_sta_corner_kind_one_endpoint_passes() {
    let cs = corners();
    for c in &cs {
        for k in CHECK_KINDS {
            let (slacks, f) = judge_sta(&StaLog::clean(&cs).endpoints(&c.name, k, 1).text(), &cs);
            assert!(f.is_empty(), "{} {k}: {f:?}", c.name);
            assert_eq!(slacks.iter().find(|s| s.corner == c.name && s.kind == k).unwrap().endpoints, 1);
        }
    }
}

// ---- a corner missing from the log; the same corner's lines alone

#[test]
fn past_limit_one_sta_corner_missing_fails() {
    let cs = corners();
    for c in &cs {
        let f = judge(&StaLog::clean(&cs).without_corner(&c.name), &cs);
        assert_eq!(f.len(), CHECK_KINDS.len(), "{}: {f:?}", c.name);
        for (line, k) in f.iter().zip(CHECK_KINDS) {
            assert!(line.contains("check timed"), "{line}");
            names_corner_only(line, &c.name, &cs);
            names_kind_only(line, k);
        }
    }
}

/// Each corner's five lines are all it needs: judged alone on a log holding only that corner.
#[test]
fn within_limit_one_sta_corner_present_alone_passes() {
    let cs = corners();
    for c in &cs {
        let (slacks, f) = judge_sta(&StaLog::clean(&cs).only_corner(&c.name).text(), std::slice::from_ref(c));
        assert!(f.is_empty(), "{}: {f:?}", c.name);
        assert!(slacks.len() == CHECK_KINDS.len() && slacks.iter().all(|s| s.corner == c.name), "{}", c.name);
    }
}

// ---- a Warning or Error line while reading one corner's Liberty or SPEF (OpenSTA names the
// file, and the failure carries the line); as many as the spec allows

/// OpenSTA's lines on one corner's files, as it prints them: an unknown unit in a Liberty, a
/// Liberty it cannot open, a SPEF naming a pin the netlist lacks, a SPEF it cannot parse.
fn file_problems(c: &StaCorner) -> Vec<String> {
    let (lib, spef) = (c.lib.display(), c.spef.display());
    vec![
        format!("Warning 1151: {lib} line 8, unknown unit scale x."),
        format!("Error: cannot read file {lib}."),
        format!("Warning 1647: {spef} line 19, pin u_ff:X not found."),
        format!("Error: 1670 {spef} line 15, syntax error"),
    ]
}

#[test]
fn past_limit_one_sta_corner_file_warning_fails() {
    let cs = corners();
    let n = allowed_warnings() + 1;
    for c in &cs {
        for line in file_problems(c) {
            let f = judge(&StaLog::clean(&cs).reading(&line, n), &cs);
            assert_eq!(f, vec![line.clone(); n], "{}", c.name);
            names_corner_only(&f[0], &c.name, &cs);
        }
    }
}

#[test]
fn within_limit_one_sta_corner_file_warning_passes() {
    let cs = corners();
    for c in &cs {
        for line in file_problems(c) {
            let f = judge(&StaLog::clean(&cs).reading(&line, allowed_warnings()), &cs);
            assert!(f.is_empty(), "{}: {f:?}", c.name);
        }
    }
}

// ---- one instance without timing arcs (or without a Liberty cell), as the script's link
// check prints it; every instance linked

const INSTANCES: [(&str, &str); 3] = [("u_ff", "sg13g2_dfrbpq_1"), ("u_inv", "sg13g2_inv_1"), ("u_cg", "sg13g2_slgcp_1")];

fn link_errors(inst: &str, cell: &str) -> [String; 2] {
    [format!("Error: instance {inst} of {cell} has no timing arcs"), format!("Error: instance {inst} of {cell} has no Liberty cell")]
}

#[test]
fn past_limit_one_sta_instance_without_arcs_fails() {
    let cs = corners();
    let n = allowed_warnings() + 1;
    for (inst, cell) in INSTANCES {
        for line in link_errors(inst, cell) {
            let f = judge(&StaLog::clean(&cs).linking(&line, n), &cs);
            assert_eq!(f, vec![line.clone(); n]);
            for (other, _) in INSTANCES.iter().filter(|(i, _)| *i != inst) {
                assert!(!f[0].contains(&format!("instance {other} ")), "{}", f[0]);
            }
        }
    }
}

#[test]
fn within_limit_one_sta_instance_with_arcs_passes() {
    let cs = corners();
    for (inst, cell) in INSTANCES {
        for line in link_errors(inst, cell) {
            let f = judge(&StaLog::clean(&cs).linking(&line, allowed_warnings()), &cs);
            assert!(f.is_empty(), "{f:?}");
        }
    }
    // report text that mentions a problem word, not at a line's start, is no problem line
    let f = judge(&StaLog::clean(&cs).linking("  u_warning/D (sg13g2_dfrbpq_1) Error_in net name", 1), &cs);
    assert!(f.is_empty(), "{f:?}");
}

// ---- the session stops before `zetherm-done`, after any corner; the same finished

#[test]
fn past_limit_one_sta_session_unfinished_fails() {
    let cs = corners();
    for stop in 0..=cs.len() {
        let f = judge(&StaLog::clean(&cs).stops_after(stop), &cs);
        assert_eq!(f[0], "OpenSTA did not finish the script", "stop after {stop}: {f:?}");
        // the corners it never reached, each with every kind, and nothing else
        assert_eq!(f.len(), 1 + (cs.len() - stop) * CHECK_KINDS.len(), "stop after {stop}: {f:?}");
        for c in &cs[stop..] {
            assert_eq!(f.iter().filter(|l| l.contains(&c.name)).count(), CHECK_KINDS.len(), "{f:?}");
        }
    }
}

#[test]
fn within_limit_one_sta_session_finished_passes() {
    let cs = corners();
    // `zetherm-done` as the very last bytes, with no line break after it
    let text = StaLog::clean(&cs).text();
    let f = judge_sta(text.trim_end(), &cs).1;
    assert!(f.is_empty(), "{f:?}");
}

// ---- run_sta: OpenSTA itself at three corners on a two-instance design

const INV: &str = "sg13g2_inv_1";

/// A flip-flop behind an inverter: setup, hold, recovery and removal, no clock gating.
const ONE_FLOP_V: &str = "module one_flop (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire dn;
  sg13g2_inv_1 u_inv (.A(d), .Y(dn));
  sg13g2_dfrbpq_1 u_ff (.CLK(clk), .D(dn), .RESET_B(rst_n), .Q(q));
endmodule
";

/// The SPEF of one_flop's one internal net; `sink` is the pin it names at the flip-flop.
fn one_flop_spef(sink: &str) -> String {
    let header = ["*SPEF \"IEEE 1481-1998\"", "*DESIGN \"one_flop\"", "*DATE \"0\"", "*VENDOR \"zetherm\"", "*PROGRAM \"zetherm\"", "*VERSION \"0\""];
    let units = ["*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"", "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"];
    let net = ["", "*D_NET dn 0.001", "*CONN", "*I u_inv:Y O", &format!("*I u_ff:{sink} I"), "*END"];
    header.iter().chain(&units).chain(&net).map(|l| format!("{l}\n")).collect()
}

/// The scan design's constraints (spec sdc.scan_regs) on one_flop's ports.
fn one_flop_sdc() -> String {
    let s = &zetherm::spec::limits().sdc["scan_regs"];
    format!(
        "create_clock -name clk -period {} [get_ports clk]\nset_input_transition {} [all_inputs]\n\
         set_input_delay {} -clock clk [get_ports {{d rst_n}}]\nset_output_delay {} -clock clk [all_outputs]\nset_load {} [all_outputs]\n",
        s.clock_period_ns, s.input_transition_ns, s.input_delay_ns, s.output_delay_ns, s.output_load_pf
    )
}

/// One corner's Liberty: the committed sample (our dfrbpq_1 and inv_1) renamed to the
/// corner's point by the project's writer; `edit` changes it first.
fn write_corner_lib(c: &StaCorner, edit: impl Fn(&mut zetherm::liberty::Library)) {
    let mut lib = read_library(&repo_file("tests/cases/gate_sample_tt_1p20V_25C.lib")).unwrap();
    lib.name = c.point.library_name();
    lib.nom_voltage = c.point.vdd;
    lib.nom_temperature = c.point.temp;
    lib.comment = vec![format!("the committed sample renamed to {}, for the sign-off gate's tests", c.name)];
    edit(&mut lib);
    write_library(&lib, &c.lib).unwrap();
}

/// The three corners' Liberty and SPEF files, the netlist and the SDC, all clean, in `dir`.
fn one_flop_at_three_corners(dir: &Path) -> (Vec<StaCorner>, PathBuf, PathBuf) {
    let cs = corners_in(dir);
    for c in &cs {
        write_corner_lib(c, |_| {});
        std::fs::write(&c.spef, one_flop_spef("D")).unwrap();
    }
    let (v, sdc) = (dir.join("one_flop.v"), dir.join("one_flop.sdc"));
    std::fs::write(&v, ONE_FLOP_V).unwrap();
    std::fs::write(&sdc, one_flop_sdc()).unwrap();
    (cs, v, sdc)
}

fn sta_failures(dir: &Path, cs: &[StaCorner], v: &Path, sdc: &Path) -> Vec<String> {
    let r = run_sta(v, "one_flop", sdc, cs, &dir.join("sta.log")).unwrap();
    r.failures
}

/// one_flop has no clock-gating cell: at every corner that one kind is missing, and it is the
/// only failure of a clean session.
fn gating_misses(cs: &[StaCorner]) -> Vec<String> {
    cs.iter().map(|c| format!("corner {}: no clock_gating check timed", c.name)).collect()
}

/// Every corner's files clean: OpenSTA exits 0 with no problem line, times the four kinds
/// one_flop has at every corner, and misses only clock gating.
#[test]
fn within_limit_one_sta_run_every_corner_clean_passes() {
    let d = tempfile::tempdir().unwrap();
    let (cs, v, sdc) = one_flop_at_three_corners(d.path());
    let r = run_sta(&v, "one_flop", &sdc, &cs, &d.path().join("sta.log")).unwrap();
    assert_eq!(r.failures, gating_misses(&cs));
    for c in &cs {
        let kinds: Vec<&str> = r.slacks.iter().filter(|s| s.corner == c.name && s.slack_ns > 0.0).map(|s| s.kind.as_str()).collect();
        assert_eq!(kinds, ["hold", "recovery", "removal", "setup"], "{}", c.name);
    }
}

/// One corner's Liberty cannot be read: OpenSTA stops with an Error naming that file and exits
/// non-zero; the failures name that file and no other corner's.
#[test]
fn past_limit_one_sta_run_corner_liberty_unreadable_fails() {
    let d = tempfile::tempdir().unwrap();
    let (cs, v, sdc) = one_flop_at_three_corners(d.path());
    for i in 0..cs.len() {
        let mut bad = cs.clone();
        bad[i].lib = d.path().join(format!("unwritten_{}.lib", cs[i].name));
        let f = sta_failures(d.path(), &bad, &v, &sdc);
        assert!(f.iter().any(|l| l.starts_with("OpenSTA exited with")), "{f:?}");
        assert!(f.iter().any(|l| l == "OpenSTA did not finish the script"), "{f:?}");
        let problems: Vec<&String> = f.iter().filter(|l| l.starts_with("Error") || l.starts_with("Warning")).collect();
        assert_eq!(problems.len(), 1, "{f:?}");
        assert!(problems[0].contains(&bad[i].lib.display().to_string()), "{}", problems[0]);
        for l in &f {
            for (j, c) in cs.iter().enumerate().filter(|(j, _)| *j != i) {
                assert!(!l.contains(&c.lib.display().to_string()), "corner {j}'s Liberty named: {l}");
            }
        }
    }
}

/// One corner's SPEF names a flip-flop pin that does not exist: one Warning naming that SPEF,
/// OpenSTA finishes and exits 0, and that warning is the only failure besides clock gating.
#[test]
fn past_limit_one_sta_run_corner_spef_warning_fails() {
    let d = tempfile::tempdir().unwrap();
    let (cs, v, sdc) = one_flop_at_three_corners(d.path());
    for i in 0..cs.len() {
        std::fs::write(&cs[i].spef, one_flop_spef("X")).unwrap();
        let f = sta_failures(d.path(), &cs, &v, &sdc);
        std::fs::write(&cs[i].spef, one_flop_spef("D")).unwrap();
        let (problems, rest): (Vec<String>, Vec<String>) = f.into_iter().partition(|l| l.starts_with("Warning") || l.starts_with("Error"));
        assert_eq!(rest, gating_misses(&cs), "corner {}", cs[i].name);
        assert_eq!(problems.len(), allowed_warnings() + 1, "{problems:?}");
        assert!(problems[0].contains(&cs[i].spef.display().to_string()) && problems[0].contains("u_ff:X"), "{}", problems[0]);
        names_corner_only(&problems[0], &cs[i].name, &cs);
    }
}

/// One corner's Liberty lacks sg13g2_inv_1's arc: OpenSTA warns that the arc of the other
/// corners' cell is not found in that corner's cell; every such line names that library as
/// the one lacking it.
#[test]
fn past_limit_one_sta_run_corner_liberty_lacks_an_arc_fails() {
    let d = tempfile::tempdir().unwrap();
    let (cs, v, sdc) = one_flop_at_three_corners(d.path());
    for i in 0..cs.len() {
        write_corner_lib(&cs[i], |lib| {
            let inv = lib.cells.iter_mut().find(|c| c.name == INV).unwrap();
            let arcs: usize = inv.pins.iter().map(|p| p.timings.len()).sum();
            assert_eq!(arcs, 1, "the sample's {INV} has one arc");
            inv.pins.iter_mut().for_each(|p| p.timings.clear());
        });
        let f = sta_failures(d.path(), &cs, &v, &sdc);
        write_corner_lib(&cs[i], |_| {});
        let lacking = format!("not found in cell {}/{INV}", cs[i].point.library_name());
        let missing_arc: Vec<&String> = f.iter().filter(|l| l.contains("timing group")).collect();
        assert!(!missing_arc.is_empty(), "corner {}: {f:?}", cs[i].name);
        assert!(missing_arc.iter().all(|l| l.starts_with("Warning") && l.contains(&lacking)), "corner {}: {missing_arc:?}", cs[i].name);
    }
}

/// `zetherm signoff` times a Liberty only if it holds every cell of the design: of three
/// files, the one lacking a cell is left out, named with that cell; the same file whole is timed.
#[test]
fn past_limit_one_sta_corner_liberty_lacking_a_cell_is_not_timed() {
    let d = tempfile::tempdir().unwrap();
    let cs = corners_in(d.path());
    let cells = vec!["sg13g2_dfrbpq_1".to_string(), INV.to_string()];
    for i in 0..cs.len() {
        for (j, c) in cs.iter().enumerate() {
            write_corner_lib(c, |lib| {
                if j == i {
                    lib.cells.retain(|c| c.name != INV);
                }
            });
        }
        let (timed, lacking) = libraries_for(d.path(), &cells).unwrap();
        assert_eq!(lacking, vec![(cs[i].lib.clone(), vec![INV.to_string()])]);
        let mut want: Vec<(PathBuf, OperatingPoint)> = cs.iter().enumerate().filter(|(j, _)| *j != i).map(|(_, c)| (c.lib.clone(), c.point)).collect();
        want.sort_by(|a, b| a.0.cmp(&b.0));
        assert_eq!(timed, want);
    }
}

#[test]
fn within_limit_one_sta_corner_liberty_holding_every_cell_is_timed() {
    let d = tempfile::tempdir().unwrap();
    let cs = corners_in(d.path());
    for c in &cs {
        write_corner_lib(c, |_| {});
    }
    let cells = vec!["sg13g2_dfrbpq_1".to_string(), INV.to_string()];
    let (timed, lacking) = libraries_for(d.path(), &cells).unwrap();
    assert!(lacking.is_empty(), "{lacking:?}");
    let mut want: Vec<(PathBuf, OperatingPoint)> = cs.iter().map(|c| (c.lib.clone(), c.point)).collect();
    want.sort_by(|a, b| a.0.cmp(&b.0));
    assert_eq!(timed, want);
}

// ---------------------------------------------------------------- DRC over rules and layers

/// A rule of the kit's DRC deck: its name, the layer it is on, and its description as
/// run_drc.py writes it (libs.tech/klayout/tech/drc/rule_decks, values from
/// sg13g2_tech_default.json).
struct Rule {
    name: String,
    layer: String,
    description: String,
}

fn rule(name: &str, layer: &str, description: &str) -> Rule {
    Rule { name: name.into(), layer: layer.into(), description: description.into() }
}

/// The global minimum-density rules of Metal1..Metal5, Activ and GatPoly: a fill step's job,
/// counted but allowed by the gate.
fn min_density_rules() -> Vec<Rule> {
    let mut v = vec![rule("M1.j", "Metal1", "5.16. M1.j: Min. global Metal1 density [%]: 35.00.")];
    for n in 2..=5 {
        v.push(rule(&format!("M{n}.j"), &format!("Metal{n}"), &format!("5.17. M{n}.j: Min. global Metal{n} density [%]: 35.00.")));
    }
    v.push(rule("AFil.g", "Activ", "5.6. AFil.g: Min. global Activ density [%]: 35.00."));
    v.push(rule("GFil.g", "GatPoly", "5.9. GFil.g: Min. global GatPoly density [%]: 15.00."));
    v
}

/// The global maximum-density rules of the same layers: too much metal is no fill step's job.
fn max_density_rules() -> Vec<Rule> {
    let mut v = vec![rule("M1.k", "Metal1", "5.16. M1.k: Max. global Metal1 density [%]: 60.00.")];
    for n in 2..=5 {
        v.push(rule(&format!("M{n}.k"), &format!("Metal{n}"), &format!("5.17. M{n}.k: Max. global Metal{n} density [%]: 60.00.")));
    }
    v.push(rule("AFil.g1", "Activ", "5.6. AFil.g1: Max. global Activ density [%]: 55.00."));
    v
}

/// Width and spacing rules of the same layers.
fn geometry_rules() -> Vec<Rule> {
    let mut v = vec![
        rule("M1.a", "Metal1", "5.16. M1.a: Min. Metal1 width: 0.16 μm."),
        rule("M1.b", "Metal1", "5.16. M1.b: Min. Metal1 space or notch: 0.18μm."),
    ];
    for n in 2..=5 {
        v.push(rule(&format!("M{n}.a"), &format!("Metal{n}"), &format!("5.17. M{n}.a: Min. Metal{n} width: 0.2 μm.")));
        v.push(rule(&format!("M{n}.b"), &format!("Metal{n}"), &format!("5.17. M{n}.b: Min. Metal{n} space or notch: 0.21 μm.")));
    }
    v.push(rule("Act.a", "Activ", "5.5. Act.a : Min. Activ width : 0.15 µm"));
    v.push(rule("Act.b", "Activ", "5.5. Act.b : Min. Activ space or notch: 0.21 µm."));
    v.push(rule("Gat.a", "GatPoly", "5.8. Gat.a : Min. GatPoly width: 0.13 µm"));
    v.push(rule("Gat.b", "GatPoly", "5.8. Gat.b :Min. GatPoly space or notch: 0.18 µm."));
    v
}

/// A report database in the form KLayout writes: every rule a category (as run_drc.py
/// declares them, violated or not), then `count` items of each violated rule.
fn lyrdb(rules: &[&Rule], count: impl Fn(&Rule) -> usize) -> String {
    let mut s = String::from("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <description>DRC Run Report at scan_regs</description>\n <categories>\n");
    for r in rules {
        s += &format!("  <category>\n   <name>'{}'</name>\n   <description>{}</description>\n   <categories>\n   </categories>\n  </category>\n", r.name, r.description);
    }
    s += " </categories>\n <cells>\n  <cell>\n   <name>scan_regs</name>\n  </cell>\n </cells>\n <items>\n";
    for r in rules {
        for k in 0..count(r) {
            s += &format!(
                "  <item>\n   <tags/>\n   <category>'{}'</category>\n   <cell>scan_regs</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>box: ({k}.1,2.5;{k}.2,2.6)</value>\n   </values>\n  </item>\n",
                r.name
            );
        }
    }
    s + " </items>\n</report-database>\n"
}

/// The gate on a report of every rule, each minimum-density rule violated once (the whole
/// chip below its density, as the deck reports it) and `one` violated `n` times.
fn drc_with(one: &Rule, n: usize) -> (Vec<DrcRule>, bool, String) {
    let (min, max, geo) = (min_density_rules(), max_density_rules(), geometry_rules());
    let all: Vec<&Rule> = min.iter().chain(&max).chain(&geo).collect();
    let text = lyrdb(&all, |r| if r.name == one.name { n } else if min.iter().any(|m| m.name == r.name) { 1 } else { 0 });
    let v = drc_violations(&text);
    let (pass, verdict) = drc_gate(&v);
    (v, pass, verdict)
}

/// The violations part of a failing verdict (before the minimum-density list).
fn violations_part(verdict: &str) -> &str {
    verdict.split(" (minimum density:").next().unwrap()
}

#[test]
fn past_limit_one_drc_rule_one_violation_fails() {
    let (geo, min) = (geometry_rules(), min_density_rules());
    for r in &geo {
        let (v, pass, verdict) = drc_with(r, 1);
        assert!(!pass, "{}: {verdict}", r.name);
        assert_eq!(violations_part(&verdict), format!("violations: {} x1", r.name));
        let found = v.iter().find(|x| x.rule == r.name).unwrap();
        assert!(!found.is_min_density() && found.description.contains(&r.layer), "{found:?}");
        // the density rules still counted, each once
        for m in &min {
            assert!(verdict.contains(&format!("{} x1", m.name)), "{verdict}");
        }
    }
}

#[test]
fn within_limit_one_drc_rule_zero_violations_passes() {
    let (geo, min) = (geometry_rules(), min_density_rules());
    for r in &geo {
        let (v, pass, verdict) = drc_with(r, 0);
        assert!(pass, "{}: {verdict}", r.name);
        assert!(v.iter().all(|x| x.is_min_density()), "{v:?}");
        assert_eq!(v.len(), min.len());
        for m in &min {
            assert!(verdict.contains(&format!("{} x1", m.name)), "{verdict}");
        }
        for g in &geo {
            assert!(!verdict.contains(&format!("{} x", g.name)), "{verdict}");
        }
    }
}

/// The other side of density: a layer above its global maximum fails, naming that rule alone.
#[test]
fn past_limit_one_drc_density_rule_above_max_fails() {
    for r in &max_density_rules() {
        let (v, pass, verdict) = drc_with(r, 1);
        assert!(!pass, "{}: {verdict}", r.name);
        assert_eq!(violations_part(&verdict), format!("violations: {} x1", r.name));
        let found = v.iter().find(|x| x.rule == r.name).unwrap();
        assert!(!found.is_min_density() && found.description.contains(&r.layer), "{found:?}");
    }
}

/// Each layer's minimum-density rule alone (the others clean) passes, counted by name.
#[test]
fn within_limit_one_drc_density_rule_below_min_passes() {
    let min = min_density_rules();
    let all: Vec<&Rule> = min.iter().collect();
    for r in &min {
        let v = drc_violations(&lyrdb(&all, |x| usize::from(x.name == r.name)));
        let (pass, verdict) = drc_gate(&v);
        assert!(pass, "{verdict}");
        assert_eq!(v.len(), 1, "{v:?}");
        assert!(v[0].is_min_density() && v[0].description.contains(&r.layer), "{:?}", v[0]);
        assert!(verdict.contains(&format!("({} x1;", r.name)), "{verdict}");
    }
}
