use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use invarro::kit::header::{Header, read_kit_liberty};
use invarro::kit::liberty;
use invarro::liberty::model::{
    Cell, ConstraintKind, Direction, Ff, InternalPower, Leakage, Library, PgPin, Pin, Table,
    TableKind, TemplateTable, Timing,
};
use invarro::liberty::writer;

const LIBRARY: &str = "invarro_writer_test";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
const FLIP_FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";
const KINDS: [TableKind; 4] = [
    TableKind::CellRise,
    TableKind::CellFall,
    TableKind::RiseTransition,
    TableKind::FallTransition,
];

const CONSTRAINT_SLEWS: [f64; 3] = [0.01, 0.5, 1.5];
const POWER_SLEWS: [f64; 4] = [0.01, 0.1, 0.5, 1.5];
const POWER_LOADS: [f64; 2] = [0.0005, 0.05];
const LEAKAGE: [(&str, f64); 4] = [
    ("RESET_B&CLK&D&!Q", 0.0134502),
    ("RESET_B&!CLK&!D&!Q", 0.0121215),
    ("!RESET_B&CLK&!D&!Q", 0.007833),
    ("RESET_B&!CLK&D&Q", 0.0070353),
];
const MEAN_LEAKAGE: f64 = 0.01011;

fn kit_header() -> &'static Header {
    static HEADER: OnceLock<Header> = OnceLock::new();
    HEADER.get_or_init(|| {
        let root =
            PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()));
        let path =
            root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        read_kit_liberty(&path, &[]).expect("kit Liberty").0
    })
}

// Every entry differs from every other entry of the library
fn table(index_1: &[f64], index_2: &[f64], offset: f64) -> Table {
    let values = (0..index_1.len())
        .map(|i| {
            (0..index_2.len())
                .map(|j| 0.0123456789 + offset + 0.1 * i as f64 + 0.01 * j as f64)
                .collect()
        })
        .collect();
    Table {
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
        values,
    }
}

// Entries step by 0.01 along index_1 and 0.001 along index_2 from first / 1e5, so every one
// is a short decimal that the writer's ten digits carry exactly. Tables whose first entries
// differ modulo 0.001 share no entry.
fn template_table(template: &str, index_1: &[f64], index_2: &[f64], first: i64) -> TemplateTable {
    let columns = index_2.len().max(1);
    let values = (0..index_1.len() * columns)
        .map(|n| {
            let (row, column) = ((n / columns) as i64, (n % columns) as i64);
            (first + 1000 * row + 100 * column) as f64 / 1e5
        })
        .collect();
    TemplateTable {
        template: template.to_string(),
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
        values,
    }
}

fn violation(first: i64) -> TemplateTable {
    template_table("vio_3_3_1", &CONSTRAINT_SLEWS, &CONSTRAINT_SLEWS, first)
}

fn pulse(first: i64) -> TemplateTable {
    template_table("constraint_3_0_1", &CONSTRAINT_SLEWS, &[], first)
}

fn constraint(
    related_pin: &str,
    timing_type: &str,
    related_output_pin: Option<&str>,
    constraints: Vec<(ConstraintKind, TemplateTable)>,
) -> Timing {
    Timing {
        related_pin: related_pin.to_string(),
        timing_type: Some(timing_type.to_string()),
        timing_sense: None,
        related_output_pin: related_output_pin.map(str::to_string),
        when: None,
        sdf_cond: None,
        tables: Vec::new(),
        sigma: Vec::new(),
        constraints,
    }
}

fn pg_pins() -> Vec<PgPin> {
    let pin = |name: &str, pg_type: &str, bias: Option<&str>, connection: Option<&str>| PgPin {
        name: name.to_string(),
        pg_type: pg_type.to_string(),
        voltage_name: name.to_string(),
        related_bias_pin: bias.map(str::to_string),
        physical_connection: connection.map(str::to_string),
    };
    vec![
        pin("VGND", "primary_ground", Some("VNB"), None),
        pin("VNB", "pwell", None, Some("device_layer")),
        pin("VPB", "nwell", None, Some("device_layer")),
        pin("VPWR", "primary_power", Some("VPB"), None),
    ]
}

fn input(name: &str, capacitance: f64, clock: bool) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Input,
        function: None,
        clock,
        capacitance: Some(capacitance),
        rise_capacitance: Some(capacitance * 1.04),
        fall_capacitance: Some(capacitance * 0.96),
        max_transition: Some(1.5),
        max_capacitance: None,
        related_power_pin: "VPWR".to_string(),
        related_ground_pin: "VGND".to_string(),
        timing: Vec::new(),
        internal_power: Vec::new(),
    }
}

fn output(name: &str, function: &str, timing: Vec<Timing>) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Output,
        function: Some(function.to_string()),
        clock: false,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        max_transition: Some(1.5),
        max_capacitance: Some(0.18),
        related_power_pin: "VPWR".to_string(),
        related_ground_pin: "VGND".to_string(),
        timing,
        internal_power: Vec::new(),
    }
}

fn timing(
    related_pin: &str,
    timing_type: Option<&str>,
    timing_sense: &str,
    tables: Vec<(TableKind, Table)>,
) -> Timing {
    Timing {
        related_pin: related_pin.to_string(),
        timing_type: timing_type.map(str::to_string),
        timing_sense: Some(timing_sense.to_string()),
        related_output_pin: None,
        when: None,
        sdf_cond: None,
        tables,
        sigma: Vec::new(),
        constraints: Vec::new(),
    }
}

fn test_library() -> Library {
    let slews = [0.01, 0.1, 1.0];
    let loads = [0.001, 0.01];
    let inverter_tables = KINDS
        .iter()
        .enumerate()
        .map(|(k, kind)| (*kind, table(&slews, &loads, 0.001 * k as f64)))
        .collect();
    let inverter = Cell {
        name: INVERTER.to_string(),
        area: 3.7536,
        pg_pins: pg_pins(),
        ff: None,
        latch: None,
        clock_gate: None,
        pins: vec![
            input("A", 0.002302, false),
            output(
                "Y",
                "(!A)",
                vec![timing("A", None, "negative_unate", inverter_tables)],
            ),
        ],
        leakage: Vec::new(),
        cell_leakage_power: None,
        comments: vec!["leakage and internal power are not characterised".to_string()],
    };

    let clock_slews = [0.01, 0.5];
    let clock_loads = [0.0005, 0.005, 0.05];
    let clock_tables = KINDS
        .iter()
        .enumerate()
        .map(|(k, kind)| {
            (
                *kind,
                table(&clock_slews, &clock_loads, 1.0 + 0.001 * k as f64),
            )
        })
        .collect();
    let clear_tables = vec![
        (TableKind::CellFall, table(&clock_slews, &clock_loads, 2.0)),
        (
            TableKind::FallTransition,
            table(&clock_slews, &clock_loads, 2.001),
        ),
    ];

    // Checks
    use ConstraintKind::{Fall, Rise};
    let mut clock = input("CLK", 0.001794, true);
    clock.timing = vec![constraint(
        "CLK",
        "min_pulse_width",
        Some("Q"),
        vec![(Rise, pulse(20007)), (Fall, pulse(21008))],
    )];
    let mut data = input("D", 0.001977, false);
    data.timing = vec![
        constraint(
            "CLK",
            "setup_rising",
            None,
            vec![(Rise, violation(-1201)), (Fall, violation(-1302))],
        ),
        constraint(
            "CLK",
            "hold_rising",
            None,
            vec![(Rise, violation(-1403)), (Fall, violation(-1504))],
        ),
    ];
    let mut clear = input("RESET_B", 0.003561, false);
    clear.timing = vec![
        constraint(
            "CLK",
            "recovery_rising",
            None,
            vec![(Rise, violation(1105))],
        ),
        constraint("CLK", "removal_rising", None, vec![(Rise, violation(2206))]),
        constraint(
            "RESET_B",
            "min_pulse_width",
            Some("Q"),
            vec![(Fall, pulse(30009))],
        ),
    ];

    // Internal power
    data.internal_power = vec![InternalPower {
        related_pin: None,
        when: None,
        rise_power: Some(template_table("power_inputs_1", &POWER_SLEWS, &[], 510)),
        fall_power: Some(template_table("power_inputs_1", &POWER_SLEWS, &[], 611)),
    }];
    let output_power = |first| template_table("power_outputs_1", &POWER_SLEWS, &POWER_LOADS, first);
    let mut state = output(
        "Q",
        "IQ",
        vec![
            timing("CLK", Some("rising_edge"), "non_unate", clock_tables),
            timing("RESET_B", Some("clear"), "positive_unate", clear_tables),
        ],
    );
    state.internal_power = vec![
        InternalPower {
            related_pin: Some("CLK".to_string()),
            when: Some("RESET_B".to_string()),
            rise_power: Some(output_power(3012)),
            fall_power: Some(output_power(-413)),
        },
        InternalPower {
            related_pin: Some("RESET_B".to_string()),
            when: None,
            rise_power: None,
            fall_power: Some(output_power(2714)),
        },
    ];

    let flip_flop = Cell {
        name: FLIP_FLOP.to_string(),
        area: 28.7776,
        pg_pins: pg_pins(),
        ff: Some(Ff {
            state: "IQ".to_string(),
            state_inverted: "IQ_N".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
            preset: None,
        }),
        latch: None,
        clock_gate: None,
        pins: vec![clock, data, state, clear],
        leakage: LEAKAGE
            .iter()
            .map(|(when, value)| Leakage {
                when: when.to_string(),
                value: *value,
            })
            .collect(),
        cell_leakage_power: Some(MEAN_LEAKAGE),
        comments: Vec::new(),
    };

    Library {
        name: LIBRARY.to_string(),
        header: kit_header().clone(),
        cells: vec![inverter, flip_flop],
        comments: vec!["written by the invarro writer test".to_string()],
    }
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("liberty_writer");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn written(reader: &str) -> PathBuf {
    let path = scratch(&format!("{LIBRARY}_{reader}.lib"));
    std::fs::write(&path, writer::write(&test_library())).unwrap();
    path
}

fn close(left: f64, right: f64, tolerance: f64) -> bool {
    (left - right).abs() <= tolerance * right.abs().max(1e-3)
}

#[test]
fn output_starts_with_the_library_line_and_is_deterministic() {
    let text = writer::write(&test_library());
    assert!(
        text.starts_with(&format!("library (\"{LIBRARY}\") {{\n")),
        "{}",
        &text[..80]
    );
    assert!(text.contains("\n    /* written by the invarro writer test */\n"));
    assert!(text.contains("/* leakage and internal power are not characterised */"));
    assert_eq!(text, writer::write(&test_library()));
}

#[test]
fn header_carries_the_kit_values() {
    let text = writer::write(&test_library());
    let header = text.split("    cell (").next().unwrap();
    let expected = [
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "leakage_power_unit : \"1nW\";",
        "current_unit : \"1mA\";",
        "pulling_resistance_unit : \"1kohm\";",
        "capacitive_load_unit (1, \"pf\");",
        "input_threshold_pct_rise : 50;",
        "input_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_upper_threshold_pct_rise : 80;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_derate_from_library : 1;",
        "nom_process : 1;",
        "nom_temperature : 25;",
        "nom_voltage : 1.8;",
        "default_max_transition : 1.5;",
        "default_operating_conditions : \"tt_025C_1v80\";",
        "operating_conditions (\"tt_025C_1v80\") {",
        "voltage_map (\"VPWR\", 1.8);",
        "voltage_map (\"VGND\", 0);",
        "normalized_driver_waveform (\"driver_waveform_template\") {",
        "lu_table_template (\"driver_waveform_template\") {",
        "lu_table_template (\"del_1_3_2\") {",
        "lu_table_template (\"del_1_2_3\") {",
        "lu_table_template (\"vio_3_3_1\") {",
        "lu_table_template (\"constraint_3_0_1\") {",
        "power_lut_template (\"power_inputs_1\") {",
        "power_lut_template (\"power_outputs_1\") {",
    ];
    for line in expected {
        assert!(
            header.lines().any(|written| written.trim() == line),
            "header lacks `{line}`"
        );
    }
}

#[test]
fn output_reads_back_through_our_parser() {
    let library = test_library();
    let text = writer::write(&library);
    let parsed = liberty::parse(&text, "written.lib").unwrap();
    let mut header = Header::from_library(&parsed).unwrap();
    let names: Vec<&str> = header
        .templates
        .iter()
        .map(|template| template.name.as_str())
        .collect();
    assert_eq!(
        names,
        [
            "driver_waveform_template",
            "del_1_2_3",
            "del_1_3_2",
            "power_inputs_1",
            "power_outputs_1",
            "constraint_3_0_1",
            "vio_3_3_1"
        ]
    );
    for template in &header.templates[3..] {
        let kit = kit_header()
            .templates
            .iter()
            .find(|kit| kit.name == template.name)
            .unwrap();
        assert_eq!(template, kit);
    }
    header.templates = kit_header().templates.clone();
    assert_eq!(
        header,
        Header {
            library_name: LIBRARY.to_string(),
            ..kit_header().clone()
        }
    );

    for cell in &library.cells {
        let group = parsed.subgroup("cell", &cell.name).unwrap();
        assert_eq!(group.number("area").unwrap(), cell.area);
        assert_eq!(group.subgroups("pg_pin").count(), 4);
        for pin in &cell.pins {
            let pin_group = group.subgroup("pin", &pin.name).unwrap();
            assert_eq!(pin_group.optional_text("function"), pin.function.as_deref());
            let timings: Vec<_> = pin_group.subgroups("timing").collect();
            assert_eq!(timings.len(), pin.timing.len());
            for (timing, timing_group) in pin.timing.iter().zip(timings) {
                assert_eq!(
                    timing_group.text("related_pin").unwrap(),
                    timing.related_pin
                );
                assert_eq!(
                    timing_group.optional_text("timing_type"),
                    timing.timing_type.as_deref()
                );
                for (kind, table) in &timing.tables {
                    let table_group = timing_group.subgroups(kind.liberty_name()).next().unwrap();
                    let template = format!("del_1_{}_{}", table.index_1.len(), table.index_2.len());
                    assert_eq!(table_group.name(), Some(template.as_str()));
                    assert_eq!(table_group.numbers("index_1").unwrap(), table.index_1);
                    assert_eq!(table_group.numbers("index_2").unwrap(), table.index_2);
                    let rows = table_group.complex("values").unwrap().rows().unwrap();
                    assert_eq!(rows.len(), table.values.len());
                    for (row, expected) in rows.iter().flatten().zip(table.values.iter().flatten())
                    {
                        assert!(close(*row, *expected, 1e-9), "{row} against {expected}");
                    }
                }
            }
        }
    }

    let ff = parsed
        .subgroup("cell", FLIP_FLOP)
        .unwrap()
        .subgroups("ff")
        .next()
        .unwrap();
    assert_eq!(ff.names, ["IQ", "IQ_N"]);
    assert_eq!(ff.text("clear").unwrap(), "!RESET_B");
    assert_eq!(ff.text("clocked_on").unwrap(), "CLK");
}

#[test]
fn tables_are_written_row_by_row() {
    let text = writer::write(&test_library());
    let start = text.find("cell_rise (\"del_1_3_2\")").unwrap();
    let rows: Vec<&str> = text[start..]
        .lines()
        .skip(3)
        .take(3)
        .map(str::trim)
        .collect();
    assert_eq!(
        rows,
        [
            "values (\"0.0123456789, 0.0223456789\", \\",
            "\"0.1123456789, 0.1223456789\", \\",
            "\"0.2123456789, 0.2223456789\");",
        ]
    );
}

fn run(command: &mut Command, what: &str) -> String {
    let result = command
        .output()
        .unwrap_or_else(|error| panic!("cannot start {what}: {error}"));
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&result.stdout),
        String::from_utf8_lossy(&result.stderr)
    );
    assert!(
        result.status.success(),
        "{what} failed with {}:\n{log}",
        result.status
    );
    log
}

fn no_complaints(log: &str, what: &str) {
    let lower = log.to_lowercase();
    assert!(
        !lower.contains("warning") && !lower.contains("error"),
        "{what} complained:\n{log}"
    );
}

struct Arc {
    cell: usize,
    timing: usize,
    input: &'static str,
    output: &'static str,
    from: &'static str,
    to: &'static str,
}

const ARCS: [Arc; 3] = [
    Arc {
        cell: 0,
        timing: 0,
        input: "a",
        output: "y",
        from: "u1/A",
        to: "u1/Y",
    },
    Arc {
        cell: 1,
        timing: 0,
        input: "clk",
        output: "q",
        from: "u2/CLK",
        to: "u2/Q",
    },
    Arc {
        cell: 1,
        timing: 1,
        input: "reset_b",
        output: "q",
        from: "u2/RESET_B",
        to: "u2/Q",
    },
];

fn arc_timing<'a>(library: &'a Library, arc: &Arc) -> &'a Timing {
    let cell = &library.cells[arc.cell];
    &cell
        .pins
        .iter()
        .find(|pin| pin.direction == Direction::Output)
        .unwrap()
        .timing[arc.timing]
}

fn sta_script(lib: &Path, verilog: &Path, library: &Library) -> String {
    let mut script = format!(
        "read_liberty {lib}\n\
         report_lib_cell {LIBRARY}/{FLIP_FLOP}\n\
         foreach cell {{{INVERTER} {FLIP_FLOP}}} {{\n\
         \x20   foreach pin [get_lib_pins {LIBRARY}/$cell/*] {{\n\
         \x20       puts \"pin $cell [get_name $pin] [get_property $pin direction]\"\n\
         \x20   }}\n\
         }}\n\
         read_verilog {verilog}\n\
         link_design top\n",
        lib = lib.display(),
        verilog = verilog.display()
    );

    // Lookups at grid points return the written entries, so every entry is checked
    for (number, arc) in ARCS.iter().enumerate() {
        let table = &arc_timing(library, arc).tables[0].1;
        for (i, slew) in table.index_1.iter().enumerate() {
            for (j, load) in table.index_2.iter().enumerate() {
                script += &format!(
                    "set_input_transition {slew} [get_ports {}]\n\
                     set_load {load} [get_ports {}]\n\
                     puts \"point {number} {i} {j}\"\n\
                     report_dcalc -from {} -to {} -digits 10\n",
                    arc.input, arc.output, arc.from, arc.to
                );
            }
        }
    }
    script
}

// (arc, row, column, table kind, value) from the report_dcalc sections
fn looked_up(log: &str) -> Vec<(usize, usize, usize, TableKind, f64)> {
    let mut found = Vec::new();
    let mut point = None;
    let mut pending: Vec<TableKind> = Vec::new();
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["point", arc, i, j] => {
                point = Some((arc.parse().unwrap(), i.parse().unwrap(), j.parse().unwrap()))
            }
            [_, _, "->", _, edge] if *edge == "^" || *edge == "v" => {
                pending = if *edge == "^" {
                    vec![TableKind::CellRise, TableKind::RiseTransition]
                } else {
                    vec![TableKind::CellFall, TableKind::FallTransition]
                };
            }
            ["Table", "value", "=", value] => {
                let (arc, i, j) = point.expect("table value before any point");
                assert!(!pending.is_empty(), "unexpected table value in:\n{log}");
                found.push((arc, i, j, pending.remove(0), value.parse().unwrap()));
            }
            _ => {}
        }
    }
    found
}

#[test]
fn opensta_reads_the_output() {
    let library = test_library();
    let lib = written("sta");
    let verilog = scratch("top.v");
    std::fs::write(
        &verilog,
        "module top (a, y, clk, d, reset_b, q);\n\
         \x20 input a, clk, d, reset_b;\n\
         \x20 output y, q;\n\
         \x20 sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n\
         \x20 sky130_fd_sc_hd__dfrtp_4 u2 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));\n\
         endmodule\n",
    )
    .unwrap();
    let script = scratch("read.tcl");
    std::fs::write(&script, sta_script(&lib, &verilog, &library)).unwrap();
    let log = run(
        Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script),
        "sta",
    );
    no_complaints(&log, "sta");

    let pins = [
        (INVERTER, "A", "input"),
        (INVERTER, "Y", "output"),
        (FLIP_FLOP, "CLK", "input"),
        (FLIP_FLOP, "D", "input"),
        (FLIP_FLOP, "RESET_B", "input"),
        (FLIP_FLOP, "Q", "output"),
    ];
    for (cell, pin, direction) in pins {
        let line = format!("pin {cell} {pin} {direction}");
        assert!(
            log.lines().any(|written| written == line),
            "sta lacks `{line}`:\n{log}"
        );
    }
    assert!(
        log.contains("RESET_B -> Q\n  Reg Set/Clr\n  v -> v"),
        "sta lacks the clear arc:\n{log}"
    );
    assert!(
        log.contains("CLK -> Q\n  Reg Clk to Q"),
        "sta lacks the clock arc:\n{log}"
    );

    let found = looked_up(&log);
    let mut expected_count = 0;
    for (number, arc) in ARCS.iter().enumerate() {
        for (kind, table) in &arc_timing(&library, arc).tables {
            for (i, row) in table.values.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    expected_count += 1;
                    let entry = found
                        .iter()
                        .find(|entry| (entry.0, entry.1, entry.2, entry.3) == (number, i, j, *kind))
                        .unwrap_or_else(|| {
                            panic!("sta gave no {kind:?} for arc {number} at ({i}, {j}):\n{log}")
                        });
                    // OpenSTA holds tables in single precision
                    assert!(
                        close(entry.4, *value, 1e-6),
                        "{kind:?} arc {number} ({i}, {j}): sta {} against {value}",
                        entry.4
                    );
                }
            }
        }
    }
    assert_eq!(
        found.len(),
        expected_count,
        "sta gave more table values than written:\n{log}"
    );
}

#[test]
fn yosys_reads_the_output() {
    let lib = written("yosys");
    let log = run(
        Command::new("yosys")
            .arg("-p")
            .arg(format!("read_liberty -lib {}", lib.display())),
        "yosys",
    );
    no_complaints(&log, "yosys");
    assert!(
        log.contains("Imported 2 cell types"),
        "yosys did not import both cells:\n{log}"
    );

    // Without -lib Yosys models the cells from function and ff, and the clear becomes a reset
    let commands = format!(
        "read_liberty {}; ls; select -assert-count 1 {INVERTER}/t:$_NOT_; select -assert-min 1 {FLIP_FLOP}/t:$_DFF_PP0_",
        lib.display()
    );
    let log = run(Command::new("yosys").arg("-p").arg(commands), "yosys");
    no_complaints(&log, "yosys");
    for cell in [INVERTER, FLIP_FLOP] {
        assert!(
            log.lines().any(|line| line.trim() == cell),
            "yosys lists no {cell}:\n{log}"
        );
    }
}

#[test]
fn check_rejects_what_cannot_be_written() {
    let mut ragged = test_library();
    ragged.cells[0].pins[1].timing[0].tables[0].1.values[1].pop();
    let error = writer::check(&ragged).unwrap_err().to_string();
    assert!(
        error.contains(INVERTER) && error.contains("cell_rise"),
        "{error}"
    );

    let mut quoted = test_library();
    quoted.cells[1].pins[2].function = Some("\"IQ\"".to_string());
    assert!(writer::check(&quoted).is_err());

    let mut infinite = test_library();
    infinite.cells[1].pins[0].capacitance = Some(f64::NAN);
    assert!(writer::check(&infinite).is_err());

    assert!(writer::check(&test_library()).is_ok());
}

fn template_tables(library: &Library) -> Vec<&TemplateTable> {
    let mut tables = Vec::new();
    for pin in library.cells.iter().flat_map(|cell| &cell.pins) {
        for timing in &pin.timing {
            tables.extend(timing.constraints.iter().map(|(_, table)| table));
        }
        for power in &pin.internal_power {
            tables.extend(power.rise_power.iter().chain(&power.fall_power));
        }
    }
    tables
}

fn same_table(group: &liberty::Group, table: &TemplateTable) {
    assert_eq!(
        group.name(),
        Some(table.template.as_str()),
        "{}",
        group.label()
    );
    assert_eq!(group.numbers("index_1").unwrap(), table.index_1);
    let rows = group.complex("values").unwrap().rows().unwrap();
    if table.index_2.is_empty() {
        assert!(group.complex("index_2").is_none(), "{}", group.label());
        assert_eq!(rows, [table.values.clone()], "{}", group.label());
    } else {
        assert_eq!(group.numbers("index_2").unwrap(), table.index_2);
        let expected: Vec<Vec<f64>> = table
            .values
            .chunks(table.index_2.len())
            .map(<[f64]>::to_vec)
            .collect();
        assert_eq!(rows, expected, "{}", group.label());
    }
}

#[test]
fn constraints_power_and_leakage_read_back_exactly() {
    let library = test_library();
    let parsed = liberty::parse(&writer::write(&library), "written.lib").unwrap();

    // Every entry differs from every other, and some are negative
    let entries: Vec<f64> = template_tables(&library)
        .iter()
        .flat_map(|table| table.values.iter().copied())
        .collect();
    let mut distinct = entries.clone();
    distinct.sort_by(f64::total_cmp);
    distinct.dedup();
    assert_eq!(distinct.len(), entries.len());
    assert!(entries.iter().any(|value| *value < 0.0));

    let mut compared = 0;
    for cell in &library.cells {
        let group = parsed.subgroup("cell", &cell.name).unwrap();

        // Leakage
        let states: Vec<_> = group.subgroups("leakage_power").collect();
        assert_eq!(states.len(), cell.leakage.len(), "{}", cell.name);
        for (state, leakage) in states.iter().zip(&cell.leakage) {
            assert_eq!(state.text("when").unwrap(), leakage.when);
            assert_eq!(state.number("value").unwrap(), leakage.value);
        }
        match cell.cell_leakage_power {
            Some(power) => assert_eq!(group.number("cell_leakage_power").unwrap(), power),
            None => assert!(group.attribute("cell_leakage_power").is_none()),
        }

        for pin in &cell.pins {
            let pin_group = group.subgroup("pin", &pin.name).unwrap();

            // Internal power
            let powers: Vec<_> = pin_group.subgroups("internal_power").collect();
            assert_eq!(powers.len(), pin.internal_power.len(), "pin {}", pin.name);
            for (power_group, power) in powers.iter().zip(&pin.internal_power) {
                assert_eq!(
                    power_group.optional_text("related_pin"),
                    power.related_pin.as_deref()
                );
                assert_eq!(power_group.optional_text("when"), power.when.as_deref());
                for (name, table) in [
                    ("rise_power", &power.rise_power),
                    ("fall_power", &power.fall_power),
                ] {
                    let written: Vec<_> = power_group.subgroups(name).collect();
                    match table {
                        Some(table) => {
                            assert_eq!(written.len(), 1, "{}", power_group.label());
                            same_table(written[0], table);
                            compared += table.values.len();
                        }
                        None => assert!(written.is_empty(), "{}", power_group.label()),
                    }
                }
            }

            // Constraints
            let timings: Vec<_> = pin_group.subgroups("timing").collect();
            assert_eq!(timings.len(), pin.timing.len(), "pin {}", pin.name);
            for (timing_group, timing) in timings.iter().zip(&pin.timing) {
                assert_eq!(
                    timing_group.text("related_pin").unwrap(),
                    timing.related_pin
                );
                let attributes = [
                    ("related_output_pin", &timing.related_output_pin),
                    ("timing_type", &timing.timing_type),
                    ("timing_sense", &timing.timing_sense),
                ];
                for (name, value) in attributes {
                    assert_eq!(timing_group.optional_text(name), value.as_deref());
                }
                for kind in [ConstraintKind::Rise, ConstraintKind::Fall] {
                    let written: Vec<_> = timing_group.subgroups(kind.liberty_name()).collect();
                    let tables: Vec<_> = timing
                        .constraints
                        .iter()
                        .filter(|(constraint, _)| *constraint == kind)
                        .collect();
                    assert_eq!(written.len(), tables.len(), "{}", timing_group.label());
                    for (group, (_, table)) in written.iter().zip(tables) {
                        same_table(group, table);
                        compared += table.values.len();
                    }
                }
            }
        }
    }
    assert_eq!(compared, entries.len());
}

#[test]
fn used_templates_get_placeholders_of_the_table_size() {
    let mut library = test_library();
    let parsed = liberty::parse(&writer::write(&library), "written.lib").unwrap();
    let expected = [
        ("lu_table_template", "vio_3_3_1", 3, 3),
        ("lu_table_template", "constraint_3_0_1", 3, 0),
        ("power_lut_template", "power_inputs_1", 4, 0),
        ("power_lut_template", "power_outputs_1", 4, 2),
    ];
    for (kind, name, rows, columns) in expected {
        let defined: Vec<_> = parsed
            .subgroups(kind)
            .filter(|template| template.name() == Some(name))
            .collect();
        assert_eq!(defined.len(), 1, "{kind} {name}");
        let placeholder = |count: usize| (1..=count).map(|n| n as f64).collect::<Vec<_>>();
        assert_eq!(defined[0].numbers("index_1").unwrap(), placeholder(rows));
        if columns == 0 {
            assert!(defined[0].complex("index_2").is_none(), "{name}");
        } else {
            assert_eq!(defined[0].numbers("index_2").unwrap(), placeholder(columns));
        }
    }
    assert!(parsed.subgroup("lu_table_template", "del_1_7_7").is_none());

    // Without constraint or power tables no kit template is written
    for pin in library.cells.iter_mut().flat_map(|cell| &mut cell.pins) {
        pin.internal_power.clear();
        pin.timing.retain(|timing| timing.constraints.is_empty());
    }
    let parsed = liberty::parse(&writer::write(&library), "written.lib").unwrap();
    let header = Header::from_library(&parsed).unwrap();
    let names: Vec<&str> = header
        .templates
        .iter()
        .map(|template| template.name.as_str())
        .collect();
    assert_eq!(
        names,
        ["driver_waveform_template", "del_1_2_3", "del_1_3_2"]
    );
}

#[test]
fn template_tables_are_written_row_by_row() {
    let text = writer::write(&test_library());
    let start = text.find("rise_constraint (\"vio_3_3_1\")").unwrap();
    let lines: Vec<&str> = text[start..].lines().take(6).map(str::trim).collect();
    assert_eq!(
        lines,
        [
            "rise_constraint (\"vio_3_3_1\") {",
            "index_1 (\"0.01, 0.5, 1.5\");",
            "index_2 (\"0.01, 0.5, 1.5\");",
            "values (\"-0.01201, -0.01101, -0.01001\", \\",
            "\"-0.00201, -0.00101, -1e-5\", \\",
            "\"0.00799, 0.00899, 0.00999\");",
        ]
    );

    let start = text.find("timing () {\n                related_pin : \"CLK\";\n                related_output_pin").unwrap();
    let lines: Vec<&str> = text[start..].lines().take(9).map(str::trim).collect();
    assert_eq!(
        lines,
        [
            "timing () {",
            "related_pin : \"CLK\";",
            "related_output_pin : \"Q\";",
            "timing_type : \"min_pulse_width\";",
            "rise_constraint (\"constraint_3_0_1\") {",
            "index_1 (\"0.01, 0.5, 1.5\");",
            "values (\"0.20007, 0.21007, 0.22007\");",
            "}",
            "fall_constraint (\"constraint_3_0_1\") {",
        ]
    );
}

// OpenSTA's name for the check of each timing_type
const CHECK_ROLES: [(&str, &str); 5] = [
    ("setup", "setup_rising"),
    ("hold", "hold_rising"),
    ("recovery", "recovery_rising"),
    ("removal", "removal_rising"),
    ("width", "min_pulse_width"),
];

fn checks_script(lib: &Path, verilog: &Path) -> String {
    let mut script = format!(
        "read_liberty {}\nread_verilog {}\nlink_design top\n",
        lib.display(),
        verilog.display()
    );

    // Setup and width report under -max, hold under -min, recovery and removal under both
    for (i, clock_slew) in CONSTRAINT_SLEWS.iter().enumerate() {
        for (j, pin_slew) in CONSTRAINT_SLEWS.iter().enumerate() {
            script += &format!(
                "set_input_transition {clock_slew} [get_ports clk]\n\
                 set_input_transition {pin_slew} [get_ports {{d reset_b}}]\n\
                 puts \"point {i} {j}\"\n\
                 report_dcalc -max -from u2/CLK -to u2/D -digits 10\n\
                 report_dcalc -min -from u2/CLK -to u2/D -digits 10\n\
                 report_dcalc -max -from u2/CLK -to u2/RESET_B -digits 10\n"
            );
        }
        script += &format!(
            "set_input_transition {clock_slew} [get_ports {{clk reset_b}}]\n\
             puts \"point {i} 0\"\n\
             report_dcalc -max -from u2/CLK -to u2/CLK -digits 10\n\
             report_dcalc -max -from u2/RESET_B -to u2/RESET_B -digits 10\n"
        );
    }
    script
}

struct CheckValue {
    role: String,
    pin: String,
    kind: ConstraintKind,
    point: (usize, usize),
    value: f64,
}

// A width check is named by the edge that opens the pulse, any other by the constrained edge
fn reported_checks(log: &str) -> Vec<CheckValue> {
    let mut found = Vec::new();
    let mut point = None;
    let mut role = None;
    let mut arc = None;
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["point", i, j] => point = Some((i.parse().unwrap(), j.parse().unwrap())),
            ["Arc", "type:", name] => role = Some(name.to_string()),
            [_, from_edge, "->", pin, to_edge] => {
                let edge = if role.as_deref() == Some("width") {
                    from_edge
                } else {
                    to_edge
                };
                let kind = match *edge {
                    "^" => ConstraintKind::Rise,
                    "v" => ConstraintKind::Fall,
                    _ => panic!("unknown edge in `{line}`"),
                };
                arc = Some((pin.to_string(), kind));
            }
            ["Table", "value", "=", value] => {
                let (pin, kind) = arc.take().expect("table value before any arc");
                found.push(CheckValue {
                    role: role.clone().expect("table value before any arc type"),
                    pin,
                    kind,
                    point: point.expect("table value before any point"),
                    value: value.parse().unwrap(),
                });
            }
            _ => {}
        }
    }
    found
}

#[test]
fn opensta_reports_every_written_check_entry() {
    let library = test_library();
    let lib = written("sta_checks");
    let verilog = scratch("checks.v");
    std::fs::write(
        &verilog,
        "module top (clk, d, reset_b, q);\n\
         \x20 input clk, d, reset_b;\n\
         \x20 output q;\n\
         \x20 sky130_fd_sc_hd__dfrtp_4 u2 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));\n\
         endmodule\n",
    )
    .unwrap();
    let script = scratch("checks.tcl");
    std::fs::write(&script, checks_script(&lib, &verilog)).unwrap();
    let log = run(
        Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script),
        "sta",
    );
    no_complaints(&log, "sta");
    let found = reported_checks(&log);

    let flip_flop = &library.cells[1];
    let mut expected_count = 0;
    for pin in &flip_flop.pins {
        for timing in &pin.timing {
            let Some((role, _)) = CHECK_ROLES
                .iter()
                .find(|(_, timing_type)| timing.timing_type.as_deref() == Some(*timing_type))
            else {
                continue;
            };
            for (kind, table) in &timing.constraints {
                let columns = table.index_2.len().max(1);
                for (n, value) in table.values.iter().enumerate() {
                    expected_count += 1;
                    let point = (n / columns, n % columns);
                    let entry = found
                        .iter()
                        .find(|entry| {
                            (
                                entry.role.as_str(),
                                entry.pin.as_str(),
                                entry.kind,
                                entry.point,
                            ) == (*role, pin.name.as_str(), *kind, point)
                        })
                        .unwrap_or_else(|| {
                            panic!(
                                "sta gave no {role} {kind:?} on {} at {point:?}:\n{log}",
                                pin.name
                            )
                        });
                    // OpenSTA holds tables in single precision
                    assert!(
                        close(entry.value, *value, 1e-6),
                        "{role} {kind:?} on {} at {point:?}: sta {} against {value}",
                        pin.name,
                        entry.value
                    );
                }
            }
        }
    }
    // 18 setup, 18 hold, 9 recovery, 9 removal and 9 width entries
    assert_eq!(expected_count, 63);
    assert_eq!(
        found.len(),
        expected_count,
        "sta gave another count of check values than written:\n{log}"
    );
}

// Pins of the flip-flop in the test library
const CLOCK: usize = 0;
const DATA: usize = 1;
const STATE: usize = 2;
const CLEAR: usize = 3;

fn flip_flop_pin(library: &mut Library, pin: usize) -> &mut Pin {
    &mut library.cells[1].pins[pin]
}

fn setup_rise(library: &mut Library) -> &mut TemplateTable {
    &mut flip_flop_pin(library, DATA).timing[0].constraints[0].1
}

fn clock_power(library: &mut Library) -> &mut TemplateTable {
    flip_flop_pin(library, STATE).internal_power[0]
        .rise_power
        .as_mut()
        .unwrap()
}

fn rejected(library: &Library, words: &[&str]) {
    let error = format!("{:#}", writer::check(library).unwrap_err());
    for word in words {
        assert!(error.contains(word), "`{word}` is not in: {error}");
    }
}

#[test]
fn check_passes_the_test_library() {
    writer::check(&test_library()).unwrap();
}

#[test]
fn check_rejects_a_template_missing_from_the_header() {
    let mut library = test_library();
    *clock_power(&mut library) = TemplateTable {
        template: "scalar".to_string(),
        index_1: vec![0.01],
        index_2: Vec::new(),
        values: vec![0.0],
    };
    rejected(
        &library,
        &[FLIP_FLOP, "pin Q related to CLK, rise_power", "`scalar`"],
    );
}

#[test]
fn check_rejects_a_dimension_unlike_the_template() {
    let mut library = test_library();
    let table = setup_rise(&mut library);
    table.index_2.clear();
    table.values.truncate(3);
    rejected(
        &library,
        &[FLIP_FLOP, "rise_constraint", "vio_3_3_1", "1 dimension"],
    );

    let mut library = test_library();
    let table = &mut flip_flop_pin(&mut library, CLOCK).timing[0].constraints[1].1;
    table.index_2 = CONSTRAINT_SLEWS.to_vec();
    table.values = violation(1).values;
    rejected(
        &library,
        &[
            FLIP_FLOP,
            "fall_constraint",
            "constraint_3_0_1",
            "2 dimension",
        ],
    );
}

#[test]
fn check_rejects_a_values_count_unlike_the_index() {
    for count in [8, 10] {
        let mut library = test_library();
        setup_rise(&mut library).values.resize(count, 0.5);
        rejected(
            &library,
            &[
                FLIP_FLOP,
                "rise_constraint",
                &format!("{count} values"),
                "9 points",
            ],
        );
    }
    for count in [2, 4] {
        let mut library = test_library();
        let table = &mut flip_flop_pin(&mut library, CLEAR).timing[2].constraints[0].1;
        table.values.resize(count, 0.5);
        rejected(
            &library,
            &[
                FLIP_FLOP,
                "pin RESET_B",
                &format!("{count} values"),
                "3 points",
            ],
        );
    }
}

#[test]
fn check_rejects_an_index_that_does_not_increase() {
    let mut library = test_library();
    setup_rise(&mut library).index_1.swap(0, 1);
    rejected(&library, &[FLIP_FLOP, "index_1 does not increase"]);

    let mut library = test_library();
    setup_rise(&mut library).index_2[2] = 0.5;
    rejected(&library, &[FLIP_FLOP, "index_2 does not increase"]);

    let mut library = test_library();
    let power = flip_flop_pin(&mut library, DATA).internal_power[0]
        .fall_power
        .as_mut()
        .unwrap();
    power.index_1[3] = 0.4;
    rejected(
        &library,
        &[FLIP_FLOP, "pin D, fall_power", "index_1 does not increase"],
    );
}

#[test]
fn check_rejects_a_number_that_is_not_finite() {
    let mut library = test_library();
    setup_rise(&mut library).values[4] = f64::NAN;
    rejected(&library, &[FLIP_FLOP, "rise_constraint", "not finite"]);

    let mut library = test_library();
    setup_rise(&mut library).index_2[2] = f64::INFINITY;
    rejected(&library, &[FLIP_FLOP, "rise_constraint", "not finite"]);

    let mut library = test_library();
    clock_power(&mut library).values[7] = f64::NEG_INFINITY;
    rejected(&library, &[FLIP_FLOP, "rise_power", "not finite"]);
}

#[test]
fn check_rejects_one_template_in_two_sizes() {
    let mut library = test_library();
    let power = flip_flop_pin(&mut library, DATA).internal_power[0]
        .fall_power
        .as_mut()
        .unwrap();
    power.index_1.pop();
    power.values.pop();
    rejected(
        &library,
        &[
            "power_inputs_1",
            "4 points",
            "3 points",
            "pin D, fall_power",
        ],
    );

    let mut library = test_library();
    let table = &mut flip_flop_pin(&mut library, CLEAR).timing[0].constraints[0].1;
    *table = template_table("vio_3_3_1", &CONSTRAINT_SLEWS, &[0.01, 0.5], 1);
    rejected(
        &library,
        &[
            "vio_3_3_1",
            "3 by 3",
            "3 by 2",
            "pin RESET_B related to CLK",
        ],
    );
}

#[test]
fn check_rejects_a_when_with_a_quote() {
    let mut library = test_library();
    flip_flop_pin(&mut library, STATE).internal_power[0].when = Some("\"RESET_B\"".to_string());
    rejected(&library, &[FLIP_FLOP, "quote"]);

    let mut library = test_library();
    library.cells[1].leakage[2].when = "!RESET_B&\"CLK\"".to_string();
    rejected(&library, &[FLIP_FLOP, "quote"]);

    let mut library = test_library();
    flip_flop_pin(&mut library, STATE).timing[0].when = Some("\"RESET_B\"".to_string());
    rejected(&library, &[FLIP_FLOP, "quote"]);
}

#[test]
fn check_rejects_a_pin_name_with_a_quote() {
    let quoted = "\"CLK\"".to_string();
    let mut library = test_library();
    flip_flop_pin(&mut library, CLOCK).name = quoted.clone();
    rejected(&library, &[FLIP_FLOP, "quote"]);

    let mut library = test_library();
    flip_flop_pin(&mut library, STATE).internal_power[0].related_pin = Some(quoted.clone());
    rejected(&library, &[FLIP_FLOP, "quote"]);

    let mut library = test_library();
    flip_flop_pin(&mut library, DATA).timing[1].related_pin = quoted.clone();
    rejected(&library, &[FLIP_FLOP, "quote"]);

    let mut library = test_library();
    flip_flop_pin(&mut library, CLOCK).timing[0].related_output_pin = Some("\"Q\"".to_string());
    rejected(&library, &[FLIP_FLOP, "quote"]);
}

#[test]
fn check_rejects_a_leakage_that_is_not_finite() {
    let mut library = test_library();
    library.cells[1].leakage[0].value = f64::NAN;
    rejected(
        &library,
        &[
            FLIP_FLOP,
            "leakage_power when RESET_B&CLK&D&!Q",
            "not finite",
        ],
    );

    let mut library = test_library();
    library.cells[1].leakage[3].value = f64::INFINITY;
    rejected(
        &library,
        &[
            FLIP_FLOP,
            "leakage_power when RESET_B&!CLK&D&Q",
            "not finite",
        ],
    );

    let mut library = test_library();
    library.cells[1].cell_leakage_power = Some(f64::NAN);
    rejected(&library, &[FLIP_FLOP, "cell_leakage_power", "not finite"]);
}

#[test]
fn check_rejects_a_leakage_state_without_when() {
    let mut library = test_library();
    library.cells[1].leakage[1].when.clear();
    rejected(&library, &[FLIP_FLOP, "no when"]);
}

#[test]
fn check_rejects_a_table_on_the_other_template_group() {
    let mut library = test_library();
    *clock_power(&mut library) = violation(1);
    rejected(
        &library,
        &[
            FLIP_FLOP,
            "rise_power",
            "vio_3_3_1",
            "needs a power_lut_template",
        ],
    );

    let mut library = test_library();
    *setup_rise(&mut library) = template_table("power_outputs_1", &POWER_SLEWS, &POWER_LOADS, 1);
    rejected(
        &library,
        &[FLIP_FLOP, "rise_constraint", "needs a lu_table_template"],
    );
}

#[test]
fn check_rejects_two_tables_of_one_constraint_kind() {
    let mut library = test_library();
    let timing = &mut flip_flop_pin(&mut library, DATA).timing[1];
    timing.constraints[1].0 = ConstraintKind::Rise;
    rejected(
        &library,
        &[FLIP_FLOP, "pin D related to CLK", "one constraint kind"],
    );
}

#[test]
fn check_rejects_internal_power_without_a_table() {
    let mut library = test_library();
    flip_flop_pin(&mut library, STATE).internal_power[1].fall_power = None;
    rejected(&library, &[FLIP_FLOP, "pin Q", "no table"]);
}
