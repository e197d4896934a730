library ("etacurve__sky130_fd_sc_hd__tt_025C_0v30") {
  /* Written by etacurve lib from its own ngspice runs; the kit's Liberty gave the header and structure.
     Slew scale of this corner: 3.13e+06.
     Left out at this corner:
       sky130_fd_sc_hd__a21oi_2: not characterised in this run
       sky130_fd_sc_hd__buf_8: not characterised in this run
       sky130_fd_sc_hd__dfxtp_1: not characterised in this run
       sky130_fd_sc_hd__mux2i_1: not characterised in this run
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
  lu_table_template ("del_1_18_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("del_1_23_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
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
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_footprint : "sky130_fd_sc_hd__inv";
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00139055;
      rise_capacitance : 0.00139044;
      fall_capacitance : 0.00139065;
      max_transition : 4695000.0;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.181284;
      power_down_function : "(!VPWR + VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      max_transition : 4689840.0;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_18_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.60412e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.70088e+06, 3.36475e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "60707.6, 86137.7, 152353, 326715, 790073, 2.02547e+06, 5.32742e+06", \
            "73321.4, 98633.1, 164866, 339456, 803078, 2.03895e+06, 5.33916e+06", \
            "86173, 111378, 177548, 352228, 816065, 2.05237e+06, 5.3491e+06", \
            "116237, 141206, 207200, 381890, 846001, 2.08272e+06, 5.38221e+06", \
            "146597, 171349, 237140, 411788, 875966, 2.11297e+06, 5.41278e+06", \
            "214707, 241350, 306674, 480979, 945197, 2.18248e+06, 5.48342e+06", \
            "275668, 311066, 376620, 550546, 1.01473e+06, 2.25205e+06, 5.55365e+06", \
            "399221, 455334, 538611, 711606, 1.17512e+06, 2.4125e+06, 5.71451e+06", \
            "508647, 583331, 696273, 873213, 1.33597e+06, 2.57342e+06, 5.87532e+06", \
            "624293, 718131, 863412, 1.0599e+06, 1.52172e+06, 2.75849e+06, 6.06054e+06", \
            "732547, 843569, 1.01904e+06, 1.24697e+06, 1.70778e+06, 2.94382e+06, 6.24583e+06", \
            "784577, 903551, 1.09336e+06, 1.3405e+06, 1.8008e+06, 3.03646e+06, 6.33846e+06", \
            "835610, 962200, 1.16591e+06, 1.43334e+06, 1.89408e+06, 3.12934e+06, 6.43131e+06", \
            "934848, 1.07567e+06, 1.30595e+06, 1.61293e+06, 2.08067e+06, 3.31511e+06, 6.61701e+06", \
            "1.04537e+06, 1.20124e+06, 1.46017e+06, 1.8111e+06, 2.29562e+06, 3.52908e+06, 6.83104e+06", \
            "1.15285e+06, 1.32253e+06, 1.60835e+06, 2.0017e+06, 2.51087e+06, 3.7433e+06, 7.0445e+06", \
            "1.36069e+06, 1.55509e+06, 1.89015e+06, 2.36387e+06, 2.94165e+06, 4.1719e+06, 7.47152e+06", \
            "1.75828e+06, 1.99386e+06, 2.41358e+06, 3.03312e+06, 3.79916e+06, 5.03201e+06, 8.32816e+06" \
          );
        }
        cell_fall ("del_1_18_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.60412e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.70088e+06, 3.36475e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "24216.2, 27285.2, 34570.2, 53964.2, 105733, 244020, 612973", \
            "34410.9, 39484.6, 47393.6, 66779.3, 118538, 256787, 626051", \
            "42805.2, 49974.9, 60204.6, 79580.2, 131330, 269558, 638849", \
            "57878.9, 69899.8, 86985.4, 109114, 160846, 299045, 668229", \
            "68989.4, 85830.9, 109792, 138664, 190376, 328556, 697678", \
            "85342.7, 113016, 152715, 200572, 258446, 396587, 765634", \
            "93486, 131502, 186644, 253418, 326552, 464649, 833646", \
            "94299.6, 154232, 243464, 353256, 473573, 621573, 990480", \
            "80387.6, 159726, 280834, 432553, 600027, 778516, 1.14733e+06", \
            "53612.8, 152726, 307962, 506471, 727803, 958736, 1.32811e+06", \
            "19322.7, 136000, 322834, 566491, 841034, 1.12848e+06, 1.50893e+06", \
            "141.057, 124904, 326662, 592244, 893118, 1.20873e+06, 1.59925e+06", \
            "-20197.5, 112273, 328472, 615639, 942720, 1.28649e+06, 1.68978e+06", \
            "-63616.5, 83210, 326837, 655954, 1.03487e+06, 1.4348e+06, 1.87074e+06", \
            "-117253, 44652.9, 317720, 693269, 1.13095e+06, 1.5952e+06, 2.07904e+06", \
            "-173987, 1720.49, 302262, 722411, 1.21784e+06, 1.74616e+06, 2.28744e+06", \
            "-294317, -94042.2, 256448, 760664, 1.36861e+06, 2.02394e+06, 2.69605e+06", \
            "-554049, -313027, 122547, 777713, 1.59963e+06, 2.50489e+06, 3.44037e+06" \
          );
        }
        rise_transition ("del_1_18_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.60412e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.70088e+06, 3.36475e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "45561.4, 79894.2, 171577, 416400, 1.07016e+06, 2.81592e+06, 7.47764e+06", \
            "45560.4, 79894.1, 171577, 416401, 1.07016e+06, 2.81591e+06, 7.47766e+06", \
            "45560, 79894.2, 171577, 416401, 1.07016e+06, 2.81592e+06, 7.47765e+06", \
            "46241.6, 79894.1, 171577, 416401, 1.07016e+06, 2.81591e+06, 7.47764e+06", \
            "50529.3, 80258.4, 171577, 416401, 1.07016e+06, 2.81591e+06, 7.47765e+06", \
            "69522.1, 89709.6, 171577, 416401, 1.07016e+06, 2.81591e+06, 7.47764e+06", \
            "95632.1, 107490, 175672, 416401, 1.07016e+06, 2.81592e+06, 7.47764e+06", \
            "154799, 165871, 205233, 416503, 1.07016e+06, 2.81592e+06, 7.47764e+06", \
            "209320, 227242, 252395, 426705, 1.07016e+06, 2.81591e+06, 7.47765e+06", \
            "267325, 294002, 320563, 454519, 1.07016e+06, 2.81592e+06, 7.47765e+06", \
            "321235, 357005, 394259, 494862, 1.07016e+06, 2.81591e+06, 7.47764e+06", \
            "346895, 387227, 430180, 518744, 1.07073e+06, 2.81591e+06, 7.47763e+06", \
            "371893, 416759, 465612, 544783, 1.07359e+06, 2.81591e+06, 7.47765e+06", \
            "419962, 473782, 534793, 602431, 1.08562e+06, 2.81591e+06, 7.47765e+06", \
            "472668, 536466, 611819, 676448, 1.10862e+06, 2.81591e+06, 7.47764e+06", \
            "523115, 596493, 686363, 757345, 1.13987e+06, 2.81591e+06, 7.47763e+06", \
            "618560, 709915, 828644, 928395, 1.22295e+06, 2.8159e+06, 7.47765e+06", \
            "794838, 917794, 1.09179e+06, 1.25651e+06, 1.45162e+06, 2.8296e+06, 7.47764e+06" \
          );
        }
        fall_transition ("del_1_18_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.60412e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.70088e+06, 3.36475e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "7903.3, 10435.4, 19976, 48464.7, 124568, 327788, 870450", \
            "13343.2, 14564.2, 21448.1, 48464.7, 124568, 327788, 870450", \
            "19020.7, 20353.1, 24694.2, 48591.8, 124568, 327787, 870450", \
            "32409.5, 34325, 36521.1, 52586.4, 124567, 327787, 870450", \
            "45947.1, 48468.4, 51226.7, 60586.5, 124679, 327787, 870451", \
            "76872.2, 81136, 85374.5, 88768.9, 132633, 327787, 870450", \
            "106805, 113378, 119522, 123827, 149713, 327785, 870450", \
            "171112, 184757, 197222, 205009, 211292, 340471, 870450", \
            "229305, 251606, 272757, 285653, 291701, 374062, 870448", \
            "290321, 323414, 356720, 377575, 386813, 430882, 872210", \
            "346365, 390437, 437408, 468177, 481620, 502431, 886273", \
            "372862, 422370, 476508, 512873, 528848, 542705, 897865", \
            "398577, 453448, 514938, 557312, 576057, 585716, 912156", \
            "447804, 513118, 589591, 644975, 670122, 678648, 947883", \
            "501469, 578283, 672207, 744000, 777755, 789064, 999386", \
            "552577, 640322, 751689, 841034, 884738, 899383, 1.06048e+06", \
            "648784, 756699, 902246, 1.02915e+06, 1.0963e+06, 1.1194e+06, 1.20693e+06", \
            "825215, 967931, 1.17734e+06, 1.38463e+06, 1.51049e+06, 1.55774e+06, 1.57704e+06" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nor3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nor3";
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00133806;
      rise_capacitance : 0.00133455;
      fall_capacitance : 0.00134156;
      max_transition : 4695000.0;
    }
    pin ("B") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00134558;
      rise_capacitance : 0.00134232;
      fall_capacitance : 0.00134883;
      max_transition : 4695000.0;
    }
    pin ("C") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00138832;
      rise_capacitance : 0.00138838;
      fall_capacitance : 0.00138826;
      max_transition : 4695000.0;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.052195;
      power_down_function : "(!VPWR + VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      max_transition : 4659150.0;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "291055, 358451, 502935, 813347, 1.48323e+06, 2.93445e+06, 6.07918e+06", \
            "301954, 369263, 513699, 824472, 1.49503e+06, 2.94651e+06, 6.09424e+06", \
            "313443, 380655, 525029, 835803, 1.50679e+06, 2.95849e+06, 6.10533e+06", \
            "340635, 407653, 551816, 862425, 1.53357e+06, 2.98607e+06, 6.13388e+06", \
            "367792, 434598, 578495, 888935, 1.56005e+06, 3.01296e+06, 6.16138e+06", \
            "429113, 495483, 638845, 948779, 1.61944e+06, 3.07236e+06, 6.22176e+06", \
            "489189, 555162, 697998, 1.00736e+06, 1.67753e+06, 3.13e+06, 6.27949e+06", \
            "625563, 690661, 832256, 1.14009e+06, 1.80876e+06, 3.26005e+06, 6.40878e+06", \
            "761565, 825870, 966179, 1.27238e+06, 1.93928e+06, 3.38902e+06, 6.53645e+06", \
            "912111, 982416, 1.12145e+06, 1.42563e+06, 2.09026e+06, 3.53788e+06, 6.6836e+06", \
            "1.05178e+06, 1.13192e+06, 1.27793e+06, 1.58004e+06, 2.2422e+06, 3.68737e+06, 6.83125e+06", \
            "1.18382e+06, 1.27334e+06, 1.43426e+06, 1.73556e+06, 2.39515e+06, 3.83766e+06, 6.97917e+06", \
            "1.31016e+06, 1.40864e+06, 1.58448e+06, 1.89214e+06, 2.54911e+06, 3.9888e+06, 7.12818e+06", \
            "1.45004e+06, 1.55829e+06, 1.75066e+06, 2.07339e+06, 2.72734e+06, 4.16366e+06, 7.29987e+06", \
            "1.51813e+06, 1.63106e+06, 1.83142e+06, 2.16431e+06, 2.81679e+06, 4.25139e+06, 7.38595e+06", \
            "1.58532e+06, 1.70278e+06, 1.91098e+06, 2.25553e+06, 2.90664e+06, 4.3395e+06, 7.47237e+06", \
            "1.65156e+06, 1.77344e+06, 1.98929e+06, 2.3455e+06, 2.99669e+06, 4.4278e+06, 7.55895e+06", \
            "1.71687e+06, 1.84301e+06, 2.06631e+06, 2.43396e+06, 3.08677e+06, 4.51613e+06, 7.64554e+06", \
            "1.78137e+06, 1.91168e+06, 2.14229e+06, 2.52121e+06, 3.17703e+06, 4.60464e+06, 7.73228e+06", \
            "1.84519e+06, 1.97955e+06, 2.2173e+06, 2.60733e+06, 3.26746e+06, 4.69333e+06, 7.81917e+06", \
            "1.97096e+06, 2.11307e+06, 2.36466e+06, 2.77642e+06, 3.44878e+06, 4.87118e+06, 7.99337e+06", \
            "2.09567e+06, 2.24526e+06, 2.5102e+06, 2.94326e+06, 3.63238e+06, 5.05132e+06, 8.16977e+06", \
            "2.33725e+06, 2.50059e+06, 2.79046e+06, 3.26391e+06, 3.9975e+06, 5.40977e+06, 8.52073e+06" \
          );
        }
        cell_fall ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "26766.6, 28702.8, 32911.9, 42007.2, 61590.8, 103777, 194897", \
            "39010.1, 41554, 45826.7, 54849.7, 74389.1, 116556, 207653", \
            "49613.5, 53126.2, 58660.6, 67698.5, 87184, 129327, 220413", \
            "70049.1, 75767.1, 84810.6, 97279.8, 116731, 158802, 249861", \
            "86686.1, 94576.8, 107097, 124405, 146320, 188303, 279329", \
            "115821, 128615, 149030, 177407, 212240, 256347, 347271", \
            "136399, 153951, 182107, 221443, 269882, 324465, 415258", \
            "163758, 191738, 237114, 301200, 380737, 470462, 572068", \
            "173273, 210952, 272638, 360688, 470869, 595703, 728785", \
            "169988, 218027, 297463, 412119, 556953, 721985, 898315", \
            "155998, 213644, 309776, 449977, 628737, 833623, 1.05309e+06", \
            "134104, 200705, 312587, 477324, 689239, 933599, 1.19608e+06", \
            "106098, 181076, 307878, 496182, 740520, 1.02395e+06, 1.32931e+06", \
            "67882.6, 151887, 294918, 509231, 789927, 1.1178e+06, 1.47233e+06", \
            "46790.6, 135082, 285872, 512760, 811261, 1.16112e+06, 1.54013e+06", \
            "24503.5, 116965, 275308, 514533, 830624, 1.20237e+06, 1.60585e+06", \
            "1166.92, 97653.5, 263353, 514677, 848097, 1.24159e+06, 1.66944e+06", \
            "-23073.9, 77325.8, 250167, 513304, 863819, 1.27884e+06, 1.73099e+06", \
            "-48187.4, 56011.6, 235833, 510524, 877892, 1.3143e+06, 1.79066e+06", \
            "-74096.1, 33774.5, 220399, 506438, 890451, 1.34807e+06, 1.84859e+06", \
            "-128069, -13106.2, 186645, 494719, 911340, 1.41096e+06, 1.95956e+06", \
            "-185115, -63350.9, 149017, 478526, 927198, 1.46861e+06, 2.06544e+06", \
            "-304466, -170157, 65695.8, 435366, 945223, 1.56764e+06, 2.25908e+06" \
          );
        }
        rise_transition ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "250440, 335016, 518421, 916301, 1.77957e+06, 3.65271e+06, 7.71726e+06", \
            "250455, 335015, 518419, 916300, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "250457, 335016, 518422, 916299, 1.77957e+06, 3.65271e+06, 7.71726e+06", \
            "250459, 335017, 518420, 916300, 1.77957e+06, 3.65271e+06, 7.71724e+06", \
            "250461, 335017, 518422, 916301, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "250465, 335018, 518421, 916301, 1.77957e+06, 3.65272e+06, 7.71723e+06", \
            "250480, 335020, 518423, 916299, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "254828, 335587, 518425, 916302, 1.77957e+06, 3.6527e+06, 7.71724e+06", \
            "277732, 350188, 520599, 916301, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "320704, 383674, 538405, 916418, 1.77957e+06, 3.65271e+06, 7.71724e+06", \
            "375539, 429825, 569245, 924431, 1.77957e+06, 3.65271e+06, 7.71724e+06", \
            "431564, 485062, 609845, 942950, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "486756, 543057, 657970, 969756, 1.77972e+06, 3.6527e+06, 7.71725e+06", \
            "548747, 608356, 720440, 1.00892e+06, 1.78652e+06, 3.65271e+06, 7.71725e+06", \
            "579016, 640419, 754073, 1.03126e+06, 1.79307e+06, 3.65271e+06, 7.71725e+06", \
            "608878, 672131, 788483, 1.05532e+06, 1.8015e+06, 3.65271e+06, 7.71725e+06", \
            "638262, 703393, 822405, 1.08085e+06, 1.81165e+06, 3.65271e+06, 7.71725e+06", \
            "667127, 734196, 855953, 1.10766e+06, 1.82339e+06, 3.65271e+06, 7.71725e+06", \
            "695532, 764571, 889176, 1.1357e+06, 1.83663e+06, 3.6527e+06, 7.71725e+06", \
            "723509, 794526, 922091, 1.16486e+06, 1.85124e+06, 3.65271e+06, 7.71725e+06", \
            "778237, 853252, 986856, 1.22623e+06, 1.88436e+06, 3.65271e+06, 7.71725e+06", \
            "831884, 910982, 1.05091e+06, 1.29185e+06, 1.92242e+06, 3.65411e+06, 7.71724e+06", \
            "934076, 1.02125e+06, 1.17392e+06, 1.42882e+06, 2.00965e+06, 3.67045e+06, 7.71725e+06" \
          );
        }
        fall_transition ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "10126.5, 12393, 18001.6, 31334.5, 60197, 122473, 257308", \
            "14226.1, 15601.8, 19797.7, 31454.8, 60148.6, 122461, 257306", \
            "19718.6, 20511, 23298.9, 32984.1, 60086, 122443, 257304", \
            "32583.3, 33865.1, 35533.3, 40702.3, 62149.5, 122386, 257296", \
            "45481.6, 47283, 49615.7, 52410, 68168.8, 122542, 257285", \
            "75266.5, 78302.2, 82207.5, 86095.5, 91786.9, 131162, 257234", \
            "104958, 109320, 114884, 120352, 124561, 148972, 259186", \
            "172109, 179911, 189819, 199384, 206485, 212494, 285370", \
            "236595, 248374, 263450, 277955, 288477, 294561, 332728", \
            "307319, 324166, 346072, 367417, 382725, 391241, 405657", \
            "374390, 396628, 426092, 455359, 476488, 487945, 493575", \
            "438137, 465943, 503480, 541582, 569535, 584550, 590890", \
            "498947, 532416, 578344, 626070, 661760, 680999, 688873", \
            "565724, 605691, 661530, 721052, 766764, 791683, 801665", \
            "597925, 641131, 701980, 767654, 818737, 846811, 858028", \
            "629488, 675904, 741810, 813728, 870472, 901963, 914475", \
            "660396, 709995, 780957, 859250, 921830, 956948, 970932", \
            "690629, 743387, 819353, 904125, 972783, 1.01169e+06, 1.02723e+06", \
            "720279, 776161, 857169, 948444, 1.02334e+06, 1.06631e+06, 1.08354e+06", \
            "749390, 808360, 894362, 992250, 1.07358e+06, 1.12078e+06, 1.13981e+06", \
            "806119, 871144, 967104, 1.0783e+06, 1.17295e+06, 1.22921e+06, 1.25222e+06", \
            "861556, 932548, 1.03841e+06, 1.16317e+06, 1.27184e+06, 1.33801e+06, 1.36551e+06", \
            "966697, 1.04905e+06, 1.17409e+06, 1.32587e+06, 1.46356e+06, 1.55146e+06, 1.5894e+06" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "283601, 351020, 495529, 806058, 1.47621e+06, 2.92721e+06, 6.074e+06", \
            "292846, 360205, 504704, 815574, 1.48642e+06, 2.9382e+06, 6.08636e+06", \
            "302806, 370119, 514578, 825484, 1.49673e+06, 2.94901e+06, 6.09672e+06", \
            "326959, 394073, 538409, 849299, 1.5208e+06, 2.97381e+06, 6.12242e+06", \
            "351817, 418771, 562910, 873726, 1.5452e+06, 2.99861e+06, 6.14793e+06", \
            "409667, 476237, 619947, 930369, 1.60167e+06, 3.05521e+06, 6.20548e+06", \
            "467706, 533879, 677098, 987009, 1.65797e+06, 3.11127e+06, 6.26183e+06", \
            "602650, 667932, 809900, 1.11839e+06, 1.78803e+06, 3.24059e+06, 6.39063e+06", \
            "739025, 803694, 944339, 1.25119e+06, 1.91919e+06, 3.37039e+06, 6.51957e+06", \
            "887334, 960787, 1.10106e+06, 1.40587e+06, 2.07165e+06, 3.52101e+06, 6.66882e+06", \
            "1.0264e+06, 1.10974e+06, 1.25933e+06, 1.56206e+06, 2.22541e+06, 3.6725e+06, 6.81866e+06", \
            "1.15873e+06, 1.25149e+06, 1.41655e+06, 1.71949e+06, 2.38031e+06, 3.82489e+06, 6.9696e+06", \
            "1.28598e+06, 1.38766e+06, 1.56762e+06, 1.87801e+06, 2.53625e+06, 3.97817e+06, 7.12069e+06", \
            "1.42745e+06, 1.53878e+06, 1.7352e+06, 2.06145e+06, 2.71677e+06, 4.15548e+06, 7.29517e+06", \
            "1.4965e+06, 1.61241e+06, 1.81678e+06, 2.15346e+06, 2.80734e+06, 4.24442e+06, 7.38262e+06", \
            "1.5647e+06, 1.68511e+06, 1.89723e+06, 2.24562e+06, 2.89831e+06, 4.33373e+06, 7.47041e+06", \
            "1.63205e+06, 1.75677e+06, 1.97648e+06, 2.3364e+06, 2.98946e+06, 4.42323e+06, 7.55835e+06", \
            "1.69847e+06, 1.82738e+06, 2.0545e+06, 2.42578e+06, 3.08063e+06, 4.51274e+06, 7.64627e+06", \
            "1.76417e+06, 1.89715e+06, 2.13149e+06, 2.51396e+06, 3.17196e+06, 4.60242e+06, 7.73433e+06", \
            "1.82921e+06, 1.96615e+06, 2.20755e+06, 2.60107e+06, 3.26346e+06, 4.69226e+06, 7.82252e+06", \
            "1.95746e+06, 2.10204e+06, 2.35711e+06, 2.77223e+06, 3.44686e+06, 4.87238e+06, 7.99931e+06", \
            "2.08478e+06, 2.23667e+06, 2.50497e+06, 2.94127e+06, 3.63249e+06, 5.05475e+06, 8.17825e+06", \
            "2.33165e+06, 2.49706e+06, 2.79001e+06, 3.26649e+06, 4.0015e+06, 5.4175e+06, 8.5341e+06" \
          );
        }
        cell_fall ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "26779.5, 28706.5, 32882.3, 41896, 61333, 103314, 194206", \
            "38897, 41461.4, 45738.6, 54709.9, 74126.9, 116100, 206965", \
            "49309.5, 52883.1, 58488.1, 67520.1, 86909.2, 128871, 219724", \
            "69150.5, 75051.2, 84308.9, 96972.5, 116412, 158341, 249175", \
            "85053.5, 93275, 106186, 123850, 145944, 187827, 278644", \
            "112197, 125703, 146982, 176156, 211558, 255814, 346578", \
            "130554, 149211, 178746, 219373, 268750, 323858, 414546", \
            "152408, 182372, 230322, 296946, 378389, 469272, 571278", \
            "156276, 196719, 262112, 353973, 467107, 593787, 727851", \
            "146576, 198149, 282455, 402327, 551389, 719117, 896911", \
            "126377, 188191, 290227, 436966, 621223, 829712, 1.05117e+06", \
            "98522.1, 169816, 288494, 460989, 679653, 928561, 1.19361e+06", \
            "64801.8, 144913, 279271, 476466, 728764, 1.01771e+06, 1.32624e+06", \
            "20312.1, 109845, 261199, 485555, 775566, 1.11009e+06, 1.46849e+06", \
            "-3804.56, 90192.7, 249631, 487109, 795571, 1.15264e+06, 1.5359e+06", \
            "-29052.3, 69255.3, 236558, 486901, 813570, 1.19311e+06, 1.60119e+06", \
            "-55277.8, 47208.8, 222150, 485041, 829683, 1.23152e+06, 1.6644e+06", \
            "-82343.6, 24178.6, 206518, 481681, 844009, 1.26794e+06, 1.72549e+06", \
            "-110211, 206.912, 189775, 476908, 856702, 1.30258e+06, 1.78473e+06", \
            "-138832, -24618.2, 171953, 470841, 867828, 1.33549e+06, 1.84223e+06", \
            "-198054, -76571.3, 133491, 455152, 885835, 1.39662e+06, 1.95224e+06", \
            "-260199, -131774, 91258.5, 434989, 898790, 1.45246e+06, 2.05713e+06", \
            "-389163, -247964, -960.186, 384075, 910850, 1.54768e+06, 2.2487e+06" \
          );
        }
        rise_transition ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "250440, 335016, 518421, 916300, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "250455, 335016, 518422, 916300, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "250456, 335015, 518422, 916300, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "250458, 335016, 518421, 916298, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "250460, 335016, 518421, 916300, 1.77957e+06, 3.65272e+06, 7.71724e+06", \
            "250467, 335017, 518420, 916301, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "250519, 335023, 518423, 916302, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "260392, 338133, 518440, 916298, 1.77957e+06, 3.6527e+06, 7.71725e+06", \
            "289634, 358220, 523526, 916301, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "338191, 396709, 545299, 916928, 1.77957e+06, 3.65271e+06, 7.71726e+06", \
            "395463, 446324, 579171, 927400, 1.77957e+06, 3.65271e+06, 7.71724e+06", \
            "451658, 503564, 621881, 947605, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "506214, 561053, 671252, 975602, 1.77999e+06, 3.65272e+06, 7.71725e+06", \
            "566740, 625430, 734366, 1.01557e+06, 1.78753e+06, 3.65271e+06, 7.71725e+06", \
            "596130, 656799, 767950, 1.03817e+06, 1.79427e+06, 3.6527e+06, 7.71725e+06", \
            "625028, 687799, 801870, 1.06232e+06, 1.80282e+06, 3.65271e+06, 7.71725e+06", \
            "653372, 718261, 835278, 1.08784e+06, 1.81304e+06, 3.65271e+06, 7.71725e+06", \
            "681156, 748196, 868241, 1.11456e+06, 1.82477e+06, 3.6527e+06, 7.71725e+06", \
            "708514, 777693, 900833, 1.14244e+06, 1.83794e+06, 3.65271e+06, 7.71725e+06", \
            "735355, 806744, 933050, 1.17135e+06, 1.85244e+06, 3.65271e+06, 7.71725e+06", \
            "787871, 863577, 996442, 1.23201e+06, 1.88511e+06, 3.6527e+06, 7.71724e+06", \
            "839394, 919410, 1.05897e+06, 1.29663e+06, 1.92256e+06, 3.6539e+06, 7.71724e+06", \
            "937479, 1.02594e+06, 1.179e+06, 1.43122e+06, 2.00813e+06, 3.66914e+06, 7.71724e+06" \
          );
        }
        fall_transition ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "9914.78, 12170.5, 17731, 30938.8, 59636.6, 121762, 256459", \
            "14057.3, 15420.3, 19567.8, 31108.7, 59621.3, 121761, 256459", \
            "19642.3, 20448.6, 23163.1, 32709.1, 59596.8, 121758, 256460", \
            "32868.4, 34120.6, 35746.3, 40674.7, 61813.9, 121746, 256460", \
            "46287.6, 47977.9, 50157.9, 52710.3, 68032.2, 121978, 256459", \
            "77543.9, 80264.6, 83706.7, 87093.9, 92192.3, 130900, 256451", \
            "108813, 112679, 117487, 122092, 125578, 149055, 258551", \
            "179367, 186464, 195105, 203032, 208638, 213486, 285201", \
            "246561, 257670, 271285, 283597, 291898, 296387, 333092", \
            "319542, 335952, 356479, 375266, 387678, 393946, 406683", \
            "388116, 410241, 438633, 465275, 482986, 491574, 495329", \
            "452807, 480882, 517739, 553387, 577561, 589138, 593231", \
            "514161, 548247, 593979, 639527, 671279, 686568, 691751", \
            "581191, 622169, 678366, 736221, 777916, 798413, 805206", \
            "613420, 657799, 719309, 783555, 830682, 854122, 861905", \
            "644962, 692731, 759545, 830336, 883180, 909865, 918717", \
            "675786, 726908, 799010, 876494, 935325, 965441, 975497", \
            "705908, 760322, 837726, 921950, 986964, 1.02078e+06, 1.03218e+06", \
            "735418, 793084, 875760, 966800, 1.03825e+06, 1.07597e+06, 1.08881e+06", \
            "764355, 825236, 913138, 1.01111e+06, 1.08914e+06, 1.13103e+06, 1.14543e+06", \
            "820702, 887825, 986101, 1.09802e+06, 1.18977e+06, 1.24062e+06, 1.25859e+06", \
            "875681, 948982, 1.05752e+06, 1.18362e+06, 1.28987e+06, 1.35057e+06, 1.37272e+06", \
            "979854, 1.06476e+06, 1.19315e+06, 1.34733e+06, 1.48372e+06, 1.56623e+06, 1.59821e+06" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "239658, 307551, 452800, 764203, 1.43516e+06, 2.8868e+06, 6.03481e+06", \
            "246456, 314207, 459491, 771396, 1.44327e+06, 2.89587e+06, 6.04452e+06", \
            "254625, 322245, 467413, 779429, 1.45179e+06, 2.9051e+06, 6.05349e+06", \
            "275572, 342839, 487629, 799467, 1.4722e+06, 2.92657e+06, 6.07627e+06", \
            "297844, 364725, 509082, 820583, 1.49328e+06, 2.94804e+06, 6.09879e+06", \
            "351471, 417481, 560752, 871237, 1.54329e+06, 2.99817e+06, 6.15003e+06", \
            "406911, 472043, 614155, 923429, 1.59456e+06, 3.04901e+06, 6.20113e+06", \
            "538750, 601633, 740929, 1.04707e+06, 1.71547e+06, 3.16817e+06, 6.31967e+06", \
            "668520, 734976, 870922, 1.17365e+06, 1.83883e+06, 3.28917e+06, 6.43925e+06", \
            "806726, 883369, 1.02347e+06, 1.32202e+06, 1.98312e+06, 3.43012e+06, 6.57832e+06", \
            "936681, 1.02281e+06, 1.17736e+06, 1.47242e+06, 2.12917e+06, 3.57248e+06, 6.71823e+06", \
            "1.06061e+06, 1.15557e+06, 1.32503e+06, 1.62445e+06, 2.27664e+06, 3.71598e+06, 6.85901e+06", \
            "1.17997e+06, 1.28315e+06, 1.46682e+06, 1.77794e+06, 2.42539e+06, 3.86053e+06, 7.00023e+06", \
            "1.31286e+06, 1.42485e+06, 1.62399e+06, 1.95606e+06, 2.59787e+06, 4.02796e+06, 7.16369e+06", \
            "1.37779e+06, 1.49396e+06, 1.70048e+06, 2.04393e+06, 2.68453e+06, 4.11201e+06, 7.24567e+06", \
            "1.44197e+06, 1.56217e+06, 1.77592e+06, 2.13059e+06, 2.77164e+06, 4.19647e+06, 7.32799e+06", \
            "1.50536e+06, 1.62948e+06, 1.85024e+06, 2.21594e+06, 2.85902e+06, 4.28115e+06, 7.41048e+06", \
            "1.56794e+06, 1.69583e+06, 1.9234e+06, 2.29992e+06, 2.94649e+06, 4.36588e+06, 7.49298e+06", \
            "1.62985e+06, 1.76142e+06, 1.99563e+06, 2.38277e+06, 3.03421e+06, 4.45082e+06, 7.57564e+06", \
            "1.69118e+06, 1.82631e+06, 2.067e+06, 2.46457e+06, 3.12216e+06, 4.53596e+06, 7.65845e+06", \
            "1.81222e+06, 1.9542e+06, 2.20739e+06, 2.62528e+06, 3.29872e+06, 4.7068e+06, 7.82452e+06", \
            "1.9325e+06, 2.08102e+06, 2.34623e+06, 2.78393e+06, 3.47779e+06, 4.87995e+06, 7.9927e+06", \
            "2.16608e+06, 2.32667e+06, 2.6142e+06, 3.08918e+06, 3.83363e+06, 5.22494e+06, 8.32747e+06" \
          );
        }
        cell_fall ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "26412.2, 28306.6, 32405.6, 41284.3, 60536.6, 102309, 192974", \
            "38113.4, 40855.8, 45220.3, 54090.6, 73336.2, 115099, 205742", \
            "48012.3, 51881.3, 57810.6, 66880, 86118, 127875, 218503", \
            "66482.5, 72992.5, 82923.8, 96154.1, 115604, 157346, 247956", \
            "80846, 90022.8, 103998, 122561, 145103, 186829, 277425", \
            "104097, 119392, 142714, 173640, 210224, 254790, 345354", \
            "118323, 139607, 172198, 215498, 266691, 322784, 413311", \
            "130530, 164855, 218118, 289605, 374460, 467312, 569994", \
            "125072, 171294, 244017, 342878, 461107, 590782, 726407", \
            "105301, 163933, 257536, 386716, 542812, 714800, 894836", \
            "75801.2, 145644, 258581, 416703, 609917, 823976, 1.0484e+06", \
            "39376.1, 119403, 250308, 436023, 665509, 921320, 1.19009e+06", \
            "-2267.04, 87105.7, 234745, 446791, 711660, 1.00887e+06, 1.32194e+06", \
            "-55176.3, 44062.4, 209641, 450495, 754999, 1.09933e+06, 1.46323e+06", \
            "-83246, 20620.3, 194667, 449363, 773230, 1.14091e+06, 1.53014e+06", \
            "-112305, -3988.8, 178280, 446472, 789442, 1.18034e+06, 1.59493e+06", \
            "-142210, -29609.7, 160583, 441971, 803769, 1.21772e+06, 1.65761e+06", \
            "-172813, -56093.7, 141768, 435971, 816263, 1.2531e+06, 1.71816e+06", \
            "-204107, -83409.3, 121889, 428598, 827120, 1.28666e+06, 1.77685e+06", \
            "-236034, -111498, 101025, 419966, 836427, 1.31851e+06, 1.83377e+06", \
            "-301576, -169718, 56614.7, 399168, 850746, 1.37742e+06, 1.94263e+06", \
            "-369751, -230905, 8600.44, 373935, 859941, 1.43098e+06, 2.04632e+06", \
            "-509736, -358168, -94453.2, 313282, 864550, 1.52148e+06, 2.23536e+06" \
          );
        }
        rise_transition ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "250438, 335014, 518419, 916298, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "250450, 335013, 518421, 916301, 1.77957e+06, 3.65272e+06, 7.71726e+06", \
            "250450, 335016, 518420, 916300, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "250442, 335015, 518422, 916300, 1.77957e+06, 3.65272e+06, 7.71726e+06", \
            "250412, 335013, 518419, 916302, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "249642, 334941, 518421, 916301, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "252596, 334272, 518412, 916299, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "279296, 349828, 519704, 916299, 1.77957e+06, 3.65272e+06, 7.71724e+06", \
            "321822, 382303, 535722, 915950, 1.77957e+06, 3.65272e+06, 7.71725e+06", \
            "382544, 432660, 568531, 923269, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "443692, 492549, 612105, 942602, 1.77957e+06, 3.65271e+06, 7.71725e+06", \
            "502166, 555105, 663656, 971104, 1.77978e+06, 3.65271e+06, 7.71725e+06", \
            "558268, 615424, 721461, 1.00694e+06, 1.78609e+06, 3.65271e+06, 7.71725e+06", \
            "620273, 682396, 793693, 1.05553e+06, 1.80165e+06, 3.65271e+06, 7.71725e+06", \
            "650350, 714960, 829779, 1.08231e+06, 1.81232e+06, 3.65271e+06, 7.71724e+06", \
            "679929, 747015, 865478, 1.11062e+06, 1.82476e+06, 3.65271e+06, 7.71723e+06", \
            "709006, 778565, 900668, 1.14032e+06, 1.83879e+06, 3.6527e+06, 7.71724e+06", \
            "737537, 809561, 935362, 1.17121e+06, 1.85432e+06, 3.65271e+06, 7.71724e+06", \
            "765664, 840090, 969605, 1.20324e+06, 1.87122e+06, 3.65271e+06, 7.71724e+06", \
            "793361, 870159, 1.00343e+06, 1.23636e+06, 1.88944e+06, 3.65263e+06, 7.71725e+06", \
            "847640, 929143, 1.06983e+06, 1.30559e+06, 1.92944e+06, 3.65567e+06, 7.71725e+06", \
            "901033, 987173, 1.13533e+06, 1.37894e+06, 1.97427e+06, 3.66369e+06, 7.71723e+06", \
            "1.00341e+06, 1.09825e+06, 1.26095e+06, 1.52339e+06, 2.07443e+06, 3.69252e+06, 7.71723e+06" \
          );
        }
        fall_transition ("del_1_23_7") {
          index_1 ( \
            "31300, 51738.9, 72148.4, 119222, 166306, 274814, 383344, 633512, 883633, 1.17187e+06, 1.46014e+06, 1.74842e+06, 2.03683e+06, 2.36878e+06, 2.53467e+06, 2.70088e+06, 2.86708e+06, 3.03297e+06, 3.19886e+06, 3.36475e+06, 3.69653e+06, 4.03144e+06, 4.695e+06" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "9677.65, 11796.2, 17154.7, 30177.3, 58746.9, 120740, 255261", \
            "14369.9, 15488.7, 19316.1, 30485.5, 58746.8, 120740, 255261", \
            "20369.1, 21040.2, 23284.4, 32324.2, 58746.8, 120740, 255261", \
            "34590.2, 35515.2, 36754.2, 40900.9, 61298.3, 120740, 255261", \
            "49135.6, 50273.3, 51797.1, 53603.8, 67891, 121071, 255261", \
            "83099.9, 84784.8, 86936.4, 89105.1, 92982.2, 130475, 255260", \
            "116941, 119405, 122356, 125144, 127267, 149147, 257557", \
            "192202, 197571, 203568, 208523, 211730, 214851, 284834", \
            "262515, 272038, 282820, 291439, 296434, 298743, 333381", \
            "337700, 352931, 370862, 385614, 393903, 397209, 407818", \
            "407558, 428956, 455200, 477845, 490852, 495801, 497308", \
            "473019, 500730, 535990, 567890, 587033, 594351, 595847", \
            "534872, 568868, 613497, 655747, 682293, 692809, 694910", \
            "602338, 643405, 699019, 754086, 790633, 805811, 809005", \
            "634764, 679303, 740379, 802145, 844203, 862144, 866041", \
            "666515, 714438, 781018, 849610, 897493, 918434, 923182", \
            "697565, 748811, 820847, 896385, 950361, 974622, 980316", \
            "727940, 782437, 859845, 942436, 1.00276e+06, 1.03056e+06, 1.03735e+06", \
            "757720, 815419, 898142, 987836, 1.05473e+06, 1.08634e+06, 1.09437e+06", \
            "786970, 847786, 935785, 1.0326e+06, 1.10629e+06, 1.14199e+06, 1.15135e+06", \
            "843999, 910855, 1.00922e+06, 1.1204e+06, 1.20823e+06, 1.25273e+06, 1.26527e+06", \
            "899823, 972501, 1.08109e+06, 1.20675e+06, 1.30955e+06, 1.36387e+06, 1.38013e+06", \
            "1.00607e+06, 1.08963e+06, 1.2175e+06, 1.37169e+06, 1.50554e+06, 1.58184e+06, 1.60721e+06" \
          );
        }
      }
    }
  }
}
