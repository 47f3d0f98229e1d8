library (utcorr_seq_tt) {
  /*
    utcorr_seq_tt: contour variant of the utcorr sequential cells
    pushout fraction f 0.1000, glitch bound g 0.0700 V
    point policy diagonal: equal margins over the independent values (s - s_ind = h - h_ind)
    contour capturing a one: setup to rise_constraint, hold to fall_constraint
    contour capturing a zero: setup to fall_constraint, hold to rise_constraint
    DFFHQNx2_ASAP7_75t_R: run ci-20261221T042913Z, command utcorr --config configs/ci.toml --build build/sample run --workers 2
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour rise: point setup 11.1610 hold 12.8892, independent setup 9.6055 hold 11.3337 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour fall: point setup 13.1399 hold 6.6314, independent setup 2.3401 hold -4.1684 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour rise: point setup 7.9706 hold 16.8480, independent setup 6.8855 hold 15.7628 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour fall: point setup 9.2859 hold 10.0541, independent setup -2.4256 hold -1.6573 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour rise: point setup 5.7808 hold 20.8985, independent setup 4.8726 hold 19.9903 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour fall: point setup 5.9830 hold 13.0331, independent setup -6.9211 hold 0.1291 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour rise: point setup 0.2325 hold 31.9903, independent setup -0.2675 hold 31.4903 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour fall: point setup -3.2880 hold 21.7180, independent setup -20.0418 hold 4.9642 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour rise: point setup -3.4283 hold 39.9624, independent setup -3.7953 hold 39.5955 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour fall: point setup -9.7047 hold 27.6883, independent setup -29.0568 hold 8.3362 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour rise: point setup 15.5079 hold 11.1965, independent setup 12.8195 hold 8.5082 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour fall: point setup 19.0813 hold 6.5627, independent setup 5.4784 hold -7.0401 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour rise: point setup 11.9960 hold 15.1202, independent setup 9.9305 hold 13.0547 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour fall: point setup 15.3152 hold 9.9227, independent setup 0.8653 hold -4.5272 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour rise: point setup 9.4639 hold 18.8508, independent setup 7.9176 hold 17.3045 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour fall: point setup 12.0682 hold 12.9563, independent setup -3.6138 hold -2.7257 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour rise: point setup 3.5309 hold 29.6714, independent setup 2.7775 hold 28.9181 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour fall: point setup 2.7838 hold 21.7766, independent setup -16.8036 hold 2.1891 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour rise: point setup -0.2503 hold 37.5950, independent setup -0.7503 hold 37.0950 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour fall: point setup -3.6614 hold 27.8494, independent setup -25.9250 hold 5.5858 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour rise: point setup 21.1283 hold 12.2841, independent setup 15.6702 hold 6.8260 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour fall: point setup 25.7545 hold 7.8858, independent setup 8.7915 hold -9.0772 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour rise: point setup 17.2520 hold 16.1249, independent setup 12.4998 hold 11.3727 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour fall: point setup 21.9821 hold 11.4225, independent setup 4.0606 hold -6.4990 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour rise: point setup 14.2113 hold 19.5575, independent setup 10.3519 hold 15.6980 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour fall: point setup 18.8013 hold 14.5081, independent setup -0.4120 hold -4.7053 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour rise: point setup 6.8696 hold 29.2131, independent setup 5.0725 hold 27.4161 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour fall: point setup 9.4500 hold 23.3632, independent setup -13.8036 hold 0.1095 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour rise: point setup 2.5897 hold 36.6538, independent setup 1.5447 hold 35.6088 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour fall: point setup 2.9793 hold 29.6107, independent setup -23.1513 hold 3.4802 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour rise: point setup 45.7917 hold 24.3603, independent setup 23.4867 hold 2.0553 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour fall: point setup 51.9547 hold 18.2368, independent setup 18.9978 hold -14.7201 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour rise: point setup 41.4999 hold 28.5798, independent setup 19.6013 hold 6.6811 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour fall: point setup 47.9099 hold 22.1301, independent setup 14.0289 hold -11.7510 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour rise: point setup 37.8215 hold 32.2276, independent setup 16.9939 hold 11.4001 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour fall: point setup 44.5503 hold 25.3021, independent setup 9.4827 hold -9.7655 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour rise: point setup 28.5762 hold 41.6179, independent setup 11.0324 hold 24.0740 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour fall: point setup 34.9577 hold 34.4523, independent setup -4.2319 hold -4.7373 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour rise: point setup 22.6126 hold 47.9774, independent setup 7.2989 hold 32.6638 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour fall: point setup 28.0355 hold 40.9645, independent setup -14.3239 hold -1.3948 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour rise: point setup 69.0510 hold 38.3464, independent setup 29.1157 hold -1.5889 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour fall: point setup 76.4003 hold 31.3703, independent setup 26.4076 hold -18.6224 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour rise: point setup 64.6309 hold 42.7102, independent setup 24.9047 hold 2.9840 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour fall: point setup 72.2666 hold 35.4134, independent setup 21.3444 hold -15.5089 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour rise: point setup 60.7529 hold 46.6097, independent setup 21.9687 hold 7.8254 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour fall: point setup 68.8001 hold 38.6999, independent setup 16.7330 hold -13.3671 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour rise: point setup 50.5598 hold 56.8686, independent setup 15.2070 hold 21.5158 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour fall: point setup 58.9666 hold 48.0334, independent setup 2.9158 hold -8.0175 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour rise: point setup 44.0119 hold 63.5781, independent setup 11.1769 hold 30.7431 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour fall: point setup 51.9157 hold 54.6743, independent setup -7.3553 hold -4.5967 (1ps)
    generated by utcorr write from ci-20261221T042913Z
    measured by: utcorr --config configs/ci.toml --build build/sample run --workers 2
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
  lu_table_template (constraint_template_5x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
    index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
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
        rise_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "11.1610, 7.9706, 5.7808, 0.2325, -3.4283", \
            "15.5079, 11.9960, 9.4639, 3.5309, -0.2503", \
            "21.1283, 17.2520, 14.2113, 6.8696, 2.5897", \
            "45.7917, 41.4999, 37.8215, 28.5762, 22.6126", \
            "69.0510, 64.6309, 60.7529, 50.5598, 44.0119" \
          );
        }
        fall_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "13.1399, 9.2859, 5.9830, -3.2880, -9.7047", \
            "19.0813, 15.3152, 12.0682, 2.7838, -3.6614", \
            "25.7545, 21.9821, 18.8013, 9.4500, 2.9793", \
            "51.9547, 47.9099, 44.5503, 34.9577, 28.0355", \
            "76.4003, 72.2666, 68.8001, 58.9666, 51.9157" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "6.6314, 10.0541, 13.0331, 21.7180, 27.6883", \
            "6.5627, 9.9227, 12.9563, 21.7766, 27.8494", \
            "7.8858, 11.4225, 14.5081, 23.3632, 29.6107", \
            "18.2368, 22.1301, 25.3021, 34.4523, 40.9645", \
            "31.3703, 35.4134, 38.6999, 48.0334, 54.6743" \
          );
        }
        fall_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "12.8892, 16.8480, 20.8985, 31.9903, 39.9624", \
            "11.1965, 15.1202, 18.8508, 29.6714, 37.5950", \
            "12.2841, 16.1249, 19.5575, 29.2131, 36.6538", \
            "24.3603, 28.5798, 32.2276, 41.6179, 47.9774", \
            "38.3464, 42.7102, 46.6097, 56.8686, 63.5781" \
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
