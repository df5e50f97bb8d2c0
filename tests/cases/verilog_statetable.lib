library (verilog_statetable) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (case_state) {
    area : 20.16;
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "D";
    }
    statetable ("D GATE", "IQ") {
      table : "- L : - : N, \
               L H : - : L, \
               H H : - : H";
    }
  }
}
