/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap bp_pad_out_standard */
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
    cell_leakage_power : 1.1453;
    leakage_power () {
      when : "!a & !rst";
      value : 0.81322;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.70784;
    }
    leakage_power () {
      when : "a & !rst";
      value : 1.1453;
    }
    leakage_power () {
      when : "a & rst";
      value : 1.0249;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.027435;
      rise_capacitance : 0.027422;
      fall_capacitance : 0.027435;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.012173;
      rise_capacitance : 0.012169;
      fall_capacitance : 0.012173;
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
            "0.59334, 0.69147, 0.8746, 1.0827", \
            "0.67955, 0.77645, 0.95737, 1.1643", \
            "1.7891, 1.8827, 2.058, 2.2613" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.29711, 0.4076, 0.6455, 1.0025", \
            "0.29159, 0.40123, 0.63989, 0.99764", \
            "0.27734, 0.38685, 0.62802, 0.98937" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.3325, 1.404, 1.5405, 1.7015", \
            "1.3732, 1.4445, 1.5809, 1.7418", \
            "1.8416, 1.9128, 2.049, 2.2098" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.19239, 0.27066, 0.43948, 0.67775", \
            "0.19228, 0.2707, 0.4401, 0.67836", \
            "0.19271, 0.27097, 0.44048, 0.67831" \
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
            "0.35098, 0.34076, 0.33014, 0.32477", \
            "0.34515, 0.33509, 0.32463, 0.31926", \
            "0.38675, 0.37717, 0.36658, 0.3604" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.3321, 0.32592, 0.32006, 0.31738", \
            "0.32047, 0.3142, 0.30829, 0.30553", \
            "0.31933, 0.313, 0.30695, 0.30408" \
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
            "-0.00020942, -0.00020924, -0.00020914, -0.00020912", \
            "-0.00051885, -0.00051876, -0.00051871, -0.00051868", \
            "0.00084724, 0.00084744, 0.00085053, 0.00084867" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.016543, 0.016543, 0.016544, 0.016544", \
            "0.016147, 0.016146, 0.016146, 0.016146", \
            "0.017739, 0.017738, 0.017738, 0.017737" \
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
            "1.0272, 1.1255, 1.307, 1.5128", \
            "1.032, 1.1266, 1.3023, 1.5053", \
            "1.5393, 1.6327, 1.8059, 2.007" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.31257, 0.42117, 0.65448, 1.0084", \
            "0.2931, 0.40036, 0.6333, 0.99167", \
            "0.29099, 0.39677, 0.62834, 0.98755" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.81157, 0.88317, 1.0201, 1.1815", \
            "0.86172, 0.93336, 1.0704, 1.2318", \
            "1.1287, 1.2006, 1.3378, 1.4992" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.1943, 0.27279, 0.44202, 0.6807", \
            "0.19423, 0.27271, 0.44262, 0.68088", \
            "0.19589, 0.27437, 0.44348, 0.68186" \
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
            "0.44909, 0.4384, 0.42722, 0.42084", \
            "0.42409, 0.41415, 0.40389, 0.39815", \
            "0.43659, 0.42684, 0.4165, 0.41058" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.80225, 0.79595, 0.79003, 0.78699", \
            "0.80591, 0.79963, 0.79377, 0.79077", \
            "0.92204, 0.91564, 0.90955, 0.90656" \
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
            "1.0067e-07, 8.7002e-08, 9.5167e-08, 9.23e-08", \
            "-2.2272e-08, -2.015e-08, -2.4761e-08, -2.3211e-08", \
            "-1.9255e-08, -1.3672e-08, -9.9672e-09, -1.5616e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-8.0592e-08, -7.9647e-08, -7.9825e-08, -7.9302e-08", \
            "1.2753e-08, 1.2634e-08, 1.2321e-08, 1.2585e-08", \
            "-5.5608e-09, -3.5088e-09, -5.7282e-09, -4.5564e-09" \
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
            "0.67527, 0.76907, 0.94557, 1.1513", \
            "0.73998, 0.83202, 1.0055, 1.2097", \
            "1.2302, 1.3216, 1.4934, 1.6961" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24973, 0.36188, 0.60534, 0.97245", \
            "0.24258, 0.35381, 0.5963, 0.96518", \
            "0.24378, 0.35435, 0.59455, 0.96353" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.2639, 1.3405, 1.4842, 1.6514", \
            "1.3379, 1.4143, 1.5578, 1.7249", \
            "2.4172, 2.4934, 2.6367, 2.8037" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.20037, 0.28308, 0.45603, 0.69496", \
            "0.20047, 0.28313, 0.45598, 0.69509", \
            "0.20017, 0.28298, 0.45594, 0.69609" \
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
            "0.30869, 0.29932, 0.29044, 0.28592", \
            "0.29694, 0.28801, 0.27962, 0.27537", \
            "0.29553, 0.28672, 0.27813, 0.27351" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.86185, 0.85515, 0.84857, 0.84545", \
            "0.85628, 0.84957, 0.84305, 0.83991", \
            "0.89741, 0.89062, 0.88403, 0.88082" \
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
            "0.016543, 0.016542, 0.016542, 0.016543", \
            "0.016145, 0.016144, 0.016144, 0.016144", \
            "0.017739, 0.017737, 0.017738, 0.017737" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00020895, -0.00020871, -0.00020858, -0.00020854", \
            "-0.00051871, -0.00051888, -0.00051896, -0.00051897", \
            "0.00084875, 0.00084895, 0.0008491, 0.00084913" \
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
            "0.1416, 0.19967, 0.34071, 0.54676", \
            "0.19457, 0.25147, 0.39181, 0.59797", \
            "0.25185, 0.3269, 0.47813, 0.68687" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.096842, 0.1984, 0.47929, 0.89737", \
            "0.10016, 0.20028, 0.47985, 0.89749", \
            "0.18821, 0.28795, 0.54497, 0.94486" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.6823, 1.7589, 1.9025, 2.0697", \
            "1.6485, 1.7246, 1.8678, 2.0347", \
            "2.1322, 2.2083, 2.3514, 2.5181" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2004, 0.2831, 0.45613, 0.69491", \
            "0.20056, 0.28319, 0.45594, 0.69614", \
            "0.20063, 0.28302, 0.45603, 0.69606" \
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
            "0.24237, 0.24403, 0.24583, 0.24699", \
            "0.24762, 0.24823, 0.24954, 0.25077", \
            "0.37766, 0.37365, 0.36925, 0.36656" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.97731, 0.97063, 0.96401, 0.96084", \
            "0.95486, 0.94806, 0.94142, 0.93815", \
            "0.96747, 0.96066, 0.95395, 0.95058" \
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
            "-1.0072e-07, -8.7985e-08, -8.6543e-08, -7.9302e-08", \
            "-1.2168e-08, 9.0266e-09, 9.5504e-09, 1.2585e-08", \
            "-2.5908e-09, -2.823e-09, -5.0262e-09, -4.5564e-09" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "9.1171e-08, 9.4357e-08, 9.1781e-08, 9.23e-08", \
            "-1.9993e-08, -2.0814e-08, -2.0463e-08, -2.3211e-08", \
            "-1.5745e-08, -1.7344e-08, -1.6744e-08, -1.5616e-08" \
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
    cell_leakage_power : 1296.6;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 1296.2;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 1296.6;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 1280.5;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 1282.9;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.012861;
      rise_capacitance : 0.01286;
      fall_capacitance : 0.012861;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.009571;
      rise_capacitance : 0.009571;
      fall_capacitance : 0.0094744;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.27962;
      rise_capacitance : 0.27949;
      fall_capacitance : 0.27962;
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
            "3.9565, 5.2843, 6.1857, 6.6355", \
            "4.018, 5.3458, 6.2471, 6.697", \
            "4.1966, 5.5244, 6.4258, 6.8772" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.17954, 2.8683, 4.7476, 5.6884", \
            "0.17933, 2.8683, 4.7473, 5.6885", \
            "0.17955, 2.8682, 4.7476, 5.6883" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.1411, 4.7841, 5.8769, 6.4238", \
            "3.2163, 4.8594, 5.9522, 6.4991", \
            "3.571, 5.2141, 6.3069, 6.8539" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.21415, 3.2916, 5.4506, 6.53", \
            "0.21452, 3.2954, 5.4506, 6.53", \
            "0.21441, 3.2931, 5.4514, 6.5317" \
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
            "13.624, 13.944, 14.144, 14.304", \
            "13.623, 13.944, 14.141, 14.306", \
            "13.635, 13.967, 14.158, 14.336" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "9.7946, 11.605, 11.709, 11.736", \
            "9.7948, 11.604, 11.708, 11.735", \
            "9.786, 11.591, 11.695, 11.722" \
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
            "0.08567, 0.085665, 0.085665, 0.085665", \
            "0.084496, 0.084492, 0.084492, 0.084492", \
            "0.089852, 0.089851, 0.089851, 0.089851" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.094196, 0.093929, 0.094153, 0.094095", \
            "0.0932, 0.093209, 0.093186, 0.093204", \
            "0.098291, 0.098312, 0.098289, 0.098285" \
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
            "2.7921, 4.1168, 5.0181, 5.4696", \
            "2.8579, 4.1826, 5.0828, 5.5371", \
            "3.1712, 4.496, 5.3972, 5.8488" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.18661, 2.868, 4.7478, 5.6913", \
            "0.18647, 2.8685, 4.745, 5.6936", \
            "0.18662, 2.868, 4.7478, 5.6913" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.9846, 3.6111, 4.7025, 5.2491", \
            "2.0492, 3.6757, 4.7671, 5.3136", \
            "2.364, 3.9907, 5.082, 5.6288" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.22834, 3.2948, 5.4549, 6.5394", \
            "0.22836, 3.2948, 5.4551, 6.5415", \
            "0.22835, 3.2947, 5.4573, 6.5469" \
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
            "16.398, 16.498, 16.744, 16.995", \
            "16.398, 16.509, 16.641, 17.126", \
            "16.388, 16.489, 16.734, 16.985" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "8.2585, 8.2061, 8.2046, 8.2045", \
            "8.2579, 8.2059, 8.2044, 8.2041", \
            "8.2456, 8.1959, 8.1946, 8.1947" \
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
            "0.085367, 0.085446, 0.08552, 0.08554", \
            "0.084576, 0.084617, 0.084645, 0.084656", \
            "0.086351, 0.086392, 0.086407, 0.086414" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.086579, 0.086632, 0.086617, 0.086587", \
            "0.085727, 0.085759, 0.085776, 0.08578", \
            "0.087639, 0.087676, 0.087682, 0.087685" \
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
            "2.6551, 2.6542, 2.6542, 2.6542", \
            "2.7315, 2.7305, 2.7305, 2.7307", \
            "3.1132, 3.1123, 3.1124, 3.1122" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.22944, 0.22756, 0.22756, 0.22749", \
            "0.22944, 0.22756, 0.22756, 0.22755", \
            "0.22944, 0.22757, 0.22756, 0.22753" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.0735, 2.073, 2.0728, 2.0728", \
            "2.1499, 2.1494, 2.1492, 2.1492", \
            "2.5392, 2.5389, 2.5387, 2.5386" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.39995, 0.39863, 0.39834, 0.39828", \
            "0.39998, 0.39866, 0.39835, 0.39828", \
            "0.39995, 0.39868, 0.39838, 0.39829" \
          );
        }
      }
    }
  }
}
