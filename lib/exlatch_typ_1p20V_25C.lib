library (exlatch_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (exlatch_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : exlatch_typ_1p20V_25C;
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
    cell_leakage_power : 419.149;
    leakage_power () {
      value : 411.057;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 485.586;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 472.385;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 375.294;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 403.169;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 367.406;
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
            "0.20067, 0.208054, 0.225586, 0.265826, 0.38235", \
            "0.210609, 0.217993, 0.23553, 0.275771, 0.392296", \
            "0.243435, 0.250878, 0.268421, 0.308663, 0.425181", \
            "0.35505, 0.362441, 0.38005, 0.420327, 0.536761", \
            "0.662665, 0.670131, 0.687764, 0.728107, 0.844448" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0411685, 0.0449524, 0.0554598, 0.0947324, 0.254571", \
            "0.0411851, 0.0449686, 0.0554679, 0.0947367, 0.254572", \
            "0.0412133, 0.0449157, 0.055527, 0.0947546, 0.25457", \
            "0.0413907, 0.0451717, 0.0555882, 0.094803, 0.254586", \
            "0.0425418, 0.0460323, 0.0562898, 0.095172, 0.254732" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.346473, 0.352573, 0.367594, 0.402963, 0.498521", \
            "0.356158, 0.362252, 0.377274, 0.412644, 0.508201", \
            "0.390519, 0.396602, 0.411624, 0.446992, 0.542539", \
            "0.518032, 0.524159, 0.539162, 0.574503, 0.670008", \
            "0.925434, 0.931522, 0.946542, 0.981929, 1.07743" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0322428, 0.0357461, 0.0458197, 0.0779842, 0.194298", \
            "0.0322475, 0.0357688, 0.0458417, 0.0779934, 0.194302", \
            "0.0322214, 0.0357985, 0.0458719, 0.0780017, 0.194308", \
            "0.03223, 0.0356584, 0.0457849, 0.0779809, 0.194291", \
            "0.0322851, 0.0357842, 0.0458722, 0.0779632, 0.194302" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.237223, 0.243741, 0.259742, 0.299149, 0.416449", \
            "0.247046, 0.25356, 0.269566, 0.308973, 0.426271", \
            "0.277673, 0.2842, 0.300187, 0.339599, 0.456896", \
            "0.362945, 0.369473, 0.385486, 0.424922, 0.542219", \
            "0.516322, 0.522892, 0.539036, 0.578531, 0.695819" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0336147, 0.0375569, 0.0491798, 0.0917682, 0.254243", \
            "0.0336349, 0.0375605, 0.0491793, 0.0917746, 0.254243", \
            "0.0336556, 0.0376035, 0.0491732, 0.0917553, 0.254243", \
            "0.0336484, 0.0375989, 0.0492465, 0.0917948, 0.254246", \
            "0.0341775, 0.0380395, 0.0496442, 0.0919645, 0.254253" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.246642, 0.252772, 0.267947, 0.303959, 0.400719", \
            "0.256472, 0.262598, 0.277774, 0.313788, 0.410547", \
            "0.287168, 0.293308, 0.30848, 0.344485, 0.441243", \
            "0.373522, 0.379643, 0.394798, 0.430782, 0.527526", \
            "0.527001, 0.533107, 0.548229, 0.58416, 0.680864" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0317357, 0.03523, 0.0452179, 0.0773473, 0.194024", \
            "0.0317443, 0.0352468, 0.0452349, 0.0773463, 0.194021", \
            "0.0317327, 0.0351564, 0.0451681, 0.0773439, 0.194029", \
            "0.0317417, 0.0352052, 0.0452606, 0.0773116, 0.19403", \
            "0.0314097, 0.0348777, 0.044951, 0.0772647, 0.194009" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          values ( \
            "0.0449185, 0.0448631, 0.0447536, 0.0445988, 0.0445129", \
            "0.0448033, 0.0447479, 0.0446382, 0.044483, 0.0443971", \
            "0.0454077, 0.045352, 0.0452409, 0.0450829, 0.0449922", \
            "0.0510107, 0.0509551, 0.0508457, 0.0506889, 0.0505729", \
            "0.0701792, 0.0701159, 0.06999, 0.0698056, 0.0696258" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0673251, 0.0672933, 0.0672263, 0.0670662, 0.0667995", \
            "0.0672863, 0.0672544, 0.067187, 0.0670266, 0.0667595", \
            "0.0685658, 0.0685339, 0.0684667, 0.0683054, 0.0680344", \
            "0.0771663, 0.0771347, 0.0770674, 0.0769046, 0.0766199", \
            "0.110446, 0.110413, 0.110346, 0.110192, 0.109908" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_5x5) {
          values ( \
            "0.0453934, 0.0453813, 0.0453827, 0.0454747, 0.0456886", \
            "0.0452699, 0.0452578, 0.0452592, 0.0453512, 0.0455649", \
            "0.0450885, 0.0450763, 0.0450775, 0.0451694, 0.0453831", \
            "0.0456856, 0.0456734, 0.0456744, 0.0457663, 0.0459803", \
            "0.0488975, 0.0488842, 0.0488822, 0.0489663, 0.0491746" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0419051, 0.0418877, 0.0418797, 0.0419679, 0.0421797", \
            "0.0417895, 0.041772, 0.041764, 0.0418521, 0.0420638", \
            "0.0416588, 0.0416414, 0.0416335, 0.0417214, 0.041933", \
            "0.0426196, 0.0426025, 0.042596, 0.042682, 0.0428898", \
            "0.0461959, 0.0461812, 0.0461789, 0.0462626, 0.0464608" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1;
      capacitance : 0.00368141;
      rise_capacitance : 0.00368128;
      fall_capacitance : 0.00368153;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          values ( \
            "-0.0664062, -0.0556641, -0.0234375, 0.0527344, 0.169922", \
            "-0.0771484, -0.0664062, -0.0332031, 0.0419922, 0.160156", \
            "-0.109375, -0.0986328, -0.0673828, 0.00976562, 0.12793", \
            "-0.222656, -0.212891, -0.183594, -0.105469, 0.0195312", \
            "-0.526367, -0.517578, -0.490234, -0.420898, -0.293945" \
          );
        }
        fall_constraint (constraint_5x5) {
          values ( \
            "-0.22168, -0.210938, -0.183594, -0.116211, -0.0175781", \
            "-0.231445, -0.220703, -0.193359, -0.125977, -0.0273438", \
            "-0.265625, -0.254883, -0.227539, -0.160156, -0.0615234", \
            "-0.392578, -0.382812, -0.355469, -0.287109, -0.18457", \
            "-0.800781, -0.790039, -0.762695, -0.694336, -0.579102" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          values ( \
            "0.131592, 0.135864, 0.141968, 0.140747, 0.140747", \
            "0.14502, 0.148071, 0.152344, 0.149902, 0.149902", \
            "0.200562, 0.201172, 0.201172, 0.199341, 0.199341", \
            "0.241455, 0.231689, 0.204224, 0.132202, 0.0125732", \
            "0.538086, 0.52832, 0.502686, 0.436768, 0.313477" \
          );
        }
        fall_constraint (constraint_5x5) {
          values ( \
            "0.279907, 0.271362, 0.264038, 0.221313, 0.14563", \
            "0.287231, 0.279297, 0.268921, 0.234131, 0.154785", \
            "0.320801, 0.314697, 0.304321, 0.294556, 0.201172", \
            "0.526489, 0.525879, 0.5271, 0.526489, 0.508179", \
            "0.813965, 0.803589, 0.776733, 0.715698, 0.607056" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_5) {
          values ( \
            "0.0134895, 0.0133174, 0.0129795, 0.0130186, 0.014917" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.0242355, 0.0240572, 0.0237717, 0.0238505, 0.0258022" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_5) {
          values ( \
            "0.0205031, 0.0203301, 0.0199851, 0.0200196, 0.0219153" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.0172571, 0.0170775, 0.0167844, 0.0168564, 0.0188048" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 1;
      capacitance : 0.00326237;
      rise_capacitance : 0.00326229;
      fall_capacitance : 0.00326246;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_5) {
          values ( \
            "0.12207, 0.125, 0.15918, 0.272461, 0.458008" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          values ( \
            "0.0137155, 0.013596, 0.0134163, 0.0134952, 0.0147813" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.0140173, 0.0138842, 0.0137126, 0.0138137, 0.0151233" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          values ( \
            "0.0122576, 0.0121403, 0.011959, 0.0120351, 0.0133223" \
          );
        }
        fall_power (passive_5) {
          values ( \
            "0.0154647, 0.0153333, 0.0151597, 0.0152589, 0.0165714" \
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
