library (utcorr_seq_tt) {
  /*
    utcorr_seq_tt: contour variant of the utcorr sequential cells
    pushout fraction f 0.1000, glitch bound g 0.0700 V
    point policy diagonal: equal margins over the independent values (s - s_ind = h - h_ind)
    contour capturing a one: setup to rise_constraint, hold to fall_constraint
    contour capturing a zero: setup to fall_constraint, hold to rise_constraint
    DFFHQNx2_ASAP7_75t_R: run ci-20261220T221801Z, command utcorr --config configs/ci.toml run
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour rise: point setup 11.1720 hold 12.8905, independent setup 9.6152 hold 11.3337 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 10 ps, contour fall: point setup 12.9871 hold 6.6079, independent setup 2.2107 hold -4.1686 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour rise: point setup 7.9518 hold 16.8471, independent setup 6.8633 hold 15.7586 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 25 ps, contour fall: point setup 9.1399 hold 10.0308, independent setup -2.5379 hold -1.6470 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour rise: point setup 5.8047 hold 20.8827, independent setup 4.9122 hold 19.9902 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 40 ps, contour fall: point setup 5.8067 hold 13.0616, independent setup -7.1259 hold 0.1290 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour rise: point setup 0.2822 hold 32.0642, independent setup -0.2485 hold 31.5336 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 100 ps, contour fall: point setup -3.5452 hold 21.7298, independent setup -20.2925 hold 4.9826 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour rise: point setup -3.4253 hold 39.9469, independent setup -3.7767 hold 39.5954 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 10 ps, clock slew 160 ps, contour fall: point setup -9.9375 hold 27.6875, independent setup -29.2889 hold 8.3361 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour rise: point setup 15.5187 hold 11.1731, independent setup 12.8194 hold 8.4739 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 10 ps, contour fall: point setup 18.9129 hold 6.4985, independent setup 5.3735 hold -7.0409 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour rise: point setup 12.0099 hold 15.1007, independent setup 9.9441 hold 13.0349 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 25 ps, contour fall: point setup 15.1360 hold 9.9628, independent setup 0.6762 hold -4.4970 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour rise: point setup 9.5133 hold 18.8659, independent setup 7.9474 hold 17.2999 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 40 ps, contour fall: point setup 11.9048 hold 12.9470, independent setup -3.7685 hold -2.7262 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour rise: point setup 3.4954 hold 29.6756, independent setup 2.7775 hold 28.9576 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 100 ps, contour fall: point setup 2.5970 hold 21.7656, independent setup -17.0090 hold 2.1596 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour rise: point setup -0.2500 hold 37.6045, independent setup -0.7612 hold 37.0933 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 25 ps, clock slew 160 ps, contour fall: point setup -3.8765 hold 27.8597, independent setup -26.1449 hold 5.5913 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour rise: point setup 21.1665 hold 12.2423, independent setup 15.7052 hold 6.7810 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 10 ps, contour fall: point setup 25.6241 hold 7.9049, independent setup 8.6431 hold -9.0761 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour rise: point setup 17.2391 hold 16.0995, independent setup 12.5111 hold 11.3716 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 25 ps, contour fall: point setup 21.8576 hold 11.4684, independent setup 3.9101 hold -6.4792 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour rise: point setup 14.1808 hold 19.5138, independent setup 10.3663 hold 15.6993 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 40 ps, contour fall: point setup 18.6429 hold 14.5371, independent setup -0.6028 hold -4.7085 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour rise: point setup 6.8561 hold 29.1741, independent setup 5.0936 hold 27.4116 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 100 ps, contour fall: point setup 9.2664 hold 23.4035, independent setup -13.9953 hold 0.1418 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour rise: point setup 2.5860 hold 36.6311, independent setup 1.5410 hold 35.5861 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 40 ps, clock slew 160 ps, contour fall: point setup 2.7567 hold 29.6798, independent setup -23.4170 hold 3.5061 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour rise: point setup 45.8504 hold 24.3927, independent setup 23.5312 hold 2.0735 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 10 ps, contour fall: point setup 51.8554 hold 18.3091, independent setup 18.8580 hold -14.6883 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour rise: point setup 41.5418 hold 28.5973, independent setup 19.6510 hold 6.7065 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 25 ps, contour fall: point setup 47.8007 hold 22.1685, independent setup 13.8655 hold -11.7666 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour rise: point setup 37.8322 hold 32.2180, independent setup 17.0066 hold 11.3923 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 40 ps, contour fall: point setup 44.4836 hold 25.3746, independent setup 9.3631 hold -9.7459 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour rise: point setup 28.5778 hold 41.6375, independent setup 11.0501 hold 24.1099 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 100 ps, contour fall: point setup 34.8531 hold 34.4888, independent setup -4.3385 hold -4.7028 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour rise: point setup 22.5922 hold 47.9725, independent setup 7.3282 hold 32.7086 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 100 ps, clock slew 160 ps, contour fall: point setup 27.9621 hold 41.0052, independent setup -14.4154 hold -1.3723 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour rise: point setup 69.0510 hold 38.3557, independent setup 29.1355 hold -1.5598 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 10 ps, contour fall: point setup 76.3285 hold 31.4005, independent setup 26.3227 hold -18.6053 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour rise: point setup 64.6539 hold 42.7081, independent setup 24.9232 hold 2.9774 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 25 ps, contour fall: point setup 72.2350 hold 35.4563, independent setup 21.2745 hold -15.5042 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour rise: point setup 60.7409 hold 46.6330, independent setup 21.9680 hold 7.8600 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 40 ps, contour fall: point setup 68.7518 hold 38.7482, independent setup 16.6303 hold -13.3733 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour rise: point setup 50.6081 hold 56.9056, independent setup 15.2194 hold 21.5169 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 100 ps, contour fall: point setup 58.9344 hold 47.9999, independent setup 2.8756 hold -8.0589 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour rise: point setup 44.0116 hold 63.5784, independent setup 11.1645 hold 30.7314 (1ps)
    DFFHQNx2_ASAP7_75t_R D data slew 160 ps, clock slew 160 ps, contour fall: point setup 51.8697 hold 54.6303, independent setup -7.3559 hold -4.5953 (1ps)
    generated by utcorr write from ci-20261220T221801Z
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
            "11.1720, 7.9518, 5.8047, 0.2822, -3.4253", \
            "15.5187, 12.0099, 9.5133, 3.4954, -0.2500", \
            "21.1665, 17.2391, 14.1808, 6.8561, 2.5860", \
            "45.8504, 41.5418, 37.8322, 28.5778, 22.5922", \
            "69.0510, 64.6539, 60.7409, 50.6081, 44.0116" \
          );
        }
        fall_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "12.9871, 9.1399, 5.8067, -3.5452, -9.9375", \
            "18.9129, 15.1360, 11.9048, 2.5970, -3.8765", \
            "25.6241, 21.8576, 18.6429, 9.2664, 2.7567", \
            "51.8554, 47.8007, 44.4836, 34.8531, 27.9621", \
            "76.3285, 72.2350, 68.7518, 58.9344, 51.8697" \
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
            "6.6079, 10.0308, 13.0616, 21.7298, 27.6875", \
            "6.4985, 9.9628, 12.9470, 21.7656, 27.8597", \
            "7.9049, 11.4684, 14.5371, 23.4035, 29.6798", \
            "18.3091, 22.1685, 25.3746, 34.4888, 41.0052", \
            "31.4005, 35.4563, 38.7482, 47.9999, 54.6303" \
          );
        }
        fall_constraint (constraint_template_5x5) {
          index_1 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          index_2 ("10.0000, 25.0000, 40.0000, 100.0000, 160.0000");
          values ( \
            "12.8905, 16.8471, 20.8827, 32.0642, 39.9469", \
            "11.1731, 15.1007, 18.8659, 29.6756, 37.6045", \
            "12.2423, 16.0995, 19.5138, 29.1741, 36.6311", \
            "24.3927, 28.5973, 32.2180, 41.6375, 47.9725", \
            "38.3557, 42.7081, 46.6330, 56.9056, 63.5784" \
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
