/* Hand-made test case: inv_1.lib of this folder whose early cell_rise table carries another load
   index than its nominal table. */
library ("invarro_sensitivity_case") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00356533, 0.00952062, 0.0254232");
                    values ("0.041, 0.062, 0.11", \
                        "0.049, 0.071, 0.12", \
                        "0.062, 0.088, 0.14");
                }
                ocv_sigma_cell_fall ("del_1_3_3") {
                    sigma_type : "early";
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00356533, 0.00952062, 0.0254232");
                    values ("0.0021, 0.0024, 0.0031", \
                        "0.0023, 0.0026, 0.0034", \
                        "0.0027, 0.0030, 0.0038");
                }
                ocv_sigma_cell_fall ("del_1_3_3") {
                    sigma_type : "late";
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00356533, 0.00952062, 0.0254232");
                    values ("0.0023, 0.0027, 0.0034", \
                        "0.0025, 0.0029, 0.0037", \
                        "0.0030, 0.0033, 0.0042");
                }
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00356533, 0.00952062, 0.0254232");
                    values ("0.060, 0.095, 0.18", \
                        "0.075, 0.110, 0.20", \
                        "0.098, 0.140, 0.23");
                }
                ocv_sigma_cell_rise ("del_1_3_3") {
                    sigma_type : "early";
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00356533, 0.00952062, 0.0678883");
                    values ("0.0024, 0.0029, 0.0041", \
                        "0.0026, 0.0031, 0.0044", \
                        "0.0030, 0.0036, 0.0049");
                }
                ocv_sigma_cell_rise ("del_1_3_3") {
                    sigma_type : "late";
                    index_1 ("0.0531329, 0.122474, 0.282311");
                    index_2 ("0.00356533, 0.00952062, 0.0254232");
                    values ("0.0026, 0.0031, 0.0045", \
                        "0.0028, 0.0034, 0.0048", \
                        "0.0033, 0.0039, 0.0053");
                }
            }
        }
    }
}
