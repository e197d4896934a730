library ("etacurve__sky130_fd_sc_hd__tt_025C_1v80") {
  /* Written by etacurve lib from its own ngspice runs; the kit's Liberty gave the header and structure.
     Slew scale of this corner: 1.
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
  default_max_transition : 1.5;
  default_output_pin_cap : 0.0;
  default_arc_mode : "worst_edges";
  default_constraint_arc_mode : "worst";
  default_leakage_power_density : 0.0;
  default_operating_conditions : "tt_025C_1v80";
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
    1.8 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.8 \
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
    1.8 \
  );
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.8 \
  );
  driver_model : "ramp";
  in_place_swap_mode : "match_footprint";
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  min_pulse_width_mode : "max";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  simulation : "true";
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  switching_power_split_model : "true";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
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
  lu_table_template ("del_1_9_17") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17" \
    );
  }
  lu_table_template ("del_1_10_14") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14" \
    );
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ( \
      "0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.5, 0.650743, 1.5" \
    );
    index_2 ( \
      "0.0000000000, 0.5000000000, 1.0000000000" \
    );
    driver_waveform_name : "ramp";
    values ( \
      "0, 0.00833333, 0.0166667", \
      "0, 0.0192088, 0.0384177", \
      "0, 0.0442774, 0.0885548", \
      "0, 0.102062, 0.204124", \
      "0, 0.235259, 0.470518", \
      "0, 0.416667, 0.833333", \
      "0, 0.542286, 1.08457", \
      "0, 1.25, 2.5" \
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
      capacitance : 0.00205638;
      rise_capacitance : 0.00205646;
      fall_capacitance : 0.00205631;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.181284;
      power_down_function : "(!VPWR + VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      max_transition : 1.49835;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_9_17") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0009176, 0.00133517, 0.001614, 0.001893, 0.00245, 0.00356533, 0.005054, 0.006543, 0.00952062, 0.0135, 0.01747, 0.0254232, 0.04666, 0.0678883, 0.1246, 0.181284" \
          );
          values ( \
            "0.0172279, 0.0208073, 0.0242718, 0.026537, 0.0287731, 0.0331691, 0.0417922, 0.0530884, 0.0642633, 0.0864337, 0.115903, 0.145223, 0.20387, 0.36027, 0.516525, 0.933907, 1.35105", \
            "0.0229587, 0.0263253, 0.0296567, 0.0318641, 0.0340603, 0.0384133, 0.0470281, 0.0583818, 0.0696269, 0.0919261, 0.121518, 0.150921, 0.209672, 0.366198, 0.522511, 0.939943, 1.35709", \
            "0.0349595, 0.0394914, 0.0433689, 0.0456011, 0.0477152, 0.0519392, 0.0603903, 0.0716383, 0.082847, 0.105158, 0.134824, 0.164312, 0.22319, 0.379912, 0.536323, 0.953846, 1.37105", \
            "0.0541025, 0.0613524, 0.0674949, 0.0711744, 0.0745978, 0.080833, 0.0916373, 0.1038, 0.114843, 0.136958, 0.16651, 0.195959, 0.254858, 0.411738, 0.568259, 0.985988, 1.40327", \
            "0.085421, 0.0970538, 0.106961, 0.1129, 0.118424, 0.128463, 0.145752, 0.165077, 0.181688, 0.209894, 0.241317, 0.270546, 0.329187, 0.485853, 0.642387, 1.06023, 1.47764", \
            "0.114301, 0.129342, 0.142302, 0.150124, 0.157422, 0.170736, 0.19375, 0.219497, 0.241583, 0.278901, 0.320115, 0.355253, 0.415773, 0.572009, 0.728363, 1.14606, 1.56343", \
            "0.140141, 0.157733, 0.17301, 0.182281, 0.190961, 0.206865, 0.234511, 0.26558, 0.292282, 0.337384, 0.38706, 0.429223, 0.500458, 0.658623, 0.814723, 1.23219, 1.64948", \
            "0.194331, 0.216264, 0.235493, 0.247243, 0.258305, 0.278707, 0.314558, 0.355319, 0.390616, 0.450532, 0.516618, 0.572589, 0.66661, 0.857697, 1.0145, 1.43116, 1.84817", \
            "0.244805, 0.269997, 0.292193, 0.305808, 0.318657, 0.342448, 0.384532, 0.43279, 0.474888, 0.546806, 0.626523, 0.694169, 0.807732, 1.03719, 1.21451, 1.63118, 2.04767" \
          );
        }
        cell_fall ("del_1_9_17") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0009176, 0.00133517, 0.001614, 0.001893, 0.00245, 0.00356533, 0.005054, 0.006543, 0.00952062, 0.0135, 0.01747, 0.0254232, 0.04666, 0.0678883, 0.1246, 0.181284" \
          );
          values ( \
            "0.0102666, 0.0118369, 0.0133379, 0.0143139, 0.0152756, 0.0171635, 0.0208689, 0.02574, 0.0305748, 0.040196, 0.0530144, 0.065785, 0.0913473, 0.159567, 0.227743, 0.409858, 0.591886", \
            "0.0138746, 0.016034, 0.0178726, 0.018976, 0.0199638, 0.0218665, 0.0256094, 0.0305233, 0.0353889, 0.0450491, 0.0578965, 0.0706841, 0.0962674, 0.164506, 0.23269, 0.414815, 0.596839", \
            "0.0180331, 0.0214382, 0.0243492, 0.0261, 0.0277316, 0.0307065, 0.0358602, 0.0416715, 0.0466999, 0.056373, 0.0692429, 0.0820468, 0.10765, 0.175914, 0.24411, 0.426249, 0.608282", \
            "0.0214949, 0.0269011, 0.0315172, 0.0342932, 0.0368805, 0.0415996, 0.0497735, 0.0589669, 0.0669025, 0.0804203, 0.0954947, 0.108551, 0.134103, 0.202331, 0.270515, 0.452648, 0.634669", \
            "0.0197833, 0.0284194, 0.0357876, 0.0402161, 0.0443429, 0.0518632, 0.0648751, 0.079487, 0.092078, 0.113454, 0.137155, 0.157382, 0.191685, 0.263758, 0.331754, 0.513695, 0.695652", \
            "0.0118671, 0.023277, 0.0330184, 0.0388765, 0.044336, 0.054291, 0.0715209, 0.0908675, 0.107525, 0.135778, 0.16704, 0.193662, 0.238663, 0.330789, 0.402918, 0.584399, 0.766171", \
            "0.00112004, 0.0147901, 0.026477, 0.0335109, 0.0400694, 0.0520361, 0.0727644, 0.0960571, 0.116116, 0.150132, 0.187748, 0.219745, 0.273743, 0.383916, 0.469569, 0.655456, 0.836956", \
            "-0.0288933, -0.0111009, 0.00417067, 0.0133819, 0.0219829, 0.0376998, 0.0649864, 0.0957161, 0.122226, 0.167221, 0.216982, 0.25928, 0.330553, 0.475416, 0.587462, 0.816606, 1.00081", \
            "-0.062858, -0.0418209, -0.0236918, -0.0127327, -0.00248534, 0.0162685, 0.0488976, 0.0857266, 0.117553, 0.171639, 0.231533, 0.282456, 0.368256, 0.542345, 0.676638, 0.950259, 1.16289" \
          );
        }
        rise_transition ("del_1_9_17") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0009176, 0.00133517, 0.001614, 0.001893, 0.00245, 0.00356533, 0.005054, 0.006543, 0.00952062, 0.0135, 0.01747, 0.0254232, 0.04666, 0.0678883, 0.1246, 0.181284" \
          );
          values ( \
            "0.0112879, 0.0156781, 0.0200637, 0.0229917, 0.0259203, 0.0317678, 0.0434713, 0.0590937, 0.0747078, 0.105949, 0.147688, 0.189332, 0.272757, 0.495507, 0.718172, 1.31296, 1.90758", \
            "0.0116137, 0.0156802, 0.0200646, 0.0229931, 0.0259225, 0.0317695, 0.0434706, 0.0590878, 0.0747149, 0.105949, 0.147689, 0.189333, 0.272757, 0.495506, 0.718175, 1.31301, 1.90749", \
            "0.0178982, 0.0205265, 0.0236282, 0.0258835, 0.0282553, 0.0332352, 0.0438865, 0.0590953, 0.0747151, 0.105947, 0.147693, 0.189331, 0.272752, 0.495483, 0.718171, 1.31302, 1.90755", \
            "0.0287127, 0.0334142, 0.0374673, 0.0399444, 0.0422843, 0.0465799, 0.0542871, 0.0661749, 0.0792191, 0.10741, 0.147695, 0.189337, 0.272742, 0.495482, 0.718175, 1.31302, 1.90752", \
            "0.047904, 0.055446, 0.061743, 0.0654869, 0.0689597, 0.0752688, 0.086235, 0.0988138, 0.110019, 0.131116, 0.163413, 0.198754, 0.275235, 0.495517, 0.718132, 1.31303, 1.9075", \
            "0.0647302, 0.0749347, 0.083509, 0.0885956, 0.0932943, 0.10176, 0.116187, 0.132284, 0.146233, 0.170427, 0.198569, 0.228045, 0.294594, 0.497862, 0.718193, 1.31295, 1.90759", \
            "0.0790334, 0.0912633, 0.101689, 0.10792, 0.113682, 0.124084, 0.141761, 0.161245, 0.177879, 0.206199, 0.238296, 0.2666, 0.325115, 0.511811, 0.720733, 1.31306, 1.9076", \
            "0.107836, 0.123272, 0.136792, 0.144997, 0.15267, 0.166664, 0.190703, 0.217243, 0.239703, 0.277162, 0.318307, 0.353577, 0.414781, 0.572354, 0.756963, 1.31427, 1.90763", \
            "0.134041, 0.151631, 0.16729, 0.176902, 0.185949, 0.202629, 0.231678, 0.264154, 0.291769, 0.337688, 0.387525, 0.429554, 0.500924, 0.655653, 0.820029, 1.33677, 1.90852" \
          );
        }
        fall_transition ("del_1_9_17") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0009176, 0.00133517, 0.001614, 0.001893, 0.00245, 0.00356533, 0.005054, 0.006543, 0.00952062, 0.0135, 0.01747, 0.0254232, 0.04666, 0.0678883, 0.1246, 0.181284" \
          );
          values ( \
            "0.00448597, 0.00623082, 0.00799467, 0.00917315, 0.0103518, 0.0127051, 0.0174173, 0.0237075, 0.029998, 0.0425748, 0.0593884, 0.0761565, 0.109757, 0.199473, 0.289141, 0.528735, 0.768173", \
            "0.0068732, 0.00825217, 0.00949341, 0.0104015, 0.0113558, 0.01336, 0.0176425, 0.0237079, 0.0299985, 0.0425762, 0.0593885, 0.0761564, 0.109754, 0.199467, 0.289138, 0.528735, 0.768187", \
            "0.0115131, 0.0136338, 0.0154671, 0.0165846, 0.0176378, 0.0195913, 0.0230055, 0.0275892, 0.0326683, 0.0437124, 0.0595693, 0.0761579, 0.109755, 0.199477, 0.28915, 0.528706, 0.768188", \
            "0.0200908, 0.0233904, 0.026179, 0.0278527, 0.0294133, 0.0322742, 0.0372891, 0.0430505, 0.048143, 0.0570404, 0.0691888, 0.0827009, 0.112287, 0.19948, 0.289159, 0.528699, 0.768153", \
            "0.0355431, 0.0408288, 0.0452556, 0.0478908, 0.0503352, 0.0547715, 0.0624329, 0.0710707, 0.0785793, 0.0915235, 0.106222, 0.119075, 0.141953, 0.212424, 0.293112, 0.528745, 0.76819", \
            "0.0505195, 0.0574968, 0.0633475, 0.0668316, 0.0700604, 0.0759127, 0.085971, 0.0972389, 0.106958, 0.123568, 0.142217, 0.158378, 0.186307, 0.248542, 0.3178, 0.532777, 0.76822", \
            "0.0640679, 0.0724202, 0.0794458, 0.0836325, 0.0875143, 0.094551, 0.106638, 0.120137, 0.131755, 0.151509, 0.17355, 0.192538, 0.225155, 0.294309, 0.355301, 0.550976, 0.77262", \
            "0.0923995, 0.103268, 0.112482, 0.117992, 0.123109, 0.132395, 0.148358, 0.166165, 0.181446, 0.207329, 0.236011, 0.260528, 0.302335, 0.38956, 0.459489, 0.625839, 0.819418", \
            "0.118573, 0.131396, 0.142368, 0.148955, 0.155085, 0.166229, 0.185423, 0.206855, 0.225235, 0.256314, 0.290659, 0.319917, 0.369562, 0.472287, 0.553794, 0.726914, 0.896995" \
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
      capacitance : 0.00202317;
      rise_capacitance : 0.00200701;
      fall_capacitance : 0.00203932;
      max_transition : 1.5;
    }
    pin ("B") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00202412;
      rise_capacitance : 0.0020078;
      fall_capacitance : 0.00204045;
      max_transition : 1.5;
    }
    pin ("C") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00205263;
      rise_capacitance : 0.00205526;
      fall_capacitance : 0.00205;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.052195;
      power_down_function : "(!VPWR + VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      max_transition : 1.48855;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0901098, 0.0975575, 0.104892, 0.112753, 0.120556, 0.135942, 0.168827, 0.201346, 0.271262, 0.340784, 0.491168, 0.641282, 0.96663, 1.29203", \
            "0.0943153, 0.10163, 0.108874, 0.116669, 0.124439, 0.139825, 0.172848, 0.205552, 0.275855, 0.345668, 0.496455, 0.646799, 0.972415, 1.29795", \
            "0.106428, 0.1136, 0.12071, 0.128379, 0.136035, 0.151232, 0.184006, 0.216623, 0.286965, 0.356955, 0.508143, 0.658795, 0.984827, 1.31062", \
            "0.132546, 0.139659, 0.146703, 0.154291, 0.161863, 0.176909, 0.20939, 0.241763, 0.311773, 0.381601, 0.532757, 0.683559, 1.00998, 1.33608", \
            "0.158536, 0.166371, 0.173867, 0.181708, 0.189388, 0.204459, 0.236838, 0.269093, 0.338897, 0.408565, 0.559484, 0.710181, 1.03662, 1.36284", \
            "0.180241, 0.188606, 0.196713, 0.205269, 0.213658, 0.229934, 0.26316, 0.295412, 0.365118, 0.43469, 0.585452, 0.736056, 1.06241, 1.38865", \
            "0.223212, 0.232922, 0.242232, 0.251969, 0.261438, 0.279627, 0.316858, 0.35209, 0.423991, 0.49352, 0.644147, 0.794595, 1.12074, 1.44687", \
            "0.259497, 0.270698, 0.281322, 0.292332, 0.302951, 0.323154, 0.36392, 0.401965, 0.478975, 0.551436, 0.702221, 0.852645, 1.17871, 1.50476", \
            "0.327668, 0.34238, 0.35618, 0.370305, 0.383755, 0.408894, 0.4581, 0.502709, 0.590573, 0.671289, 0.833476, 0.985827, 1.31196, 1.638", \
            "0.384865, 0.402598, 0.419196, 0.436143, 0.452235, 0.482137, 0.539844, 0.591086, 0.689668, 0.778423, 0.953488, 1.11528, 1.44543, 1.77157" \
          );
        }
        cell_fall ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0144718, 0.0157385, 0.0169783, 0.0182935, 0.019587, 0.0221042, 0.0273624, 0.0324317, 0.0430298, 0.0533045, 0.0750492, 0.0964182, 0.142256, 0.187827", \
            "0.0200745, 0.0212057, 0.0223392, 0.0235653, 0.0247887, 0.0272048, 0.032336, 0.0373372, 0.0478652, 0.0581101, 0.0798324, 0.101199, 0.147034, 0.192606", \
            "0.0303795, 0.031993, 0.033501, 0.0350404, 0.036501, 0.0392121, 0.0444198, 0.0491492, 0.0593982, 0.0695329, 0.0911778, 0.112523, 0.158348, 0.203914", \
            "0.0443721, 0.0467693, 0.0490198, 0.051324, 0.053516, 0.0575968, 0.0654639, 0.0723888, 0.0853455, 0.0964732, 0.11787, 0.139056, 0.184784, 0.230317", \
            "0.0539353, 0.057002, 0.0598901, 0.0628542, 0.0656804, 0.0709503, 0.0811398, 0.0901216, 0.106932, 0.121354, 0.147779, 0.170099, 0.215517, 0.260956", \
            "0.0600808, 0.0636995, 0.0671169, 0.0706284, 0.0739812, 0.0802463, 0.0923829, 0.103095, 0.123153, 0.140353, 0.171823, 0.198347, 0.246494, 0.291756", \
            "0.0673119, 0.0719848, 0.0764033, 0.0809612, 0.0853141, 0.0934708, 0.109325, 0.123362, 0.149675, 0.172238, 0.21345, 0.248081, 0.310424, 0.36238", \
            "0.0689765, 0.0745252, 0.0797838, 0.0852065, 0.0903946, 0.100131, 0.119097, 0.135912, 0.167481, 0.194561, 0.243996, 0.285473, 0.359961, 0.42187", \
            "0.0616273, 0.0688335, 0.0756787, 0.0827532, 0.0895393, 0.10228, 0.127173, 0.149297, 0.190926, 0.22669, 0.291948, 0.346631, 0.444558, 0.525641", \
            "0.0453859, 0.053968, 0.0621284, 0.0705724, 0.0786775, 0.0939246, 0.123752, 0.150318, 0.200361, 0.243402, 0.321984, 0.387819, 0.505559, 0.602838" \
          );
        }
        rise_transition ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0632668, 0.0724455, 0.0816125, 0.091547, 0.10153, 0.121407, 0.164516, 0.207591, 0.300929, 0.394148, 0.596391, 0.798587, 1.23703, 1.67579", \
            "0.0633305, 0.0724767, 0.0816459, 0.0915803, 0.101543, 0.121417, 0.164513, 0.207598, 0.300925, 0.394175, 0.596399, 0.798554, 1.23706, 1.67583", \
            "0.063386, 0.0725257, 0.0816818, 0.0916085, 0.101568, 0.121425, 0.164519, 0.207599, 0.30092, 0.394165, 0.596411, 0.79853, 1.23702, 1.6758", \
            "0.0642212, 0.0731377, 0.0821356, 0.091932, 0.101799, 0.121562, 0.164546, 0.207597, 0.300905, 0.394173, 0.596398, 0.798545, 1.23709, 1.67574", \
            "0.0697921, 0.0781306, 0.0865959, 0.0958607, 0.105236, 0.12411, 0.165591, 0.207905, 0.300931, 0.394166, 0.59643, 0.798587, 1.23704, 1.67584", \
            "0.0769318, 0.0853923, 0.0934631, 0.102278, 0.111247, 0.129443, 0.169843, 0.210965, 0.30165, 0.394228, 0.596426, 0.798604, 1.23705, 1.67583", \
            "0.0911575, 0.0999548, 0.108704, 0.118115, 0.12749, 0.145983, 0.184797, 0.223561, 0.310537, 0.399601, 0.597201, 0.798581, 1.23712, 1.67577", \
            "0.106604, 0.115564, 0.124457, 0.134013, 0.143528, 0.162272, 0.202163, 0.241348, 0.324554, 0.410713, 0.603385, 0.80073, 1.23705, 1.67587", \
            "0.14388, 0.153308, 0.162613, 0.172559, 0.182412, 0.201749, 0.242527, 0.282275, 0.366694, 0.449513, 0.63092, 0.819941, 1.24304, 1.67622", \
            "0.1811, 0.190983, 0.200759, 0.21117, 0.221454, 0.241529, 0.283521, 0.324082, 0.409484, 0.492998, 0.671144, 0.851851, 1.26226, 1.68584" \
          );
        }
        fall_transition ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0112826, 0.012841, 0.0143427, 0.0159347, 0.0174951, 0.0205248, 0.0268538, 0.0329793, 0.0459262, 0.0586577, 0.0860583, 0.11337, 0.172649, 0.232031", \
            "0.0119264, 0.0132042, 0.0144989, 0.0159069, 0.0173296, 0.0201749, 0.0263998, 0.0326164, 0.0456855, 0.0584923, 0.0859716, 0.113327, 0.172639, 0.232028", \
            "0.0177717, 0.0189485, 0.020045, 0.0211618, 0.0221572, 0.0242239, 0.0290763, 0.0342356, 0.0460049, 0.0582734, 0.0857862, 0.113234, 0.172622, 0.23203", \
            "0.0286277, 0.0303475, 0.031941, 0.0335624, 0.0350938, 0.0379306, 0.0433814, 0.0481885, 0.0573527, 0.0669294, 0.0899794, 0.114867, 0.172511, 0.232006", \
            "0.0386432, 0.0408722, 0.0429329, 0.0450212, 0.0469902, 0.050626, 0.0575696, 0.0636526, 0.0750439, 0.0848921, 0.104304, 0.125709, 0.177299, 0.233075", \
            "0.047416, 0.0500836, 0.052549, 0.0550444, 0.0573893, 0.0617185, 0.0699512, 0.0771231, 0.0904814, 0.101958, 0.123168, 0.142122, 0.188475, 0.240041", \
            "0.0651281, 0.0686614, 0.0719243, 0.0752231, 0.0783236, 0.0840168, 0.0947855, 0.104105, 0.12131, 0.135955, 0.162737, 0.185433, 0.227374, 0.27066", \
            "0.0807953, 0.0850756, 0.0890259, 0.0930207, 0.0967715, 0.103651, 0.116609, 0.127784, 0.148281, 0.165637, 0.197152, 0.223698, 0.271975, 0.313098", \
            "0.112566, 0.118337, 0.123667, 0.129037, 0.134079, 0.143305, 0.160616, 0.175444, 0.202442, 0.22508, 0.265821, 0.299809, 0.360981, 0.41233", \
            "0.140788, 0.147864, 0.154397, 0.160982, 0.167152, 0.178437, 0.199535, 0.21754, 0.250158, 0.277356, 0.326003, 0.366325, 0.438448, 0.498581" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0792097, 0.0866575, 0.0939946, 0.10185, 0.109655, 0.125043, 0.157925, 0.190443, 0.260357, 0.329877, 0.480271, 0.630374, 0.955721, 1.28112", \
            "0.0824459, 0.089758, 0.0969999, 0.104797, 0.112565, 0.127951, 0.16097, 0.193677, 0.263977, 0.333792, 0.484579, 0.634923, 0.960534, 1.28607", \
            "0.0937685, 0.100942, 0.108052, 0.115718, 0.123373, 0.138568, 0.171341, 0.203949, 0.274306, 0.34429, 0.495465, 0.646115, 0.972155, 1.29795", \
            "0.119948, 0.127156, 0.134244, 0.141849, 0.149435, 0.164481, 0.196958, 0.229331, 0.299337, 0.369165, 0.520317, 0.671109, 0.997516, 1.32362", \
            "0.14509, 0.153695, 0.161996, 0.170683, 0.178796, 0.194152, 0.226648, 0.258935, 0.328771, 0.398445, 0.549389, 0.700085, 1.02652, 1.35275", \
            "0.166882, 0.176378, 0.185428, 0.194853, 0.203987, 0.221466, 0.256206, 0.288629, 0.358442, 0.428065, 0.578887, 0.729493, 1.05587, 1.38208", \
            "0.209249, 0.221297, 0.232563, 0.244082, 0.255055, 0.275616, 0.316234, 0.353497, 0.426927, 0.496659, 0.647499, 0.79804, 1.12427, 1.45046", \
            "0.244265, 0.258693, 0.272136, 0.285813, 0.298761, 0.322769, 0.369136, 0.410644, 0.491618, 0.565198, 0.716346, 0.866977, 1.1932, 1.5193", \
            "0.31319, 0.331751, 0.349085, 0.366738, 0.383451, 0.414377, 0.473468, 0.525155, 0.622339, 0.707912, 0.873835, 1.02595, 1.35255, 1.67874", \
            "0.377324, 0.398639, 0.418619, 0.439041, 0.458441, 0.494473, 0.563639, 0.624199, 0.73707, 0.834449, 1.01847, 1.18281, 1.51245, 1.83889" \
          );
        }
        cell_fall ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0155911, 0.0167357, 0.0178498, 0.0190286, 0.0201883, 0.0224506, 0.0272142, 0.031866, 0.0417697, 0.0515501, 0.0726064, 0.0935604, 0.138892, 0.184181", \
            "0.0206331, 0.0217256, 0.0228058, 0.0239625, 0.0251089, 0.0273593, 0.0321222, 0.0367812, 0.0466986, 0.0564873, 0.0775524, 0.098511, 0.143848, 0.189142", \
            "0.0298526, 0.0314273, 0.0329029, 0.0344116, 0.0358441, 0.0385086, 0.0436459, 0.0482505, 0.0581274, 0.0679165, 0.0889885, 0.10995, 0.155291, 0.200589", \
            "0.0411219, 0.0435847, 0.0458985, 0.0482651, 0.0505162, 0.0546999, 0.0627453, 0.0698049, 0.0829703, 0.0942431, 0.115565, 0.13648, 0.181775, 0.227049", \
            "0.0478849, 0.0511198, 0.0541665, 0.0572866, 0.0602571, 0.0657831, 0.0764133, 0.0857292, 0.103047, 0.11781, 0.14471, 0.16733, 0.212486, 0.257686", \
            "0.0515647, 0.0554403, 0.0590939, 0.0628421, 0.0664101, 0.0730581, 0.0858605, 0.0970762, 0.117906, 0.135625, 0.167812, 0.19477, 0.243381, 0.288465", \
            "0.053924, 0.0590223, 0.0638338, 0.0687721, 0.0734822, 0.0822693, 0.0992088, 0.114077, 0.141671, 0.165103, 0.207512, 0.242876, 0.306151, 0.358648", \
            "0.0513856, 0.0575123, 0.0632944, 0.0692358, 0.0749009, 0.0854741, 0.105881, 0.123798, 0.157076, 0.185317, 0.236364, 0.278839, 0.35458, 0.417217", \
            "0.0356795, 0.0437832, 0.0514374, 0.0593029, 0.0668093, 0.0808208, 0.107876, 0.131645, 0.175787, 0.213265, 0.280926, 0.337107, 0.43693, 0.519115", \
            "0.0121051, 0.021862, 0.0310823, 0.0405677, 0.0496192, 0.0665182, 0.0991644, 0.127846, 0.181131, 0.22637, 0.308015, 0.375753, 0.495955, 0.594667" \
          );
        }
        rise_transition ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0632615, 0.0724292, 0.0816077, 0.0915522, 0.101523, 0.121408, 0.164502, 0.207594, 0.300926, 0.394151, 0.59639, 0.798576, 1.23703, 1.67572", \
            "0.0633196, 0.0724711, 0.0816406, 0.0915781, 0.101538, 0.121421, 0.164509, 0.207582, 0.300926, 0.394172, 0.596404, 0.798585, 1.23704, 1.67575", \
            "0.0633849, 0.0725289, 0.0816805, 0.0916084, 0.10157, 0.121434, 0.164524, 0.207596, 0.300923, 0.394172, 0.596419, 0.798551, 1.23705, 1.67572", \
            "0.0666069, 0.0750125, 0.0834995, 0.0928428, 0.102437, 0.121884, 0.164645, 0.207622, 0.300923, 0.394176, 0.596378, 0.79859, 1.237, 1.67574", \
            "0.0762845, 0.0839431, 0.0918306, 0.100574, 0.109477, 0.127548, 0.167681, 0.208661, 0.300997, 0.394178, 0.596429, 0.798571, 1.23706, 1.67584", \
            "0.0865383, 0.0952187, 0.103066, 0.111021, 0.119169, 0.13602, 0.174325, 0.21402, 0.302693, 0.394299, 0.596381, 0.798591, 1.2371, 1.67576", \
            "0.10762, 0.116536, 0.125231, 0.134451, 0.143529, 0.161264, 0.197141, 0.232857, 0.315564, 0.402291, 0.597394, 0.798611, 1.23711, 1.67577", \
            "0.128926, 0.138378, 0.147541, 0.157178, 0.166595, 0.184851, 0.22275, 0.259378, 0.335628, 0.417535, 0.60543, 0.800845, 1.23709, 1.67587", \
            "0.172967, 0.183875, 0.194381, 0.205396, 0.216098, 0.2365, 0.27774, 0.316374, 0.395715, 0.471461, 0.641992, 0.824934, 1.24281, 1.67576", \
            "0.209792, 0.22202, 0.233868, 0.246305, 0.25836, 0.281333, 0.327193, 0.369336, 0.453268, 0.532175, 0.696084, 0.866774, 1.26554, 1.68504" \
          );
        }
        fall_transition ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.00996515, 0.0112579, 0.0125278, 0.0138985, 0.0152639, 0.0179723, 0.0238034, 0.0296146, 0.0422153, 0.0548172, 0.0822012, 0.109591, 0.169031, 0.228517", \
            "0.0102883, 0.0114564, 0.0126387, 0.0139287, 0.0152338, 0.017867, 0.023719, 0.0295744, 0.0422, 0.054815, 0.0821948, 0.109594, 0.169037, 0.228508", \
            "0.0153271, 0.0165178, 0.0176332, 0.018777, 0.0198657, 0.0218563, 0.0265082, 0.0314736, 0.0429131, 0.0549502, 0.0821984, 0.109597, 0.16903, 0.228509", \
            "0.0251509, 0.026934, 0.0285928, 0.0302792, 0.0318786, 0.0348402, 0.0405275, 0.0455346, 0.0549422, 0.064329, 0.0870332, 0.111703, 0.169052, 0.228529", \
            "0.0346587, 0.0369871, 0.0391449, 0.0413291, 0.0433891, 0.0471879, 0.0544201, 0.0607282, 0.0724849, 0.0825918, 0.102018, 0.123129, 0.174314, 0.229844", \
            "0.0431082, 0.0459147, 0.0485088, 0.0511276, 0.0535924, 0.0581122, 0.0666728, 0.0740962, 0.0878313, 0.0995674, 0.121141, 0.140058, 0.185921, 0.237154", \
            "0.0602865, 0.064049, 0.0675101, 0.0709973, 0.0742617, 0.0802284, 0.0914193, 0.101027, 0.118638, 0.133535, 0.160658, 0.183576, 0.225644, 0.268538", \
            "0.0755557, 0.0801462, 0.0843652, 0.0886005, 0.0925587, 0.0997827, 0.113249, 0.124751, 0.145682, 0.163285, 0.195108, 0.221828, 0.270351, 0.311521", \
            "0.106709, 0.112949, 0.118671, 0.1244, 0.129742, 0.139442, 0.15742, 0.172656, 0.200121, 0.222998, 0.263975, 0.298071, 0.359384, 0.410799", \
            "0.134556, 0.142249, 0.149288, 0.156325, 0.162875, 0.174741, 0.196641, 0.215098, 0.248204, 0.27562, 0.324426, 0.364799, 0.436953, 0.497107" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0496547, 0.0572404, 0.0647194, 0.0727155, 0.0806432, 0.0962269, 0.129391, 0.162067, 0.232177, 0.301801, 0.4523, 0.602457, 0.927857, 1.25329", \
            "0.0521405, 0.0594944, 0.0668196, 0.0747167, 0.0825899, 0.0981711, 0.13151, 0.164433, 0.235024, 0.305018, 0.45601, 0.606447, 0.932178, 1.25777", \
            "0.0627737, 0.0697243, 0.0767593, 0.0844212, 0.0921104, 0.107414, 0.140424, 0.173236, 0.243904, 0.314107, 0.465587, 0.616404, 0.942657, 1.26854", \
            "0.091173, 0.0983917, 0.104946, 0.111886, 0.119115, 0.133884, 0.16629, 0.198704, 0.268846, 0.338808, 0.490217, 0.64119, 0.967881, 1.29417", \
            "0.117198, 0.126333, 0.134841, 0.143504, 0.151724, 0.167031, 0.198232, 0.230278, 0.299935, 0.369559, 0.520551, 0.671345, 0.99799, 1.32436", \
            "0.138942, 0.14969, 0.159679, 0.169825, 0.179421, 0.197195, 0.231423, 0.262685, 0.331874, 0.401223, 0.551797, 0.702332, 1.02873, 1.35504", \
            "0.18089, 0.194561, 0.207281, 0.220203, 0.232412, 0.254968, 0.298068, 0.335839, 0.407038, 0.475703, 0.625412, 0.77541, 1.10109, 1.42705", \
            "0.216989, 0.232853, 0.247666, 0.262751, 0.27703, 0.303441, 0.353908, 0.398005, 0.480343, 0.551475, 0.700208, 0.849653, 1.17458, 1.50008", \
            "0.290287, 0.309719, 0.327982, 0.346686, 0.364482, 0.397589, 0.46128, 0.517124, 0.621153, 0.710291, 0.874777, 1.02299, 1.34611, 1.67052", \
            "0.357098, 0.379078, 0.399792, 0.421077, 0.441402, 0.479385, 0.553004, 0.617988, 0.739511, 0.843678, 1.03491, 1.1978, 1.51992, 1.84314" \
          );
        }
        cell_fall ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0124813, 0.0135436, 0.0145778, 0.0156761, 0.0167609, 0.0188936, 0.0234414, 0.0279371, 0.0376158, 0.0472525, 0.0681205, 0.0889619, 0.134154, 0.179362", \
            "0.0170358, 0.0182929, 0.0194278, 0.0205381, 0.0216374, 0.0237965, 0.0283912, 0.0329225, 0.042649, 0.0523131, 0.0732104, 0.0940681, 0.139275, 0.184492", \
            "0.0231254, 0.0251361, 0.0269726, 0.0288085, 0.0305198, 0.0336304, 0.039428, 0.0443888, 0.0541318, 0.0638148, 0.0847404, 0.105613, 0.150837, 0.196062", \
            "0.0291658, 0.0324036, 0.0353651, 0.038328, 0.0410897, 0.0461037, 0.0554058, 0.0633021, 0.0775975, 0.0895533, 0.111343, 0.132178, 0.177368, 0.222577", \
            "0.0312035, 0.0355106, 0.0394536, 0.0434009, 0.0470821, 0.0537705, 0.0661791, 0.076693, 0.0956434, 0.1114, 0.139548, 0.162881, 0.20808, 0.253218", \
            "0.0308521, 0.0360552, 0.0408171, 0.045586, 0.050034, 0.0581192, 0.0731267, 0.0858433, 0.108733, 0.127713, 0.161483, 0.189355, 0.238968, 0.283994", \
            "0.0253628, 0.0322918, 0.0386284, 0.0449703, 0.050885, 0.0616366, 0.0816019, 0.0985296, 0.128988, 0.154193, 0.19886, 0.235518, 0.300351, 0.353712", \
            "0.0161653, 0.0245541, 0.0322212, 0.0398916, 0.0470407, 0.0600298, 0.0841411, 0.104585, 0.141379, 0.171818, 0.225682, 0.26978, 0.347489, 0.411209", \
            "-0.0124424, -0.00125246, 0.00897378, 0.0192008, 0.0287314, 0.046037, 0.0781329, 0.105324, 0.154243, 0.1947, 0.266236, 0.324678, 0.427268, 0.510984", \
            "-0.0469113, -0.0334018, -0.0210474, -0.00868598, 0.00283765, 0.0237676, 0.0625888, 0.0954696, 0.154599, 0.20348, 0.289875, 0.360407, 0.484039, 0.584681" \
          );
        }
        rise_transition ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.0618492, 0.0714168, 0.080861, 0.0910171, 0.10114, 0.121198, 0.164456, 0.207572, 0.300908, 0.394145, 0.596415, 0.798546, 1.23705, 1.67578", \
            "0.0611099, 0.0708266, 0.0804067, 0.0906756, 0.100887, 0.121068, 0.164415, 0.207555, 0.300916, 0.394158, 0.596383, 0.798574, 1.23703, 1.67581", \
            "0.0594459, 0.0691363, 0.0790138, 0.0895734, 0.10003, 0.120558, 0.164274, 0.207523, 0.300911, 0.394146, 0.596394, 0.798547, 1.237, 1.67582", \
            "0.067403, 0.0752647, 0.0833502, 0.0923407, 0.101556, 0.120406, 0.162899, 0.206943, 0.300881, 0.39415, 0.596412, 0.79857, 1.23704, 1.67578", \
            "0.0816612, 0.0900191, 0.0968323, 0.104619, 0.112669, 0.129316, 0.167601, 0.208024, 0.300108, 0.394098, 0.596425, 0.798562, 1.23708, 1.67576", \
            "0.0900203, 0.100149, 0.109798, 0.119816, 0.127676, 0.142781, 0.177809, 0.21527, 0.302063, 0.393507, 0.596401, 0.798589, 1.23708, 1.67582", \
            "0.110942, 0.122177, 0.132738, 0.143589, 0.153969, 0.173495, 0.210907, 0.243669, 0.32059, 0.403743, 0.596651, 0.79859, 1.23707, 1.67585", \
            "0.129611, 0.142297, 0.154151, 0.166215, 0.177674, 0.199087, 0.240778, 0.278451, 0.349872, 0.426265, 0.606921, 0.800112, 1.23712, 1.67579", \
            "0.165343, 0.181006, 0.195619, 0.210489, 0.224548, 0.250509, 0.300289, 0.344111, 0.427583, 0.500543, 0.659658, 0.833739, 1.24246, 1.67587", \
            "0.195727, 0.213499, 0.230208, 0.247336, 0.263531, 0.29362, 0.351117, 0.401312, 0.495332, 0.577334, 0.734203, 0.893469, 1.27439, 1.6858" \
          );
        }
        fall_transition ("del_1_10_14") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0007925, 0.00108496, 0.001402, 0.00172, 0.00235427, 0.003731, 0.00510857, 0.008097, 0.0110852, 0.01757, 0.0240539, 0.03812, 0.052195" \
          );
          values ( \
            "0.00662121, 0.00785676, 0.0090908, 0.0104296, 0.0117718, 0.0144506, 0.0202679, 0.0260874, 0.0387124, 0.0513333, 0.0787258, 0.106123, 0.165544, 0.224992", \
            "0.00815875, 0.00907294, 0.0100552, 0.0111753, 0.012341, 0.0147586, 0.0202815, 0.0260849, 0.038712, 0.0513366, 0.0787269, 0.106117, 0.16554, 0.225004", \
            "0.0133718, 0.0146223, 0.0157918, 0.0169868, 0.0181237, 0.0202444, 0.0244143, 0.0290091, 0.039963, 0.0517225, 0.0787284, 0.106116, 0.165536, 0.225006", \
            "0.0229703, 0.0248578, 0.0265945, 0.028347, 0.0299963, 0.0330389, 0.0388497, 0.043947, 0.053511, 0.062388, 0.0844144, 0.108704, 0.165599, 0.225005", \
            "0.0323872, 0.0348674, 0.0371318, 0.0394014, 0.0415262, 0.0454105, 0.0527455, 0.0591136, 0.0709644, 0.0811463, 0.100324, 0.120887, 0.171415, 0.226595", \
            "0.0408564, 0.0438427, 0.0465639, 0.0492794, 0.0518136, 0.0564263, 0.0650761, 0.0725318, 0.0863125, 0.0980859, 0.119741, 0.138486, 0.183489, 0.234278", \
            "0.0583448, 0.0623092, 0.0659105, 0.0694957, 0.0728316, 0.0788747, 0.0901099, 0.0997021, 0.117254, 0.132112, 0.159214, 0.182157, 0.224196, 0.266455", \
            "0.0741234, 0.0789176, 0.0832645, 0.0875869, 0.0915995, 0.0988594, 0.112307, 0.123738, 0.144512, 0.161997, 0.193717, 0.220411, 0.268935, 0.310136", \
            "0.106975, 0.113368, 0.119155, 0.1249, 0.130223, 0.139832, 0.15754, 0.17252, 0.199575, 0.222182, 0.262819, 0.296763, 0.35794, 0.409338", \
            "0.137027, 0.144759, 0.151764, 0.158718, 0.165157, 0.176768, 0.198107, 0.216091, 0.248466, 0.275397, 0.323641, 0.3637, 0.435603, 0.495661" \
          );
        }
      }
    }
  }
}
