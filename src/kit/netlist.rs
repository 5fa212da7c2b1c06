//! Cell subcircuits from the kit's `sg13g2_stdcell.spice`: port order, for instantiating a cell
//! in a deck with its pins wired by name.

use anyhow::{Result, bail};
use std::path::Path;

/// Port names of `.subckt <cell> ...` in netlist order.
pub fn subckt_ports(spice: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(spice)
        .map_err(|e| anyhow::anyhow!("cannot read cell netlist {}: {e}", spice.display()))?;
    subckt_ports_in(&text, cell).ok_or_else(|| {
        anyhow::anyhow!("unknown cell '{cell}': no .subckt {cell} in {}", spice.display())
    })
}

pub fn subckt_ports_in(text: &str, cell: &str) -> Option<Vec<String>> {
    let mut lines = text.lines().peekable();
    while let Some(l) = lines.next() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == cell {
            let mut ports: Vec<String> = t[2..].iter().map(|s| s.to_string()).collect();
            while let Some(n) = lines.peek() {
                if let Some(rest) = n.trim_start().strip_prefix('+') {
                    ports.extend(rest.split_whitespace().map(String::from));
                    lines.next();
                } else {
                    break;
                }
            }
            ports.retain(|p| !p.contains('='));
            return Some(ports);
        }
    }
    None
}

/// Check that every pin named exists on the subckt, so a typo in a cell file is caught before
/// ngspice sees a floating node.
pub fn check_pins(ports: &[String], pins: &[&str], cell: &str) -> Result<()> {
    for p in pins {
        if !ports.iter().any(|q| q == p) {
            bail!("cell {cell}: pin {p} is not a port of its subckt ({})", ports.join(" "));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn reads_ports_with_continuation() {
        let t = ".subckt a X A\n+ VDD VSS\nM1 ...\n.ends\n.subckt b Y A VDD VSS\n.ends";
        assert_eq!(subckt_ports_in(t, "a").unwrap(), vec!["X", "A", "VDD", "VSS"]);
        assert_eq!(subckt_ports_in(t, "b").unwrap(), vec!["Y", "A", "VDD", "VSS"]);
        assert!(subckt_ports_in(t, "c").is_none());
    }
}
