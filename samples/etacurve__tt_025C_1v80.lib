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
  lu_table_template ("del_1_9_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("del_1_10_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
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
      capacitance : 0.00205636;
      rise_capacitance : 0.0020564;
      fall_capacitance : 0.00205632;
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
        cell_rise ("del_1_9_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0172273, 0.0242727, 0.0417931, 0.0864314, 0.203851, 0.516512, 1.35102", \
            "0.0229586, 0.0296571, 0.0470308, 0.0919292, 0.209665, 0.522468, 1.35705", \
            "0.0349596, 0.0433691, 0.060391, 0.105164, 0.223193, 0.536291, 1.37101", \
            "0.0541025, 0.0674947, 0.0916387, 0.136959, 0.254867, 0.568265, 1.4032", \
            "0.085421, 0.106961, 0.145752, 0.209898, 0.329189, 0.642407, 1.47761", \
            "0.1143, 0.142302, 0.193753, 0.278904, 0.415776, 0.728382, 1.5635", \
            "0.14014, 0.173011, 0.234514, 0.337388, 0.500468, 0.81475, 1.64957", \
            "0.194329, 0.235491, 0.314559, 0.450539, 0.666619, 1.0145, 1.84824", \
            "0.244805, 0.292194, 0.384534, 0.546811, 0.807734, 1.21453, 2.04778" \
          );
        }
        cell_fall ("del_1_9_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0102665, 0.013338, 0.02087, 0.0401981, 0.0913474, 0.227736, 0.591873", \
            "0.0138747, 0.0178727, 0.0256099, 0.0450517, 0.0962704, 0.232686, 0.596833", \
            "0.0180332, 0.0243493, 0.0358606, 0.0563744, 0.107656, 0.244117, 0.60827", \
            "0.0214951, 0.0315173, 0.0497735, 0.0804213, 0.134106, 0.270527, 0.634682", \
            "0.0197834, 0.0357875, 0.0648753, 0.113454, 0.191687, 0.331765, 0.695685", \
            "0.011867, 0.0330179, 0.0715219, 0.135778, 0.238666, 0.402923, 0.766204", \
            "0.00111957, 0.026477, 0.0727646, 0.150134, 0.273747, 0.469574, 0.836979", \
            "-0.0288938, 0.00416866, 0.0649852, 0.16722, 0.330559, 0.587471, 1.00083", \
            "-0.0628576, -0.0236952, 0.0488943, 0.17164, 0.36826, 0.676651, 1.16294" \
          );
        }
        rise_transition ("del_1_9_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.011288, 0.0200626, 0.0434691, 0.10594, 0.272737, 0.718125, 1.90745", \
            "0.011612, 0.0200623, 0.043469, 0.105941, 0.272737, 0.718125, 1.90745", \
            "0.0178964, 0.0236252, 0.0438787, 0.10594, 0.272737, 0.718126, 1.90745", \
            "0.0287126, 0.0374676, 0.0542799, 0.1074, 0.272737, 0.718127, 1.90746", \
            "0.0479014, 0.0617439, 0.0862321, 0.131111, 0.275172, 0.718127, 1.90746", \
            "0.0647287, 0.083509, 0.116186, 0.170415, 0.294533, 0.718128, 1.90745", \
            "0.0790322, 0.101685, 0.141754, 0.206187, 0.32508, 0.720596, 1.90745", \
            "0.107829, 0.136791, 0.190697, 0.277145, 0.414718, 0.756861, 1.90746", \
            "0.134037, 0.167288, 0.231664, 0.337668, 0.500846, 0.819927, 1.90822" \
          );
        }
        fall_transition ("del_1_9_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.00448619, 0.00799398, 0.0174152, 0.0425722, 0.109747, 0.289126, 0.768126", \
            "0.00687293, 0.00949218, 0.0176393, 0.042572, 0.109747, 0.289126, 0.768122", \
            "0.0115124, 0.0154669, 0.0230033, 0.0437051, 0.109747, 0.289126, 0.768125", \
            "0.0200901, 0.026179, 0.037288, 0.0570342, 0.112272, 0.289127, 0.768125", \
            "0.0355427, 0.045256, 0.0624331, 0.0915232, 0.141942, 0.293073, 0.768124", \
            "0.0505196, 0.0633479, 0.0859712, 0.123561, 0.186298, 0.317773, 0.768128", \
            "0.0640704, 0.0794481, 0.106637, 0.151497, 0.225147, 0.355248, 0.772444", \
            "0.0924039, 0.11249, 0.14836, 0.207322, 0.302314, 0.459426, 0.819244", \
            "0.118577, 0.142381, 0.185431, 0.256312, 0.369543, 0.553741, 0.896856" \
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
      capacitance : 0.0020156;
      rise_capacitance : 0.00200982;
      fall_capacitance : 0.00202139;
      max_transition : 1.5;
    }
    pin ("B") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00201416;
      rise_capacitance : 0.00201754;
      fall_capacitance : 0.00201079;
      max_transition : 1.5;
    }
    pin ("C") {
      clock : "false";
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00204556;
      rise_capacitance : 0.00205642;
      fall_capacitance : 0.0020347;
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
        cell_rise ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0901123, 0.104895, 0.135948, 0.201339, 0.340774, 0.641263, 1.29201", \
            "0.0943158, 0.108876, 0.139824, 0.20555, 0.345656, 0.646734, 1.2979", \
            "0.106425, 0.120711, 0.151228, 0.216615, 0.356958, 0.658775, 1.31059", \
            "0.132544, 0.146701, 0.176907, 0.241765, 0.381604, 0.683549, 1.33605", \
            "0.158535, 0.173868, 0.204458, 0.2691, 0.408565, 0.710184, 1.36282", \
            "0.180241, 0.196712, 0.229934, 0.295408, 0.43468, 0.73603, 1.38858", \
            "0.223211, 0.242231, 0.279626, 0.352086, 0.493503, 0.794559, 1.44678", \
            "0.259496, 0.281323, 0.323154, 0.401962, 0.551433, 0.852621, 1.50465", \
            "0.327666, 0.356179, 0.408895, 0.502709, 0.671287, 0.985805, 1.63791", \
            "0.384865, 0.419195, 0.482138, 0.591089, 0.77842, 1.11527, 1.7715" \
          );
        }
        cell_fall ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0144717, 0.0169792, 0.022106, 0.032434, 0.0533058, 0.096417, 0.18782", \
            "0.0200747, 0.0223396, 0.0272057, 0.0373394, 0.0581143, 0.1012, 0.192604", \
            "0.03038, 0.0335016, 0.0392122, 0.04915, 0.069536, 0.112527, 0.20392", \
            "0.0443728, 0.0490203, 0.057597, 0.0723901, 0.0964761, 0.139059, 0.230327", \
            "0.0539365, 0.0598908, 0.070952, 0.0901242, 0.121356, 0.170101, 0.260966", \
            "0.0600808, 0.0671176, 0.080249, 0.103098, 0.140357, 0.198351, 0.291761", \
            "0.0673148, 0.0764067, 0.0934722, 0.123365, 0.172242, 0.248085, 0.362386", \
            "0.0689818, 0.0797838, 0.100136, 0.135914, 0.194567, 0.285483, 0.421882", \
            "0.0616306, 0.0756823, 0.102282, 0.1493, 0.226687, 0.346641, 0.525647", \
            "0.0453844, 0.06213, 0.093927, 0.150322, 0.243403, 0.387824, 0.60286" \
          );
        }
        rise_transition ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0632607, 0.0816032, 0.121399, 0.20757, 0.394131, 0.79851, 1.67568", \
            "0.0633249, 0.0816378, 0.121408, 0.20757, 0.394131, 0.798511, 1.67568", \
            "0.0633817, 0.0816736, 0.12142, 0.207572, 0.394132, 0.798507, 1.67568", \
            "0.0642159, 0.0821266, 0.121551, 0.207581, 0.394133, 0.798511, 1.67568", \
            "0.0697867, 0.0865842, 0.124093, 0.207893, 0.394132, 0.79851, 1.67568", \
            "0.0769236, 0.0934587, 0.129438, 0.210936, 0.394184, 0.798509, 1.67568", \
            "0.0911487, 0.108695, 0.145976, 0.223534, 0.39958, 0.79851, 1.67568", \
            "0.106599, 0.124443, 0.162251, 0.241327, 0.41064, 0.800605, 1.67568", \
            "0.143873, 0.162605, 0.201733, 0.282267, 0.449486, 0.819838, 1.67603", \
            "0.181088, 0.200746, 0.241514, 0.324066, 0.492921, 0.851749, 1.6857" \
          );
        }
        fall_transition ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0112833, 0.0143421, 0.0205221, 0.0329748, 0.0586514, 0.11336, 0.232014", \
            "0.0119239, 0.014496, 0.0201711, 0.0326146, 0.0584844, 0.113313, 0.232009", \
            "0.0177707, 0.0200435, 0.0242194, 0.0342283, 0.0582637, 0.113228, 0.232004", \
            "0.0286258, 0.0319411, 0.0379276, 0.0481864, 0.066922, 0.114853, 0.231977", \
            "0.0386409, 0.0429296, 0.0506243, 0.0636459, 0.0848781, 0.125692, 0.233032", \
            "0.0474119, 0.0525459, 0.0617147, 0.0771161, 0.101943, 0.142097, 0.239996", \
            "0.0651248, 0.071924, 0.084013, 0.104099, 0.135946, 0.185421, 0.270635", \
            "0.0807886, 0.0890279, 0.103645, 0.127775, 0.165625, 0.223677, 0.313034", \
            "0.112564, 0.123666, 0.143303, 0.175435, 0.225069, 0.29979, 0.412275", \
            "0.140788, 0.154401, 0.178441, 0.217538, 0.277338, 0.366293, 0.498532" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0792121, 0.0939939, 0.125044, 0.190431, 0.329861, 0.630357, 1.28109", \
            "0.0824474, 0.0970055, 0.127951, 0.193674, 0.333775, 0.634867, 1.28602", \
            "0.0937701, 0.108054, 0.138569, 0.203953, 0.344288, 0.646099, 1.29788", \
            "0.119947, 0.134243, 0.164483, 0.229334, 0.369161, 0.671095, 1.32358", \
            "0.145089, 0.161995, 0.194152, 0.258938, 0.398444, 0.700079, 1.35272", \
            "0.166882, 0.185428, 0.221467, 0.288627, 0.428064, 0.729494, 1.38207", \
            "0.209249, 0.232564, 0.275617, 0.353497, 0.496657, 0.798033, 1.4504", \
            "0.244265, 0.272137, 0.322771, 0.410645, 0.565191, 0.866956, 1.51928", \
            "0.313189, 0.349085, 0.41438, 0.52516, 0.707914, 1.02593, 1.67871", \
            "0.377325, 0.418622, 0.494476, 0.624206, 0.83446, 1.1828, 1.83888" \
          );
        }
        cell_fall ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.015591, 0.0178507, 0.0224522, 0.0318687, 0.0515537, 0.0935602, 0.184175", \
            "0.0206333, 0.0228062, 0.0273601, 0.036783, 0.0564916, 0.0985155, 0.189141", \
            "0.0298529, 0.0329034, 0.0385095, 0.0482512, 0.0679189, 0.109956, 0.20059", \
            "0.0411219, 0.045898, 0.0546998, 0.0698059, 0.0942462, 0.136484, 0.227055", \
            "0.0478846, 0.0541668, 0.0657841, 0.0857309, 0.117812, 0.167332, 0.257695", \
            "0.0515663, 0.0590946, 0.0730607, 0.0970797, 0.135629, 0.194777, 0.288473", \
            "0.0539262, 0.0638322, 0.0822683, 0.114078, 0.165108, 0.242881, 0.35866", \
            "0.0513887, 0.0632946, 0.0854781, 0.123802, 0.185325, 0.278842, 0.417226", \
            "0.0356783, 0.051435, 0.0808191, 0.131642, 0.213265, 0.337108, 0.519123", \
            "0.0121019, 0.0310748, 0.0665167, 0.127846, 0.226372, 0.375765, 0.594685" \
          );
        }
        rise_transition ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0632556, 0.0816013, 0.121398, 0.207569, 0.394132, 0.798509, 1.67568", \
            "0.0633138, 0.0816323, 0.121407, 0.207571, 0.394131, 0.798511, 1.67568", \
            "0.0633798, 0.0816729, 0.12142, 0.207572, 0.394132, 0.798507, 1.67568", \
            "0.0666, 0.0834911, 0.121869, 0.207605, 0.394131, 0.798509, 1.67568", \
            "0.0762744, 0.0918222, 0.12753, 0.208646, 0.394135, 0.798509, 1.67568", \
            "0.0865324, 0.103056, 0.136002, 0.213982, 0.394253, 0.798508, 1.67568", \
            "0.107613, 0.125216, 0.16124, 0.232806, 0.402224, 0.798515, 1.67568", \
            "0.128914, 0.147525, 0.184823, 0.259348, 0.417496, 0.800708, 1.67568", \
            "0.172963, 0.194389, 0.236477, 0.316349, 0.471361, 0.824785, 1.6757", \
            "0.209777, 0.233853, 0.281299, 0.369292, 0.53207, 0.866675, 1.68481" \
          );
        }
        fall_transition ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.00996517, 0.0125265, 0.0179689, 0.0296107, 0.0548122, 0.109582, 0.228498", \
            "0.0102861, 0.0126359, 0.0178626, 0.0295697, 0.0548091, 0.109582, 0.228498", \
            "0.0153259, 0.0176326, 0.021854, 0.031469, 0.0549428, 0.109582, 0.228499", \
            "0.02515, 0.0285922, 0.0348378, 0.0455317, 0.0643187, 0.111686, 0.228499", \
            "0.0346566, 0.0391433, 0.0471851, 0.0607258, 0.0825813, 0.123123, 0.229812", \
            "0.0431049, 0.0485077, 0.0581096, 0.0740867, 0.0995547, 0.140048, 0.237133", \
            "0.0602829, 0.067511, 0.0802238, 0.101024, 0.133525, 0.183553, 0.268499", \
            "0.0755522, 0.0843625, 0.0997765, 0.124747, 0.163267, 0.221806, 0.311498", \
            "0.10671, 0.118675, 0.139442, 0.172648, 0.222987, 0.29805, 0.410767", \
            "0.134562, 0.149294, 0.174747, 0.2151, 0.275604, 0.364765, 0.497069" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0496547, 0.0647146, 0.0962221, 0.162061, 0.30179, 0.602446, 1.25326", \
            "0.0521449, 0.0668187, 0.0981672, 0.164426, 0.304999, 0.606417, 1.25773", \
            "0.062776, 0.0767619, 0.107417, 0.173236, 0.314101, 0.616375, 1.26848", \
            "0.0911731, 0.104941, 0.133884, 0.198708, 0.338817, 0.641195, 1.2941", \
            "0.117199, 0.134841, 0.167031, 0.23028, 0.369575, 0.67136, 1.32435", \
            "0.138944, 0.159682, 0.197198, 0.262685, 0.401229, 0.70237, 1.35507", \
            "0.180891, 0.207285, 0.254972, 0.335843, 0.47571, 0.775419, 1.42707", \
            "0.216988, 0.24767, 0.303447, 0.398013, 0.551472, 0.849656, 1.50014", \
            "0.290287, 0.327982, 0.397593, 0.517132, 0.710302, 1.02299, 1.67057", \
            "0.357101, 0.399795, 0.479387, 0.617996, 0.843681, 1.19781, 1.84316" \
          );
        }
        cell_fall ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0124813, 0.014578, 0.0188944, 0.0279396, 0.0472563, 0.0889644, 0.179353", \
            "0.017036, 0.019428, 0.0237967, 0.0329234, 0.0523167, 0.0940738, 0.184491", \
            "0.0231254, 0.0269726, 0.0336307, 0.0443892, 0.0638163, 0.105619, 0.196069", \
            "0.029166, 0.0353654, 0.0461037, 0.0633026, 0.0895556, 0.132181, 0.222587", \
            "0.0312038, 0.0394538, 0.0537713, 0.0766934, 0.111401, 0.162885, 0.253229", \
            "0.0308523, 0.0408181, 0.0581198, 0.0858448, 0.127714, 0.189358, 0.284", \
            "0.025363, 0.0386283, 0.0616363, 0.0985297, 0.154196, 0.235519, 0.353721", \
            "0.0161649, 0.0322209, 0.0600308, 0.104588, 0.171822, 0.269783, 0.411221", \
            "-0.0124431, 0.00897118, 0.0460347, 0.105324, 0.194703, 0.324679, 0.510994", \
            "-0.0469124, -0.0210504, 0.0237649, 0.0954676, 0.203482, 0.360418, 0.584694" \
          );
        }
        rise_transition ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0618498, 0.0808549, 0.121194, 0.207555, 0.394132, 0.798511, 1.67568", \
            "0.06111, 0.0803989, 0.121057, 0.207547, 0.39413, 0.798511, 1.67568", \
            "0.0594413, 0.0790145, 0.120555, 0.207507, 0.394132, 0.798508, 1.67568", \
            "0.0673968, 0.083344, 0.120394, 0.206926, 0.39413, 0.798508, 1.67568", \
            "0.0816468, 0.0968219, 0.129295, 0.207994, 0.394074, 0.798511, 1.67568", \
            "0.090009, 0.109774, 0.142754, 0.21524, 0.393455, 0.798509, 1.67568", \
            "0.110912, 0.132718, 0.173477, 0.243623, 0.403646, 0.798493, 1.67567", \
            "0.129587, 0.154126, 0.199048, 0.278387, 0.426165, 0.799909, 1.67568", \
            "0.165325, 0.19561, 0.2505, 0.344077, 0.500463, 0.833555, 1.67566", \
            "0.195704, 0.230214, 0.293592, 0.401277, 0.577264, 0.893414, 1.68535" \
          );
        }
        fall_transition ("del_1_10_7") {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2024, 0.282311, 0.4665, 0.650743, 1.075, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.00662127, 0.00908962, 0.0144498, 0.0260836, 0.0513294, 0.106111, 0.224983", \
            "0.00815782, 0.0100544, 0.0147573, 0.0260833, 0.0513293, 0.106111, 0.224983", \
            "0.0133709, 0.0157909, 0.020243, 0.0290048, 0.0517144, 0.106111, 0.224983", \
            "0.0229698, 0.0265944, 0.0330376, 0.0439437, 0.0623797, 0.108687, 0.224984", \
            "0.0323864, 0.0371319, 0.0454091, 0.0591105, 0.0811351, 0.120871, 0.226537", \
            "0.0408545, 0.046562, 0.0564251, 0.0725269, 0.0980762, 0.138458, 0.234247", \
            "0.0583446, 0.0659104, 0.0788743, 0.0996998, 0.132105, 0.182137, 0.266413", \
            "0.0741234, 0.083266, 0.0988572, 0.123728, 0.161992, 0.220381, 0.310098", \
            "0.106979, 0.119163, 0.139836, 0.172519, 0.222174, 0.296738, 0.409308", \
            "0.137031, 0.151773, 0.176775, 0.216095, 0.275397, 0.363679, 0.495605" \
          );
        }
      }
    }
  }
}
