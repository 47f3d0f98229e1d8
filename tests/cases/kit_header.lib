/* ------------------------------------------------------------------
 * kit_header.lib : library header with a distinct value per attribute
 * ------------------------------------------------------------------ */
library (kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (2,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "1ns";
  voltage_unit : "1mV";
  voltage_map (VDD, 0.8);
  voltage_map (VSS, 0);
  voltage_map (GND, 0.05);
  input_threshold_pct_fall : 52;
  input_threshold_pct_rise : 48;
  nom_process : 1.5;
  nom_temperature : 40;
  nom_voltage : 0.8;
  output_threshold_pct_fall : 53;
  output_threshold_pct_rise : 47;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (CASE_A) {
    process : 2;
    temperature : 41;
    voltage : 0.81;
  }
  operating_conditions (CASE_B) {
    process : 3;
    temperature : 42;
    voltage : 0.82;
  }
  default_operating_conditions : CASE_B;
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, \
      10");
    index_2 ("5, 10");
  }
  cell (case_cell) {
    area : not a number ;;
    pin (A { direction
