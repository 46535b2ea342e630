/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap bp_pad_out_standard */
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
    area : 674.67;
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
    cell_leakage_power : 0.071316;
    leakage_power () {
      when : "!a & !rst";
      value : 0.071316;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.071002;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.067691;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.067425;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.025819;
      rise_capacitance : 0.0258;
      fall_capacitance : 0.025819;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.011606;
      rise_capacitance : 0.011603;
      fall_capacitance : 0.011606;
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
            "0.21771, 0.3182, 0.56561, 0.92127", \
            "0.30546, 0.4044, 0.6511, 1.0061", \
            "1.0222, 1.1263, 1.3752, 1.7317" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.14252, 0.31157, 0.75318, 1.4104", \
            "0.14228, 0.31019, 0.75152, 1.4079", \
            "0.19196, 0.33941, 0.76363, 1.4135" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.4211, 1.5429, 1.7476, 1.9775", \
            "1.3859, 1.5065, 1.7111, 1.9407", \
            "1.6716, 1.7926, 1.9971, 2.2267" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.25975, 0.36975, 0.59633, 0.91915", \
            "0.25973, 0.36985, 0.5979, 0.92195", \
            "0.26361, 0.37248, 0.59992, 0.92256" \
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
            "0.062841, 0.063803, 0.06479, 0.065426", \
            "0.059663, 0.060477, 0.061586, 0.062122", \
            "0.067038, 0.06741, 0.068269, 0.068883" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.064598, 0.064774, 0.06528, 0.065791", \
            "0.057531, 0.057633, 0.058097, 0.058535", \
            "0.054053, 0.054129, 0.05455, 0.054929" \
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
            "-0.00037865, -0.00037834, -0.00037822, -0.00037814", \
            "-0.00073622, -0.00073645, -0.00073659, -0.00073569", \
            "0.0034264, 0.0034259, 0.0034286, 0.0034249" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.018417, 0.018418, 0.01842, 0.018419", \
            "0.018134, 0.018134, 0.018134, 0.018134", \
            "0.022935, 0.022934, 0.022936, 0.022936" \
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
            "0.98175, 1.0846, 1.3331, 1.6881", \
            "1.0363, 1.1386, 1.3862, 1.7403", \
            "1.8054, 1.9074, 2.1544, 2.508" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.16097, 0.32298, 0.75591, 1.4059", \
            "0.15997, 0.32196, 0.75477, 1.4044", \
            "0.16057, 0.32167, 0.75328, 1.4041" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.6406, 1.7629, 1.9691, 2.2005", \
            "1.716, 1.8383, 2.045, 2.2766", \
            "2.3078, 2.4304, 2.6372, 2.8685" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.26706, 0.37851, 0.60635, 0.92841", \
            "0.26705, 0.3785, 0.60728, 0.93159", \
            "0.26713, 0.37843, 0.60742, 0.93151" \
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
            "0.085698, 0.086398, 0.08746, 0.088106", \
            "0.082798, 0.083496, 0.084561, 0.085123", \
            "0.081133, 0.081805, 0.08284, 0.083398" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21953, 0.21956, 0.21984, 0.22017", \
            "0.21964, 0.21968, 0.21998, 0.2203", \
            "0.22941, 0.22945, 0.22975, 0.23006" \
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
            "5.2252e-08, 5.0881e-08, 5.5537e-08, 5.7177e-08", \
            "-8.6076e-09, -8.0118e-09, -6.186e-09, -5.4e-09", \
            "-1.3172e-08, -1.021e-08, -7.3648e-09, -1.3281e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-7.7014e-08, -7.6686e-08, -7.67e-08, -7.6584e-08", \
            "-2.5019e-08, -2.2151e-08, -2.2196e-08, -2.2474e-08", \
            "-1.3377e-08, -1.4063e-08, -1.298e-08, -1.2945e-08" \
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
            "0.28427, 0.38188, 0.62544, 0.97902", \
            "0.35476, 0.45155, 0.69341, 1.0452", \
            "0.69593, 0.79204, 1.0334, 1.385" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13041, 0.29805, 0.74005, 1.3967", \
            "0.12927, 0.29602, 0.73698, 1.3938", \
            "0.13357, 0.29723, 0.73449, 1.3918" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.4311, 1.566, 1.7863, 2.0268", \
            "1.4656, 1.5996, 1.8194, 2.0601", \
            "2.1475, 2.2808, 2.5004, 2.7407" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.27024, 0.39012, 0.624, 0.94588", \
            "0.26998, 0.3898, 0.62472, 0.94794", \
            "0.2698, 0.3894, 0.62358, 0.94686" \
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
            "0.0648, 0.065398, 0.065869, 0.066114", \
            "0.057548, 0.05815, 0.05872, 0.05889", \
            "0.05385, 0.054357, 0.054972, 0.055261" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21902, 0.21916, 0.21963, 0.22015", \
            "0.21568, 0.21581, 0.21628, 0.21677", \
            "0.22242, 0.22252, 0.22298, 0.22346" \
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
            "0.018418, 0.018413, 0.018414, 0.018414", \
            "0.018133, 0.018127, 0.018126, 0.018126", \
            "0.022941, 0.022931, 0.022924, 0.022925" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00037789, -0.00037755, -0.00037737, -0.0003773", \
            "-0.00073613, -0.00073634, -0.00073638, -0.00073641", \
            "0.0034249, 0.0034248, 0.0034247, 0.0034247" \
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
            "0.23019, 0.33119, 0.58203, 0.9461", \
            "0.30802, 0.40825, 0.65929, 1.0239", \
            "0.82845, 0.94363, 1.2023, 1.5716" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.14085, 0.30856, 0.76089, 1.4236", \
            "0.14119, 0.30882, 0.76176, 1.4236", \
            "0.20577, 0.35644, 0.78781, 1.4395" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.0655, 2.1988, 2.4179, 2.6575", \
            "2.0807, 2.2138, 2.433, 2.6728", \
            "2.8229, 2.9559, 3.1748, 3.4143" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2697, 0.38923, 0.6226, 0.94446", \
            "0.26957, 0.38897, 0.62302, 0.94731", \
            "0.26953, 0.38894, 0.62334, 0.9472" \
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
            "0.065283, 0.065842, 0.066304, 0.066566", \
            "0.065458, 0.065926, 0.066432, 0.066697", \
            "0.075566, 0.075783, 0.076106, 0.076461" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24074, 0.24081, 0.24123, 0.24171", \
            "0.23773, 0.23781, 0.23828, 0.23872", \
            "0.23603, 0.23611, 0.23657, 0.237" \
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
            "-6.6659e-08, -7.0742e-08, -7.46e-08, -7.6584e-08", \
            "-2.0699e-08, -2.0957e-08, -2.3899e-08, -2.2474e-08", \
            "-7.7068e-09, -9.9322e-09, -1.1541e-08, -1.2945e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "5.5768e-08, 5.6859e-08, 5.7997e-08, 5.7177e-08", \
            "-6.1212e-09, -7.1664e-09, -5.493e-09, -5.4e-09", \
            "-1.221e-08, -1.5301e-08, -1.3681e-08, -1.3281e-08" \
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
    cell_leakage_power : 179.28;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 179.2;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 179.28;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 179.18;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 179.24;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.013159;
      rise_capacitance : 0.013159;
      fall_capacitance : 0.013153;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0097707;
      rise_capacitance : 0.0097707;
      fall_capacitance : 0.0095682;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.28453;
      rise_capacitance : 0.28444;
      fall_capacitance : 0.28453;
      function : "c2p";
      three_state : "!c2p_en";
      max_capacitance : 60;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "5.7494, 8.2393, 9.945, 10.796", \
            "5.7964, 8.2862, 9.9921, 10.843", \
            "5.8973, 8.3871, 10.093, 10.944" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.26927, 4.8634, 8.041, 9.6673", \
            "0.26927, 4.861, 8.046, 9.6562", \
            "0.26929, 4.8612, 8.0402, 9.6565" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "4.46, 7.0169, 8.7361, 9.5984", \
            "4.5269, 7.0838, 8.8031, 9.6644", \
            "4.7773, 7.3341, 9.0534, 9.9157" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.31974, 4.9644, 8.2383, 9.8559", \
            "0.31974, 4.9644, 8.2384, 9.8497", \
            "0.31979, 4.9645, 8.2382, 9.8571" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vddio;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.3689, 3.5353, 3.613, 3.6263", \
            "3.3687, 3.5287, 3.6126, 3.6208", \
            "3.3665, 3.5279, 3.6123, 3.621" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.4424, 2.79, 2.8078, 2.8127", \
            "2.4421, 2.7893, 2.8071, 2.8119", \
            "2.4397, 2.7846, 2.8017, 2.8062" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.097857, 0.097851, 0.097851, 0.097851", \
            "0.096781, 0.096776, 0.096776, 0.096776", \
            "0.1123, 0.1123, 0.1123, 0.1123" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.11156, 0.11147, 0.11154, 0.11144", \
            "0.1109, 0.11091, 0.11089, 0.11091", \
            "0.12647, 0.12651, 0.12652, 0.12645" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.574, 6.059, 7.7683, 8.6177", \
            "3.6309, 6.116, 7.8252, 8.6746", \
            "3.8355, 6.3205, 8.0298, 8.8792" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.27746, 4.8594, 8.0658, 9.6718", \
            "0.27746, 4.8594, 8.0658, 9.6718", \
            "0.27746, 4.8594, 8.0658, 9.6718" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.1581, 4.6996, 6.4182, 7.2792", \
            "2.214, 4.7555, 6.4741, 7.3352", \
            "2.425, 4.9666, 6.6852, 7.5463" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.343, 4.9717, 8.2282, 9.8573", \
            "0.343, 4.9717, 8.2282, 9.8573", \
            "0.34278, 4.9547, 8.2278, 9.8573" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vddio;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "4.0083, 4.1187, 4.3235, 4.3791", \
            "4.0079, 4.1182, 4.3229, 4.3786", \
            "4.0025, 4.1126, 4.3172, 4.3729" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.0221, 2.0057, 2.0057, 2.0056", \
            "2.0213, 2.0052, 2.0051, 2.005", \
            "2.0148, 1.9995, 1.9996, 1.9996" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p_en";
        related_pg_pin : vdd;
        rise_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.099104, 0.099223, 0.099223, 0.099255", \
            "0.098057, 0.098127, 0.098101, 0.098154", \
            "0.10591, 0.10594, 0.10595, 0.10596" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.10049, 0.10051, 0.10059, 0.10057", \
            "0.099476, 0.099507, 0.099525, 0.099529", \
            "0.10744, 0.10747, 0.10748, 0.10749" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.3309, 3.3323, 3.3321, 3.3324", \
            "3.3976, 3.399, 3.3991, 3.3993", \
            "3.6412, 3.6424, 3.6425, 3.6424" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.28066, 0.28065, 0.28048, 0.28064", \
            "0.28063, 0.28065, 0.28064, 0.28064", \
            "0.28073, 0.28066, 0.28065, 0.28062" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.2718, 2.2722, 2.2721, 2.2721", \
            "2.3422, 2.3426, 2.3419, 2.3419", \
            "2.6216, 2.6217, 2.6216, 2.6216" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.54525, 0.54458, 0.54439, 0.54434", \
            "0.54517, 0.54452, 0.54369, 0.54364", \
            "0.54555, 0.54456, 0.54433, 0.54427" \
          );
        }
      }
    }
  }
}
