/* Hand-made test case for sta/readback.tcl, written by hand. Its one inverter has 3 by 3 nominal
   and ocv_sigma tables with made-up values, to check OpenSTA's interpolation off the grid. */
library ("pocv_interpolation") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.06, 0.48", \
                        "0.05, 0.095, 0.52", \
                        "0.14, 0.2, 0.65");
                }
                ocv_sigma_cell_rise ("del_1_3_3") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0008, 0.0023, 0.017", \
                        "0.0019, 0.0035, 0.0186", \
                        "0.0051, 0.0072, 0.023");
                }
                ocv_sigma_cell_rise ("del_1_3_3") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.00092, 0.00262, 0.0192", \
                        "0.00214, 0.00396, 0.0211", \
                        "0.0058, 0.00815, 0.0261");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.015, 0.04, 0.3", \
                        "0.045, 0.075, 0.345", \
                        "0.12, 0.17, 0.46");
                }
                ocv_sigma_cell_fall ("del_1_3_3") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.00061, 0.00152, 0.0108", \
                        "0.00171, 0.00283, 0.0124", \
                        "0.0044, 0.00615, 0.0165");
                }
                ocv_sigma_cell_fall ("del_1_3_3") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.00069, 0.00173, 0.01225", \
                        "0.00195, 0.00322, 0.01405", \
                        "0.00498, 0.00697, 0.0187");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.08, 0.7", \
                        "0.05, 0.11, 0.72", \
                        "0.16, 0.21, 0.78");
                }
                ocv_sigma_rise_transition ("del_1_3_3") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.00071, 0.00284, 0.0245", \
                        "0.00177, 0.00389, 0.0253", \
                        "0.00565, 0.00742, 0.0274");
                }
                ocv_sigma_rise_transition ("del_1_3_3") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.00081, 0.00324, 0.0278", \
                        "0.00201, 0.00441, 0.0287", \
                        "0.00641, 0.00843, 0.0311");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.012, 0.05, 0.42", \
                        "0.04, 0.075, 0.44", \
                        "0.11, 0.15, 0.5");
                }
                ocv_sigma_fall_transition ("del_1_3_3") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.00043, 0.00178, 0.0148", \
                        "0.00142, 0.00266, 0.01555", \
                        "0.0039, 0.00531, 0.0177");
                }
                ocv_sigma_fall_transition ("del_1_3_3") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.2, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.00049, 0.00202, 0.0168", \
                        "0.00161, 0.00302, 0.01765", \
                        "0.00443, 0.00603, 0.0201");
                }
            }
        }
    }
}
