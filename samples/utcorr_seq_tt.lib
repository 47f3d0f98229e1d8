library (utcorr_seq_tt) {
  /*
    utcorr_seq_tt: contour variant of the utcorr sequential cells
    pushout fraction f 0.1000, glitch bound g 0.0700 V
    point policy diagonal: equal margins over the independent values (s - s_ind = h - h_ind)
    contour capturing a one: setup to rise_constraint, hold to fall_constraint
    contour capturing a zero: setup to fall_constraint, hold to rise_constraint
    DFFHQNx2_ASAP7_75t_R: run ci-20261221T002336Z, command utcorr --config configs/ci.toml run
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour rise: point setup 11.1720 hold 12.8905, independent setup 9.6152 hold 11.3337 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour fall: point setup 12.9871 hold 6.6079, independent setup 2.2107 hold -4.1686 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour rise: point setup 7.9753 hold 16.9241, independent setup 6.8450 hold 15.7938 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour fall: point setup 9.1487 hold 10.0220, independent setup -2.5442 hold -1.6709 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour rise: point setup 5.8047 hold 20.8827, independent setup 4.9122 hold 19.9902 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour fall: point setup 5.8067 hold 13.0616, independent setup -7.1259 hold 0.1290 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour rise: point setup 0.2871 hold 32.0484, independent setup -0.2485 hold 31.5129 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour fall: point setup -3.5313 hold 21.7282, independent setup -20.2770 hold 4.9826 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour rise: point setup -3.4253 hold 39.9469, independent setup -3.7767 hold 39.5954 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour fall: point setup -9.9375 hold 27.6875, independent setup -29.2889 hold 8.3361 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour rise: point setup 15.5409 hold 11.1752, independent setup 12.8634 hold 8.4976 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour fall: point setup 18.8817 hold 6.5128, independent setup 5.3330 hold -7.0360 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour rise: point setup 11.9918 hold 15.1125, independent setup 9.9267 hold 13.0474 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour fall: point setup 15.1413 hold 9.9065, independent setup 0.7046 hold -4.5301 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour rise: point setup 9.5086 hold 18.8514, independent setup 7.9587 hold 17.3015 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour fall: point setup 11.9387 hold 12.9817, independent setup -3.7677 hold -2.7248 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour rise: point setup 3.5073 hold 29.6550, independent setup 2.8103 hold 28.9580 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour fall: point setup 2.5771 hold 21.7517, independent setup -17.0080 hold 2.1666 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour rise: point setup -0.2395 hold 37.5688, independent setup -0.7498 hold 37.0586 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour fall: point setup -3.8544 hold 27.8811, independent setup -26.1444 hold 5.5911 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour rise: point setup 21.1665 hold 12.2423, independent setup 15.7052 hold 6.7810 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour fall: point setup 25.6241 hold 7.9049, independent setup 8.6431 hold -9.0761 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour rise: point setup 17.2686 hold 16.1133, independent setup 12.5130 hold 11.3576 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour fall: point setup 21.8407 hold 11.4673, independent setup 3.9096 hold -6.4638 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour rise: point setup 14.1808 hold 19.5138, independent setup 10.3663 hold 15.6993 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour fall: point setup 18.6429 hold 14.5371, independent setup -0.6028 hold -4.7085 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour rise: point setup 6.8877 hold 29.2348, independent setup 5.0953 hold 27.4424 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour fall: point setup 9.3052 hold 23.4139, independent setup -13.9670 hold 0.1418 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour rise: point setup 2.5860 hold 36.6311, independent setup 1.5410 hold 35.5861 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour fall: point setup 2.7567 hold 29.6798, independent setup -23.4170 hold 3.5061 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour rise: point setup 45.8416 hold 24.3810, independent setup 23.4942 hold 2.0336 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour fall: point setup 51.8207 hold 18.2870, independent setup 18.8288 hold -14.7049 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour rise: point setup 41.5591 hold 28.5792, independent setup 19.6528 hold 6.6729 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour fall: point setup 47.8306 hold 22.1941, independent setup 13.9021 hold -11.7344 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour rise: point setup 37.8872 hold 32.2096, independent setup 17.0377 hold 11.3601 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour fall: point setup 44.4205 hold 25.3540, independent setup 9.3206 hold -9.7459 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour rise: point setup 28.6029 hold 41.6527, independent setup 11.0280 hold 24.0778 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour fall: point setup 34.8539 hold 34.4888, independent setup -4.3377 hold -4.7028 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour rise: point setup 22.6054 hold 47.9775, independent setup 7.3349 hold 32.7069 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour fall: point setup 27.9561 hold 40.9974, independent setup -14.4135 hold -1.3723 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour rise: point setup 69.0510 hold 38.3557, independent setup 29.1355 hold -1.5598 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour fall: point setup 76.3285 hold 31.4005, independent setup 26.3227 hold -18.6053 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour rise: point setup 64.6722 hold 42.6772, independent setup 24.9353 hold 2.9402 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour fall: point setup 72.2090 hold 35.4276, independent setup 21.2878 hold -15.4936 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour rise: point setup 60.7409 hold 46.6330, independent setup 21.9680 hold 7.8600 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour fall: point setup 68.7518 hold 38.7482, independent setup 16.6303 hold -13.3733 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour rise: point setup 50.5703 hold 56.8890, independent setup 15.2363 hold 21.5550 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour fall: point setup 58.9290 hold 48.0286, independent setup 2.8805 hold -8.0199 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour rise: point setup 44.0116 hold 63.5784, independent setup 11.1645 hold 30.7314 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour fall: point setup 51.8697 hold 54.6303, independent setup -7.3559 hold -4.5953 (1ps)
    generated by utcorr write from ci-20261221T002336Z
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
    index_2 ("0.5540, 1.1080, 2.2160, 4.4320, 8.8640, 17.7280, 35.4560");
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
      capacitance : 0.5542;
      rise_capacitance : 0.5620;
      fall_capacitance : 0.5464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "11.1720, 7.9753, 5.8047, 0.2871, -3.4253", \
            "15.5409, 11.9918, 9.5086, 3.5073, -0.2395", \
            "21.1665, 17.2686, 14.1808, 6.8877, 2.5860", \
            "45.8416, 41.5591, 37.8872, 28.6029, 22.6054", \
            "69.0510, 64.6722, 60.7409, 50.5703, 44.0116" \
          );
        }
        fall_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "12.9871, 9.1487, 5.8067, -3.5313, -9.9375", \
            "18.8817, 15.1413, 11.9387, 2.5771, -3.8544", \
            "25.6241, 21.8407, 18.6429, 9.3052, 2.7567", \
            "51.8207, 47.8306, 44.4205, 34.8539, 27.9561", \
            "76.3285, 72.2090, 68.7518, 58.9290, 51.8697" \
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
            "6.6079, 10.0220, 13.0616, 21.7282, 27.6875", \
            "6.5128, 9.9065, 12.9817, 21.7517, 27.8811", \
            "7.9049, 11.4673, 14.5371, 23.4139, 29.6798", \
            "18.2870, 22.1941, 25.3540, 34.4888, 40.9974", \
            "31.4005, 35.4276, 38.7482, 48.0286, 54.6303" \
          );
        }
        fall_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "12.8905, 16.9241, 20.8827, 32.0484, 39.9469", \
            "11.1752, 15.1125, 18.8514, 29.6550, 37.5688", \
            "12.2423, 16.1133, 19.5138, 29.2348, 36.6311", \
            "24.3810, 28.5792, 32.2096, 41.6527, 47.9775", \
            "38.3557, 42.6772, 46.6330, 56.8890, 63.5784" \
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
          index_2 ("0.5540, 1.1080, 2.2160, 4.4320, 8.8640, 17.7280, 35.4560");
          values ( \
            "51.6914, 54.8192, 59.8302, 67.6321, 79.9980, 100.3044, 137.3768", \
            "53.2162, 56.3388, 61.3523, 69.1516, 81.5193, 101.8282, 138.8988", \
            "56.2573, 59.3863, 64.3951, 72.1987, 84.5647, 104.8730, 141.9420", \
            "61.9286, 65.0520, 70.0662, 77.8662, 90.2340, 110.5441, 147.6149", \
            "70.7303, 73.8579, 78.8731, 86.6765, 99.0442, 119.3546, 156.4235", \
            "83.1844, 86.3099, 91.3273, 99.1314, 111.4977, 131.8075, 168.8760", \
            "100.4659, 103.6000, 108.6195, 116.4282, 128.8012, 149.1102, 186.1852" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
          index_2 ("0.5540, 1.1080, 2.2160, 4.4320, 8.8640, 17.7280, 35.4560");
          values ( \
            "16.7994, 20.4251, 26.5596, 37.1167, 56.0594, 93.2255, 169.0279", \
            "16.7718, 20.4433, 26.5503, 37.1132, 56.0739, 93.2288, 169.0299", \
            "16.8168, 20.3424, 26.5047, 37.0992, 56.0557, 93.2223, 169.0283", \
            "16.7681, 20.4465, 26.5548, 37.1138, 56.0744, 93.2320, 169.0327", \
            "16.7865, 20.4528, 26.5723, 37.1158, 56.0757, 93.2371, 169.0326", \
            "16.8336, 20.4640, 26.5532, 37.1311, 56.0893, 93.2357, 169.0313", \
            "16.8688, 20.4726, 26.6091, 37.1728, 56.0973, 93.2563, 169.0446" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
          index_2 ("0.5540, 1.1080, 2.2160, 4.4320, 8.8640, 17.7280, 35.4560");
          values ( \
            "55.4903, 58.8134, 64.1911, 72.5891, 84.9909, 103.9655, 136.7181", \
            "57.0393, 60.3582, 65.7332, 74.1330, 86.5365, 105.5233, 138.2604", \
            "60.1101, 63.4361, 68.8039, 77.2078, 89.6113, 108.5996, 141.3338", \
            "65.9131, 69.2301, 74.6030, 83.0024, 95.4073, 114.3988, 147.1386", \
            "74.9054, 78.2211, 83.5914, 91.9872, 104.3919, 123.3831, 156.1273", \
            "87.6481, 90.9749, 96.3410, 104.7463, 117.1563, 136.1511, 168.8981", \
            "105.3899, 108.7053, 114.0631, 122.4516, 134.8585, 153.8584, 186.6032" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5.0000, 10.0000, 20.0000, 40.0000, 80.0000, 160.0000, 320.0000");
          index_2 ("0.5540, 1.1080, 2.2160, 4.4320, 8.8640, 17.7280, 35.4560");
          values ( \
            "20.0495, 23.1862, 28.8297, 37.8503, 53.2021, 82.2968, 140.8126", \
            "20.0624, 23.1645, 28.7944, 37.8786, 53.1950, 82.2779, 140.8126", \
            "19.9214, 23.2223, 28.8302, 37.8455, 53.1895, 82.3003, 140.8100", \
            "20.0706, 23.1667, 28.8241, 37.8935, 53.2036, 82.2803, 140.8193", \
            "20.0639, 23.1629, 28.8221, 37.8979, 53.2091, 82.2830, 140.8201", \
            "19.9563, 23.2115, 28.8948, 37.9163, 53.2578, 82.3439, 140.8361", \
            "19.9783, 23.2312, 28.8651, 37.9334, 53.2537, 82.3475, 140.8328" \
          );
        }
      }
    }
  }
}
