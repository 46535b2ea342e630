/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap */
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
    cell_leakage_power : 0.00077637;
    leakage_power () {
      when : "!p & !n";
      value : 0.00077637;
    }
    leakage_power () {
      when : "p & !n";
      value : 0.00076497;
    }
    leakage_power () {
      when : "p & n";
      value : 0.00060638;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0069382;
      rise_capacitance : 0.0069376;
      fall_capacitance : 0.0069382;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0085695;
      rise_capacitance : 0.0085667;
      fall_capacitance : 0.0085695;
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
            "0.33229, 0.42621, 0.66297, 1.0115", \
            "0.40491, 0.49859, 0.73539, 1.0842", \
            "0.9156, 1.0135, 1.2508, 1.6006" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2131, 0.37272, 0.80751, 1.4651", \
            "0.21326, 0.37307, 0.80755, 1.4653", \
            "0.25897, 0.40432, 0.82192, 1.4713" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.67195, 0.75561, 0.92135, 1.1289", \
            "0.73681, 0.82045, 0.98627, 1.1939", \
            "1.2378, 1.3273, 1.4999, 1.7111" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.23193, 0.32253, 0.54556, 0.87916", \
            "0.23212, 0.3228, 0.54589, 0.88028", \
            "0.26307, 0.35276, 0.56971, 0.89764" \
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
            "0.0611, 0.061656, 0.062058, 0.062074", \
            "0.060287, 0.060781, 0.061203, 0.061275", \
            "0.059739, 0.059892, 0.060125, 0.06033" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.069334, 0.069831, 0.070643, 0.071047", \
            "0.06856, 0.069044, 0.069848, 0.070263", \
            "0.068259, 0.068446, 0.068974, 0.069412" \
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
            "0.29606, 0.39016, 0.62596, 0.97377", \
            "0.36296, 0.45672, 0.69306, 1.0414", \
            "0.6992, 0.79742, 1.0367, 1.3892" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.20904, 0.36974, 0.80496, 1.463", \
            "0.20949, 0.37009, 0.80511, 1.4632", \
            "0.25389, 0.40138, 0.82394, 1.4758" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.65542, 0.73643, 0.89593, 1.0977", \
            "0.69916, 0.77986, 0.93925, 1.1411", \
            "1.4582, 1.5443, 1.7074, 1.9103" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.22195, 0.30924, 0.52715, 0.86057", \
            "0.22189, 0.30938, 0.52771, 0.8612", \
            "0.25772, 0.34042, 0.54797, 0.87279" \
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
            "0.054911, 0.055527, 0.055813, 0.055707", \
            "0.054127, 0.054655, 0.055051, 0.055046", \
            "0.052861, 0.053109, 0.053523, 0.053784" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.07032, 0.07095, 0.071893, 0.072318", \
            "0.06795, 0.068549, 0.069462, 0.0699", \
            "0.06735, 0.067537, 0.068056, 0.068503" \
          );
        }
      }
    }
  }
}
