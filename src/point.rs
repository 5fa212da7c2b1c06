//! Operating points: process corner, supply and temperature, their names in file names
//! (`1p20V`, `m40C`) and the range the tool accepts.

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ProcessCorner {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl ProcessCorner {
    pub fn parse(s: &str) -> Result<ProcessCorner> {
        Ok(match s.to_ascii_lowercase().as_str() {
            "tt" | "typ" => ProcessCorner::Tt,
            "ss" | "slow" => ProcessCorner::Ss,
            "ff" | "fast" => ProcessCorner::Ff,
            "sf" => ProcessCorner::Sf,
            "fs" => ProcessCorner::Fs,
            _ => bail!("unknown process corner '{s}': cornerMOSlv.lib has tt, ss, ff, sf, fs"),
        })
    }
    /// The section name in the kit's cornerMOSlv.lib (`mos_tt`, ...), without the prefix.
    pub fn name(&self) -> &'static str {
        match self {
            ProcessCorner::Tt => "tt",
            ProcessCorner::Ss => "ss",
            ProcessCorner::Ff => "ff",
            ProcessCorner::Sf => "sf",
            ProcessCorner::Fs => "fs",
        }
    }
}

impl std::fmt::Display for ProcessCorner {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(self.name())
    }
}

/// Accepted supply range (V): from near-threshold sleep domains to the top of the kit's fast corner.
pub const VDD_RANGE: (f64, f64) = (0.35, 1.65);
/// Accepted temperature range (C).
pub const TEMP_RANGE: (f64, f64) = (-55.0, 175.0);
/// Range over which the kit's models are qualified; outside it we characterise but say so.
pub const MODEL_TEMP_RANGE: (f64, f64) = (-40.0, 125.0);
/// Supply range spanned by the kit's own corners (1.08 V slow to 1.65 V fast).
pub const KIT_VDD_RANGE: (f64, f64) = (1.08, 1.65);

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct OperatingPoint {
    pub corner: ProcessCorner,
    pub vdd: f64,
    pub temp: f64,
}

/// `1.2` -> `1p20`, `0.355` -> `0p355`: two decimals as the kit writes them, more if needed.
pub fn decimal_tag(x: f64, min_decimals: usize) -> String {
    let mut d = min_decimals;
    let mut s = format!("{:.*}", d, x.abs());
    while d < 6 && (s.parse::<f64>().unwrap() - x.abs()).abs() > 1e-9 {
        d += 1;
        s = format!("{:.*}", d, x.abs());
    }
    let s = s.replace('.', "p");
    if x < 0.0 { format!("m{s}") } else { s }
}

impl OperatingPoint {
    pub fn new(corner: ProcessCorner, vdd: f64, temp: f64) -> Result<OperatingPoint> {
        if !(VDD_RANGE.0 - 1e-9..=VDD_RANGE.1 + 1e-9).contains(&vdd) {
            bail!("supply {vdd} V is out of range: zetherm characterises from {} V to {} V", VDD_RANGE.0, VDD_RANGE.1);
        }
        if !(TEMP_RANGE.0 - 1e-9..=TEMP_RANGE.1 + 1e-9).contains(&temp) {
            bail!(
                "temperature {temp} C is out of range: zetherm characterises from {} C to {} C",
                TEMP_RANGE.0,
                TEMP_RANGE.1
            );
        }
        Ok(OperatingPoint { corner, vdd, temp })
    }
    pub fn vdd_tag(&self) -> String {
        decimal_tag(self.vdd, 2)
    }
    pub fn temp_tag(&self) -> String {
        decimal_tag(self.temp, 0)
    }
    /// `sg13g2_zetherm_tt_1p20V_25C`: the library name and the file stem.
    pub fn library_name(&self) -> String {
        format!("sg13g2_zetherm_{}_{}V_{}C", self.corner, self.vdd_tag(), self.temp_tag())
    }
    pub fn temp_extrapolated(&self) -> bool {
        self.temp < MODEL_TEMP_RANGE.0 - 1e-9 || self.temp > MODEL_TEMP_RANGE.1 + 1e-9
    }
    pub fn vdd_outside_kit(&self) -> bool {
        self.vdd < KIT_VDD_RANGE.0 - 1e-9 || self.vdd > KIT_VDD_RANGE.1 + 1e-9
    }
    /// Human-readable reasons this point lies outside what the models or the kit cover.
    pub fn extrapolation_notes(&self) -> Vec<String> {
        let mut v = Vec::new();
        if self.temp_extrapolated() {
            v.push(format!(
                "temperature {} C extrapolates the kit's models (qualified {} C to {} C)",
                self.temp, MODEL_TEMP_RANGE.0, MODEL_TEMP_RANGE.1
            ));
        }
        if self.vdd_outside_kit() {
            v.push(format!(
                "supply {} V lies outside the kit's corner supplies ({} V to {} V)",
                self.vdd, KIT_VDD_RANGE.0, KIT_VDD_RANGE.1
            ));
        }
        v
    }
}

impl std::fmt::Display for OperatingPoint {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} {} V {} C", self.corner, self.vdd, self.temp)
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointEntry {
    corner: String,
    vdd: f64,
    temp: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointsFile {
    point: Vec<PointEntry>,
}

/// Read `[[point]] corner = "tt", vdd = 0.5, temp = -40` entries; each is checked like a
/// command-line point (known corner, supply and temperature in range).
pub fn read_points_file(path: &std::path::Path) -> Result<Vec<OperatingPoint>> {
    use anyhow::Context;
    let text = std::fs::read_to_string(path).with_context(|| format!("reading points file {}", path.display()))?;
    let f: PointsFile = toml::from_str(&text).with_context(|| format!("in points file {}", path.display()))?;
    f.point
        .iter()
        .enumerate()
        .map(|(i, e)| {
            OperatingPoint::new(ProcessCorner::parse(&e.corner)?, e.vdd, e.temp)
                .with_context(|| format!("{}: point {}", path.display(), i + 1))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn names_follow_the_kit() {
        let p = OperatingPoint::new(ProcessCorner::Tt, 1.2, 25.0).unwrap();
        assert_eq!(p.library_name(), "sg13g2_zetherm_tt_1p20V_25C");
        let p = OperatingPoint::new(ProcessCorner::Ff, 1.65, -40.0).unwrap();
        assert_eq!(p.library_name(), "sg13g2_zetherm_ff_1p65V_m40C");
        let p = OperatingPoint::new(ProcessCorner::Tt, 0.355, 150.0).unwrap();
        assert_eq!(p.library_name(), "sg13g2_zetherm_tt_0p355V_150C");
        assert!(p.temp_extrapolated());
    }
    #[test]
    fn refuses_out_of_range() {
        let e = OperatingPoint::new(ProcessCorner::Tt, 0.2, 25.0).unwrap_err().to_string();
        assert!(e.contains("0.35 V to 1.65 V"), "{e}");
        let e = OperatingPoint::new(ProcessCorner::Tt, 1.2, 200.0).unwrap_err().to_string();
        assert!(e.contains("-55 C to 175 C"), "{e}");
        assert!(ProcessCorner::parse("xx").is_err());
    }
    #[test]
    fn reads_a_points_file_and_refuses_bad_points() {
        let d = tempfile::tempdir().unwrap();
        let f = d.path().join("p.toml");
        std::fs::write(&f, "[[point]]\ncorner = \"tt\"\nvdd = 0.5\ntemp = -40\n[[point]]\ncorner = \"ss\"\nvdd = 1.08\ntemp = -40\n").unwrap();
        let p = read_points_file(&f).unwrap();
        assert_eq!(p.len(), 2);
        assert_eq!(p[0].library_name(), "sg13g2_zetherm_tt_0p50V_m40C");
        std::fs::write(&f, "[[point]]\ncorner = \"tt\"\nvdd = 1.8\ntemp = 25\n").unwrap();
        let e = format!("{:#}", read_points_file(&f).unwrap_err());
        assert!(e.contains("0.35 V to 1.65 V") && e.contains("point 1"), "{e}");
    }
}
