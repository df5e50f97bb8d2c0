library (verilog_icg) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (case_gate) {
    area : 20.16;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L, \
               L H : - : H, \
               H - : - : N";
    }
    pin (CLK) {
      direction : input;
      clock_gate_clock_pin : true;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
    }
  }
}
