use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

use crate::kit::grids::{self, KitCell};
use crate::kit::liberty::{self, Group};

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub voltage: f64,
    pub process: f64,
    pub temperature: f64,
    pub tree_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    /// lu_table_template or power_lut_template
    pub group: String,
    pub name: String,
    pub variables: Vec<String>,
}

/// The kit's normalized_driver_waveform: for each input transition (index_1) the time at
/// which the ramp reaches each normalized voltage (index_2).
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub template: String,
    pub name: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Library-level attributes of the shipped Liberty that our library repeats.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library_name: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub default_max_transition: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub voltage_maps: Vec<(String, f64)>,
    pub templates: Vec<Template>,
    pub driver_waveform: DriverWaveform,
}

impl Header {
    pub fn from_library(library: &Group) -> Result<Header> {
        if library.kind != "library" {
            bail!("expected a library group, found {}", library.label());
        }
        let library_name = library
            .name()
            .ok_or_else(|| anyhow!("{} has no name", library.label()))?
            .to_string();

        let load_unit = library.complex("capacitive_load_unit").ok_or_else(|| {
            anyhow!(
                "attribute `capacitive_load_unit` missing from {}",
                library.label()
            )
        })?;
        let capacitive_load_unit = match load_unit.values.as_slice() {
            [scale, unit] => (
                scale.number().ok_or_else(|| {
                    anyhow!(
                        "capacitive_load_unit at line {} has no numeric scale",
                        load_unit.line
                    )
                })?,
                unit.text().to_string(),
            ),
            _ => bail!(
                "capacitive_load_unit at line {} does not have two values",
                load_unit.line
            ),
        };

        let default_operating_conditions =
            library.text("default_operating_conditions")?.to_string();
        let conditions = library
            .subgroup("operating_conditions", &default_operating_conditions)
            .ok_or_else(|| {
                anyhow!(
                    "operating_conditions (\"{default_operating_conditions}\") missing from {}",
                    library.label()
                )
            })?;
        let operating_conditions = OperatingConditions {
            name: default_operating_conditions.clone(),
            voltage: conditions.number("voltage")?,
            process: conditions.number("process")?,
            temperature: conditions.number("temperature")?,
            tree_type: conditions.text("tree_type")?.to_string(),
        };

        let mut voltage_maps = Vec::new();
        for map in library.complex_all("voltage_map") {
            match map.values.as_slice() {
                [name, voltage] => voltage_maps.push((
                    name.text().to_string(),
                    voltage.number().ok_or_else(|| {
                        anyhow!("voltage_map at line {} has no numeric voltage", map.line)
                    })?,
                )),
                _ => bail!("voltage_map at line {} does not have two values", map.line),
            }
        }
        if voltage_maps.is_empty() {
            bail!("attribute `voltage_map` missing from {}", library.label());
        }

        let mut templates = Vec::new();
        for group in &library.groups {
            if group.kind != "lu_table_template" && group.kind != "power_lut_template" {
                continue;
            }
            let name = group
                .name()
                .ok_or_else(|| anyhow!("{} has no name", group.label()))?;
            let mut variables = vec![group.text("variable_1")?.to_string()];
            for number in 2.. {
                match group.optional_text(&format!("variable_{number}")) {
                    Some(variable) => variables.push(variable.to_string()),
                    None => break,
                }
            }
            templates.push(Template {
                group: group.kind.clone(),
                name: name.to_string(),
                variables,
            });
        }

        Ok(Header {
            library_name,
            delay_model: library.text("delay_model")?.to_string(),
            time_unit: library.text("time_unit")?.to_string(),
            voltage_unit: library.text("voltage_unit")?.to_string(),
            current_unit: library.text("current_unit")?.to_string(),
            leakage_power_unit: library.text("leakage_power_unit")?.to_string(),
            pulling_resistance_unit: library.text("pulling_resistance_unit")?.to_string(),
            capacitive_load_unit,
            input_threshold_pct_rise: library.number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: library.number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: library.number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: library.number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: library.number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: library.number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: library.number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: library.number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: library.number("slew_derate_from_library")?,
            nom_process: library.number("nom_process")?,
            nom_temperature: library.number("nom_temperature")?,
            nom_voltage: library.number("nom_voltage")?,
            default_max_transition: library.number("default_max_transition")?,
            default_operating_conditions,
            operating_conditions,
            voltage_maps,
            templates,
            driver_waveform: DriverWaveform::from_library(library)?,
        })
    }
}

impl DriverWaveform {
    fn from_library(library: &Group) -> Result<DriverWaveform> {
        let group = library
            .subgroups("normalized_driver_waveform")
            .next()
            .ok_or_else(|| {
                anyhow!(
                    "group `normalized_driver_waveform` missing from {}",
                    library.label()
                )
            })?;
        let template = group
            .name()
            .ok_or_else(|| anyhow!("{} names no template", group.label()))?;
        let index_1 = group.numbers("index_1")?;
        let index_2 = group.numbers("index_2")?;
        let values = group
            .complex("values")
            .ok_or_else(|| anyhow!("attribute `values` missing from {}", group.label()))?
            .rows()?;
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            bail!(
                "{}: values are not {} rows of {}, as index_1 and index_2 give",
                group.label(),
                index_1.len(),
                index_2.len()
            );
        }
        Ok(DriverWaveform {
            template: template.to_string(),
            name: group.text("driver_waveform_name")?.to_string(),
            index_1,
            index_2,
            values,
        })
    }
}

/// Reads the kit's Liberty file for its header and the index grids of the named cells.
pub fn read_kit_liberty(path: &Path, cells: &[&str]) -> Result<(Header, Vec<KitCell>)> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read the kit Liberty {}", path.display()))?;
    let library = liberty::parse(&text, &path.display().to_string())?;
    let header =
        Header::from_library(&library).map_err(|error| anyhow!("{}: {error:#}", path.display()))?;
    let cells = grids::read_cells(&library, cells)
        .map_err(|error| anyhow!("{}: {error:#}", path.display()))?;
    Ok((header, cells))
}
