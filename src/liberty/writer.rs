use std::collections::BTreeSet;

use anyhow::{Result, anyhow, bail};

use crate::kit::header::Header;
use crate::liberty::model::{
    Cell, ClockGate, Direction, Ff, InternalPower, Latch, Level, Library, PgPin, Pin, SigmaType,
    Statetable, Table, TemplateTable, Timing,
};

const INDENT: &str = "    ";
const DELAY_VARIABLES: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];
const LOOKUP: &str = "lu_table_template";
const POWER: &str = "power_lut_template";

/// A template group of the written header. The second size is zero for one dimension.
#[derive(Debug, Clone, PartialEq)]
struct Shape {
    group: String,
    name: String,
    variables: Vec<String>,
    size: (usize, usize),
}

/// Checks what `write` relies on: rectangular tables with finite numbers on increasing
/// indexes, templates that the header defines, and strings without a double quote, which
/// Liberty cannot escape.
pub fn check(lib: &Library) -> Result<()> {
    prepare(lib).map(|_| ())
}

/// Runs every check and returns the templates that the header must define, in writing order.
fn prepare(lib: &Library) -> Result<Vec<Shape>> {
    plain(&lib.name)?;
    check_header(&lib.header)?;
    for cell in &lib.cells {
        check_cell(cell).map_err(|error| anyhow!("cell {}: {error:#}", cell.name))?;
    }
    for (place, group, table) in template_tables(lib) {
        check_template_table(&lib.header, group, table)
            .map_err(|error| anyhow!("{place}: {error:#}"))?;
    }
    templates(lib)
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
    finite("cell_leakage_power", &cell.cell_leakage_power)?;
    for leakage in &cell.leakage {
        if leakage.when.is_empty() {
            bail!("a leakage_power state has no when");
        }
        plain(&leakage.when)?;
        finite(
            &format!("leakage_power when {}", leakage.when),
            [&leakage.value],
        )?;
    }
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
    if let Some(latch) = &cell.latch {
        for text in [
            &latch.state,
            &latch.state_inverted,
            &latch.data_in,
            &latch.enable,
        ] {
            plain(text)?;
        }
    }
    if let Some(gate) = &cell.clock_gate {
        check_clock_gate(cell, gate).map_err(|error| anyhow!("clock gate: {error:#}"))?;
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
        for power in &pin.internal_power {
            for text in [&power.related_pin, &power.when].into_iter().flatten() {
                plain(text)?;
            }
            if power.rise_power.is_none() && power.fall_power.is_none() {
                bail!("pin {}: an internal_power group has no table", pin.name);
            }
        }
        for timing in &pin.timing {
            plain(&timing.related_pin)?;
            for text in [
                &timing.timing_sense,
                &timing.related_output_pin,
                &timing.timing_type,
                &timing.when,
                &timing.sdf_cond,
            ]
            .into_iter()
            .flatten()
            {
                plain(text)?;
            }
            let kinds: BTreeSet<_> = timing.constraints.iter().map(|(kind, _)| kind).collect();
            if kinds.len() != timing.constraints.len() {
                bail!(
                    "pin {} related to {} has two tables of one constraint kind",
                    pin.name,
                    timing.related_pin
                );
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
            check_sigma(timing).map_err(|error| {
                anyhow!("pin {} related to {}: {error:#}", pin.name, timing.related_pin)
            })?;
        }
    }
    Ok(())
}

/// Each sigma table lies on the index of its nominal table, holds positive values, and comes
/// with its other side, so that a min path and a max path both find one.
fn check_sigma(timing: &Timing) -> Result<()> {
    let mut seen = BTreeSet::new();
    for sigma in &timing.sigma {
        let name = format!("{} {}", sigma.group(), sigma.sigma_type.liberty_name());
        if !seen.insert((sigma.kind, sigma.sigma_type)) {
            bail!("{name} is written twice");
        }
        let Some((_, nominal)) = timing.tables.iter().find(|(kind, _)| *kind == sigma.kind) else {
            bail!("{name} has no {} table beside it", sigma.kind.liberty_name());
        };
        let table = &sigma.table;
        if table.index_1 != nominal.index_1 || table.index_2 != nominal.index_2 {
            bail!("{name} is not on the index of its {} table", sigma.kind.liberty_name());
        }
        rectangular(&table.values, &table.index_1, &table.index_2)
            .map_err(|error| anyhow!("{name}: {error:#}"))?;
        if table.values.iter().flatten().any(|&value| !(value > 0.0)) {
            bail!("{name} holds a sigma that is not positive");
        }
    }
    for &(kind, sigma_type) in &seen {
        let other = match sigma_type {
            SigmaType::Early => SigmaType::Late,
            SigmaType::Late => SigmaType::Early,
        };
        if !seen.contains(&(kind, other)) {
            bail!(
                "ocv_sigma_{} has no {} table beside its {} one",
                kind.liberty_name(),
                other.liberty_name(),
                sigma_type.liberty_name()
            );
        }
    }
    Ok(())
}

fn check_clock_gate(cell: &Cell, gate: &ClockGate) -> Result<()> {
    let pin = |name: &str, direction: Direction| -> Result<&Pin> {
        plain(name)?;
        let found = cell
            .pins
            .iter()
            .find(|pin| pin.name == name)
            .ok_or_else(|| anyhow!("{name} is no pin of the cell"))?;
        if found.direction != direction {
            let word = |direction: Direction| format!("{direction:?}").to_lowercase();
            bail!(
                "{name} is an {} pin, not an {} one",
                word(found.direction),
                word(direction)
            );
        }
        Ok(found)
    };
    for name in [&gate.clock_pin, &gate.enable_pin]
        .into_iter()
        .chain(&gate.test_pin)
    {
        pin(name, Direction::Input)?;
    }
    if pin(&gate.output_pin, Direction::Output)?.function.is_some() {
        bail!(
            "output {} has a function, where its state_function holds it",
            gate.output_pin
        );
    }
    plain(&gate.node)?;
    let spaced = gate.node.is_empty() || gate.node.contains(char::is_whitespace);
    if spaced || cell.pins.iter().any(|pin| pin.name == gate.node) {
        bail!(
            "the latch node `{}` needs a name of its own without spaces",
            gate.node
        );
    }

    let table = &gate.statetable;
    if table.nodes != [gate.node.clone()] {
        bail!(
            "the statetable holds {:?}, not the latch node {}",
            table.nodes,
            gate.node
        );
    }
    if !table.inputs.contains(&gate.clock_pin) {
        bail!("the statetable does not read the clock {}", gate.clock_pin);
    }
    for input in &table.inputs {
        pin(input, Direction::Input).map_err(|error| anyhow!("statetable: {error:#}"))?;
    }
    check_statetable(table)
}

fn check_statetable(table: &Statetable) -> Result<()> {
    if table.rows.is_empty() {
        bail!("the statetable has no row");
    }
    for (number, row) in table.rows.iter().enumerate() {
        let widths = [
            ("input", row.inputs.len(), table.inputs.len()),
            ("present", row.present.len(), table.nodes.len()),
            ("next", row.next.len(), table.nodes.len()),
        ];
        for (part, found, wanted) in widths {
            if found != wanted {
                bail!(
                    "statetable row {} has {found} {part} levels, and the table has {wanted}",
                    number + 1
                );
            }
        }
        if row.inputs.contains(&Level::Unchanged) || row.present.contains(&Level::Unchanged) {
            bail!(
                "statetable row {} has N among its inputs or present levels",
                number + 1
            );
        }
    }
    Ok(())
}

/// Every table on a kit template, with where it stands and the template group it needs.
fn template_tables(lib: &Library) -> Vec<(String, &'static str, &TemplateTable)> {
    let mut found = Vec::new();
    for cell in &lib.cells {
        for pin in &cell.pins {
            for timing in &pin.timing {
                for (kind, table) in &timing.constraints {
                    let place = format!(
                        "cell {}, pin {} related to {}, {}",
                        cell.name,
                        pin.name,
                        timing.related_pin,
                        kind.liberty_name()
                    );
                    found.push((place, LOOKUP, table));
                }
            }
            for power in &pin.internal_power {
                let related = match &power.related_pin {
                    Some(related) => format!(" related to {related}"),
                    None => String::new(),
                };
                for (name, table) in power_tables(power) {
                    let place = format!("cell {}, pin {}{related}, {name}", cell.name, pin.name);
                    found.push((place, POWER, table));
                }
            }
        }
    }
    found
}

fn power_tables(power: &InternalPower) -> impl Iterator<Item = (&'static str, &TemplateTable)> {
    [
        ("rise_power", &power.rise_power),
        ("fall_power", &power.fall_power),
    ]
    .into_iter()
    .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
}

fn check_template_table(header: &Header, group: &str, table: &TemplateTable) -> Result<()> {
    let template = header
        .templates
        .iter()
        .find(|template| template.name == table.template)
        .ok_or_else(|| anyhow!("template `{}` is not in the header", table.template))?;
    if template.group != group {
        bail!(
            "template `{}` is a {}, and this table needs a {group}",
            template.name,
            template.group
        );
    }

    let dimensions = if table.index_2.is_empty() { 1 } else { 2 };
    if template.variables.len() != dimensions {
        bail!(
            "a table of {dimensions} dimension(s) on template `{}`, which has {} variable(s)",
            template.name,
            template.variables.len()
        );
    }
    if table.index_1.is_empty() {
        bail!("index_1 is empty");
    }
    let count = table.index_1.len() * table.index_2.len().max(1);
    if table.values.len() != count {
        bail!(
            "{} values where the index holds {count} points",
            table.values.len()
        );
    }

    finite(
        "the table",
        table
            .index_1
            .iter()
            .chain(&table.index_2)
            .chain(&table.values),
    )?;
    for (name, axis) in [("index_1", &table.index_1), ("index_2", &table.index_2)] {
        if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
            bail!("{name} does not increase: {axis:?}");
        }
    }
    Ok(())
}

/// The template groups of the header: the driver waveform's, one del_1 template for each
/// delay table shape, then the kit templates that tables use, in the kit's order. A name
/// may stand for one shape only, because the header defines it once.
fn templates(lib: &Library) -> Result<Vec<Shape>> {
    let header = &lib.header;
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
    let columns = if variables.len() > 1 {
        waveform.index_2.len()
    } else {
        0
    };
    let mut shapes = vec![(
        "the normalized_driver_waveform".to_string(),
        Shape {
            group: LOOKUP.to_string(),
            name: waveform.template.clone(),
            variables,
            size: (waveform.index_1.len(), columns),
        },
    )];

    let delay_shapes: BTreeSet<(usize, usize)> = lib
        .cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
        .flat_map(|timing| &timing.tables)
        .map(|(_, table)| (table.index_1.len(), table.index_2.len()))
        .collect();
    for (rows, columns) in delay_shapes {
        let shape = Shape {
            group: LOOKUP.to_string(),
            name: format!("del_1_{rows}_{columns}"),
            variables: DELAY_VARIABLES.map(str::to_string).to_vec(),
            size: (rows, columns),
        };
        shapes.push((format!("a {rows} by {columns} delay table"), shape));
    }

    let used = template_tables(lib);
    for template in &header.templates {
        for (place, _, table) in used
            .iter()
            .filter(|(_, _, table)| table.template == template.name)
        {
            let shape = Shape {
                group: template.group.clone(),
                name: template.name.clone(),
                variables: template.variables.clone(),
                size: (table.index_1.len(), table.index_2.len()),
            };
            shapes.push((place.clone(), shape));
        }
    }

    let mut unique: Vec<(String, Shape)> = Vec::new();
    for (place, shape) in shapes {
        match unique.iter().find(|(_, known)| known.name == shape.name) {
            Some((_, known)) if *known == shape => {}
            Some((first, known)) if known.size != shape.size => bail!(
                "template `{}` is {} for {first} and {} for {place}, and the header can define \
                 it only once",
                shape.name,
                size_text(known.size),
                size_text(shape.size)
            ),
            Some((first, _)) => bail!(
                "template `{}` has other variables for {first} than for {place}",
                shape.name
            ),
            None => unique.push((place, shape)),
        }
    }
    for (_, shape) in &unique {
        plain(&shape.name)?;
        for variable in &shape.variables {
            plain(variable)?;
        }
    }
    Ok(unique.into_iter().map(|(_, shape)| shape).collect())
}

fn size_text((rows, columns): (usize, usize)) -> String {
    if columns == 0 {
        format!("{rows} points")
    } else {
        format!("{rows} by {columns}")
    }
}

/// Writes the library as Liberty text. Panics with the message of `check` on a library that
/// fails it.
pub fn write(lib: &Library) -> String {
    let templates = match prepare(lib) {
        Ok(templates) => templates,
        Err(error) => panic!("library {} cannot be written: {error:#}", lib.name),
    };

    let mut out = Output {
        text: String::new(),
        depth: 0,
    };
    out.open(&format!("library (\"{}\")", lib.name));
    for comment in &lib.comments {
        out.comment(comment);
    }
    write_header(&mut out, &lib.header, &templates);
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

fn write_header(out: &mut Output, header: &Header, templates: &[Shape]) {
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
    for template in templates {
        out.open(&format!("{} (\"{}\")", template.group, template.name));
        for (number, variable) in template.variables.iter().enumerate() {
            out.text(&format!("variable_{}", number + 1), variable);
        }
        out.index("index_1", &placeholder(template.size.0));
        if template.size.1 > 0 {
            out.index("index_2", &placeholder(template.size.1));
        }
        out.close();
    }

    let waveform = &header.driver_waveform;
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

fn values<Row: AsRef<[f64]>>(out: &mut Output, rows: &[Row]) {
    let last = rows.len().saturating_sub(1);
    for (number, row) in rows.iter().enumerate() {
        let head = if number == 0 { "values (" } else { INDENT };
        let tail = if number == last { ");" } else { ", \\" };
        out.line(&format!("{head}\"{}\"{tail}", joined(row.as_ref())));
    }
}

fn write_cell(out: &mut Output, cell: &Cell) {
    out.open(&format!("cell (\"{}\")", cell.name));
    for comment in &cell.comments {
        out.comment(comment);
    }
    out.number("area", cell.area);
    if let Some(gate) = &cell.clock_gate {
        out.text("clock_gating_integrated_cell", gate.integrated_cell());
    }
    if let Some(power) = cell.cell_leakage_power {
        out.number("cell_leakage_power", power);
    }
    for leakage in &cell.leakage {
        out.open("leakage_power ()");
        out.number("value", leakage.value);
        out.text("when", &leakage.when);
        out.close();
    }
    for pg_pin in &cell.pg_pins {
        write_pg_pin(out, pg_pin);
    }
    if let Some(ff) = &cell.ff {
        write_ff(out, ff);
    }
    if let Some(latch) = &cell.latch {
        write_latch(out, latch);
    }
    for pin in &cell.pins {
        write_pin(out, pin, cell.clock_gate.as_ref());
    }
    if let Some(gate) = &cell.clock_gate {
        out.open(&format!("pin (\"{}\")", gate.node));
        out.text("direction", "internal");
        out.text("internal_node", &gate.node);
        out.close();
        write_statetable(out, &gate.statetable);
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

fn write_latch(out: &mut Output, latch: &Latch) {
    out.open(&format!(
        "latch (\"{}\",\"{}\")",
        latch.state, latch.state_inverted
    ));
    out.text("data_in", &latch.data_in);
    out.text("enable", &latch.enable);
    out.close();
}

fn write_statetable(out: &mut Output, table: &Statetable) {
    out.open(&format!(
        "statetable (\"{}\", \"{}\")",
        table.inputs.join(" "),
        table.nodes.join(" ")
    ));
    let symbols = |levels: &[Level]| {
        levels
            .iter()
            .map(|level| level.symbol())
            .collect::<Vec<_>>()
            .join(" ")
    };
    let rows: Vec<String> = table
        .rows
        .iter()
        .map(|row| {
            format!(
                "{} : {} : {}",
                symbols(&row.inputs),
                symbols(&row.present),
                symbols(&row.next)
            )
        })
        .collect();
    out.text("table", &rows.join(", "));
    out.close();
}

fn write_pin(out: &mut Output, pin: &Pin, gate: Option<&ClockGate>) {
    out.open(&format!("pin (\"{}\")", pin.name));
    if let Some(gate) = gate {
        let roles = [
            ("clock_gate_clock_pin", Some(&gate.clock_pin)),
            ("clock_gate_enable_pin", Some(&gate.enable_pin)),
            ("clock_gate_test_pin", gate.test_pin.as_ref()),
            ("clock_gate_out_pin", Some(&gate.output_pin)),
        ];
        for (attribute, name) in roles {
            if name == Some(&pin.name) {
                out.text(attribute, "true");
            }
        }
    }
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
    if let Some(gate) = gate.filter(|gate| gate.output_pin == pin.name) {
        out.text("state_function", &gate.state_function());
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
    for power in &pin.internal_power {
        out.open("internal_power ()");
        if let Some(related_pin) = &power.related_pin {
            out.text("related_pin", related_pin);
        }
        if let Some(when) = &power.when {
            out.text("when", when);
        }
        for (name, table) in power_tables(power) {
            write_template_table(out, name, table);
        }
        out.close();
    }
    for timing in &pin.timing {
        write_timing(out, timing);
    }
    out.close();
}

fn write_timing(out: &mut Output, timing: &Timing) {
    out.open("timing ()");
    out.text("related_pin", &timing.related_pin);
    if let Some(output) = &timing.related_output_pin {
        out.text("related_output_pin", output);
    }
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
        for sigma in timing.sigma.iter().filter(|sigma| sigma.kind == *kind) {
            out.open(&format!("{} (\"{}\")", sigma.group(), template_name(&sigma.table)));
            out.text("sigma_type", sigma.sigma_type.liberty_name());
            out.index("index_1", &sigma.table.index_1);
            out.index("index_2", &sigma.table.index_2);
            values(out, &sigma.table.values);
            out.close();
        }
    }
    for (kind, table) in &timing.constraints {
        write_template_table(out, kind.liberty_name(), table);
    }
    out.close();
}

fn write_template_table(out: &mut Output, name: &str, table: &TemplateTable) {
    out.open(&format!("{name} (\"{}\")", table.template));
    out.index("index_1", &table.index_1);
    if table.index_2.is_empty() {
        values(out, &[&table.values]);
    } else {
        out.index("index_2", &table.index_2);
        let rows: Vec<&[f64]> = table.values.chunks(table.index_2.len()).collect();
        values(out, &rows);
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
