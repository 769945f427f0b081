use std::path::PathBuf;
use std::sync::OnceLock;

use invarro::kit::grids::KitCell;
use invarro::kit::header::{Header, read_kit_liberty};
use invarro::kit::lef;

const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
const FLIP_FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";

fn kit_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

fn kit_liberty() -> PathBuf {
    kit_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

// Parse the 12.8 MB file once for every test in this binary
fn kit() -> &'static (Header, Vec<KitCell>) {
    static KIT: OnceLock<(Header, Vec<KitCell>)> = OnceLock::new();
    KIT.get_or_init(|| {
        read_kit_liberty(&kit_liberty(), &[INVERTER, FLIP_FLOP]).expect("kit Liberty")
    })
}

fn cell(name: &str) -> &'static KitCell {
    kit().1.iter().find(|cell| cell.name == name).unwrap()
}

#[test]
fn header_of_the_tt_corner() {
    let header = &kit().0;
    assert_eq!(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.delay_model, "table_lookup");
    assert_eq!(header.time_unit, "1ns");
    assert_eq!(header.voltage_unit, "1V");
    assert_eq!(header.current_unit, "1mA");
    assert_eq!(header.leakage_power_unit, "1nW");
    assert_eq!(header.pulling_resistance_unit, "1kohm");
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));

    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.input_threshold_pct_fall, 50.0);
    assert_eq!(header.output_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(header.slew_derate_from_library, 1.0);

    assert_eq!(header.nom_process, 1.0);
    assert_eq!(header.nom_temperature, 25.0);
    assert_eq!(header.nom_voltage, 1.8);
    assert_eq!(header.default_max_transition, 1.5);
    assert_eq!(header.default_operating_conditions, "tt_025C_1v80");
    let conditions = &header.operating_conditions;
    assert_eq!(conditions.name, "tt_025C_1v80");
    assert_eq!(conditions.voltage, 1.8);
    assert_eq!(conditions.temperature, 25.0);
    assert_eq!(conditions.process, 1.0);
    assert_eq!(conditions.tree_type, "balanced_tree");

    assert!(header.voltage_maps.contains(&("VPWR".to_string(), 1.8)));
    assert!(header.voltage_maps.contains(&("VGND".to_string(), 0.0)));

    let names: Vec<&str> = header
        .templates
        .iter()
        .map(|template| template.name.as_str())
        .collect();
    assert_eq!(
        names,
        [
            "power_inputs_1",
            "power_outputs_1",
            "constraint_3_0_1",
            "del_1_7_7",
            "driver_waveform_template",
            "vio_3_3_1"
        ]
    );
    let delay = header
        .templates
        .iter()
        .find(|template| template.name == "del_1_7_7")
        .unwrap();
    assert_eq!(delay.group, "lu_table_template");
    assert_eq!(
        delay.variables,
        ["input_net_transition", "total_output_net_capacitance"]
    );
    let power = header
        .templates
        .iter()
        .find(|template| template.name == "power_inputs_1")
        .unwrap();
    assert_eq!(power.group, "power_lut_template");
    assert_eq!(power.variables, ["input_transition_time"]);

    let waveform = &header.driver_waveform;
    assert_eq!(waveform.template, "driver_waveform_template");
    assert_eq!(waveform.name, "ramp");
    assert_eq!(waveform.index_1.len(), 8);
    assert_eq!(waveform.index_2, [0.0, 0.5, 1.0]);
    assert_eq!(waveform.values.len(), 8);
    assert_eq!(waveform.values[5], [0.0, 0.41666667, 0.83333333]);
}

#[test]
fn inverter_grid() {
    let inverter = cell(INVERTER);
    let slews = [
        0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5,
    ];
    for kind in [
        "cell_rise",
        "cell_fall",
        "rise_transition",
        "fall_transition",
    ] {
        let table = inverter.table("Y", "A", "combinational", kind).unwrap();
        assert_eq!(table.template, "del_1_7_7");
        assert_eq!(table.when, None);
        assert_eq!(table.index_1, slews);
        assert_eq!(table.index_2.len(), 7);
        assert_eq!(table.index_2[0], 0.0005);
        assert_eq!(table.index_2[6], 0.181284);
    }
    let power = inverter
        .table("Y", "A", "combinational", "rise_power")
        .unwrap();
    assert_eq!(power.template, "power_outputs_1");
    assert_eq!((power.index_1.len(), power.index_2.len()), (7, 7));
    assert!(
        inverter
            .find("A", "Y", "combinational", "cell_rise")
            .is_none()
    );
}

#[test]
fn flip_flop_grids() {
    let flip_flop = cell(FLIP_FLOP);

    for kind in [
        "cell_rise",
        "cell_fall",
        "rise_transition",
        "fall_transition",
    ] {
        let table = flip_flop.table("Q", "CLK", "rising_edge", kind).unwrap();
        assert_eq!((table.index_1.len(), table.index_2.len()), (7, 7));
        assert_eq!(table.index_2[6], 0.551157);
    }

    for kind in ["cell_fall", "fall_transition"] {
        let table = flip_flop.table("Q", "RESET_B", "clear", kind).unwrap();
        assert_eq!((table.index_1.len(), table.index_2.len()), (7, 7));
    }
    assert!(
        flip_flop
            .find("Q", "RESET_B", "clear", "cell_rise")
            .is_none()
    );

    for kind in ["rise_constraint", "fall_constraint"] {
        let setup = flip_flop.table("D", "CLK", "setup_rising", kind).unwrap();
        assert_eq!(setup.template, "vio_3_3_1");
        assert_eq!(setup.index_1, [0.01, 0.5, 1.5]);
        assert_eq!(setup.index_2, [0.01, 0.5, 1.5]);
        assert!(flip_flop.find("D", "CLK", "hold_rising", kind).is_some());
    }

    let recovery = flip_flop
        .table("RESET_B", "CLK", "recovery_rising", "rise_constraint")
        .unwrap();
    assert_eq!((recovery.index_1.len(), recovery.index_2.len()), (3, 3));
    let pulse = flip_flop
        .table("CLK", "CLK", "min_pulse_width", "rise_constraint")
        .unwrap();
    assert_eq!(pulse.template, "constraint_3_0_1");
    assert_eq!((pulse.index_1.len(), pulse.index_2.len()), (3, 0));

    // The kit writes this power table as a scalar, without an index
    let scalar = flip_flop
        .table("Q", "RESET_B", "combinational", "rise_power")
        .unwrap();
    assert_eq!(scalar.template, "scalar");
    assert!(scalar.index_1.is_empty() && scalar.index_2.is_empty());

    let error = flip_flop
        .table("Q", "D", "combinational", "cell_rise")
        .unwrap_err()
        .to_string();
    assert!(
        error.contains(FLIP_FLOP) && error.contains("cell_rise"),
        "{error}"
    );
}

#[test]
fn missing_kit_file_names_its_path() {
    let path =
        kit_root().join("nokit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let error = format!("{:#}", read_kit_liberty(&path, &[INVERTER]).unwrap_err());
    assert!(error.contains(&path.display().to_string()), "{error}");
}

#[test]
fn unknown_cell_is_named() {
    let error = read_kit_liberty(&kit_liberty(), &[INVERTER, "sky130_fd_sc_hd__nokit_1"])
        .unwrap_err()
        .to_string();
    assert!(error.contains("sky130_fd_sc_hd__nokit_1"), "{error}");
}

#[test]
fn missing_header_attribute_is_named() {
    let text = std::fs::read_to_string(kit_liberty()).unwrap();
    let header_end = text.find("    cell (").unwrap();
    let header = format!("{}}}\n", &text[..header_end]);
    let trimmed = header.replace("    slew_derate_from_library : 1.0000000000;\n", "");
    assert_ne!(trimmed, header);
    let library = invarro::kit::liberty::parse(&trimmed, "trimmed.lib").unwrap();
    let error = Header::from_library(&library).unwrap_err().to_string();
    assert!(error.contains("slew_derate_from_library"), "{error}");
}

#[test]
fn cell_area_from_the_lef() {
    let path = kit_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let (width, height) = lef::cell_size(&text, FLIP_FLOP).unwrap();
    assert_eq!((width, height), (10.58, 2.72));
    assert!((width * height - 28.7776).abs() < 1e-9);

    let error = lef::cell_size(&text, "sky130_fd_sc_hd__nokit_1")
        .unwrap_err()
        .to_string();
    assert!(error.contains("sky130_fd_sc_hd__nokit_1"), "{error}");
    let no_size = "MACRO sky130_fd_sc_hd__nokit_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__nokit_1\n";
    let error = lef::cell_size(no_size, "sky130_fd_sc_hd__nokit_1")
        .unwrap_err()
        .to_string();
    assert!(error.contains("SIZE"), "{error}");
}
