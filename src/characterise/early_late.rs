use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};

use super::{Options, read_back};
use crate::arcs::stimulus::Target;
use crate::kit::liberty::{Group, parse};
use crate::liberty::model::{SigmaType, TableKind};

/// Read-back precision of OpenSTA's report, in ns; readback.tcl prints eight decimals.
pub const READBACK_NS: f64 = 2e-7;

/// First words of a failure, which the swap fault's entry looks for.
pub const DISAGREE: &str = "early-late: FAIL written tables disagree with their samples";

/// One table kind of one arc at the check point, early or late.
#[derive(Debug, Clone, PartialEq)]
pub struct Class {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: Option<String>,
    pub kind: TableKind,
    pub sigma_type: SigmaType,
    pub slew: f64,
    pub load: f64,
    /// From the cached samples and from the library, in ns.
    pub recomputed: f64,
    pub written: f64,
}

impl Class {
    fn place(&self) -> String {
        format!(
            "{} {} to {} ocv_sigma_{} {} at {} ns, {} pF",
            self.cell,
            self.related_pin,
            self.pin,
            self.kind.liberty_name(),
            self.sigma_type.liberty_name(),
            self.slew,
            self.load
        )
    }
}

/// Early and late of samples about their centre, apart from the characteriser's estimator: the
/// samples sorted, and the squares on each side summed outwards from the centre.
pub fn recompute(samples: &[f64], centre: f64) -> Result<(f64, f64)> {
    if samples.is_empty() || samples.iter().any(|v| !v.is_finite()) || !centre.is_finite() {
        bail!("the samples or their centre are empty or not finite");
    }
    let mut sorted = samples.to_vec();
    sorted.sort_by(f64::total_cmp);
    let split = sorted.partition_point(|&v| v < centre);
    let below: f64 = sorted[..split].iter().rev().map(|v| (centre - v) * (centre - v)).sum();
    let above: f64 = sorted[split..].iter().map(|v| (v - centre) * (v - centre)).sum();
    let count = samples.len() as f64;
    Ok(((2.0 * below / count).sqrt(), (2.0 * above / count).sqrt()))
}

/// True when `written` is `value` rounded to the writer's ten significant digits.
pub fn agrees(written: f64, value: f64) -> bool {
    if !(written.is_finite() && value.is_finite()) || value == 0.0 {
        return written == value;
    }
    let unit = 10f64.powi(value.abs().log10().floor() as i32 - 9);
    (written - value).abs() <= 0.5 * unit * (1.0 + 1e-6)
}

/// The sigma that a timing group writes for one kind and side at a grid point, in ns.
pub fn written_sigma(library: &Group, class: &Class) -> Result<f64> {
    let place = class.place();
    let cell = library.subgroup("cell", &class.cell).with_context(|| format!("{place}: the library has no such cell"))?;
    let pin = cell.subgroup("pin", &class.pin).with_context(|| format!("{place}: the cell has no such pin"))?;
    let timings: Vec<&Group> = pin
        .subgroups("timing")
        .filter(|t| t.optional_text("related_pin") == Some(class.related_pin.as_str()) && t.optional_text("timing_type") == class.timing_type.as_deref() && t.attribute("when").is_none())
        .collect();
    let [timing] = timings.as_slice() else { bail!("{place}: {} timing groups match, not one", timings.len()) };
    let group = format!("ocv_sigma_{}", class.kind.liberty_name());
    let tables: Vec<&Group> = timing.subgroups(&group).filter(|t| t.optional_text("sigma_type") == Some(class.sigma_type.liberty_name())).collect();
    let [table] = tables.as_slice() else { bail!("{place}: {} tables match, not one", tables.len()) };
    let index_1 = table.numbers("index_1")?;
    let index_2 = table.numbers("index_2")?;
    let rows = table.complex("values").with_context(|| format!("{place}: no values"))?.rows()?;
    let on = |axis: &[f64], value: f64| axis.iter().position(|&x| (x - value).abs() <= 1e-9 * value.abs());
    let (Some(i), Some(j)) = (on(&index_1, class.slew), on(&index_2, class.load)) else { bail!("{place}: the point is not on the table's index") };
    rows.get(i).and_then(|row| row.get(j)).copied().with_context(|| format!("{place}: the values do not cover the index"))
}

/// Each class of every sampled cell at the middle point of its grid, recomputed from the
/// cached samples and read from the written library.
pub fn classes(options: &Options) -> Result<(Vec<Class>, std::path::PathBuf, Vec<String>)> {
    let prepared = read_back(options)?;
    let path = prepared.out.join(format!("{}.lib", prepared.list.library));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = parse(&text, &path.display().to_string())?;

    let mut classes = Vec::new();
    let mut absent = Vec::new();
    for cell in &prepared.cells {
        let Some(run) = &cell.sigma else { continue };
        if let Some(reason) = &run.failure {
            bail!("{}: its sigma was left out, so nothing can be checked ({reason})", run.cell);
        }
        if library.subgroup("cell", &run.cell).is_none() {
            if !left_out(&text, &run.cell) {
                bail!("{}: the library holds neither the cell nor a note that it was left out", run.cell);
            }
            absent.push(run.cell.clone());
            continue;
        }
        let (slew, load) = (cell.grid.slews[cell.grid.slews.len() / 2], cell.grid.loads[cell.grid.loads.len() / 2]);
        let point = run.point(slew, load).with_context(|| format!("{}: no samples at {slew} ns, {load} pF", run.cell))?;
        let mut seen = Vec::new();
        for (measure, quantity) in point.point.quantities.iter().enumerate() {
            let Target::Timing { timing, .. } = quantity.target else { bail!("{}: a sample measures timing only", run.cell) };
            let spec = &cell.timings[timing];
            for slot in 0..2 {
                let kind = quantity.kinds[slot];
                if seen.contains(&(timing, kind)) {
                    bail!("{}: {} is sampled in two side states at {slew} ns, {load} pF, which this check does not pick between", run.cell, quantity.arc);
                }
                seen.push((timing, kind));
                let values: Vec<f64> = point.samples.iter().map(|sample| sample.get(measure).and_then(|m| m.get(slot)).copied().unwrap_or(f64::NAN)).collect();
                let centre = point.centre.get(measure).and_then(|m| m.get(slot)).copied().unwrap_or(f64::NAN);
                let (early, late) = recompute(&values, centre).with_context(|| format!("{} {} at {slew} ns, {load} pF", run.cell, quantity.arc))?;
                for (sigma_type, value) in [(SigmaType::Early, early), (SigmaType::Late, late)] {
                    let mut class = Class {
                        cell: run.cell.clone(),
                        related_pin: spec.related_pin.clone(),
                        pin: spec.pin.clone(),
                        timing_type: spec.timing_type.clone(),
                        kind,
                        sigma_type,
                        slew,
                        load,
                        recomputed: value * 1e9,
                        written: f64::NAN,
                    };
                    class.written = written_sigma(&library, &class)?;
                    classes.push(class);
                }
            }
        }
    }
    if classes.is_empty() {
        bail!("no cell of {} has sigma samples to check", options.cell_list.display());
    }
    Ok((classes, path, absent))
}

/// True when the library's header notes that a cell was left out, as the writer puts it.
pub fn left_out(text: &str, cell: &str) -> bool {
    let note = format!("/* Left out: {cell}: ");
    text.lines().take_while(|line| !line.trim_start().starts_with("cell (")).any(|line| line.trim_start().starts_with(&note))
}

/// One line of readback.tcl: the sigma that OpenSTA took for an arc and output edge on a path.
#[derive(Debug, Clone, PartialEq)]
pub struct ReadBack {
    pub related_pin: String,
    pub pin: String,
    pub rise: bool,
    pub max: bool,
    pub delay_sigma: f64,
    pub slew_sigma: f64,
}

/// The `readback` lines of OpenSTA's output. Any other line is left to the script, which fails
/// on what it cannot read; a garbled readback line fails here.
pub fn parse_readback(text: &str) -> Result<Vec<ReadBack>> {
    let mut found = Vec::new();
    for line in text.lines().filter(|line| line.starts_with("readback ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let garbled = || format!("cannot read `{line}`");
        let [_, related_pin, pin, edge, path, "delay_sigma", delay, "slew_sigma", slew] = words.as_slice() else { bail!(garbled()) };
        let rise = match *edge {
            "rise" => true,
            "fall" => false,
            _ => bail!(garbled()),
        };
        let max = match *path {
            "max" => true,
            "min" => false,
            _ => bail!(garbled()),
        };
        let delay_sigma: f64 = delay.parse().with_context(garbled)?;
        let slew_sigma: f64 = slew.parse().with_context(garbled)?;
        if !(delay_sigma.is_finite() && slew_sigma.is_finite()) {
            bail!(garbled());
        }
        found.push(ReadBack { related_pin: related_pin.to_string(), pin: pin.to_string(), rise, max, delay_sigma, slew_sigma });
    }
    Ok(found)
}

/// Runs readback.tcl on one cell at one point.
fn run_readback(root: &Path, library: &Path, cell: &str, slew: f64, load: f64) -> Result<Vec<ReadBack>> {
    let script = root.join("sta/readback.tcl");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .current_dir(root)
        .env("INVARRO_LIBERTY", library)
        .env("INVARRO_CELL", cell)
        .env("INVARRO_SLEW", slew.to_string())
        .env("INVARRO_LOAD", load.to_string())
        .output()
        .context("cannot run sta")?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    if !output.status.success() {
        bail!("readback.tcl failed on {cell} ({}):\n{stdout}{}", output.status, String::from_utf8_lossy(&output.stderr));
    }
    parse_readback(&stdout)
}

/// The OpenSTA side of one class: the late value on a max path and the early one on a min path,
/// of the delay for cell tables and of the slew for transition tables.
pub fn taken(readback: &[ReadBack], class: &Class) -> Result<f64> {
    let rise = matches!(class.kind, TableKind::CellRise | TableKind::RiseTransition);
    let max = class.sigma_type == SigmaType::Late;
    let lines: Vec<&ReadBack> = readback.iter().filter(|r| r.related_pin == class.related_pin && r.pin == class.pin && r.rise == rise && r.max == max).collect();
    let [line] = lines.as_slice() else { bail!("{}: OpenSTA gave {} readback lines, not one", class.place(), lines.len()) };
    Ok(match class.kind {
        TableKind::CellRise | TableKind::CellFall => line.delay_sigma,
        TableKind::RiseTransition | TableKind::FallTransition => line.slew_sigma,
    })
}

/// Compares every class with its written table, then OpenSTA's read-back with the side that each
/// path type must take. Returns the report lines, or fails with the first disagreement.
pub fn check(options: &Options) -> Result<Vec<String>> {
    let (classes, library, absent) = classes(options)?;
    let mut lines: Vec<String> = absent.iter().map(|cell| format!("early-late: {cell} is left out of the library, as its header notes, so its tables are not checked")).collect();
    for class in &classes {
        if !agrees(class.written, class.recomputed) {
            bail!("{DISAGREE}: {} is written {} ns, the samples give {:.10e} ns", class.place(), class.written, class.recomputed);
        }
    }

    let mut decided = 0;
    let cells: std::collections::BTreeSet<(String, u64, u64)> = classes.iter().map(|c| (c.cell.clone(), c.slew.to_bits(), c.load.to_bits())).collect();
    for (cell, slew, load) in cells {
        let (slew, load) = (f64::from_bits(slew), f64::from_bits(load));
        let readback = run_readback(&options.root, &library, &cell, slew, load)?;
        for class in classes.iter().filter(|c| c.cell == cell) {
            let value = taken(&readback, class)?;
            let other = classes
                .iter()
                .find(|c| c.cell == class.cell && c.related_pin == class.related_pin && c.pin == class.pin && c.kind == class.kind && c.sigma_type != class.sigma_type)
                .context("a class has no other side")?;
            if (value - class.written).abs() > READBACK_NS {
                let path = if class.sigma_type == SigmaType::Late { "max" } else { "min" };
                bail!("early-late: FAIL OpenSTA takes {value} ns on the {path} path for {}, which is written {} ns", class.place(), class.written);
            }
            let apart = (class.written - other.written).abs() > 2.0 * READBACK_NS;
            decided += usize::from(apart);
            lines.push(format!(
                "early-late: {} written {} ns, samples {:.6e} ns, OpenSTA {value} ns{}",
                class.place(),
                class.written,
                class.recomputed,
                if apart { "" } else { " (early and late too close for OpenSTA's digits to tell apart)" }
            ));
        }
    }
    if decided == 0 {
        bail!("early-late: FAIL early and late lie within OpenSTA's digits at every class, so the read-back tells nothing");
    }
    lines.push(format!("early-late: pass, {} classes agree with their samples, {decided} of them told apart by OpenSTA", classes.len()));
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn recomputed_early_and_late_by_hand() {
        // about 10: deviations -1, 0, 1, 4, in a shuffled order
        let (early, late) = recompute(&[14.0, 9.0, 11.0, 10.0], 10.0).unwrap();
        assert!((early - 0.5f64.sqrt()).abs() < 1e-15 && (late - 8.5f64.sqrt()).abs() < 1e-15);
        // the mirror image swaps them
        let (early, late) = recompute(&[6.0, 11.0, 9.0, 10.0], 10.0).unwrap();
        assert!((early - 8.5f64.sqrt()).abs() < 1e-15 && (late - 0.5f64.sqrt()).abs() < 1e-15);
        assert!(recompute(&[], 1.0).is_err());
        assert!(recompute(&[1.0, f64::NAN], 1.0).is_err());
    }

    #[test]
    fn a_left_out_cell_is_read_from_the_header_only() {
        let text = "library (\"x\") {\n    /* Left out: sky130_fd_sc_hd__dfrtp_4: sigma misses */\n    cell (\"sky130_fd_sc_hd__inv_1\") {\n    /* Left out: sky130_fd_sc_hd__nokit_1: in a cell */\n    }\n}\n";
        assert!(left_out(text, "sky130_fd_sc_hd__dfrtp_4"));
        assert!(!left_out(text, "sky130_fd_sc_hd__dfrtp"));
        assert!(!left_out(text, "sky130_fd_sc_hd__inv_1"));
        assert!(!left_out(text, "sky130_fd_sc_hd__nokit_1"), "a note below the first cell is not the header's");
    }

    #[test]
    fn ten_digits_agree_and_one_more_unit_does_not() {
        let value = 1.2345678904e-3;
        assert!(agrees(0.001234567890, value));
        assert!(!agrees(0.001234567891, value));
        assert!(agrees(0.001234567891, 1.2345678906e-3));
        assert!(!agrees(f64::NAN, value));
        assert!(!agrees(0.002, value));
    }

    fn class(kind: TableKind, sigma_type: SigmaType) -> Class {
        Class {
            cell: "nokit_inv".into(),
            related_pin: "A".into(),
            pin: "Y".into(),
            timing_type: None,
            kind,
            sigma_type,
            slew: 0.5,
            load: 0.01,
            recomputed: f64::NAN,
            written: f64::NAN,
        }
    }

    const LIBRARY: &str = r#"library ("nokit") {
    cell ("nokit_inv") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                ocv_sigma_cell_rise ("del_1_2_2") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.001, 0.002", "0.003, 0.004");
                }
                ocv_sigma_cell_rise ("del_1_2_2") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.0011, 0.0021", "0.0031, 0.0041");
                }
                ocv_sigma_rise_transition ("del_1_2_2") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.0011, 0.0021", "0.0031, 0.0041");
                }
                ocv_sigma_rise_transition ("del_1_2_2") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.0012, 0.0022", "0.0032, 0.0042");
                }
            }
        }
    }
}
"#;

    #[test]
    fn the_written_sigma_is_read_at_its_point() {
        let library = parse(LIBRARY, "nokit.lib").unwrap();
        assert_eq!(written_sigma(&library, &class(TableKind::CellRise, SigmaType::Early)).unwrap(), 0.004);
        assert_eq!(written_sigma(&library, &class(TableKind::CellRise, SigmaType::Late)).unwrap(), 0.0041);

        // a missing table, a side written twice and a point off the index fail
        assert!(written_sigma(&library, &class(TableKind::CellFall, SigmaType::Late)).unwrap_err().to_string().contains("0 tables match"));
        assert!(written_sigma(&library, &class(TableKind::RiseTransition, SigmaType::Late)).unwrap_err().to_string().contains("2 tables match"));
        assert!(written_sigma(&library, &class(TableKind::RiseTransition, SigmaType::Early)).is_err());
        let mut off = class(TableKind::CellRise, SigmaType::Early);
        off.slew = 0.2;
        assert!(written_sigma(&library, &off).unwrap_err().to_string().contains("not on the table's index"));
    }

    #[test]
    fn readback_takes_late_on_max_and_early_on_min() {
        let text = "readback A Y rise max delay_sigma 0.0041 slew_sigma 0.0051\n\
                    readback A Y rise min delay_sigma 0.0040 slew_sigma 0.0050\n\
                    some other line\n";
        let lines = parse_readback(text).unwrap();
        assert_eq!(taken(&lines, &class(TableKind::CellRise, SigmaType::Late)).unwrap(), 0.0041);
        assert_eq!(taken(&lines, &class(TableKind::CellRise, SigmaType::Early)).unwrap(), 0.0040);
        assert_eq!(taken(&lines, &class(TableKind::RiseTransition, SigmaType::Late)).unwrap(), 0.0051);
        assert!(taken(&lines, &class(TableKind::CellFall, SigmaType::Late)).is_err());

        for garbled in ["readback A Y rise max delay_sigma x slew_sigma 1", "readback A Y up max delay_sigma 1 slew_sigma 1", "readback A Y rise max delay_sigma 1", "readback A Y rise max delay_sigma NaN slew_sigma 1"] {
            assert!(parse_readback(garbled).is_err(), "{garbled}");
        }
    }
}
