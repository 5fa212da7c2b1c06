//! Fast checks of path playback's inputs: the scan register design parses, every path of
//! its path file resolves to nets, the decks instantiate the side loads the Verilog wires to
//! the path, OpenSTA's JSON path report is read, and the design power deck holds the whole
//! design. No simulator runs here.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::Result;
use zetherm::validate::playback::*;

fn cases() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases"))
}

/// Pin directions and port orders of the cells in scan_regs.v, as the kit defines them.
struct Fixed;
impl CellInfo for Fixed {
    fn ports(&self, cell: &str) -> Result<Vec<String>> {
        let v: &[&str] = match cell {
            "sg13g2_sdfbbp_1" => &["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"],
            "sg13g2_dfrbp_2" => &["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
            "sg13g2_dfrbpq_1" => &["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
            "sg13g2_dlhq_1" => &["Q", "D", "GATE", "VDD", "VSS"],
            "sg13g2_dllrq_1" => &["Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"],
            "sg13g2_slgcp_1" => &["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"],
            "sg13g2_inv_1" => &["Y", "A", "VDD", "VSS"],
            "sg13g2_buf_1" => &["X", "A", "VDD", "VSS"],
            "sg13g2_nand2_1" => &["Y", "A", "B", "VDD", "VSS"],
            "sg13g2_mux2_1" => &["X", "A0", "A1", "S", "VDD", "VSS"],
            _ => anyhow::bail!("unknown cell {cell}"),
        };
        Ok(v.iter().map(|s| s.to_string()).collect())
    }
    fn is_output(&self, _cell: &str, pin: &str) -> Result<bool> {
        Ok(matches!(pin, "Q" | "Q_N" | "GCLK" | "Y" | "X"))
    }
}

fn design() -> (PathsFile, Netlist) {
    let pf = PathsFile::load(&cases().join("scan_regs.paths.toml")).unwrap();
    let n = Netlist::read(&cases().join(&pf.design)).unwrap();
    (pf, n)
}

#[test]
fn verilog_parses_with_every_instance_and_port() {
    let (_, n) = design();
    assert_eq!(n.module, "scan_regs");
    assert_eq!(n.inputs.len(), 9);
    assert_eq!(n.outputs, vec!["q", "so"]);
    assert_eq!(n.instances.len(), 17);
    let cells: std::collections::BTreeSet<&str> = n.instances.iter().map(|i| i.cell.as_str()).collect();
    for c in ["sg13g2_sdfbbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_slgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_mux2_1", "sg13g2_nand2_1"] {
        assert!(cells.contains(c), "{c} missing from scan_regs.v");
    }
    assert_eq!(n.net_of("u_sff1/SCD").unwrap(), "q0");
    assert!(n.net_of("u_sff1/XX").is_err());
}

#[test]
fn netlist_parser_rejects_what_it_cannot_wire() {
    assert!(Netlist::parse("module m (a); input [1:0] a; endmodule").is_err());
    assert!(Netlist::parse("module m (a); input a; c u (a); endmodule").is_err());
    let n = Netlist::parse("/* x */ module m (a, y); input a; output y; // c\n c u (.A(a), .Y(y)); endmodule").unwrap();
    assert_eq!(n.instances[0].conns["Y"], "y");
}

#[test]
fn at_least_three_kinds_of_path() {
    let (pf, n) = design();
    let kinds: std::collections::BTreeSet<&str> = pf.path.iter().map(|p| p.kind.as_str()).collect();
    assert!(kinds.len() >= 3, "{kinds:?}");
    for p in &pf.path {
        let pts = measured_points(&n, p).unwrap();
        assert!(pts.len() >= 2, "{}", p.name);
    }
}

#[test]
fn decks_carry_the_side_loads_of_the_verilog() {
    let (pf, n) = design();
    let p = pf.path.iter().find(|p| p.name == "ff_gates_ff_rise").unwrap();
    let names: Vec<&str> = deck_instances(&n, p, &pf.clock, &Fixed).unwrap().iter().map(|i| i.name.as_str()).collect();
    // path cells, the clock's loads, q0's second load (scan input of sff1) and n3's (sff1/D)
    for want in ["u_sff0", "u_nand0", "u_inv0", "u_mux0", "u_sff1", "u_sff2", "u_icg", "u_lat0", "u_lat1"] {
        assert!(names.contains(&want), "{want} not in {names:?}");
    }
    // cells loading no path net stay out
    for not in ["u_ff2", "u_ff3", "u_buf0", "u_nand1", "u_nand2", "u_inv2", "u_buf1", "u_inv1"] {
        assert!(!names.contains(&not), "{not} in {names:?}");
    }
    let g = pf.path.iter().find(|p| p.name == "clock_gate_rise").unwrap();
    let names: Vec<&str> = deck_instances(&n, g, &pf.clock, &Fixed).unwrap().iter().map(|i| i.name.as_str()).collect();
    // gclk loads both gated flops; ff2/Q loads nand2
    for want in ["u_icg", "u_ff2", "u_ff3", "u_nand2"] {
        assert!(names.contains(&want), "{want} not in {names:?}");
    }
}

#[test]
fn sta_options_select_each_transition() {
    let (pf, _) = design();
    let p = pf.path.iter().find(|p| p.name == "ff_gates_ff_fall").unwrap();
    assert_eq!(
        sta_options(p).unwrap().join(" "),
        "-rise_from u_sff0/CLK -fall_through u_sff0/Q -rise_through u_nand0/Y -fall_through u_inv0/Y -fall_through u_mux0/X -fall_to u_sff1/D"
    );
}

#[test]
fn drive_comes_from_the_sdc() {
    let d = read_drive(&std::fs::read_to_string(cases().join("scan_regs.sdc")).unwrap()).unwrap();
    assert_eq!(d, Drive { input_transition: 0.05, output_load: 0.005 });
    assert!(read_drive("set_input_transition 0.1 [get_ports a]").is_err());
}

#[test]
fn sta_json_arrivals_are_read() {
    let j = r#"{"checks": [{"source_clock_path": [{"pin": "clk", "arrival": 0.0}, {"pin": "u/CLK", "arrival": 1.0e-11}],
        "source_path": [{"pin": "u/Q", "arrival": 3.317e-10}]}]}"#;
    let m = parse_sta_json(j).unwrap();
    assert_eq!(m, BTreeMap::from([("clk".to_string(), 0.0), ("u/CLK".to_string(), 1.0e-11), ("u/Q".to_string(), 3.317e-10)]));
    assert!(parse_sta_json(r#"{"checks": []}"#).is_err());
}

#[test]
fn results_are_relative_to_the_clock_crossing() {
    let (a, e) = parse_results("P 0 1.2e-9 1.2\nP 1 -1 0.6\nREF 1.0e-9 3e-9\nDONE\n", 2).unwrap();
    assert!((a[0].unwrap() - 0.2e-9).abs() < 1e-18);
    assert_eq!(a[1], None);
    assert_eq!(e, vec![1.2, 0.6]);
    assert!(parse_results("P 0 1e-9 1.2\nREF -1 3e-9\n", 1).is_err());
}

#[test]
fn power_deck_holds_every_instance_source_load_and_net() {
    use zetherm::validate::power_playback::{DesignDeck, VectorPlan, design_nets, net_node, read_power_sdc, vectors};
    let n = Netlist::read(&cases().join("scan_regs.v")).unwrap();
    let sdc = read_power_sdc(&std::fs::read_to_string(cases().join("scan_regs.sdc")).unwrap()).unwrap();
    let header = zetherm::liberty::read::read_library(&cases().join("gate_sample_tt_1p20V_25C.lib")).unwrap().header;
    let plan = VectorPlan {
        clock: sdc.clock.clone(),
        reset: "rst_n".into(),
        ties: BTreeMap::from([("set_n".to_string(), 1)]),
        cycles: 4,
        seed: 1,
        period: sdc.period * header.units.time_s,
        input_delay: sdc.input_delay * header.units.time_s,
    };
    let v = vectors(&n.inputs, &plan).unwrap();
    let deck = DesignDeck {
        netlist: &n,
        info: &Fixed,
        header: &header,
        drive: &sdc.drive,
        corner: zetherm::point::ProcessCorner::parse("tt").unwrap(),
        vdd: 1.2,
        temp: 25.0,
        cell_netlist: Path::new("/kit/cells.spice"),
    };
    let (text, nets) = deck.render(&v, 4).unwrap();
    assert_eq!(nets, design_nets(&n));
    for i in &n.instances {
        // each instance on its own supply node, fed through a 0 V source whose charge is measured
        let x = net_node(&i.name);
        assert!(text.contains(&format!("\nvi_{x} vdd vdd_{x} 0\n")), "{}", i.name);
        assert!(text.lines().any(|l| l.starts_with(&format!("x{x} ")) && l.contains(&format!(" vdd_{x} 0 {}", i.cell))), "{}", i.name);
        assert!(text.contains(&format!("integ i(vi_{x})")), "{}", i.name);
    }
    for inp in &n.inputs {
        let s = net_node(inp);
        assert!(text.contains(&format!("\nbsrc_{s} {s} 0 v = v(vdd)*v(src_{s})\n")), "{inp}");
    }
    for o in &n.outputs {
        assert!(text.contains(&format!("\ncport_{0} {0} 0 5.000000e-15\n", net_node(o))), "{o}");
    }
    for net in &nets {
        assert!(text.contains(&format!("let b = v({}) gt th", net_node(net))), "{net}");
    }
    // the net `ge` is also an operator of the control language: never a bare node
    assert!(!text.contains("v(ge)") && text.contains("v(n_ge)"));
    assert!(text.contains("meas tran qdd integ i(vsupply)") && text.contains("option method=gear reltol=1e-3"));
}
