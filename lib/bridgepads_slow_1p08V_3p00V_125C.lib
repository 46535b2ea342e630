/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard */
library (bridgepads_slow_1p08V_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
  voltage_map (vdd, 1.08);
  voltage_map (vddio, 3);
  voltage_map (vss, 0);
  input_voltage (vdd_input) {
    vil : 0.324;
    vih : 0.756;
    vimin : 0;
    vimax : 1.08;
  }
  output_voltage (vdd_output) {
    vol : 0.108;
    voh : 0.972;
    vomin : 0;
    vomax : 1.08;
  }
  input_voltage (vddio_input) {
    vil : 0.9;
    vih : 2.1;
    vimin : 0;
    vimax : 3;
  }
  output_voltage (vddio_output) {
    vol : 0.3;
    voh : 2.7;
    vomin : 0;
    vomax : 3;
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
    cell_leakage_power : 0.7994;
    leakage_power () {
      when : "!a";
      value : 0.71015;
    }
    leakage_power () {
      when : "a";
      value : 0.7994;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.020194;
      rise_capacitance : 0.020194;
      fall_capacitance : 0.020191;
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
            "0.50531, 0.53559, 0.60303, 0.72676", \
            "0.73462, 0.765, 0.83248, 0.95623", \
            "1.5058, 1.5364, 1.6041, 1.7282" \
          );
        }
        rise_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.070743, 0.11311, 0.2287, 0.46941", \
            "0.07109, 0.11348, 0.22918, 0.4688", \
            "0.072187, 0.11456, 0.23029, 0.46982" \
          );
        }
        cell_fall (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "1.1831, 1.2363, 1.3332, 1.4575", \
            "1.2484, 1.3016, 1.3986, 1.5228", \
            "1.2547, 1.3081, 1.405, 1.5293" \
          );
        }
        fall_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.2708, 0.30587, 0.37723, 0.48554", \
            "0.271, 0.30583, 0.37739, 0.48588", \
            "0.27154, 0.30596, 0.37746, 0.48605" \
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
            "0.11267, 0.11268, 0.11267, 0.11267", \
            "0.20826, 0.20827, 0.20826, 0.20826", \
            "0.68766, 0.68766, 0.68765, 0.68765" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.27315, 0.27315, 0.27314, 0.27315", \
            "0.36278, 0.36278, 0.36278, 0.36278", \
            "0.80783, 0.80783, 0.80784, 0.80784" \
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
            "0.00015121, 0.00028921, 0.00051918, 0.00068453", \
            "6.6464e-05, 0.00020186, 0.00042704, 0.00057954", \
            "-3.672e-05, 9.1131e-05, 0.00030703, 0.00046201" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.018342, 0.017478, 0.01681, 0.016647", \
            "0.018201, 0.017335, 0.016663, 0.016501", \
            "0.017966, 0.017098, 0.016421, 0.016258" \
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
    cell_leakage_power : 1.1916;
    leakage_power () {
      when : "!a & !rst";
      value : 0.85949;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.84313;
    }
    leakage_power () {
      when : "a & !rst";
      value : 1.1916;
    }
    leakage_power () {
      when : "a & rst";
      value : 1.125;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.027246;
      rise_capacitance : 0.027238;
      fall_capacitance : 0.027246;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.012287;
      rise_capacitance : 0.012284;
      fall_capacitance : 0.012287;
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
            "0.48177, 0.56367, 0.72437, 0.92616", \
            "0.57295, 0.65479, 0.81539, 1.0171", \
            "1.6158, 1.6962, 1.8534, 2.0517" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21926, 0.32427, 0.56659, 0.95008", \
            "0.21894, 0.32364, 0.56627, 0.94967", \
            "0.23282, 0.33582, 0.57471, 0.95534" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.373, 1.4585, 1.6202, 1.8067", \
            "1.4472, 1.5327, 1.6945, 1.8811", \
            "1.9422, 2.0277, 2.1894, 2.376" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.27293, 0.36445, 0.55056, 0.79489", \
            "0.27301, 0.3644, 0.55107, 0.79632", \
            "0.27286, 0.36419, 0.55078, 0.7961" \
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
            "0.31334, 0.30593, 0.29963, 0.29687", \
            "0.31249, 0.3051, 0.29884, 0.29599", \
            "0.35144, 0.34321, 0.33458, 0.32927" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.29645, 0.28736, 0.27614, 0.26973", \
            "0.29616, 0.28708, 0.27589, 0.26948", \
            "0.30454, 0.29545, 0.28424, 0.27781" \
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
            "-0.00020842, -0.00020822, -0.00020813, -0.00020811", \
            "-0.00051495, -0.00051495, -0.00051486, -0.00051491", \
            "0.00085472, 0.00085511, 0.0008556, 0.00085536" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.016116, 0.016116, 0.016116, 0.016116", \
            "0.015727, 0.015727, 0.015726, 0.015726", \
            "0.017328, 0.017327, 0.017327, 0.017327" \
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
            "1.0418, 1.1261, 1.2893, 1.4906", \
            "1.0853, 1.1695, 1.3328, 1.534", \
            "1.6666, 1.7517, 1.9158, 2.117" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.23722, 0.34248, 0.58212, 0.95599", \
            "0.23723, 0.3424, 0.58223, 0.95607", \
            "0.24285, 0.34798, 0.58674, 0.95972" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.98406, 1.0695, 1.2313, 1.418", \
            "1.0343, 1.1197, 1.2816, 1.4685", \
            "1.3337, 1.4192, 1.5811, 1.7678" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.26855, 0.36015, 0.54681, 0.79264", \
            "0.26855, 0.35991, 0.54767, 0.79412", \
            "0.26846, 0.36012, 0.5471, 0.79358" \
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
            "0.41814, 0.40977, 0.40221, 0.39891", \
            "0.41667, 0.40833, 0.40078, 0.39742", \
            "0.4435, 0.43485, 0.42687, 0.42313" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.87036, 0.86146, 0.85064, 0.84456", \
            "0.87285, 0.86397, 0.8532, 0.84714", \
            "0.97767, 0.96875, 0.95791, 0.95185" \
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
            "9.7559e-08, 8.4642e-08, 1.0592e-07, 1.1081e-07", \
            "-1.4463e-08, -1.7909e-08, -1.6386e-08, -1.0224e-08", \
            "-1.5265e-08, -1.2624e-08, -9.4974e-09, -1.2327e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-8.1084e-08, -8.1256e-08, -7.9599e-08, -7.9447e-08", \
            "1.1662e-08, 1.2153e-08, 1.2499e-08, 1.2423e-08", \
            "-8.5308e-09, -4.5024e-09, -8.5794e-09, -8.2176e-09" \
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
            "0.59505, 0.67543, 0.83348, 1.034", \
            "0.66962, 0.74998, 0.90803, 1.1086", \
            "1.1534, 1.235, 1.3949, 1.5954" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.20548, 0.31033, 0.55389, 0.93663", \
            "0.20548, 0.3105, 0.55392, 0.93686", \
            "0.21357, 0.31891, 0.56207, 0.94279" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.2873, 1.3766, 1.5445, 1.7372", \
            "1.3763, 1.4655, 1.6335, 1.8264", \
            "2.4051, 2.4943, 2.6622, 2.8552" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.28899, 0.38384, 0.57399, 0.82198", \
            "0.2888, 0.38357, 0.57456, 0.82281", \
            "0.28874, 0.38365, 0.5745, 0.82292" \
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
            "0.26193, 0.25561, 0.25057, 0.24891", \
            "0.26168, 0.25537, 0.25037, 0.24869", \
            "0.26989, 0.26307, 0.25725, 0.25497" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.83318, 0.82351, 0.81116, 0.8041", \
            "0.83229, 0.82262, 0.81037, 0.80333", \
            "0.86558, 0.85591, 0.84364, 0.83658" \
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
            "0.016116, 0.016116, 0.016117, 0.016116", \
            "0.015726, 0.015726, 0.015727, 0.015726", \
            "0.017328, 0.017326, 0.017327, 0.017325" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00020794, -0.0002077, -0.00020756, -0.00020751", \
            "-0.00051493, -0.00051498, -0.00051507, -0.00051508", \
            "0.00085522, 0.00085516, 0.00085525, 0.00085528" \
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
            "0.14854, 0.20588, 0.34512, 0.54848", \
            "0.19943, 0.25559, 0.39422, 0.59777", \
            "0.19347, 0.26648, 0.41437, 0.6188" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.10239, 0.20317, 0.48013, 0.8974", \
            "0.10549, 0.205, 0.48068, 0.89756", \
            "0.19245, 0.29031, 0.54295, 0.94122" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.8262, 1.9152, 2.0829, 2.2754", \
            "1.8696, 1.9587, 2.1263, 2.319", \
            "2.452, 2.541, 2.7086, 2.9013" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.28712, 0.38177, 0.57233, 0.82034", \
            "0.28703, 0.38199, 0.57242, 0.8217", \
            "0.28675, 0.38169, 0.57233, 0.82142" \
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
            "0.30014, 0.30176, 0.3033, 0.30456", \
            "0.30407, 0.30468, 0.30575, 0.30714", \
            "0.42269, 0.41878, 0.41477, 0.41185" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.96774, 0.95811, 0.94588, 0.93891", \
            "0.96618, 0.95655, 0.94437, 0.93742", \
            "0.99186, 0.98225, 0.97008, 0.96313" \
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
            "-8.6284e-08, -7.7163e-08, -8.2363e-08, -7.9447e-08", \
            "-5.872e-09, 1.3849e-08, 1.3708e-08, 1.2423e-08", \
            "3.6246e-09, -2.9256e-09, -1.0561e-08, -8.2176e-09" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.0658e-07, 1.0802e-07, 1.1332e-07, 1.1081e-07", \
            "-7.681e-09, -1.1337e-08, -1.0062e-08, -1.0224e-08", \
            "-3.4386e-09, -1.2748e-08, -1.2597e-08, -1.2327e-08" \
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
    cell_leakage_power : 2.4662;
    leakage_power () {
      when : "!a";
      value : 2.4662;
    }
    leakage_power () {
      when : "a";
      value : 1.3048;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.0099083;
      rise_capacitance : 0.0099042;
      fall_capacitance : 0.0099083;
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
            "0.088607, 0.098089, 0.11925, 0.15457", \
            "0.12161, 0.1322, 0.15551, 0.19233", \
            "-0.18149, -0.16595, -0.13219, -0.08321" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.043145, 0.054827, 0.085227, 0.14513", \
            "0.053125, 0.065304, 0.094727, 0.15253", \
            "0.12285, 0.13558, 0.16686, 0.22259" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.66656, 0.68208, 0.71736, 0.76867", \
            "0.69562, 0.71084, 0.74562, 0.79649", \
            "1.8745, 1.8897, 1.9245, 1.9753" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.21297, 0.22019, 0.24158, 0.27687", \
            "0.2128, 0.22041, 0.24136, 0.2771", \
            "0.21292, 0.22057, 0.24154, 0.2773" \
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
            "1.4549e-16, 1.3566e-16, 1.4521e-16, 1.4977e-16", \
            "7.415e-17, 6.1349e-17, 7.2549e-17, 5.0612e-17", \
            "6.5982e-17, 8.1117e-17, 6.4526e-17, 6.4987e-17" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "1.3505e-16, 1.4354e-16, 1.406e-16, 1.3467e-16", \
            "6.9353e-17, 8.0965e-17, 8.6873e-17, 8.0805e-17", \
            "7.0203e-17, 7.039e-17, 9.3606e-17, 7.2113e-17" \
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
            "0.0035625, 0.003851, 0.0045307, 0.0053451", \
            "0.0034268, 0.0035258, 0.0038418, 0.0042972", \
            "0.0051785, 0.0043982, 0.0037132, 0.0034852" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.051237, 0.049662, 0.047037, 0.045101", \
            "0.048096, 0.046514, 0.043874, 0.041959", \
            "0.046543, 0.044954, 0.042311, 0.040394" \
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
    cell_leakage_power : 0.52594;
    leakage_power () {
      when : "!p & !n";
      value : 0.52594;
    }
    leakage_power () {
      when : "p & !n";
      value : 0.51154;
    }
    leakage_power () {
      when : "p & n";
      value : 0.34813;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0074299;
      rise_capacitance : 0.0074296;
      fall_capacitance : 0.0074299;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.009085;
      rise_capacitance : 0.0090808;
      fall_capacitance : 0.009085;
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
            "0.21336, 0.26708, 0.40082, 0.59747", \
            "0.26368, 0.31699, 0.45046, 0.64717", \
            "0.4592, 0.51977, 0.65567, 0.8512" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.1486, 0.24601, 0.51674, 0.92944", \
            "0.1488, 0.24629, 0.5168, 0.9295", \
            "0.21432, 0.30513, 0.55662, 0.95319" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.37368, 0.42849, 0.54384, 0.69103", \
            "0.39654, 0.45121, 0.56648, 0.71368", \
            "0.70317, 0.76326, 0.88668, 1.0389" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.16909, 0.23577, 0.40078, 0.64612", \
            "0.16913, 0.23598, 0.40083, 0.64628", \
            "0.22117, 0.28848, 0.44807, 0.68413" \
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
            "0.23072, 0.2312, 0.23304, 0.23526", \
            "0.2308, 0.2307, 0.23209, 0.23434", \
            "0.34204, 0.33527, 0.32755, 0.32419" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.28541, 0.28087, 0.27745, 0.27628", \
            "0.28248, 0.2778, 0.27425, 0.27311", \
            "0.38855, 0.37902, 0.36873, 0.36352" \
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
            "0.17921, 0.23365, 0.36766, 0.56394", \
            "0.22031, 0.27411, 0.40791, 0.60456", \
            "0.17498, 0.23535, 0.37199, 0.5691" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.14213, 0.24135, 0.51279, 0.92569", \
            "0.14524, 0.24324, 0.51347, 0.92592", \
            "0.20926, 0.30029, 0.55317, 0.95193" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.37886, 0.43319, 0.54612, 0.69024", \
            "0.41485, 0.4688, 0.58145, 0.72551", \
            "1.0036, 1.0626, 1.1823, 1.3298" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.16785, 0.23275, 0.39389, 0.63719", \
            "0.16781, 0.23292, 0.39423, 0.63725", \
            "0.22038, 0.28476, 0.43844, 0.67115" \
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
            "0.21402, 0.21607, 0.21873, 0.22104", \
            "0.21485, 0.21563, 0.2179, 0.22056", \
            "0.30689, 0.30096, 0.29472, 0.29297" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.32174, 0.31748, 0.31456, 0.31378", \
            "0.31411, 0.30956, 0.30641, 0.30565", \
            "0.40612, 0.39642, 0.38647, 0.38173" \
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
    cell_leakage_power : 31.269;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 30.684;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 31.269;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 7.8979;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 10.619;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.012864;
      rise_capacitance : 0.01286;
      fall_capacitance : 0.012864;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.009571;
      rise_capacitance : 0.009571;
      fall_capacitance : 0.0094131;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.31018;
      rise_capacitance : 0.31008;
      fall_capacitance : 0.31018;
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
            "4.0889, 5.4159, 6.3172, 6.7685", \
            "4.1504, 5.4773, 6.3796, 6.8302", \
            "4.33, 5.6569, 6.5591, 7.0096" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.18282, 2.8707, 4.7483, 5.6873", \
            "0.18282, 2.8713, 4.7493, 5.6864", \
            "0.18252, 2.8713, 4.7494, 5.6866" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.0898, 4.7312, 5.8239, 6.3707", \
            "3.165, 4.8065, 5.8992, 6.4459", \
            "3.5221, 5.1635, 6.2563, 6.8031" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.21634, 3.2975, 5.4554, 6.5434", \
            "0.21627, 3.2975, 5.4556, 6.5433", \
            "0.21676, 3.2964, 5.4549, 6.5417" \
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
            "13.548, 13.875, 13.974, 14.031", \
            "13.547, 13.878, 14.022, 14.049", \
            "13.554, 13.882, 14.031, 14.055" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "10.028, 11.82, 11.923, 11.95", \
            "10.028, 11.819, 11.923, 11.95", \
            "10.029, 11.816, 11.92, 11.947" \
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
            "0.084517, 0.084517, 0.084518, 0.084518", \
            "0.083348, 0.083348, 0.083349, 0.08335", \
            "0.088708, 0.088711, 0.088712, 0.088712" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.093972, 0.09388, 0.093926, 0.093744", \
            "0.093003, 0.092996, 0.092995, 0.092989", \
            "0.098077, 0.09808, 0.098093, 0.098099" \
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
            "2.861, 4.1849, 5.0869, 5.5385", \
            "2.927, 4.2509, 5.1528, 5.6046", \
            "3.2418, 4.5656, 5.4668, 5.9196" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.1897, 2.8708, 4.7497, 5.6893", \
            "0.18971, 2.8708, 4.7498, 5.6892", \
            "0.18983, 2.8708, 4.7487, 5.6877" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.8605, 3.4856, 4.5774, 5.1237", \
            "1.9251, 3.5502, 4.642, 5.1885", \
            "2.2405, 3.8657, 4.9574, 5.5039" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.23156, 3.299, 5.4534, 6.5499", \
            "0.23154, 3.2989, 5.4527, 6.5347", \
            "0.23142, 3.2991, 5.4529, 6.535" \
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
            "16.331, 16.441, 16.632, 16.72", \
            "16.331, 16.441, 16.635, 16.72", \
            "16.331, 16.441, 16.614, 16.714" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "8.4799, 8.4189, 8.4172, 8.4171", \
            "8.4795, 8.4189, 8.4174, 8.4168", \
            "8.4779, 8.419, 8.4172, 8.4169" \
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
            "0.084117, 0.084099, 0.084201, 0.084166", \
            "0.083254, 0.083313, 0.083311, 0.083345", \
            "0.085035, 0.085076, 0.085094, 0.085101" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.086707, 0.086537, 0.086765, 0.086681", \
            "0.085855, 0.085868, 0.085883, 0.085895", \
            "0.087756, 0.08777, 0.087779, 0.087795" \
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
            "2.7838, 2.783, 2.783, 2.7829", \
            "2.8605, 2.8595, 2.8595, 2.8597", \
            "3.2551, 3.2541, 3.2541, 3.2542" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.22997, 0.22818, 0.22812, 0.22807", \
            "0.22997, 0.22819, 0.22813, 0.22811", \
            "0.22997, 0.22815, 0.22811, 0.22811" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.0028, 2.0024, 2.0023, 2.0022", \
            "2.0794, 2.0789, 2.0788, 2.0787", \
            "2.4736, 2.4732, 2.473, 2.4729" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.40153, 0.40023, 0.39995, 0.39985", \
            "0.40153, 0.40023, 0.39995, 0.39985", \
            "0.40151, 0.40022, 0.39994, 0.39985" \
          );
        }
      }
    }
  }
}
