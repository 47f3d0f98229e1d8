library (utcorr_seq_tt) {
  /*
    utcorr_seq_tt: contour variant of the utcorr sequential cells
    pushout fraction f 0.1000, glitch bound g 0.0700 V
    point policy diagonal: equal margins over the independent values (s - s_ind = h - h_ind)
    contour capturing a one: setup to rise_constraint, hold to fall_constraint
    contour capturing a zero: setup to fall_constraint, hold to rise_constraint
    DFFHQNx2_ASAP7_75t_R: run ci-20261221T063822Z, command utcorr --config configs/ci.toml run
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour rise: point setup 11.1610 hold 12.8892, independent setup 9.6055 hold 11.3337 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour fall: point setup 13.1399 hold 6.6314, independent setup 2.3401 hold -4.1684 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour rise: point setup 7.9706 hold 16.8480, independent setup 6.8855 hold 15.7628 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour fall: point setup 9.2859 hold 10.0541, independent setup -2.4256 hold -1.6573 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour rise: point setup 5.7808 hold 20.8985, independent setup 4.8726 hold 19.9903 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour fall: point setup 5.9830 hold 13.0331, independent setup -6.9211 hold 0.1291 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour rise: point setup 0.2325 hold 31.9903, independent setup -0.2675 hold 31.4903 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour fall: point setup -3.2880 hold 21.7180, independent setup -20.0418 hold 4.9642 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 130 ps, contour rise: point setup -1.7495 hold 36.2243, independent setup -2.1364 hold 35.8374 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 130 ps, contour fall: point setup -6.7486 hold 24.8674, independent setup -24.8466 hold 6.7695 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour rise: point setup -3.4283 hold 39.9624, independent setup -3.7953 hold 39.5955 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour fall: point setup -9.7047 hold 27.6883, independent setup -29.0568 hold 8.3362 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour rise: point setup 15.5220 hold 11.1875, independent setup 12.8460 hold 8.5115 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour fall: point setup 19.0724 hold 6.5842, independent setup 5.4872 hold -7.0010 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour rise: point setup 11.9572 hold 15.0942, independent setup 9.9305 hold 13.0674 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour fall: point setup 15.3359 hold 9.9704, independent setup 0.8758 hold -4.4898 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour rise: point setup 9.4505 hold 18.8444, independent setup 7.9176 hold 17.3115 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour fall: point setup 12.1151 hold 12.9783, independent setup -3.5938 hold -2.7306 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour rise: point setup 3.4978 hold 29.6714, independent setup 2.7775 hold 28.9511 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour fall: point setup 2.8133 hold 21.7558, independent setup -16.7698 hold 2.1726 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 130 ps, contour rise: point setup 1.4797 hold 33.8650, independent setup 0.8749 hold 33.2602 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 130 ps, contour fall: point setup -0.6310 hold 25.0100, independent setup -21.6433 hold 3.9977 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour rise: point setup -0.2335 hold 37.6042, independent setup -0.7503 hold 37.0874 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour fall: point setup -3.6346 hold 27.8555, independent setup -25.8960 hold 5.5941 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour rise: point setup 21.1238 hold 12.2350, independent setup 15.7124 hold 6.8236 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour fall: point setup 25.7082 hold 7.9175, independent setup 8.7520 hold -9.0387 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour rise: point setup 17.2632 hold 16.1284, independent setup 12.4994 hold 11.3645 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour fall: point setup 21.9958 hold 11.4497, independent setup 4.0639 hold -6.4822 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour rise: point setup 14.1925 hold 19.5293, independent setup 10.3551 hold 15.6919 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour fall: point setup 18.7676 hold 14.4665, independent setup -0.4081 hold -4.7091 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour rise: point setup 6.8421 hold 29.2036, independent setup 5.0725 hold 27.4340 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour fall: point setup 9.4850 hold 23.3836, independent setup -13.7675 hold 0.1311 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 130 ps, contour rise: point setup 4.4824 hold 33.1004, independent setup 3.1608 hold 31.7788 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 130 ps, contour fall: point setup 5.9848 hold 26.6976, independent setup -18.7825 hold 1.9303 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour rise: point setup 2.5561 hold 36.6195, independent setup 1.5447 hold 35.6082 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour fall: point setup 2.9497 hold 29.6166, independent setup -23.1524 hold 3.5145 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 10 ps, contour rise: point setup 33.6360 hold 17.8522, independent setup 19.9956 hold 4.2117 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 10 ps, contour fall: point setup 39.1653 hold 12.5555, independent setup 14.4216 hold -12.1882 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 25 ps, contour rise: point setup 29.4652 hold 21.8885, independent setup 16.3861 hold 8.8094 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 25 ps, contour fall: point setup 35.2514 hold 16.2984, independent setup 9.5602 hold -9.3928 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 40 ps, contour rise: point setup 26.0431 hold 25.3838, independent setup 14.0183 hold 13.3590 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 40 ps, contour fall: point setup 31.9653 hold 19.4163, independent setup 5.0495 hold -7.4994 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 100 ps, contour rise: point setup 17.3942 hold 34.4901, independent setup 8.4327 hold 25.5286 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 100 ps, contour fall: point setup 22.5054 hold 28.4396, independent setup -8.5733 hold -2.6391 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 130 ps, contour rise: point setup 14.3813 hold 37.8577, independent setup 6.4792 hold 29.9556 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 130 ps, contour fall: point setup 18.8959 hold 31.8640, independent setup -13.8188 hold -0.8507 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 160 ps, contour rise: point setup 11.8043 hold 40.8418, independent setup 4.8286 hold 33.8662 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 70 ps, clock slew 160 ps, contour fall: point setup 15.7660 hold 34.8164, independent setup -18.3972 hold 0.6532 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour rise: point setup 45.7882 hold 24.3842, independent setup 23.4799 hold 2.0758 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour fall: point setup 51.9626 hold 18.2922, independent setup 18.9547 hold -14.7157 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour rise: point setup 41.5267 hold 28.6070, independent setup 19.5952 hold 6.6755 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour fall: point setup 47.9070 hold 22.1575, independent setup 13.9875 hold -11.7620 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour rise: point setup 37.8576 hold 32.2493, independent setup 16.9853 hold 11.3771 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour fall: point setup 44.5571 hold 25.3077, independent setup 9.4838 hold -9.7656 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour rise: point setup 28.5673 hold 41.6721, independent setup 11.0039 hold 24.1087 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour fall: point setup 34.9541 hold 34.4513, independent setup -4.2357 hold -4.7385 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 130 ps, contour rise: point setup 25.3017 hold 45.0392, independent setup 8.9945 hold 28.7320 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 130 ps, contour fall: point setup 31.2816 hold 37.9273, independent setup -9.5604 hold -2.9148 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour rise: point setup 22.6100 hold 47.9765, independent setup 7.3050 hold 32.6715 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour fall: point setup 28.0150 hold 40.9608, independent setup -14.2994 hold -1.3536 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour rise: point setup 69.0569 hold 38.3907, independent setup 29.1183 hold -1.5480 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour fall: point setup 76.3796 hold 31.4051, independent setup 26.3805 hold -18.5940 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour rise: point setup 64.6739 hold 42.7023, independent setup 24.9117 hold 2.9401 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour fall: point setup 72.2829 hold 35.4377, independent setup 21.3484 hold -15.4968 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour rise: point setup 60.7032 hold 46.6387, independent setup 21.9322 hold 7.8677 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour fall: point setup 68.7847 hold 38.7592, independent setup 16.6887 hold -13.3368 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour rise: point setup 50.5860 hold 56.8881, independent setup 15.2141 hold 21.5162 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour fall: point setup 58.9641 hold 47.9989, independent setup 2.9471 hold -8.0181 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 130 ps, contour rise: point setup 47.0436 hold 60.5198, independent setup 12.9916 hold 26.4678 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 130 ps, contour fall: point setup 55.2403 hold 51.5442, independent setup -2.4625 hold -6.1585 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour rise: point setup 44.0072 hold 63.5752, independent setup 11.1778 hold 30.7459 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour fall: point setup 51.8917 hold 54.6368, independent setup -7.3169 hold -4.5718 (1ps)
    generated by utcorr write from ci-20261221T063822Z
    measured by: utcorr --config configs/ci.toml run
    variant contour
  */
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10.0000, 25.0000, 40.0000, 70.0000, 100.0000, 160.0000");
    index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 130.0000, 160.0000");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
    index_2 ("0.5590, 1.1180, 2.2360, 4.4720, 8.9440, 17.8880, 35.7760");
  }

  cell (DFFHQNx2_ASAP7_75t_R) {
    /* area as given by the shipped library asap7sc7p5t_SEQ_RVT_TT_nldm_220123 */
    area : 0.30618;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 203.8661;
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 228.5560;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 197.9970;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 213.2765;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 222.3487;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 209.2975;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 181.7625;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !QN";
      value : 182.7175;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 194.9729;
      related_pg_pin : VDD;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4698;
      rise_capacitance : 0.4698;
      fall_capacitance : 0.4698;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5588;
      rise_capacitance : 0.5617;
      fall_capacitance : 0.5559;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_6x6) {
          index_1 ("10.0000, 25.0000, 40.0000, 70.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 130.0000, 160.0000");
          values ( \
            "11.1610, 7.9706, 5.7808, 0.2325, -1.7495, -3.4283", \
            "15.5220, 11.9572, 9.4505, 3.4978, 1.4797, -0.2335", \
            "21.1238, 17.2632, 14.1925, 6.8421, 4.4824, 2.5561", \
            "33.6360, 29.4652, 26.0431, 17.3942, 14.3813, 11.8043", \
            "45.7882, 41.5267, 37.8576, 28.5673, 25.3017, 22.6100", \
            "69.0569, 64.6739, 60.7032, 50.5860, 47.0436, 44.0072" \
          );
        }
        fall_constraint (constraint_template_6x6) {
          index_1 ("10.0000, 25.0000, 40.0000, 70.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 130.0000, 160.0000");
          values ( \
            "13.1399, 9.2859, 5.9830, -3.2880, -6.7486, -9.7047", \
            "19.0724, 15.3359, 12.1151, 2.8133, -0.6310, -3.6346", \
            "25.7082, 21.9958, 18.7676, 9.4850, 5.9848, 2.9497", \
            "39.1653, 35.2514, 31.9653, 22.5054, 18.8959, 15.7660", \
            "51.9626, 47.9070, 44.5571, 34.9541, 31.2816, 28.0150", \
            "76.3796, 72.2829, 68.7847, 58.9641, 55.2403, 51.8917" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_6x6) {
          index_1 ("10.0000, 25.0000, 40.0000, 70.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 130.0000, 160.0000");
          values ( \
            "6.6314, 10.0541, 13.0331, 21.7180, 24.8674, 27.6883", \
            "6.5842, 9.9704, 12.9783, 21.7558, 25.0100, 27.8555", \
            "7.9175, 11.4497, 14.4665, 23.3836, 26.6976, 29.6166", \
            "12.5555, 16.2984, 19.4163, 28.4396, 31.8640, 34.8164", \
            "18.2922, 22.1575, 25.3077, 34.4513, 37.9273, 40.9608", \
            "31.4051, 35.4377, 38.7592, 47.9989, 51.5442, 54.6368" \
          );
        }
        fall_constraint (constraint_template_6x6) {
          index_1 ("10.0000, 25.0000, 40.0000, 70.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 130.0000, 160.0000");
          values ( \
            "12.8892, 16.8480, 20.8985, 31.9903, 36.2243, 39.9624", \
            "11.1875, 15.0942, 18.8444, 29.6714, 33.8650, 37.6042", \
            "12.2350, 16.1284, 19.5293, 29.2036, 33.1004, 36.6195", \
            "17.8522, 21.8885, 25.3838, 34.4901, 37.8577, 40.8418", \
            "24.3842, 28.6070, 32.2493, 41.6721, 45.0392, 47.9765", \
            "38.3907, 42.7023, 46.6387, 56.8881, 60.5198, 63.5752" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
          index_2 ("0.5590, 1.1180, 2.2360, 4.4720, 8.9440, 17.8880, 35.7760");
          values ( \
            "51.7231, 54.8702, 59.9116, 67.7582, 80.1985, 100.6521, 138.0320", \
            "53.2482, 56.3900, 61.4331, 69.2780, 81.7201, 102.1750, 139.5560", \
            "56.2886, 59.4380, 64.4760, 72.3251, 84.7650, 105.2182, 142.5999", \
            "61.9605, 65.1032, 70.1470, 77.9923, 90.4348, 110.8909, 148.2718", \
            "70.7620, 73.9090, 78.9547, 86.8026, 99.2453, 119.7018, 157.0793", \
            "83.2157, 86.3613, 91.4082, 99.2581, 111.6983, 132.1538, 169.5346", \
            "100.4976, 103.6512, 108.7010, 116.5544, 129.0015, 149.4581, 186.8410" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
          index_2 ("0.5590, 1.1180, 2.2360, 4.4720, 8.9440, 17.8880, 35.7760");
          values ( \
            "16.8266, 20.4891, 26.6620, 37.2910, 56.4044, 93.9066, 170.4068", \
            "16.8173, 20.5001, 26.6446, 37.2847, 56.4082, 93.8985, 170.4067", \
            "16.8527, 20.3980, 26.6197, 37.2955, 56.3751, 93.8975, 170.4145", \
            "16.8145, 20.5039, 26.6498, 37.2861, 56.4096, 93.9026, 170.4093", \
            "16.8123, 20.5137, 26.6711, 37.2916, 56.4160, 93.9131, 170.4082", \
            "16.8742, 20.5172, 26.6431, 37.2975, 56.4175, 93.8988, 170.4123", \
            "16.8968, 20.5382, 26.7131, 37.3489, 56.4440, 93.9390, 170.4258" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
          index_2 ("0.5590, 1.1180, 2.2360, 4.4720, 8.9440, 17.8880, 35.7760");
          values ( \
            "55.5235, 58.8679, 64.2771, 72.7229, 85.1844, 104.2931, 137.2866", \
            "57.0728, 60.4131, 65.8195, 74.2674, 86.7305, 105.8373, 138.8283", \
            "60.1431, 63.4917, 68.8911, 77.3436, 89.8039, 108.9133, 141.9026", \
            "65.9467, 69.2850, 74.6894, 83.1371, 95.6015, 114.7111, 147.7064", \
            "74.9390, 78.2760, 83.6778, 92.1218, 104.5861, 123.6979, 156.6950", \
            "87.6811, 91.0298, 96.4281, 104.8823, 117.3490, 136.4661, 169.4673", \
            "105.4228, 108.7605, 114.1498, 122.5869, 135.0529, 154.1725, 187.1708" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
          index_2 ("0.5590, 1.1180, 2.2360, 4.4720, 8.9440, 17.8880, 35.7760");
          values ( \
            "20.0832, 23.2349, 28.9125, 38.0118, 53.4639, 82.8079, 141.8816", \
            "20.0907, 23.2088, 28.9075, 38.0283, 53.4518, 82.8118, 141.8871", \
            "19.9428, 23.2769, 28.9276, 37.9750, 53.4738, 82.8223, 141.8841", \
            "20.0976, 23.2328, 28.9334, 38.0399, 53.4573, 82.8176, 141.8954", \
            "20.0910, 23.2258, 28.9317, 38.0448, 53.4631, 82.8206, 141.8961", \
            "19.9775, 23.2694, 28.9912, 38.0448, 53.5404, 82.8648, 141.9080", \
            "20.0012, 23.2907, 28.9615, 38.0688, 53.5331, 82.8705, 141.9134" \
          );
        }
      }
    }
  }
}
