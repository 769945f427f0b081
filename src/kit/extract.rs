use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};
use toml::Value;

use super::netlist::NetlistChoice;

/// Writes `CELL.spice` for each cell into `to` with `signoff extract`, which reads the layouts of
/// the kit under `pdk_root`. Its logs and reports go to `logs`.
pub fn extract(config: &Path, cells: &[&str], to: &Path, logs: &Path, root: &Path, pdk_root: &Path) -> Result<()> {
    // an old netlist must never stand in for one that this extraction did not write
    if to.exists() {
        std::fs::remove_dir_all(to).with_context(|| format!("cannot empty {}", to.display()))?;
    }
    let output = Command::new("signoff")
        .current_dir(root)
        .env("PDK_ROOT", pdk_root)
        .arg("extract")
        .arg(config)
        .args(cells)
        .arg("--to")
        .arg(to)
        .arg("--out")
        .arg(logs)
        .output();
    let output = match output {
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("signoff is not on the path, and the extracted netlists come from `signoff extract`")
        }
        Err(error) => return Err(error).context("cannot start signoff extract"),
        Ok(output) => output,
    };
    if !output.status.success() {
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let lines: Vec<&str> = text.lines().collect();
        bail!("signoff extract {} failed ({}):\n{}", config.display(), output.status, lines[lines.len().saturating_sub(20)..].join("\n"));
    }
    Ok(())
}

/// The netlist that a signoff configuration simulates for a cell: its `[[cell]]` entry where that
/// sets one, else `[library]`, with every included file read. A setting that we do not
/// characterise (a schematic, an RC extraction) is an error.
pub fn signoff_netlist(config: &Path, root: &Path, cell: &str) -> Result<NetlistChoice> {
    let mut tables = Tables::default();
    read_tables(&root.join(config), root, cell, &mut tables, 0)?;

    // a [[cell]] entry wins over [library], in whichever file each stands
    let mut settings = Settings::default();
    for (table, place) in tables.library.iter().chain(&tables.cell) {
        settings.take(table, place)?;
    }
    let place = config.display();
    match settings {
        Settings { schematic: Some(schematic), .. } => bail!("{place} simulates the schematic {schematic} of {cell}"),
        Settings { extracted: Some(extracted), .. } => bail!("{place} simulates its own extraction {extracted} of {cell}"),
        Settings { netlist: Some(netlist), .. } => Ok(NetlistChoice::Path(netlist)),
        Settings { parasitics: Some(parasitics), .. } if parasitics == "c" => Ok(NetlistChoice::Extracted),
        Settings { parasitics: Some(parasitics), .. } => bail!("{place} extracts {cell} with parasitics = \"{parasitics}\", and only \"c\" is characterised"),
        _ => Ok(NetlistChoice::Plain),
    }
}

#[derive(Default)]
struct Settings {
    parasitics: Option<String>,
    netlist: Option<String>,
    schematic: Option<String>,
    extracted: Option<String>,
}

impl Settings {
    /// Takes the keys of one table; an empty string takes a setting away.
    fn take(&mut self, table: &toml::Table, place: &str) -> Result<()> {
        let slots = [
            ("parasitics", &mut self.parasitics),
            ("netlist", &mut self.netlist),
            ("schematic", &mut self.schematic),
            ("extracted", &mut self.extracted),
        ];
        for (key, slot) in slots {
            match table.get(key) {
                None => {}
                Some(Value::String(text)) if text.is_empty() => *slot = None,
                Some(Value::String(text)) => *slot = Some(text.clone()),
                Some(other) => bail!("{place}: {key} is {other}, not a string"),
            }
        }
        Ok(())
    }
}

/// The `[library]` tables and the cell's `[[cell]]` entries of a configuration and its includes,
/// each with the file it came from.
#[derive(Default)]
struct Tables {
    library: Vec<(toml::Table, String)>,
    cell: Vec<(toml::Table, String)>,
}

fn read_tables(path: &Path, root: &Path, cell: &str, tables: &mut Tables, depth: usize) -> Result<()> {
    if depth > 8 {
        bail!("{}: includes nest deeper than 8 files", path.display());
    }
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read signoff configuration {}", path.display()))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("cannot read signoff configuration {}", path.display()))?;
    let place = path.display().to_string();

    let includes: Vec<PathBuf> = match table.get("include") {
        None => Vec::new(),
        Some(Value::String(file)) => vec![root.join(file)],
        Some(Value::Array(files)) => files
            .iter()
            .map(|f| f.as_str().map(|f| root.join(f)).with_context(|| format!("{place}: include holds {f}")))
            .collect::<Result<_>>()?,
        Some(other) => bail!("{place}: include is {other}"),
    };
    for include in includes {
        read_tables(&include, root, cell, tables, depth + 1)?;
    }

    if let Some(library) = table.get("library") {
        let library = library.as_table().with_context(|| format!("{place}: [library] is no table"))?;
        tables.library.push((library.clone(), place.clone()));
    }
    if let Some(cells) = table.get("cell") {
        let cells = cells.as_array().with_context(|| format!("{place}: cell is no array of tables"))?;
        for entry in cells {
            let entry = entry.as_table().with_context(|| format!("{place}: a [[cell]] is no table"))?;
            if entry.get("name").and_then(Value::as_str) == Some(cell) {
                tables.cell.push((entry.clone(), place.clone()));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::ScratchFolder;

    fn scratch(name: &str) -> ScratchFolder {
        ScratchFolder::temporary(&format!("extract-{name}")).unwrap()
    }

    #[test]
    fn netlist_of_a_configuration() {
        let root = scratch("settings");
        std::fs::write(root.join("limits.toml"), "kind = \"models\"\n").unwrap();
        let write = |name: &str, text: &str| {
            std::fs::write(root.join(name), format!("include = \"limits.toml\"\n{text}")).unwrap();
            PathBuf::from(name)
        };
        let plain = write("plain.toml", "[library]\ncells = [\"a\"]\n");
        assert_eq!(signoff_netlist(&plain, &root, "a").unwrap(), NetlistChoice::Plain);

        let extracted = write("c.toml", "[library]\nparasitics = \"c\"\n");
        assert_eq!(signoff_netlist(&extracted, &root, "a").unwrap(), NetlistChoice::Extracted);

        // a [[cell]] entry overrides [library], and an empty string takes the setting away
        let mixed = write("mixed.toml", "[library]\nparasitics = \"c\"\n[[cell]]\nname = \"b\"\nparasitics = \"\"\n[[cell]]\nname = \"d\"\nnetlist = \"own/{cell}.sp\"\n");
        assert_eq!(signoff_netlist(&mixed, &root, "a").unwrap(), NetlistChoice::Extracted);
        assert_eq!(signoff_netlist(&mixed, &root, "b").unwrap(), NetlistChoice::Plain);
        assert_eq!(signoff_netlist(&mixed, &root, "d").unwrap(), NetlistChoice::Path("own/{cell}.sp".into()));

        // also when the [[cell]] entry stands in an included file and [library] in the top one
        std::fs::write(root.join("cells.toml"), "[[cell]]\nname = \"b\"\nparasitics = \"\"\n").unwrap();
        std::fs::write(root.join("top.toml"), "include = [\"limits.toml\", \"cells.toml\"]\n[library]\nparasitics = \"c\"\n").unwrap();
        assert_eq!(signoff_netlist(Path::new("top.toml"), &root, "b").unwrap(), NetlistChoice::Plain);
        assert_eq!(signoff_netlist(Path::new("top.toml"), &root, "a").unwrap(), NetlistChoice::Extracted);

        // the locked limits' parasitics, with none in the including file
        std::fs::write(root.join("locked.toml"), "kind = \"models\"\n[library]\nparasitics = \"c\"\n").unwrap();
        std::fs::write(root.join("sample.toml"), "include = \"locked.toml\"\n[library]\ncells = [\"a\"]\n").unwrap();
        assert_eq!(signoff_netlist(Path::new("sample.toml"), &root, "a").unwrap(), NetlistChoice::Extracted);

        let rc = write("rc.toml", "[library]\nparasitics = \"rc\"\n");
        assert!(format!("{:#}", signoff_netlist(&rc, &root, "a").unwrap_err()).contains("\"rc\""));
        let schematic = write("schematic.toml", "[library]\nschematic = \"cells/{cell}.spice\"\n");
        assert!(format!("{:#}", signoff_netlist(&schematic, &root, "a").unwrap_err()).contains("schematic"));
        let own = write("own.toml", "[library]\nparasitics = \"c\"\nextracted = \"own/{cell}.spice\"\n");
        assert!(format!("{:#}", signoff_netlist(&own, &root, "a").unwrap_err()).contains("own extraction"));

        // garbled, missing and looping files fail
        let garbled = write("garbled.toml", "[library]\nparasitics = = \"c\"\n");
        assert!(signoff_netlist(&garbled, &root, "a").is_err());
        assert!(signoff_netlist(Path::new("nokit.toml"), &root, "a").is_err());
        let number = write("number.toml", "[library]\nparasitics = 1\n");
        assert!(signoff_netlist(&number, &root, "a").is_err());
        std::fs::write(root.join("loop.toml"), "include = \"loop.toml\"\n").unwrap();
        assert!(signoff_netlist(Path::new("loop.toml"), &root, "a").is_err());
    }
}
