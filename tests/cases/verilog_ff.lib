library (verilog_ff) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (case_dff) {
    area : 40.32;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.31"); }
        cell_fall (scalar) { values ("0.32"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.33"); }
        cell_fall (scalar) { values ("0.34"); }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      min_pulse_width_low : 0.15;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.07"); }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}
