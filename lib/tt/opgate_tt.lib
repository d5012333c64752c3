/* made by: make lib CORNER=tt (opgate characterise, then opgate liberty); do not edit */
library ("opgate_tt") {
  /* header values from the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty; every table below is our own */
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  delay_model : "table_lookup";
  input_threshold_pct_rise : 50.000000000;
  input_threshold_pct_fall : 50.000000000;
  output_threshold_pct_rise : 50.000000000;
  output_threshold_pct_fall : 50.000000000;
  slew_lower_threshold_pct_rise : 20.000000000;
  slew_lower_threshold_pct_fall : 20.000000000;
  slew_upper_threshold_pct_rise : 80.00000000;
  slew_upper_threshold_pct_fall : 80.00000000;
  slew_derate_from_library : 1.0000000000;
  nom_process : 1.0000000000;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_max_transition : 1.5000000000;
  capacitive_load_unit (1, pf);
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1.0000000000;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  cell ("sky130_fd_sc_hd__fa_1") {
    area : 20.0192;
    cell_leakage_power : 0.00887821;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&!CIN";
      value : 0.00578341;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B&CIN";
      value : 0.0112787;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&!CIN";
      value : 0.00737875;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B&CIN";
      value : 0.011289;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&!CIN";
      value : 0.00736257;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B&CIN";
      value : 0.0073793;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&!CIN";
      value : 0.00747737;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B&CIN";
      value : 0.0130766;
      related_pg_pin : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00390213;
      rise_capacitance : 0.00392539;
      fall_capacitance : 0.00387886;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00371106;
      rise_capacitance : 0.00370966;
      fall_capacitance : 0.00371246;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("CIN") {
      direction : input;
      capacitance : 0.0028265;
      rise_capacitance : 0.00282506;
      fall_capacitance : 0.00282795;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("COUT") {
      direction : output;
      function : "(A&B) | (A&CIN) | (B&CIN)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SUM") {
      direction : output;
      function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  cell ("sky130_fd_sc_hd__mux2i_2") {
    area : 13.7632;
    cell_leakage_power : 0.00600038;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.000783019;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00328585;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.00108229;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00851677;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00601411;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00358498;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.0111166;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.0136194;
      related_pg_pin : "VPWR";
    }
    pin ("A0") {
      direction : input;
      capacitance : 0.00411283;
      rise_capacitance : 0.00411294;
      fall_capacitance : 0.00411272;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00411282;
      rise_capacitance : 0.00411294;
      fall_capacitance : 0.00411271;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00602855;
      rise_capacitance : 0.00605613;
      fall_capacitance : 0.00600096;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A0&!S) | (!A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
