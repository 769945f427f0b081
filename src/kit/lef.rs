use anyhow::{Result, anyhow, bail};

/// Width and height in microns from the SIZE line of the cell's MACRO.
pub fn cell_size(lef_text: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    for (number, line) in lef_text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("");
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] if *name == cell => inside = true,
            ["END", name] if inside && *name == cell => {
                bail!(
                    "MACRO {cell} has no SIZE line (it ends on line {})",
                    number + 1
                )
            }
            ["SIZE", width, "BY", height, ..] if inside => {
                let parse = |text: &str| {
                    text.trim_end_matches(';').parse::<f64>().map_err(|_| {
                        anyhow!(
                            "SIZE of MACRO {cell} on line {} has `{text}`, not a number",
                            number + 1
                        )
                    })
                };
                return Ok((parse(width)?, parse(height)?));
            }
            _ => {}
        }
    }
    if inside {
        bail!("MACRO {cell} has no SIZE line");
    }
    bail!("MACRO {cell} is not in the LEF")
}
