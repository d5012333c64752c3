/* Small header with one cell, used by the kit reader tests */
library ("demo_tt") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "10pW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "ff");
    default_max_transition : 2.0;
    default_operating_conditions : "demo_op";
    operating_conditions ("other_op") {
        voltage : 9.0;
        process : 1;
        temperature : 99;
        tree_type : "worst_case_tree";
    }
    operating_conditions ("demo_op") {
        voltage : 1.5;
        process : 1;
        temperature : 30;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.5);
    voltage_map("VGND", 0);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 30;
    nom_voltage : 1.5;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;

    cell ("demo_inv") {
        leakage_power () {
            value : 2.5;
            when : "A";
        }
        leakage_power () {
            value : 4;
            when : "!A";
        }
        leakage_power () {
            value : 3;
        }
        area : 1;
    }
    cell ("demo_no_value") {
        leakage_power () {
            when : "A";
        }
    }
    cell ("demo_garbled_value") {
        leakage_power () {
            value : 3x;
            when : "A";
        }
    }
    cell ("demo_no_leakage") {
        area : 1;
    }
}
