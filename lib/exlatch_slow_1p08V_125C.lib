library (exlatch_slow_1p08V_125C) {
  comment : "Exlatch cells, characterised by exlatch/characterize on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.004;
  default_input_pin_cap : 0.004;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.06;
  default_max_fanout : 8;
  default_max_transition : 1;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (exlatch_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : exlatch_slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
    index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
    index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
  }
  lu_table_template (constraint_5x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
    index_2 ("0.01, 0.032, 0.1, 0.32, 1");
  }
  lu_table_template (width_5) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
  }
  cell (exl_tap_1) {
    area : 3.6288;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (exl_fill_1) {
    area : 3.6288;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (exl_fill_2) {
    area : 7.2576;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (exl_fill_4) {
    area : 14.5152;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (exl_fill_8) {
    area : 29.0304;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (exl_dicelat_1) {
    area : 90.72;
    cell_footprint : "dicelat";
    cell_leakage_power : 2282.79;
    leakage_power () {
      value : 2615.02;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 2173.28;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 3062.16;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 1717.55;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 2513.1;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 1615.63;
      when : "D&GATE&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.06;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.336759, 0.348687, 0.376671, 0.44026, 0.62293", \
            "0.346707, 0.358634, 0.386619, 0.450208, 0.632879", \
            "0.379317, 0.391208, 0.419246, 0.482834, 0.665501", \
            "0.494457, 0.506384, 0.534482, 0.598117, 0.780724", \
            "0.844863, 0.856667, 0.884456, 0.947834, 1.13015" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0677129, 0.0729922, 0.088503, 0.148216, 0.394415", \
            "0.0677139, 0.0729915, 0.0885057, 0.148216, 0.394415", \
            "0.0677827, 0.0730787, 0.0885275, 0.148272, 0.394419", \
            "0.0680088, 0.0733046, 0.0887146, 0.148373, 0.394432", \
            "0.0674571, 0.0726244, 0.0880169, 0.147987, 0.394404" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.529183, 0.53899, 0.563172, 0.620599, 0.778817", \
            "0.538835, 0.548643, 0.572828, 0.630258, 0.788476", \
            "0.572002, 0.581818, 0.606018, 0.663444, 0.821655", \
            "0.69492, 0.704737, 0.72893, 0.786337, 0.9445", \
            "1.09869, 1.10851, 1.13271, 1.19013, 1.34823" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0524807, 0.0580307, 0.074286, 0.12714, 0.321004", \
            "0.0524787, 0.0580232, 0.0742938, 0.127145, 0.321002", \
            "0.0525104, 0.0580099, 0.0742674, 0.127139, 0.321004", \
            "0.0525074, 0.0580658, 0.0742593, 0.12714, 0.321013", \
            "0.052539, 0.0580359, 0.0742901, 0.127144, 0.321014" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.392233, 0.402689, 0.428263, 0.490535, 0.674361", \
            "0.402301, 0.412757, 0.43833, 0.500601, 0.684428", \
            "0.43365, 0.444109, 0.469666, 0.531934, 0.715762", \
            "0.534831, 0.54528, 0.570855, 0.633134, 0.816968", \
            "0.755501, 0.766017, 0.791707, 0.854073, 1.0379" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.054666, 0.0604301, 0.0782995, 0.143421, 0.393879", \
            "0.0546662, 0.0604366, 0.0783003, 0.143419, 0.393878", \
            "0.054619, 0.0605119, 0.0782752, 0.143412, 0.393874", \
            "0.0545654, 0.0605368, 0.078286, 0.143433, 0.393869", \
            "0.0550332, 0.0609161, 0.0786067, 0.143568, 0.393884" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.4024, 0.412265, 0.43674, 0.495282, 0.655536", \
            "0.412471, 0.422337, 0.446811, 0.505352, 0.665606", \
            "0.443865, 0.453724, 0.478187, 0.536723, 0.696976", \
            "0.545723, 0.555588, 0.580062, 0.638587, 0.798832", \
            "0.768662, 0.778501, 0.802932, 0.861405, 1.02161" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0517567, 0.0572784, 0.0733934, 0.126119, 0.320625", \
            "0.0517564, 0.0572789, 0.073394, 0.126117, 0.320625", \
            "0.0517576, 0.0572608, 0.0733738, 0.126098, 0.320616", \
            "0.0517553, 0.0572474, 0.0733395, 0.126122, 0.320622", \
            "0.0514667, 0.0570092, 0.0731375, 0.126071, 0.320632" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          values ( \
            "0.0359904, 0.0359517, 0.035872, 0.0357525, 0.035681", \
            "0.0358823, 0.0358436, 0.0357639, 0.0356442, 0.0355729", \
            "0.0359799, 0.0359411, 0.0358611, 0.0357406, 0.0356681", \
            "0.0379971, 0.037958, 0.0378775, 0.0377552, 0.0376718", \
            "0.0477559, 0.0477166, 0.0476361, 0.0475126, 0.0473929" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0500477, 0.050027, 0.0499777, 0.0498424, 0.0496219", \
            "0.0499474, 0.0499266, 0.0498771, 0.0497417, 0.0495212", \
            "0.0502295, 0.0502087, 0.050159, 0.0500229, 0.049801", \
            "0.0532833, 0.0532625, 0.0532128, 0.0530751, 0.052845", \
            "0.0672594, 0.0672384, 0.0671879, 0.0670515, 0.0668115" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_5x5) {
          values ( \
            "0.0357965, 0.0357937, 0.0358067, 0.0358891, 0.0360533", \
            "0.0357233, 0.0357205, 0.0357334, 0.0358159, 0.0359799", \
            "0.035593, 0.0355903, 0.0356032, 0.0356856, 0.0358496", \
            "0.0355627, 0.0355599, 0.0355728, 0.0356554, 0.03582", \
            "0.0369314, 0.0369282, 0.0369401, 0.0370204, 0.0371837" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0327874, 0.0327785, 0.0327793, 0.032853, 0.0330195", \
            "0.0327167, 0.0327078, 0.0327086, 0.0327822, 0.0329487", \
            "0.0326014, 0.0325925, 0.0325934, 0.0326669, 0.0328334", \
            "0.0327047, 0.0326959, 0.0326969, 0.0327697, 0.0329353", \
            "0.0344688, 0.0344612, 0.0344647, 0.034535, 0.0347061" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00356294;
      rise_capacitance : 0.00356282;
      fall_capacitance : 0.00356306;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          values ( \
            "-0.116211, -0.104492, -0.0683594, 0.0292969, 0.212891", \
            "-0.125977, -0.114258, -0.078125, 0.0195312, 0.203125", \
            "-0.15918, -0.147461, -0.111328, -0.0136719, 0.169922", \
            "-0.273438, -0.262695, -0.230469, -0.131836, 0.0566406", \
            "-0.624023, -0.614258, -0.584961, -0.493164, -0.297852" \
          );
        }
        fall_constraint (constraint_5x5) {
          values ( \
            "-0.329102, -0.317383, -0.286133, -0.201172, -0.0537109", \
            "-0.337891, -0.327148, -0.295898, -0.211914, -0.0644531", \
            "-0.371094, -0.360352, -0.329102, -0.245117, -0.0966797", \
            "-0.494141, -0.483398, -0.452148, -0.367188, -0.216797", \
            "-0.898438, -0.886719, -0.856445, -0.771484, -0.608398" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          values ( \
            "0.271362, 0.273193, 0.274414, 0.270752, 0.269531", \
            "0.279297, 0.281128, 0.281738, 0.278076, 0.276855", \
            "0.320801, 0.321411, 0.320801, 0.317749, 0.317139", \
            "0.522827, 0.522217, 0.520996, 0.521606, 0.524048", \
            "0.652832, 0.642456, 0.61438, 0.528931, 0.349487" \
          );
        }
        fall_constraint (constraint_5x5) {
          values ( \
            "0.436768, 0.430664, 0.424561, 0.398926, 0.26709", \
            "0.442871, 0.435547, 0.428833, 0.415405, 0.279297", \
            "0.473389, 0.467285, 0.455688, 0.455078, 0.330566", \
            "0.644897, 0.641846, 0.638184, 0.638184, 0.583862", \
            "0.945801, 0.932983, 0.901855, 0.831055, 0.707764" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_5) {
          values ( \
            "0.011104, 0.0110104, 0.0107991, 0.0105675, 0.0110706" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.0196735, 0.0195723, 0.019377, 0.0191553, 0.019613" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_5) {
          values ( \
            "0.0167836, 0.0166908, 0.0164761, 0.0162396, 0.0167393" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.0140207, 0.0139198, 0.0137208, 0.0134928, 0.0139469" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 1;
      capacitance : 0.00318226;
      rise_capacitance : 0.00318218;
      fall_capacitance : 0.00318233;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_5) {
          values ( \
            "0.204102, 0.205078, 0.225586, 0.37207, 0.647461" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          values ( \
            "0.0110763, 0.0110058, 0.0108802, 0.0107671, 0.0111209" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.0113036, 0.0112271, 0.0110988, 0.0109911, 0.0113255" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          values ( \
            "0.00989671, 0.00982786, 0.00970271, 0.00958722, 0.00994019" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.012478, 0.0124028, 0.0122743, 0.0121637, 0.0124985" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
