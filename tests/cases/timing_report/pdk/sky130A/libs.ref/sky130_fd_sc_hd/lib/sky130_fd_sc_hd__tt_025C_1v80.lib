/* Pin groups for the timing report test, in pF */
library ("demo_tt") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__nand2_1") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.0723;
        }
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.0500;
        }
    }
}
