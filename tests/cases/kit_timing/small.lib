/* Timing groups for the kit timing reader tests, in ns and fF */
library ("demo_timing") {
    time_unit : "1ns";
    capacitive_load_unit(1, "ff");
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1");
        index_2("1, 2, 4");
    }
    lu_table_template ("swapped_2_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("0.01, 0.1");
    }
    cell ("demo_buf") {
        pin ("A") {
            direction : "input";
        }
        pin ("EN") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    values("0.05, 0.06, 0.08", \
                           "0.07, 0.09, 0.12");
                }
                cell_fall ("del_2_3") {
                    index_1("0.02, 0.2");
                    index_2("0.5, 1.5, 3");
                    values("0.04, 0.05, 0.07", \
                           "0.06, 0.08, 0.11");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                when : "A";
                cell_rise ("del_2_3") {
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_enable";
                cell_rise ("scalar") {
                    values("0.1");
                }
            }
        }
    }
    cell ("demo_garbled") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    values("0.05, 0.06, 0.08", \
                           "0.07, 0.0g9, 0.12");
                }
            }
        }
    }
    cell ("demo_short") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("del_2_3") {
                    values("0.05, 0.06, 0.08");
                }
            }
        }
    }
    cell ("demo_swapped") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("swapped_2_2") {
                    values("0.05, 0.06", "0.07, 0.08");
                }
            }
        }
    }
}
