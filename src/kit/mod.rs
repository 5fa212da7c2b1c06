//! Reading the process kit at `$PDK_ROOT/ihp-sg13g2`: cell netlists, model corner library, the
//! kit Liberty header and its reference tables. Nothing from here is copied into our output
//! except the header conventions (thresholds, units, index style), which our Liberty must share
//! so that tables compare point by point.

pub mod header;
pub mod liberty_tree;
pub mod netlist;
pub mod reference;

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

use crate::point::{OperatingPoint, ProcessCorner};

pub const KIT_NAME: &str = "ihp-sg13g2";

/// Where the kit's files are. All paths are checked when the kit is opened so that a broken
/// installation is reported once, with the missing path, before any deck is written.
#[derive(Debug, Clone)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub root: PathBuf,
}

/// The kit's six shipped corners: (Liberty corner word, process, V, T).
pub const KIT_CORNERS: [(&str, ProcessCorner, f64, f64); 6] = [
    ("typ", ProcessCorner::Tt, 1.20, 25.0),
    ("typ", ProcessCorner::Tt, 1.50, 25.0),
    ("slow", ProcessCorner::Ss, 1.08, 125.0),
    ("slow", ProcessCorner::Ss, 1.35, 125.0),
    ("fast", ProcessCorner::Ff, 1.32, -40.0),
    ("fast", ProcessCorner::Ff, 1.65, -40.0),
];

impl Kit {
    /// Open the kit under `pdk_root` (normally `$PDK_ROOT`, default /opt/pdk).
    pub fn open(pdk_root: &Path) -> Result<Kit> {
        let root = pdk_root.join(KIT_NAME);
        if !root.is_dir() {
            bail!(
                "process kit not found: {} does not exist (set PDK_ROOT to the folder that holds {KIT_NAME})",
                root.display()
            );
        }
        let kit = Kit { pdk_root: pdk_root.to_path_buf(), root };
        for p in [kit.spiceinit(), kit.corner_lib(), kit.stdcell_spice(), kit.stdcell_lef()] {
            if !p.is_file() {
                bail!("broken process kit: missing {}", p.display());
            }
        }
        Ok(kit)
    }

    /// `$PDK_ROOT` from the environment, else /opt/pdk.
    pub fn from_env() -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        Kit::open(&root)
    }

    pub fn ngspice_dir(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice")
    }
    pub fn spiceinit(&self) -> PathBuf {
        self.ngspice_dir().join(".spiceinit")
    }
    pub fn models_dir(&self) -> PathBuf {
        self.ngspice_dir().join("models")
    }
    pub fn osdi_dir(&self) -> PathBuf {
        self.ngspice_dir().join("osdi")
    }
    pub fn corner_lib(&self) -> PathBuf {
        self.models_dir().join("cornerMOSlv.lib")
    }
    pub fn stdcell_dir(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell")
    }
    pub fn stdcell_spice(&self) -> PathBuf {
        self.stdcell_dir().join("spice/sg13g2_stdcell.spice")
    }
    pub fn stdcell_lef(&self) -> PathBuf {
        self.stdcell_dir().join("lef/sg13g2_stdcell.lef")
    }
    /// The kit's shipped Liberty for one of its six corners, e.g. `sg13g2_stdcell_typ_1p20V_25C.lib`.
    pub fn corner_liberty(&self, word: &str, vdd: f64, temp: f64) -> PathBuf {
        let p = OperatingPoint { corner: ProcessCorner::Tt, vdd, temp };
        self.stdcell_dir()
            .join("lib")
            .join(format!("sg13g2_stdcell_{word}_{}V_{}C.lib", p.vdd_tag(), p.temp_tag()))
    }
    /// The kit Liberty whose (process, V, T) equals this point, if the kit ships one.
    pub fn liberty_for(&self, p: &OperatingPoint) -> Option<PathBuf> {
        KIT_CORNERS
            .iter()
            .find(|(_, c, v, t)| *c == p.corner && (v - p.vdd).abs() < 1e-6 && (t - p.temp).abs() < 1e-6)
            .map(|(w, _, v, t)| self.corner_liberty(w, *v, *t))
    }
    /// The typical 1.2 V 25 C Liberty: the source of the header conventions (thresholds, units,
    /// templates), which are the same in all six kit files.
    pub fn typical_liberty(&self) -> PathBuf {
        self.corner_liberty("typ", 1.20, 25.0)
    }
    /// Files every deck includes besides itself: their contents go into the cache key.
    pub fn model_files(&self) -> Result<Vec<PathBuf>> {
        let mut v = vec![self.spiceinit(), self.corner_lib(), self.stdcell_spice()];
        // cornerMOSlv.lib includes these by name from its sections.
        let text = std::fs::read_to_string(self.corner_lib())
            .with_context(|| format!("reading {}", self.corner_lib().display()))?;
        let mut names: Vec<String> = text
            .lines()
            .filter_map(|l| l.trim().strip_prefix(".include").map(|r| r.trim().to_string()))
            .collect();
        names.sort();
        names.dedup();
        for n in names {
            v.push(self.models_dir().join(n));
        }
        let mut osdi: Vec<PathBuf> = std::fs::read_dir(self.osdi_dir())
            .with_context(|| format!("reading {}", self.osdi_dir().display()))?
            .filter_map(|e| e.ok().map(|e| e.path()))
            .collect();
        osdi.sort();
        v.extend(osdi);
        Ok(v)
    }

    /// Cell area in um^2 from the kit's LEF `SIZE w BY h`.
    pub fn cell_area(&self, cell: &str) -> Result<f64> {
        let lef = std::fs::read_to_string(self.stdcell_lef())?;
        let mut in_macro = false;
        for l in lef.lines() {
            let t: Vec<&str> = l.split_whitespace().collect();
            if t.len() >= 2 && t[0] == "MACRO" {
                in_macro = t[1] == cell;
            } else if in_macro && t.len() >= 4 && t[0] == "SIZE" && t[2] == "BY" {
                let w: f64 = t[1].parse()?;
                let h: f64 = t[3].parse()?;
                return Ok(w * h);
            }
        }
        bail!("cell {cell} has no MACRO SIZE in {}", self.stdcell_lef().display())
    }
}
