//! The cache key: SHA-256 over the deck text, the contents of every file the deck includes
//! (kit models, OSDI binaries, cell netlist, `.spiceinit`) and `ngspice --version`. A deck
//! whose key has a finished results file is not simulated again.

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct CacheKey(pub String);

/// Hash of everything a deck depends on besides its own text, computed once per run.
#[derive(Debug, Clone)]
pub struct DeckInputs {
    pub digest: String,
    pub files: Vec<PathBuf>,
}

impl DeckInputs {
    pub fn new(files: Vec<PathBuf>) -> Result<DeckInputs> {
        let mut h = Sha256::new();
        h.update(ngspice_version()?.as_bytes());
        for f in &files {
            let bytes = std::fs::read(f).with_context(|| format!("reading deck input {}", f.display()))?;
            h.update(f.display().to_string().as_bytes());
            h.update((bytes.len() as u64).to_le_bytes());
            h.update(&bytes);
        }
        Ok(DeckInputs { digest: hex::encode(h.finalize()), files })
    }

    pub fn key(&self, deck_text: &str) -> CacheKey {
        let mut h = Sha256::new();
        h.update(self.digest.as_bytes());
        h.update(deck_text.as_bytes());
        CacheKey(hex::encode(h.finalize())[..32].to_string())
    }
}

/// `ngspice --version` output, part of every key.
pub fn ngspice_version() -> Result<String> {
    static V: OnceLock<String> = OnceLock::new();
    if let Some(v) = V.get() {
        return Ok(v.clone());
    }
    let out = Command::new(ngspice_bin())
        .arg("--version")
        .output()
        .with_context(|| format!("cannot run '{}': is ngspice installed and on PATH?", ngspice_bin()))?;
    let text = String::from_utf8_lossy(&out.stdout)
        .lines()
        .filter(|l| l.contains("ngspice-"))
        .collect::<Vec<_>>()
        .join("\n");
    let _ = V.set(text.clone());
    Ok(text)
}

/// The ngspice executable: `$ZETHERM_NGSPICE` or `ngspice`.
pub fn ngspice_bin() -> String {
    std::env::var("ZETHERM_NGSPICE").unwrap_or_else(|_| "ngspice".into())
}

/// The default cache folder: `$ZETHERM_CACHE`, else `.zetherm/cache` under the current folder
/// (ignored by git).
pub fn default_cache_dir() -> PathBuf {
    std::env::var_os("ZETHERM_CACHE").map(PathBuf::from).unwrap_or_else(|| Path::new(".zetherm/cache").into())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn key_changes_with_any_included_file_and_with_the_deck() {
        if ngspice_version().is_err() {
            panic!("ngspice must be installed for the test suite");
        }
        let d = tempfile::tempdir().unwrap();
        let a = d.path().join("a.lib");
        let b = d.path().join("b.spice");
        std::fs::write(&a, "model a").unwrap();
        std::fs::write(&b, "subckt b").unwrap();
        let k0 = DeckInputs::new(vec![a.clone(), b.clone()]).unwrap().key("deck");
        assert_eq!(k0, DeckInputs::new(vec![a.clone(), b.clone()]).unwrap().key("deck"));
        assert_ne!(k0, DeckInputs::new(vec![a.clone(), b.clone()]).unwrap().key("deck2"));
        std::fs::write(&b, "subckt b changed").unwrap();
        let k1 = DeckInputs::new(vec![a.clone(), b.clone()]).unwrap().key("deck");
        assert_ne!(k0, k1);
        std::fs::write(&a, "model a changed").unwrap();
        assert_ne!(k1, DeckInputs::new(vec![a, b]).unwrap().key("deck"));
    }
}
