use std::collections::BTreeSet;

use anyhow::{Result, anyhow, bail};

use crate::kit::header::Header;
use crate::liberty::model::{Cell, Direction, Ff, Library, PgPin, Pin, Table, Timing};

const INDENT: &str = "    ";

/// Checks what `write` relies on: rectangular tables with finite numbers, and strings
/// without a double quote, which Liberty cannot escape.
pub fn check(lib: &Library) -> Result<()> {
    plain(&lib.name)?;
    check_header(&lib.header)?;
    for cell in &lib.cells {
        check_cell(cell).map_err(|error| anyhow!("cell {}: {error:#}", cell.name))?;
    }
    Ok(())
}

fn plain(text: &str) -> Result<()> {
    if text.contains(['"', '\\', '\n']) {
        bail!(
            "`{text}` has a quote, a backslash or a line break, which a Liberty string cannot carry"
        );
    }
    Ok(())
}

fn finite<'a>(what: &str, numbers: impl IntoIterator<Item = &'a f64>) -> Result<()> {
    if numbers.into_iter().any(|value| !value.is_finite()) {
        bail!("{what} has a number that is not finite");
    }
    Ok(())
}

fn rectangular(rows: &[Vec<f64>], index_1: &[f64], index_2: &[f64]) -> Result<()> {
    if index_1.is_empty() || index_2.is_empty() {
        bail!("both indexes need at least one point");
    }
    if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
        bail!("values are not {} rows of {}", index_1.len(), index_2.len());
    }
    finite(
        "the table",
        index_1.iter().chain(index_2).chain(rows.iter().flatten()),
    )
}

fn check_header(header: &Header) -> Result<()> {
    let strings = [
        &header.delay_model,
        &header.time_unit,
        &header.voltage_unit,
        &header.current_unit,
        &header.leakage_power_unit,
        &header.pulling_resistance_unit,
        &header.capacitive_load_unit.1,
        &header.default_operating_conditions,
        &header.operating_conditions.name,
        &header.operating_conditions.tree_type,
        &header.driver_waveform.template,
        &header.driver_waveform.name,
    ];
    for text in strings
        .into_iter()
        .chain(header.voltage_maps.iter().map(|(name, _)| name))
    {
        plain(text)?;
    }

    let numbers = [
        header.capacitive_load_unit.0,
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.output_threshold_pct_rise,
        header.output_threshold_pct_fall,
        header.slew_lower_threshold_pct_rise,
        header.slew_lower_threshold_pct_fall,
        header.slew_upper_threshold_pct_rise,
        header.slew_upper_threshold_pct_fall,
        header.slew_derate_from_library,
        header.nom_process,
        header.nom_temperature,
        header.nom_voltage,
        header.default_max_transition,
        header.operating_conditions.voltage,
        header.operating_conditions.process,
        header.operating_conditions.temperature,
    ];
    finite(
        "the header",
        numbers
            .iter()
            .chain(header.voltage_maps.iter().map(|(_, voltage)| voltage)),
    )?;

    let waveform = &header.driver_waveform;
    rectangular(&waveform.values, &waveform.index_1, &waveform.index_2)
        .map_err(|error| anyhow!("normalized_driver_waveform: {error:#}"))
}

fn check_cell(cell: &Cell) -> Result<()> {
    plain(&cell.name)?;
    finite("the area", [&cell.area])?;
    for pg_pin in &cell.pg_pins {
        for text in [&pg_pin.name, &pg_pin.pg_type, &pg_pin.voltage_name] {
            plain(text)?;
        }
        for text in [&pg_pin.related_bias_pin, &pg_pin.physical_connection]
            .into_iter()
            .flatten()
        {
            plain(text)?;
        }
    }
    if let Some(ff) = &cell.ff {
        for text in [
            &ff.state,
            &ff.state_inverted,
            &ff.clocked_on,
            &ff.next_state,
        ] {
            plain(text)?;
        }
        for text in [&ff.clear, &ff.preset].into_iter().flatten() {
            plain(text)?;
        }
    }
    for pin in &cell.pins {
        for text in [&pin.name, &pin.related_power_pin, &pin.related_ground_pin] {
            plain(text)?;
        }
        if let Some(function) = &pin.function {
            plain(function)?;
        }
        let numbers = [
            pin.capacitance,
            pin.rise_capacitance,
            pin.fall_capacitance,
            pin.max_transition,
            pin.max_capacitance,
        ];
        finite(&format!("pin {}", pin.name), numbers.iter().flatten())?;
        for timing in &pin.timing {
            plain(&timing.related_pin)?;
            for text in [&timing.timing_sense, &timing.related_output_pin, &timing.timing_type, &timing.when, &timing.sdf_cond]
                .into_iter()
                .flatten()
            {
                plain(text)?;
            }
            for (kind, table) in &timing.tables {
                rectangular(&table.values, &table.index_1, &table.index_2).map_err(|error| {
                    anyhow!(
                        "pin {} related to {}, {}: {error:#}",
                        pin.name,
                        timing.related_pin,
                        kind.liberty_name()
                    )
                })?;
            }
        }
    }
    Ok(())
}

/// Writes the library as Liberty text. Panics with the message of `check` on a library that
/// fails it.
pub fn write(lib: &Library) -> String {
    if let Err(error) = check(lib) {
        panic!("library {} cannot be written: {error:#}", lib.name);
    }

    let mut out = Output {
        text: String::new(),
        depth: 0,
    };
    out.open(&format!("library (\"{}\")", lib.name));
    for comment in &lib.comments {
        out.comment(comment);
    }
    write_header(&mut out, &lib.header, &shapes(lib));
    for cell in &lib.cells {
        out.blank();
        write_cell(&mut out, cell);
    }
    out.close();
    out.text
}

struct Output {
    text: String,
    depth: usize,
}

impl Output {
    fn line(&mut self, line: &str) {
        for _ in 0..self.depth {
            self.text.push_str(INDENT);
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    fn blank(&mut self) {
        self.text.push('\n');
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn text(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }

    fn number(&mut self, name: &str, value: f64) {
        self.line(&format!("{name} : {};", number(value)));
    }

    fn comment(&mut self, comment: &str) {
        for line in comment.lines() {
            self.line(&format!("/* {} */", line.replace("*/", "* /")));
        }
    }

    fn index(&mut self, name: &str, values: &[f64]) {
        self.line(&format!("{name} (\"{}\");", joined(values)));
    }
}

/// Ten significant digits, in plain notation where that stays short.
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{value:.9e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent in {:e} output");
    let exponent: i32 = exponent.parse().expect("integer exponent");
    if (-4..=6).contains(&exponent) {
        let decimals = (9 - exponent) as usize;
        trim_zeros(format!("{value:.decimals$}"))
    } else {
        format!("{}e{exponent}", trim_zeros(mantissa.to_string()))
    }
}

fn trim_zeros(text: String) -> String {
    if !text.contains('.') {
        return text;
    }
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn joined(values: &[f64]) -> String {
    values
        .iter()
        .map(|value| number(*value))
        .collect::<Vec<_>>()
        .join(", ")
}

fn placeholder(count: usize) -> Vec<f64> {
    (1..=count).map(|value| value as f64).collect()
}

fn template_name(table: &Table) -> String {
    format!("del_1_{}_{}", table.index_1.len(), table.index_2.len())
}

fn shapes(lib: &Library) -> BTreeSet<(usize, usize)> {
    lib.cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
        .flat_map(|timing| &timing.tables)
        .map(|(_, table)| (table.index_1.len(), table.index_2.len()))
        .collect()
}

fn write_header(out: &mut Output, header: &Header, shapes: &BTreeSet<(usize, usize)>) {
    // Header has no technology field, and every sky130 library is cmos
    out.line("technology (\"cmos\");");
    out.text("delay_model", &header.delay_model);

    // Units
    out.text("time_unit", &header.time_unit);
    out.text("voltage_unit", &header.voltage_unit);
    out.text("leakage_power_unit", &header.leakage_power_unit);
    out.text("current_unit", &header.current_unit);
    out.text("pulling_resistance_unit", &header.pulling_resistance_unit);
    let (scale, unit) = &header.capacitive_load_unit;
    out.line(&format!(
        "capacitive_load_unit ({}, \"{unit}\");",
        number(*scale)
    ));

    // Thresholds and nominal corner
    let numbers = [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        (
            "output_threshold_pct_rise",
            header.output_threshold_pct_rise,
        ),
        (
            "output_threshold_pct_fall",
            header.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("nom_process", header.nom_process),
        ("nom_temperature", header.nom_temperature),
        ("nom_voltage", header.nom_voltage),
        ("default_max_transition", header.default_max_transition),
    ];
    for (name, value) in numbers {
        out.number(name, value);
    }

    // Operating conditions and supplies
    out.text(
        "default_operating_conditions",
        &header.default_operating_conditions,
    );
    let conditions = &header.operating_conditions;
    out.open(&format!("operating_conditions (\"{}\")", conditions.name));
    out.number("voltage", conditions.voltage);
    out.number("process", conditions.process);
    out.number("temperature", conditions.temperature);
    out.text("tree_type", &conditions.tree_type);
    out.close();

    for (name, voltage) in &header.voltage_maps {
        out.line(&format!("voltage_map (\"{name}\", {});", number(*voltage)));
    }

    // Template indexes are placeholders as in the kit, because every table carries its own
    let waveform = &header.driver_waveform;
    let variables = header
        .templates
        .iter()
        .find(|template| template.name == waveform.template)
        .map(|template| template.variables.clone())
        .unwrap_or_else(|| {
            vec![
                "input_net_transition".to_string(),
                "normalized_voltage".to_string(),
            ]
        });
    out.open(&format!("lu_table_template (\"{}\")", waveform.template));
    for (number, variable) in variables.iter().enumerate() {
        out.line(&format!("variable_{} : \"{variable}\";", number + 1));
    }
    out.index("index_1", &placeholder(waveform.index_1.len()));
    if variables.len() > 1 {
        out.index("index_2", &placeholder(waveform.index_2.len()));
    }
    out.close();

    // One template for each table shape
    for &(rows, columns) in shapes {
        out.open(&format!("lu_table_template (\"del_1_{rows}_{columns}\")"));
        out.text("variable_1", "input_net_transition");
        out.text("variable_2", "total_output_net_capacitance");
        out.index("index_1", &placeholder(rows));
        out.index("index_2", &placeholder(columns));
        out.close();
    }

    out.open(&format!(
        "normalized_driver_waveform (\"{}\")",
        waveform.template
    ));
    out.text("driver_waveform_name", &waveform.name);
    out.index("index_1", &waveform.index_1);
    out.index("index_2", &waveform.index_2);
    values(out, &waveform.values);
    out.close();
}

fn values(out: &mut Output, rows: &[Vec<f64>]) {
    let last = rows.len().saturating_sub(1);
    for (number, row) in rows.iter().enumerate() {
        let head = if number == 0 { "values (" } else { INDENT };
        let tail = if number == last { ");" } else { ", \\" };
        out.line(&format!("{head}\"{}\"{tail}", joined(row)));
    }
}

fn write_cell(out: &mut Output, cell: &Cell) {
    out.open(&format!("cell (\"{}\")", cell.name));
    for comment in &cell.comments {
        out.comment(comment);
    }
    out.number("area", cell.area);
    for pg_pin in &cell.pg_pins {
        write_pg_pin(out, pg_pin);
    }
    if let Some(ff) = &cell.ff {
        write_ff(out, ff);
    }
    for pin in &cell.pins {
        write_pin(out, pin);
    }
    out.close();
}

fn write_pg_pin(out: &mut Output, pg_pin: &PgPin) {
    out.open(&format!("pg_pin (\"{}\")", pg_pin.name));
    out.text("pg_type", &pg_pin.pg_type);
    out.text("voltage_name", &pg_pin.voltage_name);
    if let Some(bias) = &pg_pin.related_bias_pin {
        out.text("related_bias_pin", bias);
    }
    if let Some(connection) = &pg_pin.physical_connection {
        out.text("physical_connection", connection);
    }
    out.close();
}

fn write_ff(out: &mut Output, ff: &Ff) {
    out.open(&format!("ff (\"{}\",\"{}\")", ff.state, ff.state_inverted));
    out.text("clocked_on", &ff.clocked_on);
    out.text("next_state", &ff.next_state);
    if let Some(clear) = &ff.clear {
        out.text("clear", clear);
    }
    if let Some(preset) = &ff.preset {
        out.text("preset", preset);
    }
    out.close();
}

fn write_pin(out: &mut Output, pin: &Pin) {
    out.open(&format!("pin (\"{}\")", pin.name));
    match pin.direction {
        Direction::Input => {
            out.text("direction", "input");
            out.text("clock", if pin.clock { "true" } else { "false" });
        }
        Direction::Output => out.text("direction", "output"),
    }
    if let Some(function) = &pin.function {
        out.text("function", function);
    }
    let numbers = [
        ("capacitance", pin.capacitance),
        ("rise_capacitance", pin.rise_capacitance),
        ("fall_capacitance", pin.fall_capacitance),
        ("max_transition", pin.max_transition),
        ("max_capacitance", pin.max_capacitance),
    ];
    for (name, value) in numbers {
        if let Some(value) = value {
            out.number(name, value);
        }
    }
    out.text("related_power_pin", &pin.related_power_pin);
    out.text("related_ground_pin", &pin.related_ground_pin);
    for timing in &pin.timing {
        write_timing(out, timing);
    }
    out.close();
}

fn write_timing(out: &mut Output, timing: &Timing) {
    out.open("timing ()");
    out.text("related_pin", &timing.related_pin);
    if let Some(timing_type) = &timing.timing_type {
        out.text("timing_type", timing_type);
    }
    if let Some(sense) = &timing.timing_sense {
        out.text("timing_sense", sense);
    }
    if let Some(when) = &timing.when {
        out.text("when", when);
    }
    if let Some(sdf_cond) = &timing.sdf_cond {
        out.text("sdf_cond", sdf_cond);
    }
    for (kind, table) in &timing.tables {
        out.open(&format!(
            "{} (\"{}\")",
            kind.liberty_name(),
            template_name(table)
        ));
        out.index("index_1", &table.index_1);
        out.index("index_2", &table.index_2);
        values(out, &table.values);
        out.close();
    }
    out.close();
}

#[cfg(test)]
mod tests {
    use super::number;

    #[test]
    fn numbers_keep_ten_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(1.0), "1");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.0230506), "0.0230506");
        assert_eq!(number(1.0 / 3.0), "0.3333333333");
        assert_eq!(number(-0.0047057), "-0.0047057");
        assert_eq!(number(9.99999999996), "10");
        assert_eq!(number(1.5e-7), "1.5e-7");
        assert_eq!(number(123456789.0), "1.23456789e8");
    }
}
