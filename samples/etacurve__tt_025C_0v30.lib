library ("etacurve__sky130_fd_sc_hd__tt_025C_0v30") {
  /* Written by etacurve lib from its own ngspice runs; the kit's Liberty gave the header and structure.
     Slew scale of this corner: 3.13e+06.
     Left out at this corner:
       sky130_fd_sc_hd__a21oi_2: not characterised in this run
       sky130_fd_sc_hd__buf_8: not characterised in this run
       sky130_fd_sc_hd__dfxtp_1: not characterised in this run
       sky130_fd_sc_hd__inv_1: between-points check misses the specification's bound in 12 lookups; worst A->Y negative_unate cell_fall at 1.676e+06 ns, 0.0005522 pF (load axis): lookup -536.7 ns against run -269.6 ns, 267 ns off where 13.5 ns is allowed (19.8 times the bound)
       sky130_fd_sc_hd__mux2i_1: not characterised in this run
       sky130_fd_sc_hd__nor3_1: between-points check misses the specification's bound in 34 lookups; worst C->Y negative_unate cell_fall at 3.116e+06 ns, 0.001482 pF (transition axis): lookup 39.44 ns against run 155.5 ns, 116 ns off where 7.78 ns is allowed (14.9 times the bound)
       sky130_fd_sc_hd__xnor2_1: not characterised in this run */
  define ("def_sim_opt", "library", "string");
  define ("default_arc_mode", "library", "string");
  define ("default_constraint_arc_mode", "library", "string");
  define ("driver_model", "library", "string");
  define ("leakage_sim_opt", "library", "string");
  define ("min_pulse_width_mode", "library", "string");
  define ("simulator", "library", "string");
  define ("switching_power_split_model", "library", "string");
  define ("sim_opt", "timing", "string");
  define ("violation_delay_degrade_pct", "timing", "string");
  technology ( \
    "cmos" \
  );
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  revision : 1.0;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_max_transition : 4695000.0;
  default_output_pin_cap : 0.0;
  default_arc_mode : "worst_edges";
  default_constraint_arc_mode : "worst";
  default_leakage_power_density : 0.0;
  default_operating_conditions : "tt_025C_0v30";
  default_wire_load : "Small";
  default_wire_load_mode : top;
  library_features ( \
    "report_delay_calculation" \
  );
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    0.3 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    0.3 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    0.3 \
  );
  voltage_map ( \
    "VPWR", \
    0.3 \
  );
  voltage_map ( \
    "VPWRIN", \
    0.3 \
  );
  driver_model : "ramp";
  in_place_swap_mode : "match_footprint";
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  min_pulse_width_mode : "max";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 0.3;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  simulation : "true";
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  switching_power_split_model : "true";
  operating_conditions ("tt_025C_0v30") {
    voltage : 0.3;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  wire_load ("Small") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Medium") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Large") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Huge") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("constraint_3_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ( \
      "1, 2, 3" \
    );
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  lu_table_template ("vio_3_3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ( \
      "1, 2, 3" \
    );
    index_2 ( \
      "1, 2, 3" \
    );
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ( \
      "31300, 72148.4, 166306, 383345, 883633, 1.565e+06, 2.03682e+06, 4.695e+06" \
    );
    index_2 ( \
      "0.0000000000, 0.5000000000, 1.0000000000" \
    );
    driver_waveform_name : "ramp";
    values ( \
      "0, 26083.3, 52166.7", \
      "0, 60123.6, 120247", \
      "0, 138588, 277177", \
      "0, 319454, 638909", \
      "0, 736361, 1.47272e+06", \
      "0, 1.30417e+06, 2.60833e+06", \
      "0, 1.69735e+06, 3.39471e+06", \
      "0, 3.9125e+06, 7.825e+06" \
    );
  }
}
