library (syntax) {
    define(sim_opt, timing, string);
    /* a comment
       over two lines */
    technology("cmos");
    delay_model : table_lookup;
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    slew_upper_threshold_pct_fall :  80.00000000;
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("buffer") {
        area : 3.7536; /* trailing comment */
        pin ("Y") {
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, \
0.1");
                    values("1, 2, 3", \
                        "4, 5, 6");
                }
            }
        };
    }
}
