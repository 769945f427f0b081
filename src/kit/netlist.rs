use anyhow::{Result, bail};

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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_and_text() {
        let netlist = "* x\n.subckt cell_a A B Y\nX0 A B Y n\n.ends\n.subckt cell_b A Y\n.ends\n";
        let cell = subckt(netlist, "t", "cell_a").unwrap();
        assert_eq!(cell.ports, ["A", "B", "Y"]);
        assert_eq!(cell.text.lines().count(), 3);
        assert!(subckt(netlist, "t", "nokit_cell").is_err());
        assert!(subckt(".subckt open A\nX0\n", "t", "open").unwrap_err().to_string().contains("t:1"));
    }
}
