/* comb_functions.lib : functions and areas of the path's gates, no tables */
library (comb_functions) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (INVx1_ASAP7_75t_R) {
    area : 0.044;
    pin (A) { direction : input; capacitance : 0.6; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.066;
    pin (A) { direction : input; capacitance : 0.5; }
    pin (B) { direction : input; capacitance : 0.5; }
    pin (Y) { direction : output; function : "!(A & B)"; }
  }
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.066;
    pin (A) { direction : input; capacitance : 0.4; }
    pin (B) { direction : input; capacitance : 0.4; }
    pin (Y) { direction : output; function : "!(A | B)"; }
  }
  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.131;
    pin (A) { direction : input; capacitance : 0.8; }
    pin (B) { direction : input; capacitance : 0.8; }
    pin (Y) { direction : output; function : "(A ^ B)"; }
  }
}
