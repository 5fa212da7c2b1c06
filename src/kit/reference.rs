//! The kit's shipped Liberty as a reference: read at run time into our Liberty model, compared
//! against, never written into our output.

use anyhow::Result;
use std::path::Path;

use crate::liberty::{Library, read::read_library};

pub fn read_reference(path: &Path) -> Result<Library> {
    if !path.is_file() {
        anyhow::bail!("kit Liberty not found: {}", path.display());
    }
    read_library(path)
}
