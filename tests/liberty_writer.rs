use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use invarro::kit::header::{Header, read_kit_liberty};
use invarro::kit::liberty;
use invarro::liberty::model::{Cell, Direction, Ff, Library, PgPin, Pin, Table, TableKind, Timing};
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
        pins: vec![
            input("CLK", 0.001794, true),
            input("D", 0.001977, false),
            output(
                "Q",
                "IQ",
                vec![
                    timing("CLK", Some("rising_edge"), "non_unate", clock_tables),
                    timing("RESET_B", Some("clear"), "positive_unate", clear_tables),
                ],
            ),
            input("RESET_B", 0.003561, false),
        ],
        leakage: Vec::new(),
        cell_leakage_power: None,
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
        ["driver_waveform_template", "del_1_2_3", "del_1_3_2"]
    );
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
