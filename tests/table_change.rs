use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use invarro::kit::liberty::{self, Group};

/// Kinds of entry in the order the report lists them, with the library's unit of each.
const KINDS: [(&str, &str); 6] =
    [("delay", "ns"), ("transition", "ns"), ("constraint", "ns"), ("power", "pJ"), ("capacitance", "pF"), ("leakage", "nW")];

fn table_kind(name: &str) -> Option<&'static str> {
    match name {
        "cell_rise" | "cell_fall" => Some("delay"),
        "rise_transition" | "fall_transition" => Some("transition"),
        "rise_constraint" | "fall_constraint" => Some("constraint"),
        "rise_power" | "fall_power" => Some("power"),
        _ => None,
    }
}

/// Every number of a library that a characterisation measures, keyed by cell, pin, arc, table
/// and index point.
fn entries(path: &Path) -> Result<BTreeMap<String, (&'static str, f64)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let library = liberty::parse(&text, &path.display().to_string())?;
    let mut found = BTreeMap::new();
    let mut add = |key: String, kind: &'static str, value: f64| -> Result<()> {
        if !value.is_finite() {
            bail!("{key} in {} is {value}", path.display());
        }
        if found.insert(key.clone(), (kind, value)).is_some() {
            bail!("{key} appears twice in {}", path.display());
        }
        Ok(())
    };

    for cell in library.subgroups("cell") {
        let cell_name = cell.name().context("a cell without a name")?;
        if let Some(attribute) = cell.attribute("cell_leakage_power") {
            add(format!("{cell_name} cell_leakage_power"), "leakage", attribute.value.number().context("cell_leakage_power is no number")?)?;
        }
        for leakage in cell.subgroups("leakage_power") {
            add(format!("{cell_name} leakage_power when {}", leakage.text("when")?), "leakage", leakage.number("value")?)?;
        }
        for pin in cell.subgroups("pin") {
            let pin_name = pin.name().context("a pin without a name")?;
            for name in ["capacitance", "rise_capacitance", "fall_capacitance"] {
                if pin.attribute(name).is_some() {
                    add(format!("{cell_name} {pin_name} {name}"), "capacitance", pin.number(name)?)?;
                }
            }
            for arc in pin.groups.iter().filter(|group| group.kind == "timing" || group.kind == "internal_power") {
                let mut label = arc.kind.clone();
                for name in ["related_pin", "related_output_pin", "timing_type", "when"] {
                    if let Some(value) = arc.optional_text(name) {
                        label.push_str(&format!(" {name}={value}"));
                    }
                }
                for table in &arc.groups {
                    let Some(kind) = table_kind(&table.kind) else {
                        bail!("{} in {cell_name} {pin_name} is no table kind that this comparison knows", table.label());
                    };
                    let place = format!("{cell_name} {pin_name} {label} {}", table.kind);
                    for (index, value) in points(table)? {
                        add(format!("{place} ({index})"), kind, value)?;
                    }
                }
            }
        }
    }
    if found.is_empty() {
        bail!("{} holds no measured entry", path.display());
    }
    Ok(found)
}

/// The values of a table with the index point of each, written as the library writes them.
fn points(table: &Group) -> Result<Vec<(String, f64)>> {
    let first = table.numbers("index_1")?;
    let rows = table.complex("values").with_context(|| format!("{} has no values", table.label()))?.rows()?;
    let mut points = Vec::new();
    match table.complex("index_2") {
        None => {
            if rows.len() != 1 || rows[0].len() != first.len() {
                bail!("{} holds {} rows for {} index points", table.label(), rows.len(), first.len());
            }
            points.extend(first.iter().zip(&rows[0]).map(|(x, &v)| (format!("{x}"), v)));
        }
        Some(second) => {
            let second = second.numbers()?;
            if rows.len() != first.len() || rows.iter().any(|row| row.len() != second.len()) {
                bail!("{} is not {} by {}", table.label(), first.len(), second.len());
            }
            for (x, row) in first.iter().zip(&rows) {
                points.extend(second.iter().zip(row).map(|(y, &v)| (format!("{x}, {y}"), v)));
            }
        }
    }
    Ok(points)
}

#[derive(Debug, Clone, PartialEq)]
struct Change {
    key: String,
    before: f64,
    after: f64,
}

impl Change {
    fn absolute(&self) -> f64 {
        (self.after - self.before).abs()
    }

    /// Change over the earlier value; a change from zero is infinite.
    fn relative(&self) -> f64 {
        if self.after == self.before { 0.0 } else { self.absolute() / self.before.abs() }
    }
}

/// The change that `measure` rates highest; on a tie the first listed.
fn worst(changes: &[Change], measure: fn(&Change) -> f64) -> Option<&Change> {
    let mut best: Option<&Change> = None;
    for change in changes {
        if best.is_none_or(|best| measure(change) > measure(best)) {
            best = Some(change);
        }
    }
    best
}

struct Comparison {
    by_kind: BTreeMap<&'static str, Vec<Change>>,
    only_before: Vec<String>,
    only_after: Vec<String>,
}

fn compare(before: &Path, after: &Path) -> Result<Comparison> {
    let (before, after) = (entries(before)?, entries(after)?);
    let mut by_kind: BTreeMap<&'static str, Vec<Change>> = BTreeMap::new();
    let mut only_before = Vec::new();
    for (key, &(kind, value)) in &before {
        match after.get(key) {
            Some(&(_, later)) => by_kind.entry(kind).or_default().push(Change { key: key.clone(), before: value, after: later }),
            None => only_before.push(key.clone()),
        }
    }
    let only_after: Vec<String> = after.keys().filter(|key| !before.contains_key(*key)).cloned().collect();
    if by_kind.is_empty() {
        bail!("the two libraries share no entry");
    }
    Ok(Comparison { by_kind, only_before, only_after })
}

fn report(comparison: &Comparison) -> String {
    let mut text = String::from("| kind | entries | largest change | where | before | after | largest relative change | where | before | after |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for (kind, unit) in KINDS {
        let Some(changes) = comparison.by_kind.get(kind) else { continue };
        let (absolute, relative) = (worst(changes, Change::absolute).unwrap(), worst(changes, Change::relative).unwrap());
        if absolute.absolute() == 0.0 {
            text.push_str(&format!("| {kind} | {} | none | | | | none | | | |\n", changes.len()));
            continue;
        }
        text.push_str(&format!(
            "| {kind} | {} | {:.4e} {unit} | {} | {} | {} | {:.3} % | {} | {} | {} |\n",
            changes.len(),
            absolute.absolute(),
            absolute.key,
            absolute.before,
            absolute.after,
            100.0 * relative.relative(),
            relative.key,
            relative.before,
            relative.after
        ));
    }
    text.push_str(&format!(
        "\n{} entries only in the first library, {} only in the second\n",
        comparison.only_before.len(),
        comparison.only_after.len()
    ));
    for key in comparison.only_before.iter().chain(&comparison.only_after) {
        text.push_str(&format!("  {key}\n"));
    }
    text
}

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

/// Largest change of a table entry between two libraries of one cell list. Run with
/// `INVARRO_BEFORE=old.lib INVARRO_AFTER=new.lib cargo test --release --test table_change -- --ignored --nocapture`.
#[test]
#[ignore = "compares two libraries named in the environment"]
fn largest_change_between_two_libraries() {
    let path = |name: &str| PathBuf::from(std::env::var_os(name).unwrap_or_else(|| panic!("{name} names no library")));
    let comparison = compare(&path("INVARRO_BEFORE"), &path("INVARRO_AFTER")).unwrap();
    println!("{}", report(&comparison));
}

#[test]
fn the_worst_change_in_either_order() {
    let small = Change { key: "small".into(), before: 0.2, after: 0.201 };
    let large = Change { key: "large".into(), before: 0.1, after: 0.098 };
    for changes in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        assert_eq!(worst(&changes, Change::absolute).unwrap().key, "large");
        assert_eq!(worst(&changes, Change::relative).unwrap().key, "large");
    }

    // a larger step on a larger value is the smaller relative change
    let wide = Change { key: "wide".into(), before: 1.0, after: 1.003 };
    for changes in [vec![wide.clone(), large.clone()], vec![large.clone(), wide.clone()]] {
        assert_eq!(worst(&changes, Change::absolute).unwrap().key, "wide");
        assert_eq!(worst(&changes, Change::relative).unwrap().key, "large");
    }

    let from_zero = Change { key: "from zero".into(), before: 0.0, after: 1e-9 };
    assert_eq!(from_zero.relative(), f64::INFINITY);
    assert_eq!(worst(&[large, from_zero], Change::relative).unwrap().key, "from zero");
    assert_eq!(Change { key: "still".into(), before: 0.0, after: 0.0 }.relative(), 0.0);
    assert!(worst(&[], Change::absolute).is_none());
}

#[test]
fn two_case_libraries() {
    let comparison = compare(&case("change_before.lib"), &case("change_after.lib")).unwrap();
    let delay = &comparison.by_kind["delay"];
    assert_eq!(delay.len(), 8);
    assert_eq!(worst(delay, Change::absolute).unwrap().key, "cell_x Y timing related_pin=A timing_type=combinational cell_fall (0.5, 0.01)");
    assert_eq!(worst(delay, Change::relative).unwrap().key, "cell_x Y timing related_pin=A timing_type=combinational cell_rise (0.01, 0.001)");
    assert_eq!(worst(&comparison.by_kind["capacitance"], Change::absolute).unwrap().key, "cell_x A capacitance");
    assert_eq!(comparison.by_kind["power"].len(), 2);
    assert_eq!(comparison.by_kind["leakage"].len(), 2);
    assert_eq!(comparison.only_before, vec!["cell_x Y timing related_pin=A timing_type=combinational rise_transition (0.01)"]);
    assert_eq!(comparison.only_after, vec!["cell_x Y timing related_pin=A timing_type=combinational rise_transition (0.02)"]);

    let text = report(&comparison);
    assert!(text.contains("| delay | 8 | 4.0000e-3 ns |"), "{text}");
    assert!(!text.contains("| constraint |") && text.contains("| leakage | 2 | 1.0000e-1 nW |"), "{text}");

    let unchanged = compare(&case("change_before.lib"), &case("change_before.lib")).unwrap();
    assert!(report(&unchanged).contains("| delay | 8 | none |"));
}

#[test]
fn a_missing_or_garbled_library_fails() {
    assert!(compare(&case("change_before.lib"), &case("no_such.lib")).is_err());
    assert!(compare(&case("unclosed_group.lib"), &case("change_after.lib")).is_err());
    for (name, reason) in [
        ("change_unknown_table.lib", "no table kind"),
        ("change_ragged.lib", "is not 2 by 2"),
        ("change_nan.lib", "is NaN"),
        ("change_twice.lib", "appears twice"),
    ] {
        let error = compare(&case("change_before.lib"), &case(name)).err().unwrap_or_else(|| panic!("{name} compared"));
        assert!(format!("{error:#}").contains(reason), "{name}: {error:#}");
    }

    // libraries that share no entry have nothing to compare
    assert!(compare(&case("change_before.lib"), &case("change_other_cell.lib")).is_err());
}
