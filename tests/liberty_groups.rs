use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use invarro::arcs::Description;
use invarro::arcs::function::{Function, sdf_cond};
use invarro::characterise::storage::storage;
use invarro::kit::header::{Header, read_kit_liberty};
use invarro::kit::liberty::{self, Group};
use invarro::liberty::model::{
    Cell, ConstraintKind, Direction, Level, Library, PgPin, Pin, StatetableRow, Table, TableKind,
    TemplateTable, Timing,
};
use invarro::liberty::writer;

const LIBRARY: &str = "invarro_groups_test";
const SCAN_FLOP: &str = "sky130_fd_sc_hd__sdfxtp_1";
const ENABLE_FLOP: &str = "sky130_fd_sc_hd__edfxtp_1";
const LATCH: &str = "sky130_fd_sc_hd__dlxtn_2";
const GATE: &str = "sky130_fd_sc_hd__dlclkp_4";
const SCAN_GATE: &str = "sky130_fd_sc_hd__sdlclkp_2";
const NAND: &str = "sky130_fd_sc_hd__nand2_1";
const CELLS: [&str; 6] = [SCAN_FLOP, ENABLE_FLOP, LATCH, GATE, SCAN_GATE, NAND];
const SLEWS: [f64; 2] = [0.01, 1.5];
const LOADS: [f64; 2] = [0.0005, 0.05];
const CONSTRAINT_SLEWS: [f64; 3] = [0.01, 0.5, 1.5];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn kit_header() -> &'static Header {
    static HEADER: OnceLock<Header> = OnceLock::new();
    HEADER.get_or_init(|| {
        let pdk = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        let path = pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        read_kit_liberty(&path, &[]).expect("kit Liberty").0
    })
}

fn description(name: &str) -> Description {
    Description::read(&root().join("cells"), name).unwrap()
}

// Entries of one table differ from each other, and each table starts at its own offset
fn delays(offset: f64) -> Vec<(TableKind, Table)> {
    let kinds = [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];
    kinds
        .iter()
        .enumerate()
        .map(|(number, kind)| {
            let values = (0..SLEWS.len())
                .map(|i| (0..LOADS.len()).map(|j| offset + 0.01 * number as f64 + 0.1 * i as f64 + 0.001 * j as f64).collect())
                .collect();
            (*kind, Table { index_1: SLEWS.to_vec(), index_2: LOADS.to_vec(), values })
        })
        .collect()
}

fn arc(related_pin: &str, timing_type: Option<&str>, sense: &str, offset: f64) -> Timing {
    Timing {
        related_pin: related_pin.to_string(),
        timing_type: timing_type.map(str::to_string),
        timing_sense: Some(sense.to_string()),
        related_output_pin: None,
        when: None,
        sdf_cond: None,
        tables: delays(offset),
        sigma: Vec::new(),
        constraints: Vec::new(),
    }
}

fn conditional(related_pin: &str, when: &str, offset: f64) -> Timing {
    let function = Function::parse(when).unwrap();
    Timing {
        when: Some(when.to_string()),
        sdf_cond: Some(sdf_cond(&function).unwrap()),
        ..arc(related_pin, Some("rising_edge"), "non_unate", offset)
    }
}

fn check(related_pin: &str, timing_type: &str, first: f64) -> Timing {
    let pulse = timing_type == "min_pulse_width";
    let (template, index_2) = if pulse { ("constraint_3_0_1", Vec::new()) } else { ("vio_3_3_1", CONSTRAINT_SLEWS.to_vec()) };
    let count = CONSTRAINT_SLEWS.len() * index_2.len().max(1);
    let table = |start: f64| TemplateTable {
        template: template.to_string(),
        index_1: CONSTRAINT_SLEWS.to_vec(),
        index_2: index_2.clone(),
        values: (0..count).map(|n| start + 0.001 * n as f64).collect(),
    };
    Timing {
        related_pin: related_pin.to_string(),
        timing_type: Some(timing_type.to_string()),
        timing_sense: None,
        related_output_pin: None,
        when: None,
        sdf_cond: None,
        tables: Vec::new(),
        sigma: Vec::new(),
        constraints: vec![(ConstraintKind::Rise, table(first)), (ConstraintKind::Fall, table(first + 0.05))],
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

/// The cell of a description, with its storage groups built as a run builds them and the
/// timing groups that the test gives each pin.
fn cell(name: &str, area: f64, timing: &[(&str, Timing)]) -> Cell {
    let description = description(name);
    let groups = storage(&description).unwrap();
    let pins = description
        .pins
        .iter()
        .map(|pin| {
            let input = pin.direction == "input";
            Pin {
                name: pin.name.clone(),
                direction: if input { Direction::Input } else { Direction::Output },
                function: pin.function.clone(),
                clock: pin.clock,
                capacitance: input.then_some(0.002),
                rise_capacitance: input.then_some(0.0021),
                fall_capacitance: input.then_some(0.0019),
                max_transition: Some(1.5),
                max_capacitance: (!input).then_some(0.05),
                related_power_pin: "VPWR".to_string(),
                related_ground_pin: "VGND".to_string(),
                timing: timing.iter().filter(|(on, _)| *on == pin.name).map(|(_, timing)| timing.clone()).collect(),
                internal_power: Vec::new(),
            }
        })
        .collect();
    Cell {
        name: name.to_string(),
        area,
        pg_pins: pg_pins(),
        ff: groups.ff,
        latch: groups.latch,
        clock_gate: groups.clock_gate,
        pins,
        leakage: Vec::new(),
        cell_leakage_power: None,
        comments: Vec::new(),
    }
}

fn test_library() -> Library {
    let flop_checks = |pins: &[&'static str]| -> Vec<(&'static str, Timing)> {
        let mut checks = vec![("CLK", check("CLK", "min_pulse_width", 0.2))];
        for (number, pin) in pins.iter().enumerate() {
            checks.push((*pin, check("CLK", "setup_rising", 0.1 + 0.01 * number as f64)));
            checks.push((*pin, check("CLK", "hold_rising", -0.05 - 0.01 * number as f64)));
        }
        checks
    };

    let mut scan_flop = flop_checks(&["D", "SCD", "SCE"]);
    scan_flop.push(("Q", arc("CLK", Some("rising_edge"), "non_unate", 0.3)));
    scan_flop.push(("Q", conditional("CLK", "!SCE", 0.31)));
    scan_flop.push(("Q", conditional("CLK", "SCE", 0.32)));
    let mut enable_flop = flop_checks(&["D", "DE"]);
    enable_flop.push(("Q", arc("CLK", Some("rising_edge"), "non_unate", 0.33)));
    let latch = [
        ("D", check("GATE_N", "setup_rising", 0.12)),
        ("D", check("GATE_N", "hold_rising", -0.04)),
        ("GATE_N", check("GATE_N", "min_pulse_width", 0.22)),
        ("Q", arc("D", None, "positive_unate", 0.21)),
        ("Q", arc("GATE_N", Some("falling_edge"), "non_unate", 0.25)),
    ];
    let gate_checks = |pins: &[&'static str]| -> Vec<(&'static str, Timing)> {
        let mut checks = vec![("CLK", check("CLK", "min_pulse_width", 0.18))];
        for pin in pins {
            checks.push((*pin, check("CLK", "setup_rising", 0.08)));
            checks.push((*pin, check("CLK", "hold_rising", -0.03)));
        }
        checks.push(("GCLK", arc("CLK", None, "positive_unate", 0.11)));
        checks
    };
    let nand = [
        ("Y", arc("A", None, "negative_unate", 0.04)),
        ("Y", arc("B", None, "negative_unate", 0.05)),
    ];

    Library {
        name: LIBRARY.to_string(),
        header: kit_header().clone(),
        cells: vec![
            cell(SCAN_FLOP, 26.3, &scan_flop),
            cell(ENABLE_FLOP, 30.0, &enable_flop),
            cell(LATCH, 16.3, &latch),
            cell(GATE, 18.8, &gate_checks(&["GATE"])),
            cell(SCAN_GATE, 20.0, &gate_checks(&["GATE", "SCE"])),
            cell(NAND, 3.75, &nand),
        ],
        comments: Vec::new(),
    }
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("liberty_groups");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn written(reader: &str) -> PathBuf {
    let path = scratch(&format!("{LIBRARY}_{reader}.lib"));
    std::fs::write(&path, writer::write(&test_library())).unwrap();
    path
}

/// The text of one group of the written file, from its head line to its closing brace.
fn rendered(text: &str, head: &str) -> String {
    let at = text.find(&format!("{head} {{\n")).unwrap_or_else(|| panic!("no `{head}` group"));
    let start = text[..at].rfind('\n').map_or(0, |newline| newline + 1);
    let closing = format!("\n{}}}\n", &text[start..at]);
    let end = at + text[at..].find(&closing).unwrap() + closing.len();
    text[start..end].to_string()
}

fn parsed_cell<'a>(parsed: &'a Group, name: &str) -> &'a Group {
    parsed.subgroup("cell", name).unwrap_or_else(|| panic!("no cell {name}"))
}

fn pin<'a>(cell: &'a Group, name: &str) -> &'a Group {
    cell.subgroup("pin", name).unwrap_or_else(|| panic!("{} has no pin {name}", cell.label()))
}

#[test]
fn storage_groups_render_as_liberty() {
    let path = written("text");
    let text = std::fs::read_to_string(&path).unwrap();
    let cell_text = |name: &str| rendered(&text, &format!("cell (\"{name}\")"));

    assert_eq!(
        rendered(&cell_text(SCAN_FLOP), "ff (\"IQ\",\"IQ_N\")"),
        "        ff (\"IQ\",\"IQ_N\") {\n            clocked_on : \"CLK\";\n            next_state : \"(D & !SCE) | (SCD & SCE)\";\n        }\n"
    );
    assert_eq!(
        rendered(&cell_text(ENABLE_FLOP), "ff (\"IQ\",\"IQ_N\")"),
        "        ff (\"IQ\",\"IQ_N\") {\n            clocked_on : \"CLK\";\n            next_state : \"(D & DE) | (IQ & !DE)\";\n        }\n"
    );
    assert_eq!(
        rendered(&cell_text(LATCH), "latch (\"IQ\",\"IQ_N\")"),
        "        latch (\"IQ\",\"IQ_N\") {\n            data_in : \"D\";\n            enable : \"!GATE_N\";\n        }\n"
    );
    assert_eq!(
        rendered(&cell_text(GATE), "statetable (\"CLK GATE\", \"IQ\")"),
        "        statetable (\"CLK GATE\", \"IQ\") {\n            table : \"L L : - : L, L H : - : H, H - : - : N\";\n        }\n"
    );
    assert_eq!(
        rendered(&cell_text(SCAN_GATE), "statetable (\"CLK GATE SCE\", \"IQ\")"),
        "        statetable (\"CLK GATE SCE\", \"IQ\") {\n            table : \"L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N\";\n        }\n"
    );
    for gate in [GATE, SCAN_GATE] {
        assert_eq!(
            rendered(&cell_text(gate), "pin (\"IQ\")"),
            "        pin (\"IQ\") {\n            direction : \"internal\";\n            internal_node : \"IQ\";\n        }\n"
        );
        let output = rendered(&cell_text(gate), "pin (\"GCLK\")");
        assert!(
            output.starts_with("        pin (\"GCLK\") {\n            clock_gate_out_pin : \"true\";\n            direction : \"output\";\n            state_function : \"CLK & IQ\";\n"),
            "{output}"
        );
    }

    // Nothing of the new groups in the cells that have none
    for (name, absent) in [
        (SCAN_FLOP, &["latch (", "statetable (", "clock_gat", "internal"][..]),
        (LATCH, &["ff (", "statetable (", "clock_gat", "internal"]),
        (NAND, &["ff (", "latch (", "statetable (", "clock_gat", "state_function", "internal"]),
        (GATE, &["ff (", "latch (", "clock_gate_test_pin"]),
    ] {
        let cell = cell_text(name);
        for word in absent {
            assert!(!cell.contains(word), "{name} has `{word}`");
        }
    }
}

#[test]
fn storage_groups_read_back_from_the_written_file() {
    let path = written("parser");
    let parsed = liberty::parse(&std::fs::read_to_string(&path).unwrap(), "written.lib").unwrap();

    let scan_flop = parsed_cell(&parsed, SCAN_FLOP);
    let ff = scan_flop.subgroups("ff").next().unwrap();
    assert_eq!(ff.names, ["IQ", "IQ_N"]);
    assert_eq!(ff.text("clocked_on").unwrap(), "CLK");
    assert_eq!(ff.text("next_state").unwrap(), "(D & !SCE) | (SCD & SCE)");
    let enable_flop = parsed_cell(&parsed, ENABLE_FLOP);
    assert_eq!(enable_flop.subgroups("ff").next().unwrap().text("next_state").unwrap(), "(D & DE) | (IQ & !DE)");

    let latch = parsed_cell(&parsed, LATCH).subgroups("latch").next().unwrap();
    assert_eq!(latch.names, ["IQ", "IQ_N"]);
    assert_eq!(latch.text("data_in").unwrap(), "D");
    assert_eq!(latch.text("enable").unwrap(), "!GATE_N");
    assert_eq!(pin(parsed_cell(&parsed, LATCH), "Q").text("function").unwrap(), "IQ");

    assert_eq!(pin(parsed_cell(&parsed, NAND), "Y").text("function").unwrap(), "!A | !B");

    for (name, integrated, test_pin) in [(GATE, "latch_posedge", None), (SCAN_GATE, "latch_posedge_precontrol", Some("SCE"))] {
        let gate = parsed_cell(&parsed, name);
        assert_eq!(gate.text("clock_gating_integrated_cell").unwrap(), integrated);
        let mut roles = vec![("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"), ("GCLK", "clock_gate_out_pin")];
        roles.extend(test_pin.map(|pin| (pin, "clock_gate_test_pin")));
        for (pin_name, attribute) in &roles {
            assert_eq!(pin(gate, pin_name).text(attribute).unwrap(), "true", "{name} {pin_name}");
        }
        let marked = gate
            .subgroups("pin")
            .flat_map(|pin| pin.attributes.iter())
            .filter(|attribute| attribute.name.starts_with("clock_gate_"))
            .count();
        assert_eq!(marked, roles.len(), "{name}");
        let output = pin(gate, "GCLK");
        assert_eq!(output.text("state_function").unwrap(), "CLK & IQ");
        assert_eq!(output.optional_text("function"), None);
        let node = pin(gate, "IQ");
        assert_eq!(node.text("direction").unwrap(), "internal");
        assert_eq!(node.text("internal_node").unwrap(), "IQ");
        assert_eq!(gate.subgroups("statetable").count(), 1);
    }

    let conditions: Vec<(&str, &str)> = pin(scan_flop, "Q")
        .subgroups("timing")
        .filter_map(|timing| Some((timing.optional_text("when")?, timing.optional_text("sdf_cond")?)))
        .collect();
    assert_eq!(conditions, [("!SCE", "SCE == 1'b0"), ("SCE", "SCE == 1'b1")]);
}

#[test]
fn statetable_rows_follow_the_enable_function() {
    use Level::{Any, High, Low, Unchanged};
    let row = |inputs: &[Level], next: Level| StatetableRow { inputs: inputs.to_vec(), present: vec![Any], next: vec![next] };

    let table = storage(&description(GATE)).unwrap().clock_gate.unwrap().statetable;
    assert_eq!(table.inputs, ["CLK", "GATE"]);
    assert_eq!(table.nodes, ["IQ"]);
    assert_eq!(table.rows, [row(&[Low, Low], Low), row(&[Low, High], High), row(&[High, Any], Unchanged)]);

    // A test pin that blocks the enable, which no kit cell has, gives other rows from the same code
    let mut blocking = description(SCAN_GATE);
    blocking.clock_gate.as_mut().unwrap().enable = "GATE & !SCE".to_string();
    let table = storage(&blocking).unwrap().clock_gate.unwrap().statetable;
    assert_eq!(table.inputs, ["CLK", "GATE", "SCE"]);
    assert_eq!(
        table.rows,
        [
            row(&[Low, Low, Low], Low),
            row(&[Low, Low, High], Low),
            row(&[Low, High, Low], High),
            row(&[Low, High, High], Low),
            row(&[High, Any, Any], Unchanged),
        ]
    );

    // An enable that reads the clock has no level in the rows
    let mut clocked = description(GATE);
    clocked.clock_gate.as_mut().unwrap().enable = "GATE & CLK".to_string();
    let error = format!("{:#}", storage(&clocked).unwrap_err());
    assert!(error.contains("CLK") && error.contains(GATE), "{error}");
}

fn run(command: &mut Command, what: &str) -> String {
    let result = command.output().unwrap_or_else(|error| panic!("cannot start {what}: {error}"));
    let log = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
    assert!(result.status.success(), "{what} failed with {}:\n{log}", result.status);
    log
}

fn no_complaints(log: &str, what: &str) {
    let lower = log.to_lowercase();
    assert!(!lower.contains("warning") && !lower.contains("error"), "{what} complained:\n{log}");
}

fn verilog(path: &Path) {
    std::fs::write(
        path,
        "module top (clk, d, scd, sce, de, gate, gate_n, a, b, q1, q2, q3, gclk1, gclk2, y);\n\
         \x20 input clk, d, scd, sce, de, gate, gate_n, a, b;\n\
         \x20 output q1, q2, q3, gclk1, gclk2, y;\n\
         \x20 sky130_fd_sc_hd__sdfxtp_1 u1 (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q1));\n\
         \x20 sky130_fd_sc_hd__edfxtp_1 u2 (.CLK(clk), .D(d), .DE(de), .Q(q2));\n\
         \x20 sky130_fd_sc_hd__dlxtn_2 u3 (.D(d), .GATE_N(gate_n), .Q(q3));\n\
         \x20 sky130_fd_sc_hd__dlclkp_4 u4 (.CLK(clk), .GATE(gate), .GCLK(gclk1));\n\
         \x20 sky130_fd_sc_hd__sdlclkp_2 u5 (.CLK(clk), .GATE(gate), .SCE(sce), .GCLK(gclk2));\n\
         \x20 sky130_fd_sc_hd__nand2_1 u6 (.A(a), .B(b), .Y(y));\n\
         endmodule\n",
    )
    .unwrap();
}

#[test]
fn opensta_reads_latch_gate_and_conditional_groups() {
    let lib = written("sta");
    let netlist = scratch("top.v");
    verilog(&netlist);
    let mut script = format!("read_liberty {}\n", lib.display());
    for name in CELLS {
        script += &format!("report_lib_cell {LIBRARY}/{name}\n");
    }
    script += &format!(
        "read_verilog {}\nlink_design top\n\
         foreach instance {{u1 u2 u3 u4 u5 u6}} {{\n\
         \x20   puts \"gate $instance [get_property [get_cells $instance] is_clock_gate]\"\n\
         }}\n",
        netlist.display()
    );
    let path = scratch("groups.tcl");
    std::fs::write(&path, script).unwrap();
    let log = run(Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&path), "sta");
    no_complaints(&log, "sta");

    let section = |name: &str| -> &str {
        let start = log.find(&format!("Cell {name}\n")).unwrap_or_else(|| panic!("sta reports no {name}:\n{log}"));
        let rest = &log[start + 1..];
        &log[start..start + 1 + rest.find("\nCell ").or_else(|| rest.find("\ngate ")).unwrap()]
    };
    let expected = [
        (SCAN_FLOP, &["Q output function=IQ", "Reg Clk to Q\n  ^ -> ^", "Reg Clk to Q\n  when !SCE", "Reg Clk to Q\n  when SCE"][..]),
        (ENABLE_FLOP, &["Q output function=IQ", "Reg Clk to Q"]),
        (LATCH, &["Q output function=IQ", "D -> Q\n  Latch D to Q", "GATE_N -> Q\n  Latch En to Q\n  v -> ^"]),
        (GATE, &["GCLK output", "IQ internal", "CLK -> GCLK\n  combinational", "CLK -> GATE\n  setup"]),
        (SCAN_GATE, &["GCLK output", "IQ internal", "CLK -> GCLK\n  combinational", "CLK -> SCE\n  setup"]),
        (NAND, &["Y output function=!A+!B", "A -> Y\n  combinational", "B -> Y\n  combinational"]),
    ];
    for (name, lines) in expected {
        let text = section(name);
        for line in lines {
            assert!(text.contains(line), "sta lacks `{line}` for {name}:\n{text}");
        }
    }
    for (instance, gate) in ["u1", "u2", "u3", "u4", "u5", "u6"].iter().zip([0, 0, 0, 1, 1, 0]) {
        let line = format!("gate {instance} {gate}");
        assert!(log.lines().any(|written| written == line), "sta lacks `{line}`:\n{log}");
    }
}

#[test]
fn yosys_reads_latch_gate_and_conditional_groups() {
    let lib = written("yosys");
    let log = run(Command::new("yosys").arg("-p").arg(format!("read_liberty -lib {}", lib.display())), "yosys");
    no_complaints(&log, "yosys");
    assert!(log.contains(&format!("Imported {} cell types", CELLS.len())), "yosys did not import every cell:\n{log}");

    // Yosys models a cell from function, ff and latch alone, so it leaves out the gates, whose
    // output has a state_function
    let mut commands = format!("read_liberty -ignore_miss_func {}", lib.display());
    for (name, kind, count) in [
        (SCAN_FLOP, "$_DFF_P_", 2),
        (ENABLE_FLOP, "$_DFF_P_", 2),
        (LATCH, "$_DLATCH_P_", 2),
        (NAND, "$_OR_", 1),
    ] {
        commands += &format!("; select -assert-count {count} {name}/t:{kind}");
    }
    let log = run(Command::new("yosys").arg("-p").arg(commands), "yosys");
    no_complaints(&log, "yosys");
    for gate in [GATE, SCAN_GATE] {
        assert!(log.contains(&format!("Ignoring cell {gate} with missing function on output GCLK")), "{log}");
    }
}

fn cell_mut<'a>(library: &'a mut Library, name: &str) -> &'a mut Cell {
    library.cells.iter_mut().find(|cell| cell.name == name).unwrap()
}

fn rejected(library: &Library, words: &[&str]) {
    let error = format!("{:#}", writer::check(library).unwrap_err());
    for word in words {
        assert!(error.contains(word), "`{word}` missing from: {error}");
    }
}

#[test]
fn check_rejects_a_quote_in_a_storage_function() {
    writer::check(&test_library()).unwrap();

    let mut latch = test_library();
    cell_mut(&mut latch, LATCH).latch.as_mut().unwrap().enable = "!\"GATE_N\"".to_string();
    rejected(&latch, &[LATCH, "quote"]);

    let mut data = test_library();
    cell_mut(&mut data, LATCH).latch.as_mut().unwrap().data_in = "D\"".to_string();
    rejected(&data, &[LATCH, "quote"]);

    let mut next = test_library();
    cell_mut(&mut next, ENABLE_FLOP).ff.as_mut().unwrap().next_state = "(D & DE) | (\"IQ\" & !DE)".to_string();
    rejected(&next, &[ENABLE_FLOP, "quote"]);

    let mut node = test_library();
    let gate = cell_mut(&mut node, GATE).clock_gate.as_mut().unwrap();
    gate.node = "I\"Q".to_string();
    gate.statetable.nodes = vec![gate.node.clone()];
    rejected(&node, &[GATE, "quote"]);

    let written = std::panic::catch_unwind(|| writer::write(&latch));
    assert!(written.is_err(), "a latch with a quote was written");
}

fn rows(library: &mut Library) -> &mut Vec<StatetableRow> {
    &mut cell_mut(library, SCAN_GATE).clock_gate.as_mut().unwrap().statetable.rows
}

#[test]
fn check_rejects_a_statetable_row_of_another_width() {
    // The built table holds three inputs and one node in every row
    assert!(rows(&mut test_library()).iter().all(|row| row.inputs.len() == 3 && row.present.len() == 1 && row.next.len() == 1));

    let mut short = test_library();
    rows(&mut short)[1].inputs.pop();
    rejected(&short, &[SCAN_GATE, "row 2 has 2 input levels", "has 3"]);

    let mut long = test_library();
    rows(&mut long)[4].inputs.push(Level::Any);
    rejected(&long, &[SCAN_GATE, "row 5 has 4 input levels", "has 3"]);

    let mut present = test_library();
    rows(&mut present)[0].present.push(Level::Any);
    rejected(&present, &[SCAN_GATE, "row 1 has 2 present levels", "has 1"]);

    let mut next = test_library();
    rows(&mut next)[2].next.clear();
    rejected(&next, &[SCAN_GATE, "row 3 has 0 next levels", "has 1"]);

    let mut empty = test_library();
    rows(&mut empty).clear();
    rejected(&empty, &[SCAN_GATE, "no row"]);

    let mut held_input = test_library();
    rows(&mut held_input)[0].inputs[1] = Level::Unchanged;
    rejected(&held_input, &[SCAN_GATE, "row 1", "N"]);
}

#[test]
fn check_rejects_a_clock_gate_unlike_its_pins() {
    let gate = |library: &mut Library| cell_mut(library, SCAN_GATE).clock_gate.as_mut().unwrap().clone();

    let mut missing = test_library();
    let mut changed = gate(&mut missing);
    changed.test_pin = Some("SCAN".to_string());
    cell_mut(&mut missing, SCAN_GATE).clock_gate = Some(changed);
    rejected(&missing, &[SCAN_GATE, "SCAN is no pin"]);

    let mut output_as_enable = test_library();
    let mut changed = gate(&mut output_as_enable);
    changed.enable_pin = "GCLK".to_string();
    cell_mut(&mut output_as_enable, SCAN_GATE).clock_gate = Some(changed);
    rejected(&output_as_enable, &[SCAN_GATE, "GCLK is an output pin, not an input one"]);

    let mut function = test_library();
    let output = cell_mut(&mut function, SCAN_GATE).pins.iter_mut().find(|pin| pin.name == "GCLK").unwrap();
    output.function = Some("CLK & GATE".to_string());
    rejected(&function, &[SCAN_GATE, "GCLK has a function"]);

    let mut unclocked = test_library();
    let mut changed = gate(&mut unclocked);
    changed.statetable.inputs[0] = "SCE".to_string();
    cell_mut(&mut unclocked, SCAN_GATE).clock_gate = Some(changed);
    rejected(&unclocked, &[SCAN_GATE, "does not read the clock"]);

    let mut shadowed = test_library();
    let mut changed = gate(&mut shadowed);
    changed.node = "GATE".to_string();
    changed.statetable.nodes = vec!["GATE".to_string()];
    cell_mut(&mut shadowed, SCAN_GATE).clock_gate = Some(changed);
    rejected(&shadowed, &[SCAN_GATE, "name of its own"]);

    let mut spaced = test_library();
    let mut changed = gate(&mut spaced);
    changed.node = "I Q".to_string();
    changed.statetable.nodes = vec!["I Q".to_string()];
    cell_mut(&mut spaced, SCAN_GATE).clock_gate = Some(changed);
    rejected(&spaced, &[SCAN_GATE, "without spaces"]);
}
