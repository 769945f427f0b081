use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Deserialize;

/// One subcircuit of the kit's cell netlist, as text and port list.
#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

pub fn subckt(netlist: &str, source: &str, name: &str) -> Result<Subckt> {
    let mut lines = netlist.lines().enumerate();
    while let Some((number, line)) = lines.next() {
        let mut words = line.split_whitespace();
        if !words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) {
            continue;
        }
        if words.next() != Some(name) {
            continue;
        }
        let ports: Vec<String> = words.take_while(|w| !w.contains('=')).map(str::to_string).collect();
        let mut text = format!("{line}\n");
        for (_, body) in lines.by_ref() {
            text.push_str(body);
            text.push('\n');
            if body.trim_start().to_ascii_lowercase().starts_with(".ends") {
                return Ok(Subckt { name: name.to_string(), ports, text });
            }
        }
        bail!("{source}:{}: subcircuit {name} has no .ends", number + 1);
    }
    bail!("{source}: no subcircuit {name}")
}

/// The netlist of each cell that a run characterises.
#[derive(Debug, Clone, PartialEq, Default, Deserialize)]
#[serde(try_from = "String")]
pub enum NetlistChoice {
    /// Written from the kit's layout by `signoff extract`, with wiring capacitance and junction areas.
    #[default]
    Extracted,
    /// The kit's SPICE netlist, which has neither.
    Plain,
    /// A file of our own for each cell, `{cell}` standing for its name.
    Path(String),
}

impl TryFrom<String> for NetlistChoice {
    type Error = String;

    fn try_from(text: String) -> Result<NetlistChoice, String> {
        match text.as_str() {
            "extracted" => Ok(NetlistChoice::Extracted),
            "plain" => Ok(NetlistChoice::Plain),
            path if path.contains("{cell}") => Ok(NetlistChoice::Path(text)),
            other => Err(format!("netlist is \"extracted\", \"plain\" or a path holding {{cell}}, not \"{other}\"")),
        }
    }
}

impl NetlistChoice {
    pub fn describe(&self) -> String {
        match self {
            NetlistChoice::Extracted => "netlists extracted from the kit's layouts by signoff extract".to_string(),
            NetlistChoice::Plain => "the kit's plain netlists".to_string(),
            NetlistChoice::Path(pattern) => format!("the netlists {pattern}"),
        }
    }

    /// The signoff limit that bounds the median error against the kit's tables on this netlist.
    pub fn reference_limit(&self) -> &'static str {
        match self {
            NetlistChoice::Plain => "reference_plain_pct",
            _ => "reference_extracted_pct",
        }
    }

    /// The file that holds a cell's netlist, for a choice other than the kit's plain netlist.
    pub fn file(&self, extracted_dir: &Path, cell: &str) -> Option<PathBuf> {
        match self {
            NetlistChoice::Extracted => Some(extracted_dir.join(format!("{cell}.spice"))),
            NetlistChoice::Plain => None,
            NetlistChoice::Path(pattern) => Some(PathBuf::from(pattern.replace("{cell}", cell))),
        }
    }
}

/// A cell's subcircuit read from its own netlist file and checked against the kit's subcircuit.
///
/// Extracted nets are renamed (`x1/n` becomes `x1_n`), so the decks probe ports only. A port order
/// that differs from the kit's would connect the stimulus to the wrong pins without an error.
pub fn own_subckt(path: &Path, kit: &Subckt, choice: &NetlistChoice) -> Result<Subckt> {
    let name = &kit.name;
    let text = std::fs::read_to_string(path).with_context(|| format!("{name}: no netlist {}", path.display()))?;
    let own = subckt(&text, &path.display().to_string(), name).with_context(|| format!("{name}: netlist {}", path.display()))?;
    if own.ports != kit.ports {
        bail!(
            "{name}: netlist {} has the ports {} where the kit's subcircuit has {}",
            path.display(),
            own.ports.join(" "),
            kit.ports.join(" ")
        );
    }
    if *choice == NetlistChoice::Extracted && !own.text.lines().any(is_capacitor) {
        bail!("{name}: extracted netlist {} holds no capacitor, so it carries no parasitics", path.display());
    }
    Ok(own)
}

fn is_capacitor(line: &str) -> bool {
    line.trim_start().chars().next().is_some_and(|c| c.eq_ignore_ascii_case(&'c'))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/netlists")
    }

    // inv_1 as signoff extract wrote it
    fn extracted() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/netlists/sky130_fd_sc_hd__inv_1.spice")
    }

    fn kit_inverter() -> Subckt {
        let text = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n";
        subckt(text, "kit", "sky130_fd_sc_hd__inv_1").unwrap()
    }

    #[test]
    fn ports_and_text() {
        let netlist = "* x\n.subckt cell_a A B Y\nX0 A B Y n\n.ends\n.subckt cell_b A Y\n.ends\n";
        let cell = subckt(netlist, "t", "cell_a").unwrap();
        assert_eq!(cell.ports, ["A", "B", "Y"]);
        assert_eq!(cell.text.lines().count(), 3);
        assert!(subckt(netlist, "t", "nokit_cell").is_err());
        assert!(subckt(".subckt open A\nX0\n", "t", "open").unwrap_err().to_string().contains("t:1"));
    }

    #[test]
    fn choices() {
        let read = |text: &str| NetlistChoice::try_from(text.to_string());
        assert_eq!(read("extracted"), Ok(NetlistChoice::Extracted));
        assert_eq!(read("plain"), Ok(NetlistChoice::Plain));
        assert_eq!(read("own/{cell}.spice"), Ok(NetlistChoice::Path("own/{cell}.spice".into())));
        assert!(read("Extracted").is_err());
        assert!(read("own/inv_1.spice").is_err());
        let path = NetlistChoice::Path("own/{cell}.spice".into());
        assert_eq!(path.file(Path::new("x"), "inv"), Some(PathBuf::from("own/inv.spice")));
        assert_eq!(NetlistChoice::Extracted.file(Path::new("x"), "inv"), Some(PathBuf::from("x/inv.spice")));
        assert_eq!(NetlistChoice::Plain.file(Path::new("x"), "inv"), None);
    }

    #[test]
    fn extracted_netlist_checks() {
        let kit = kit_inverter();
        let good = own_subckt(&extracted(), &kit, &NetlistChoice::Extracted).unwrap();
        assert_eq!(good.ports, kit.ports);
        assert!(good.text.contains("Cw4 A Y"));

        let swapped = own_subckt(&cases().join("swapped_ports/sky130_fd_sc_hd__inv_1.spice"), &kit, &NetlistChoice::Extracted).unwrap_err();
        let message = format!("{swapped:#}");
        assert!(message.starts_with("sky130_fd_sc_hd__inv_1: ") && message.contains("A VGND VNB VPB Y VPWR"), "{message}");

        let bare = own_subckt(&cases().join("no_capacitor/sky130_fd_sc_hd__inv_1.spice"), &kit, &NetlistChoice::Extracted).unwrap_err();
        assert!(format!("{bare:#}").contains("holds no capacitor"), "{bare:#}");

        // a netlist of our own needs no parasitics
        let own = NetlistChoice::Path("x/{cell}.spice".into());
        own_subckt(&cases().join("no_capacitor/sky130_fd_sc_hd__inv_1.spice"), &kit, &own).unwrap();

        let missing = own_subckt(&cases().join("nokit/sky130_fd_sc_hd__inv_1.spice"), &kit, &NetlistChoice::Extracted).unwrap_err();
        assert!(format!("{missing:#}").contains("no netlist"), "{missing:#}");
        let other = subckt(".subckt sky130_fd_sc_hd__nokit_1 A Y\n.ends\n", "kit", "sky130_fd_sc_hd__nokit_1").unwrap();
        assert!(own_subckt(&extracted(), &other, &NetlistChoice::Extracted).is_err());
    }
}
