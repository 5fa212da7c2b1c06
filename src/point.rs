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

/// Accepted supply range (V): from near-threshold sleep domains to the top of the kit's fast
/// corner (spec/limits.toml `points`).
pub fn vdd_range() -> (f64, f64) {
    let p = &crate::spec::limits().points;
    (p.vdd_min.value, p.vdd_max.value)
}
/// Accepted temperature range (C).
pub fn temp_range() -> (f64, f64) {
    let p = &crate::spec::limits().points;
    (p.temp_min.value, p.temp_max.value)
}
/// Range over which the kit's models are qualified; outside it we characterise but say so.
pub fn model_temp_range() -> (f64, f64) {
    let p = &crate::spec::limits().points;
    (p.model_temp_min.value, p.model_temp_max.value)
}
/// Supply range spanned by the kit's own corners (slow 1.08 V to fast 1.65 V).
pub fn kit_vdd_range() -> (f64, f64) {
    let p = &crate::spec::limits().points;
    (p.kit_vdd_min.value, p.kit_vdd_max.value)
}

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
        let (vdd_range, temp_range) = (vdd_range(), temp_range());
        if !(vdd_range.0 - 1e-9..=vdd_range.1 + 1e-9).contains(&vdd) {
            bail!("supply {vdd} V is out of range: zetherm characterises from {} V to {} V", vdd_range.0, vdd_range.1);
        }
        if !(temp_range.0 - 1e-9..=temp_range.1 + 1e-9).contains(&temp) {
            bail!(
                "temperature {temp} C is out of range: zetherm characterises from {} C to {} C",
                temp_range.0,
                temp_range.1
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
        let r = model_temp_range();
        self.temp < r.0 - 1e-9 || self.temp > r.1 + 1e-9
    }
    pub fn vdd_outside_kit(&self) -> bool {
        let r = kit_vdd_range();
        self.vdd < r.0 - 1e-9 || self.vdd > r.1 + 1e-9
    }
    /// Human-readable reasons this point lies outside what the models or the kit cover.
    pub fn extrapolation_notes(&self) -> Vec<String> {
        let mut v = Vec::new();
        if self.temp_extrapolated() {
            v.push(format!(
                "temperature {} C extrapolates the kit's models (qualified {} C to {} C)",
                self.temp, model_temp_range().0, model_temp_range().1
            ));
        }
        if self.vdd_outside_kit() {
            v.push(format!(
                "supply {} V lies outside the kit's corner supplies ({} V to {} V)",
                self.vdd, kit_vdd_range().0, kit_vdd_range().1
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
    /// The accepted range, each end, supply and temperature: 0.1 mV / 0.01 C past the limit
    /// is refused, as far inside is accepted.
    #[test]
    fn past_limit_point_range_is_refused() {
        let (v, t) = (vdd_range(), temp_range());
        for (vdd, temp) in [(v.0 - 1e-4, 25.0), (v.1 + 1e-4, 25.0), (1.2, t.0 - 0.01), (1.2, t.1 + 0.01)] {
            assert!(OperatingPoint::new(ProcessCorner::Tt, vdd, temp).is_err(), "{vdd} V {temp} C accepted");
        }
    }
    #[test]
    fn within_limit_point_range_is_accepted() {
        let (v, t) = (vdd_range(), temp_range());
        for (vdd, temp) in [(v.0 + 1e-4, 25.0), (v.1 - 1e-4, 25.0), (1.2, t.0 + 0.01), (1.2, t.1 - 0.01)] {
            assert!(OperatingPoint::new(ProcessCorner::Tt, vdd, temp).is_ok(), "{vdd} V {temp} C refused");
        }
    }
    /// The models' qualified range: 0.01 C past either end is flagged as extrapolating, as far
    /// inside is not; likewise the kit's corner supplies.
    #[test]
    fn past_limit_model_range_is_flagged() {
        let (m, k) = (model_temp_range(), kit_vdd_range());
        for (vdd, temp) in [(1.2, m.0 - 0.01), (1.2, m.1 + 0.01), (k.0 - 1e-4, 25.0), (k.1 + 1e-4, 25.0)] {
            let p = OperatingPoint { corner: ProcessCorner::Tt, vdd, temp };
            assert_eq!(p.extrapolation_notes().len(), 1, "{vdd} V {temp} C not flagged");
        }
    }
    #[test]
    fn within_limit_model_range_is_not_flagged() {
        let (m, k) = (model_temp_range(), kit_vdd_range());
        for (vdd, temp) in [(1.2, m.0 + 0.01), (1.2, m.1 - 0.01), (k.0 + 1e-4, 25.0), (k.1 - 1e-4, 25.0)] {
            let p = OperatingPoint { corner: ProcessCorner::Tt, vdd, temp };
            assert!(p.extrapolation_notes().is_empty(), "{vdd} V {temp} C flagged");
        }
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
