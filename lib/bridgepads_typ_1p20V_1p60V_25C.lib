/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard */
library (bridgepads_typ_1p20V_1p60V_25C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_1p60V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_1p60V_25C;
  voltage_map (vdd, 1.2);
  voltage_map (vddio, 1.6);
  voltage_map (vss, 0);
  input_voltage (vdd_input) {
    vil : 0.36;
    vih : 0.84;
    vimin : 0;
    vimax : 1.2;
  }
  output_voltage (vdd_output) {
    vol : 0.12;
    voh : 1.08;
    vomin : 0;
    vomax : 1.2;
  }
  input_voltage (vddio_input) {
    vil : 0.48;
    vih : 1.12;
    vimin : 0;
    vimax : 1.6;
  }
  output_voltage (vddio_output) {
    vol : 0.16;
    voh : 1.44;
    vomin : 0;
    vomax : 1.6;
  }
  lu_table_template (delay_3x4_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  lu_table_template (delay_3x4_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.005, 0.02, 0.06, 0.12");
  }
  lu_table_template (delay_3x4_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  lu_table_template (delay_3x4_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("1, 30, 50, 60");
  }
  power_lut_template (energy_3x4_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  power_lut_template (energy_3x4_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.005, 0.02, 0.06, 0.12");
  }
  power_lut_template (energy_3x4_3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  power_lut_template (energy_3x4_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.25, 2.5");
    index_2 ("1, 30, 50, 60");
  }
  cell (bp_schmitt) {
    area : 682.24;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.12148;
    leakage_power () {
      when : "!a";
      value : 0.12148;
    }
    leakage_power () {
      when : "a";
      value : 0.070945;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.018812;
      rise_capacitance : 0.018812;
      fall_capacitance : 0.018812;
      max_transition : 5;
    }
    pin (y) {
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      function : "a";
      max_capacitance : 0.06;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.88864, 0.91376, 0.96277, 1.0438", \
            "1.1695, 1.1946, 1.2436, 1.3247", \
            "2.0662, 2.0914, 2.1405, 2.2217" \
          );
        }
        rise_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.073991, 0.10224, 0.17275, 0.32192", \
            "0.074043, 0.10225, 0.17266, 0.32194", \
            "0.074532, 0.10282, 0.17337, 0.32225" \
          );
        }
        cell_fall (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.84293, 0.87405, 0.93237, 1.0085", \
            "1.1051, 1.1362, 1.1945, 1.2707", \
            "1.7284, 1.7596, 1.8178, 1.8939" \
          );
        }
        fall_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.16639, 0.18632, 0.23074, 0.29885", \
            "0.16638, 0.18643, 0.23069, 0.29892", \
            "0.16642, 0.18627, 0.23064, 0.29849" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.032388, 0.032388, 0.032391, 0.032393", \
            "0.034026, 0.034027, 0.034029, 0.034031", \
            "0.05922, 0.05922, 0.059222, 0.059225" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.072576, 0.072577, 0.072577, 0.072574", \
            "0.076384, 0.076386, 0.076384, 0.076385", \
            "0.097115, 0.097116, 0.097113, 0.097113" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.004398, 0.0042849, 0.004322, 0.0044003", \
            "0.0043738, 0.0042614, 0.0042965, 0.004374", \
            "0.0043028, 0.0041852, 0.0042102, 0.0042913" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.018298, 0.016905, 0.01567, 0.015343", \
            "0.01823, 0.016838, 0.015603, 0.015276", \
            "0.018083, 0.016691, 0.015454, 0.015124" \
          );
        }
      }
    }
  }
  cell (bp_level_up) {
    area : 743.33;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.071444;
    leakage_power () {
      when : "!a & !rst";
      value : 0.071444;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.071409;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.067819;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.067628;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.025845;
      rise_capacitance : 0.025832;
      fall_capacitance : 0.025845;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.011723;
      rise_capacitance : 0.01172;
      fall_capacitance : 0.011723;
      max_transition : 2.5;
    }
    pin (y) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      output_voltage : vddio_output;
      function : "a & !rst";
      max_capacitance : 0.12;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2272, 0.32563, 0.5701, 0.92539", \
            "0.31476, 0.41191, 0.65586, 1.011", \
            "0.98558, 1.0864, 1.3307, 1.686" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.14465, 0.311, 0.75267, 1.4141", \
            "0.14439, 0.31013, 0.75243, 1.4141", \
            "0.18912, 0.33487, 0.75982, 1.4157" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.6082, 1.7625, 2.0164, 2.2844", \
            "1.638, 1.7924, 2.0461, 2.3145", \
            "1.9905, 2.1447, 2.3984, 2.6669" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.34953, 0.48606, 0.73681, 1.0625", \
            "0.3495, 0.48618, 0.73891, 1.0664", \
            "0.34971, 0.48635, 0.73907, 1.0666" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.062462, 0.063296, 0.064089, 0.064672", \
            "0.059273, 0.059976, 0.060908, 0.061427", \
            "0.058319, 0.058649, 0.059369, 0.05993" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.056199, 0.056098, 0.056319, 0.056675", \
            "0.054386, 0.054289, 0.054513, 0.054848", \
            "0.054659, 0.054548, 0.054755, 0.055081" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00037737, -0.00037713, -0.00037698, -0.00037692", \
            "-0.00073175, -0.0007314, -0.00073206, -0.00073212", \
            "0.0034426, 0.0034417, 0.0034401, 0.003439" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.018059, 0.01806, 0.018061, 0.018062", \
            "0.017789, 0.017789, 0.017788, 0.017789", \
            "0.022605, 0.022607, 0.022606, 0.022606" \
          );
        }
      }
      timing () {
        related_pin : "rst";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.254, 1.3566, 1.6028, 1.9578", \
            "1.319, 1.4216, 1.668, 2.023", \
            "2.1003, 2.2029, 2.4493, 2.8042" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.16812, 0.32668, 0.75725, 1.4073", \
            "0.16807, 0.3269, 0.75881, 1.4078", \
            "0.16821, 0.32678, 0.75912, 1.4077" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.6288, 1.7815, 2.0345, 2.3022", \
            "1.7044, 1.857, 2.1101, 2.378", \
            "2.3433, 2.496, 2.7491, 3.0171" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.34271, 0.47986, 0.73415, 1.062", \
            "0.34265, 0.48026, 0.73524, 1.0659", \
            "0.34272, 0.48004, 0.73562, 1.065" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.085267, 0.085881, 0.086846, 0.08752", \
            "0.084946, 0.085557, 0.086571, 0.087161", \
            "0.084523, 0.08513, 0.086152, 0.086726" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.23033, 0.23024, 0.2305, 0.23083", \
            "0.23033, 0.23029, 0.23055, 0.23087", \
            "0.23853, 0.23848, 0.23874, 0.23906" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "4.5163e-08, 4.9192e-08, 5.5855e-08, 5.8746e-08", \
            "-9.7098e-09, -9.8658e-09, -8.91e-09, -7.3254e-09", \
            "-1.2465e-08, -9.5458e-09, -1.1795e-08, -1.0128e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-7.9491e-08, -7.94e-08, -7.9374e-08, -7.9334e-08", \
            "-2.402e-08, -2.3737e-08, -2.4713e-08, -2.4809e-08", \
            "-1.3079e-08, -1.2347e-08, -1.2783e-08, -1.276e-08" \
          );
        }
      }
    }
    pin (y_n) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      output_voltage : vddio_output;
      function : "!a | rst";
      max_capacitance : 0.12;
      timing () {
        related_pin : "a";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2914, 0.3869, 0.62671, 0.97807", \
            "0.36316, 0.45853, 0.6985, 1.0494", \
            "0.70094, 0.79605, 1.0365, 1.3884" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13639, 0.30203, 0.74151, 1.3984", \
            "0.13608, 0.3013, 0.74217, 1.3982", \
            "0.14036, 0.30336, 0.7424, 1.3978" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.7758, 1.9417, 2.2123, 2.494", \
            "1.7875, 1.952, 2.2217, 2.5033", \
            "2.309, 2.4723, 2.74, 3.0204" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.37084, 0.51636, 0.77809, 1.1081", \
            "0.3699, 0.51557, 0.77866, 1.111", \
            "0.36848, 0.51322, 0.77603, 1.1086" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.055715, 0.056379, 0.056934, 0.057265", \
            "0.053887, 0.054556, 0.055213, 0.055437", \
            "0.054032, 0.054586, 0.055341, 0.055658" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21814, 0.21805, 0.21832, 0.21877", \
            "0.21487, 0.21478, 0.21503, 0.21545", \
            "0.21337, 0.21326, 0.21347, 0.21384" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.01806, 0.018056, 0.018057, 0.018057", \
            "0.017786, 0.017782, 0.017781, 0.017781", \
            "0.022611, 0.022601, 0.022595, 0.022595" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00037666, -0.00037632, -0.00037609, -0.00037602", \
            "-0.000732, -0.00073182, -0.00073176, -0.00073175", \
            "0.0034391, 0.0034397, 0.0034396, 0.0034396" \
          );
        }
      }
      timing () {
        related_pin : "rst";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24434, 0.34438, 0.59201, 0.95197", \
            "0.32135, 0.42061, 0.66848, 1.0289", \
            "0.81615, 0.92752, 1.1814, 1.5473" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.14932, 0.31565, 0.76174, 1.4211", \
            "0.14971, 0.31582, 0.76184, 1.4213", \
            "0.21148, 0.3604, 0.78771, 1.4375" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.548, 2.7107, 2.9778, 3.2573", \
            "2.6131, 2.7757, 3.0429, 3.3229", \
            "3.3944, 3.5569, 3.8243, 4.104" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.36582, 0.50991, 0.77092, 1.1017", \
            "0.36581, 0.51025, 0.77273, 1.1047", \
            "0.36564, 0.51024, 0.7724, 1.1046" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.075808, 0.076345, 0.076896, 0.077234", \
            "0.075898, 0.076348, 0.076916, 0.077272", \
            "0.084618, 0.084781, 0.085054, 0.085459" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24058, 0.24046, 0.2407, 0.24112", \
            "0.24019, 0.24011, 0.24036, 0.24076", \
            "0.23976, 0.23967, 0.23993, 0.24033" \
          );
        }
      }
      internal_power () {
        related_pin : "rst";
        related_pg_pin : vdd;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-6.8308e-08, -7.3236e-08, -7.4895e-08, -7.9334e-08", \
            "-1.5507e-08, -1.8301e-08, -2.3729e-08, -2.4809e-08", \
            "-1.057e-08, -1.244e-08, -1.105e-08, -1.276e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "5.276e-08, 5.8633e-08, 6.0388e-08, 5.8746e-08", \
            "-7.6458e-09, -1.1686e-08, -1.095e-08, -7.3254e-09", \
            "-1.2034e-08, -1.3301e-08, -1.362e-08, -1.0128e-08" \
          );
        }
      }
    }
  }
  cell (bp_level_down) {
    area : 330.23;
    is_level_shifter : true;
    level_shifter_type : HL;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.48516;
    leakage_power () {
      when : "!a";
      value : 0.48516;
    }
    leakage_power () {
      when : "a";
      value : 0.28125;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.0097344;
      rise_capacitance : 0.0097336;
      fall_capacitance : 0.0097344;
      max_transition : 2.5;
    }
    pin (y) {
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      output_voltage : vdd_output;
      function : "a";
      max_capacitance : 0.06;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.13176, 0.13989, 0.15757, 0.18463", \
            "0.206, 0.21413, 0.23177, 0.25876", \
            "0.54759, 0.55765, 0.58285, 0.62278" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.051118, 0.059366, 0.079946, 0.11801", \
            "0.051113, 0.059335, 0.080008, 0.11833", \
            "0.14806, 0.154, 0.17379, 0.21107" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.36644, 0.37517, 0.39571, 0.42669", \
            "0.453, 0.46166, 0.48213, 0.51305", \
            "1.4687, 1.4774, 1.4986, 1.5312" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.13611, 0.14, 0.15184, 0.17392", \
            "0.13617, 0.14012, 0.15201, 0.17398", \
            "0.17185, 0.17498, 0.18472, 0.20361" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vddio;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "2.0115e-19, 4.329e-19, 6.6033e-18, 2.2519e-18", \
            "2.0652e-18, 4.0717e-18, 2.2245e-18, 9.465e-19", \
            "2.9002e-18, 5.9861e-19, 6.5029e-18, 6.4293e-19" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "2.1971e-19, 7.8489e-18, 4.5816e-18, 4.5707e-18", \
            "3.0269e-18, -7.9981e-19, 7.2548e-18, 2.0946e-18", \
            "4.3852e-18, 1.0526e-19, 2.3913e-18, 1.0443e-18" \
          );
        }
      }
      internal_power () {
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.017028, 0.016545, 0.016379, 0.016753", \
            "0.016509, 0.016015, 0.015817, 0.016081", \
            "0.029594, 0.026738, 0.022014, 0.018968" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.052802, 0.05048, 0.046147, 0.042392", \
            "0.051521, 0.049188, 0.04489, 0.041148", \
            "0.056216, 0.053626, 0.048448, 0.0433" \
          );
        }
      }
    }
  }
  cell (bp_nonoverlap) {
    area : 514.85;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.00077634;
    leakage_power () {
      when : "!p & !n";
      value : 0.00077634;
    }
    leakage_power () {
      when : "p & !n";
      value : 0.00076494;
    }
    leakage_power () {
      when : "p & n";
      value : 0.0006238;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0069379;
      rise_capacitance : 0.0069373;
      fall_capacitance : 0.0069379;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0085703;
      rise_capacitance : 0.0085664;
      fall_capacitance : 0.0085703;
      max_transition : 2.5;
    }
    pin (pg) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      function : "p";
      max_capacitance : 0.12;
      timing () {
        related_pin : "p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.33299, 0.42662, 0.66313, 1.0117", \
            "0.40597, 0.49933, 0.7359, 1.0847", \
            "0.91643, 1.0142, 1.2513, 1.6011" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21258, 0.37233, 0.80703, 1.4649", \
            "0.21266, 0.37242, 0.80708, 1.4652", \
            "0.25806, 0.40355, 0.82149, 1.471" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.65763, 0.74027, 0.90461, 1.1108", \
            "0.71871, 0.8013, 0.9657, 1.172", \
            "1.2309, 1.3199, 1.4916, 1.7019" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.22687, 0.31745, 0.54036, 0.87414", \
            "0.22686, 0.31747, 0.54037, 0.87525", \
            "0.26033, 0.34986, 0.56653, 0.89306" \
          );
        }
      }
      internal_power () {
        related_pin : "p";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.061122, 0.061651, 0.062043, 0.062067", \
            "0.060393, 0.060862, 0.061266, 0.061334", \
            "0.059776, 0.059924, 0.06015, 0.060355" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.06938, 0.069899, 0.070703, 0.071087", \
            "0.068639, 0.069147, 0.069947, 0.070341", \
            "0.068271, 0.068464, 0.06899, 0.069426" \
          );
        }
      }
    }
    pin (ng) {
      direction : output;
      related_power_pin : vddio;
      related_ground_pin : vss;
      function : "n";
      max_capacitance : 0.12;
      timing () {
        related_pin : "n";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.297, 0.39083, 0.62635, 0.97398", \
            "0.36387, 0.45739, 0.6934, 1.0416", \
            "0.70009, 0.79802, 1.037, 1.3894" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2085, 0.3686, 0.80257, 1.4587", \
            "0.209, 0.36892, 0.80327, 1.4591", \
            "0.25326, 0.39994, 0.82238, 1.4716" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.65561, 0.73652, 0.89598, 1.0977", \
            "0.69935, 0.77999, 0.93934, 1.1412", \
            "1.4584, 1.5444, 1.7075, 1.9104" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.22196, 0.30914, 0.52743, 0.86032", \
            "0.22197, 0.30924, 0.52722, 0.86112", \
            "0.25772, 0.34046, 0.54765, 0.8728" \
          );
        }
      }
      internal_power () {
        related_pin : "n";
        related_pg_pin : vddio;
        rise_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.05729, 0.057994, 0.058418, 0.058344", \
            "0.056508, 0.057128, 0.057646, 0.05772", \
            "0.055362, 0.055694, 0.056187, 0.056462" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.079364, 0.080009, 0.080979, 0.081417", \
            "0.076976, 0.077589, 0.078533, 0.078988", \
            "0.076387, 0.076584, 0.077124, 0.077592" \
          );
        }
      }
    }
  }
  cell (bp_pad_out_standard) {
    area : 14400;
    pg_pin (vddio) {
      voltage_name : vddio;
      pg_type : primary_power;
    }
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.62298;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 0.54239;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 0.62298;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 0.51908;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 0.57501;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.013156;
      rise_capacitance : 0.013156;
      fall_capacitance : 0.013153;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0097703;
      rise_capacitance : 0.0097703;
      fall_capacitance : 0.0096367;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.31401;
      rise_capacitance : 0.31395;
      fall_capacitance : 0.31401;
      function : "c2p";
      three_state : "!c2p_en";
      max_capacitance : 60;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "6.0983, 8.587, 10.293, 11.143", \
            "6.1458, 8.6342, 10.34, 11.191", \
            "6.2513, 8.74, 10.446, 11.296" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.2741, 4.8592, 8.0416, 9.6495", \
            "0.27412, 4.857, 8.0416, 9.65", \
            "0.27397, 4.8572, 8.0412, 9.6495" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "4.5461, 7.1011, 8.8204, 9.6801", \
            "4.6132, 7.168, 8.8873, 9.7491", \
            "4.8642, 7.419, 9.1384, 10" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.32367, 4.9696, 8.2412, 9.8644", \
            "0.32374, 4.9696, 8.2413, 9.8396", \
            "0.32391, 4.9696, 8.2415, 9.8366" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vddio;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.3694, 3.4717, 3.5051, 3.5104", \
            "3.3692, 3.4712, 3.5054, 3.5109", \
            "3.3676, 3.4733, 3.5061, 3.512" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.5198, 2.8641, 2.8817, 2.8865", \
            "2.5204, 2.8639, 2.8815, 2.8863", \
            "2.5226, 2.8628, 2.8797, 2.8842" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.097451, 0.097431, 0.097431, 0.097431", \
            "0.096364, 0.096346, 0.096346, 0.096346", \
            "0.11187, 0.11186, 0.11186, 0.11186" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.1116, 0.11173, 0.1117, 0.11158", \
            "0.11101, 0.11104, 0.11103, 0.11103", \
            "0.12656, 0.12658, 0.12658, 0.12659" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.9855, 6.4695, 8.1747, 9.0272", \
            "4.0423, 6.5268, 8.2338, 9.0848", \
            "4.2443, 6.7283, 8.4339, 9.2864" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.28238, 4.8568, 8.0561, 9.6394", \
            "0.28235, 4.8632, 8.0614, 9.6425", \
            "0.28234, 4.8567, 8.0577, 9.6426" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.2185, 4.7581, 6.4767, 7.3377", \
            "2.2744, 4.8141, 6.5327, 7.3936", \
            "2.4854, 5.025, 6.7436, 7.6046" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.34743, 4.9718, 8.224, 9.8625", \
            "0.34744, 4.9718, 8.2258, 9.8625", \
            "0.34738, 4.9731, 8.2252, 9.8626" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vddio;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "4.0084, 4.0652, 4.1221, 4.1496", \
            "4.008, 4.0558, 4.135, 4.1487", \
            "4.0064, 4.0632, 4.1207, 4.1488" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.1012, 2.0818, 2.0819, 2.0818", \
            "2.1009, 2.0817, 2.0819, 2.0818", \
            "2.098, 2.0802, 2.0802, 2.0801" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vdd;
        rise_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.098572, 0.098455, 0.098623, 0.098602", \
            "0.097421, 0.097473, 0.097468, 0.097496", \
            "0.10526, 0.10529, 0.1053, 0.10531" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.10101, 0.10093, 0.10102, 0.10101", \
            "0.099927, 0.099946, 0.099962, 0.099968", \
            "0.10788, 0.1079, 0.1079, 0.10791" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.6669, 3.6681, 3.6683, 3.668", \
            "3.7367, 3.7377, 3.7378, 3.7379", \
            "4.0058, 4.0069, 4.007, 4.007" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.28159, 0.28122, 0.28133, 0.28117", \
            "0.28169, 0.2812, 0.28125, 0.28126", \
            "0.28167, 0.2812, 0.28132, 0.28133" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.3175, 2.3174, 2.3174, 2.3174", \
            "2.3878, 2.388, 2.3881, 2.388", \
            "2.6681, 2.6681, 2.668, 2.668" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.5479, 0.54685, 0.54666, 0.5466", \
            "0.54767, 0.54687, 0.54671, 0.54662", \
            "0.54791, 0.54688, 0.54666, 0.54661" \
          );
        }
      }
    }
  }
}
