use anyhow::{Context, Result, anyhow, bail};

use crate::kit::liberty::Group;

/// The index grids of one cell's tables in the shipped Liberty. Table values are not read.
#[derive(Debug, Clone, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub tables: Vec<KitTable>,
}

/// One table of a timing() or internal_power() group. Internal power groups have no
/// timing_type and are filed as "combinational". On an input pin they have no related_pin
/// either, and related_pin is then empty.
#[derive(Debug, Clone, PartialEq)]
pub struct KitTable {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub kind: String,
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

const TIMING_TABLES: [&str; 6] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
];
const POWER_TABLES: [&str; 2] = ["rise_power", "fall_power"];

impl KitCell {
    pub fn from_library(library: &Group, name: &str) -> Result<KitCell> {
        let cell = library.subgroup("cell", name).ok_or_else(|| {
            anyhow!(
                "cell `{name}` is not in library `{}`",
                library.name().unwrap_or("")
            )
        })?;

        let mut tables = Vec::new();
        for pin in cell.subgroups("pin") {
            let pin_name = pin
                .name()
                .ok_or_else(|| anyhow!("{} has no name", pin.label()))?;
            for timing in pin.subgroups("timing") {
                let related_pin = timing.text("related_pin")?.to_string();
                let timing_type = timing
                    .optional_text("timing_type")
                    .unwrap_or("combinational");
                let when = timing.optional_text("when").map(str::to_string);
                for table in timing
                    .groups
                    .iter()
                    .filter(|group| TIMING_TABLES.contains(&group.kind.as_str()))
                {
                    tables.push(KitTable::read(
                        library,
                        table,
                        pin_name,
                        &related_pin,
                        timing_type,
                        &when,
                    )?);
                }
            }
            for power in pin.subgroups("internal_power") {
                let related_pin = power.optional_text("related_pin").unwrap_or("").to_string();
                let when = power.optional_text("when").map(str::to_string);
                for table in power
                    .groups
                    .iter()
                    .filter(|group| POWER_TABLES.contains(&group.kind.as_str()))
                {
                    tables.push(KitTable::read(
                        library,
                        table,
                        pin_name,
                        &related_pin,
                        "combinational",
                        &when,
                    )?);
                }
            }
        }
        Ok(KitCell {
            name: name.to_string(),
            tables,
        })
    }

    /// The first table of the arc, preferring one without a `when` condition.
    pub fn find(
        &self,
        pin: &str,
        related_pin: &str,
        timing_type: &str,
        kind: &str,
    ) -> Option<&KitTable> {
        let mut matching = self.tables.iter().filter(|table| {
            table.pin == pin
                && table.related_pin == related_pin
                && table.timing_type == timing_type
                && table.kind == kind
        });
        let first = matching.next()?;
        if first.when.is_none() {
            return Some(first);
        }
        matching.find(|table| table.when.is_none()).or(Some(first))
    }

    pub fn find_all<'a>(
        &'a self,
        pin: &'a str,
        related_pin: &'a str,
        timing_type: &'a str,
        kind: &'a str,
    ) -> impl Iterator<Item = &'a KitTable> {
        self.tables.iter().filter(move |table| {
            table.pin == pin
                && table.related_pin == related_pin
                && table.timing_type == timing_type
                && table.kind == kind
        })
    }

    /// As `find`, with an error naming the cell and the arc when there is no such table.
    pub fn table(
        &self,
        pin: &str,
        related_pin: &str,
        timing_type: &str,
        kind: &str,
    ) -> Result<&KitTable> {
        self.find(pin, related_pin, timing_type, kind).ok_or_else(|| {
            anyhow!(
                "{} has no {kind} table on pin {pin} related to {related_pin} with timing_type {timing_type}",
                self.name
            )
        })
    }
}

impl KitTable {
    fn read(
        library: &Group,
        table: &Group,
        pin: &str,
        related_pin: &str,
        timing_type: &str,
        when: &Option<String>,
    ) -> Result<KitTable> {
        let template = table
            .name()
            .ok_or_else(|| anyhow!("{} names no template", table.label()))?
            .to_string();
        let index_1 = index(library, table, &template, "index_1")?;
        let index_2 = index(library, table, &template, "index_2")?;
        Ok(KitTable {
            pin: pin.to_string(),
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            when: when.clone(),
            kind: table.kind.clone(),
            template,
            index_1,
            index_2,
        })
    }
}

/// A table's own index, else its template's. The built-in `scalar` template has none.
fn index(library: &Group, table: &Group, template: &str, name: &str) -> Result<Vec<f64>> {
    if table.complex(name).is_some() {
        return table.numbers(name);
    }
    if template == "scalar" {
        return Ok(Vec::new());
    }
    let definition = library
        .groups
        .iter()
        .find(|group| {
            matches!(
                group.kind.as_str(),
                "lu_table_template" | "power_lut_template"
            ) && group.name() == Some(template)
        })
        .with_context(|| {
            format!(
                "{} uses template `{template}`, which the library does not define",
                table.label()
            )
        })?;
    if definition.complex(name).is_some() {
        return definition.numbers(name);
    }
    let variable = if name == "index_1" {
        "variable_1"
    } else {
        "variable_2"
    };
    if definition.attribute(variable).is_some() {
        bail!(
            "{} has no {name}, and neither has its template `{template}`",
            table.label()
        );
    }
    Ok(Vec::new())
}

pub fn read_cells(library: &Group, names: &[&str]) -> Result<Vec<KitCell>> {
    names
        .iter()
        .map(|name| KitCell::from_library(library, name))
        .collect()
}
