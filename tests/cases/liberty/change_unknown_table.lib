library ("change") {
    cell ("cell_x") {
        cell_leakage_power : 1.0;
        leakage_power () {
            value : 0.5;
            when : "A";
        }
        pin ("A") {
            capacitance : 0.0020;
            rise_capacitance : 0.0021;
        }
        pin ("Y") {
            internal_power () {
                related_pin : "A";
                rise_power ("power") {
                    index_1 ("0.01, 0.5");
                    values ("0.006, 0.007");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.010, 0.020", "0.030, 0.040");
                }
                cell_fall ("delay") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.010, 0.020", "0.030, 0.040");
                }
                ocv_sigma_cell_rise ("transition") {
                    index_1 ("0.01");
                    values ("0.005");
                }
            }
        }
    }
}
