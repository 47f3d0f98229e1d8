/* seq_function.lib : the pipeline's flip-flop, no tables */
library (seq_function) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.29;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; capacitance : 0.5; clock : true; }
    pin (D)   { direction : input; capacitance : 0.6; }
    pin (QN)  { direction : output; function : "IQN"; }
  }
}
