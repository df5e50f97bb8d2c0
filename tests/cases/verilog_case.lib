/* Every table entry is its base plus 0.01 per row and 0.001 per column. */
library (verilog_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;

  // slew first, load first
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
    index_2 ("0.001, 0.005, 0.018, 0.06, 0.2");
  }
  lu_table_template (load_first_5x5) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.002, 0.0105, 0.03, 0.06");
    index_2 ("0.003, 0.01, 0.03, 0.25, 1");
  }

  // constrained first, related first
  lu_table_template (constraint_5x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
    index_2 ("0.05, 0.09, 0.4, 0.8, 1.6");
  }
  lu_table_template (related_first_5x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.09, 0.4, 0.8, 1.6");
    index_2 ("0.01, 0.032, 0.1, 0.32, 1");
  }
  lu_table_template (width_5) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.032, 0.1, 0.32, 1");
  }

  cell (case_latch) {
    area : 30.24;
    cell_footprint : "dlhq";
    cell_leakage_power : 350.5;
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204", \
            "0.210, 0.211, 0.212, 0.213, 0.214", \
            "0.220, 0.221, 0.222, 0.223, 0.224", \
            "0.230, 0.231, 0.232, 0.233, 0.234", \
            "0.240, 0.241, 0.242, 0.243, 0.244" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.020, 0.021, 0.022, 0.023, 0.024", \
            "0.030, 0.031, 0.032, 0.033, 0.034", \
            "0.040, 0.041, 0.042, 0.043, 0.044", \
            "0.050, 0.051, 0.052, 0.053, 0.054", \
            "0.060, 0.061, 0.062, 0.063, 0.064" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.300, 0.301, 0.302, 0.303, 0.304", \
            "0.310, 0.311, 0.312, 0.313, 0.314", \
            "0.320, 0.321, 0.322, 0.323, 0.324", \
            "0.330, 0.331, 0.332, 0.333, 0.334", \
            "0.340, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.030, 0.031, 0.032, 0.033, 0.034", \
            "0.040, 0.041, 0.042, 0.043, 0.044", \
            "0.050, 0.051, 0.052, 0.053, 0.054", \
            "0.060, 0.061, 0.062, 0.063, 0.064", \
            "0.070, 0.071, 0.072, 0.073, 0.074" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (load_first_5x5) {
          values ( \
            "0.400, 0.401, 0.402, 0.403, 0.404", \
            "0.410, 0.411, 0.412, 0.413, 0.414", \
            "0.420, 0.421, 0.422, 0.423, 0.424", \
            "0.430, 0.431, 0.432, 0.433, 0.434", \
            "0.440, 0.441, 0.442, 0.443, 0.444" \
          );
        }
        rise_transition (load_first_5x5) {
          values ( \
            "0.040, 0.041, 0.042, 0.043, 0.044", \
            "0.050, 0.051, 0.052, 0.053, 0.054", \
            "0.060, 0.061, 0.062, 0.063, 0.064", \
            "0.070, 0.071, 0.072, 0.073, 0.074", \
            "0.080, 0.081, 0.082, 0.083, 0.084" \
          );
        }
        cell_fall (load_first_5x5) {
          values ( \
            "0.500, 0.501, 0.502, 0.503, 0.504", \
            "0.510, 0.511, 0.512, 0.513, 0.514", \
            "0.520, 0.521, 0.522, 0.523, 0.524", \
            "0.530, 0.531, 0.532, 0.533, 0.534", \
            "0.540, 0.541, 0.542, 0.543, 0.544" \
          );
        }
        fall_transition (load_first_5x5) {
          values ( \
            "0.050, 0.051, 0.052, 0.053, 0.054", \
            "0.060, 0.061, 0.062, 0.063, 0.064", \
            "0.070, 0.071, 0.072, 0.073, 0.074", \
            "0.080, 0.081, 0.082, 0.083, 0.084", \
            "0.090, 0.091, 0.092, 0.093, 0.094" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          values ( \
            "0.060, 0.061, 0.062, 0.063, 0.064", \
            "0.070, 0.071, 0.072, 0.073, 0.074", \
            "0.080, 0.081, 0.082, 0.083, 0.084", \
            "0.090, 0.091, 0.092, 0.093, 0.094", \
            "0.100, 0.101, 0.102, 0.103, 0.104" \
          );
        }
        fall_constraint (related_first_5x5) {
          values ( \
            "0.070, 0.071, 0.072, 0.073, 0.074", \
            "0.080, 0.081, 0.082, 0.083, 0.084", \
            "0.090, 0.091, 0.092, 0.093, 0.094", \
            "0.100, 0.101, 0.102, 0.103, 0.104", \
            "0.110, 0.111, 0.112, 0.113, 0.114" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (related_first_5x5) {
          values ( \
            "-0.050, -0.049, -0.048, -0.047, -0.046", \
            "-0.040, -0.039, -0.038, -0.037, -0.036", \
            "-0.030, -0.029, -0.028, -0.027, -0.026", \
            "-0.020, -0.019, -0.018, -0.017, -0.016", \
            "-0.010, -0.009, -0.008, -0.007, -0.006" \
          );
        }
        fall_constraint (constraint_5x5) {
          values ( \
            "-0.040, -0.039, -0.038, -0.037, -0.036", \
            "-0.030, -0.029, -0.028, -0.027, -0.026", \
            "-0.020, -0.019, -0.018, -0.017, -0.016", \
            "-0.010, -0.009, -0.008, -0.007, -0.006", \
            "0.000, 0.001, 0.002, 0.003, 0.004" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_5) {
          values ( \
            "0.200, 0.201, 0.202, 0.203, 0.204" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }

  cell (case_inv) {
    area : 5.44;
    cell_footprint : "inv";
    cell_leakage_power : 40.1;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_first_5x5) {
          values ( \
            "0.600, 0.601, 0.602, 0.603, 0.604", \
            "0.610, 0.611, 0.612, 0.613, 0.614", \
            "0.620, 0.621, 0.622, 0.623, 0.624", \
            "0.630, 0.631, 0.632, 0.633, 0.634", \
            "0.640, 0.641, 0.642, 0.643, 0.644" \
          );
        }
        cell_fall (delay_5x5) {
          index_2 ("0.0005, 0.001, 0.002, 0.0105, 0.03");
          values ( \
            "0.700, 0.701, 0.702, 0.703, 0.704", \
            "0.710, 0.711, 0.712, 0.713, 0.714", \
            "0.720, 0.721, 0.722, 0.723, 0.724", \
            "0.730, 0.731, 0.732, 0.733, 0.734", \
            "0.740, 0.741, 0.742, 0.743, 0.744" \
          );
        }
      }
    }
  }

  cell (case_fill) {
    area : 3.6288;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
