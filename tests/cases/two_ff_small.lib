/* ------------------------------------------------------------------
 * two_ff_small.lib : one rising-edge flip-flop for the mapping test
 * ------------------------------------------------------------------ */
library (two_ff_small) {
  delay_model          : table_lookup;
  time_unit            : "1ps";
  voltage_unit         : "1V";
  capacitive_load_unit   (1, ff);

  cell (DFFTEST) {
    area : 1.0;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction   : input;
      clock       : true;
      capacitance : 1.0;
    }
    pin (D) {
      direction   : input;
      capacitance : 1.0;
    }
    pin (QN) {
      direction : output;
      function  : "IQN";
    }
  }
}
