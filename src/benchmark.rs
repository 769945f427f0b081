use std::path::Path;

use anyhow::{Result, bail};

pub fn run(_workers: &str, _pdk_root: &Path) -> Result<()> {
    bail!("benchmark is not built yet")
}
