/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap */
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
      value : 0.28661;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0074297;
      rise_capacitance : 0.0074297;
      fall_capacitance : 0.0074296;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0090844;
      rise_capacitance : 0.0090808;
      fall_capacitance : 0.0090844;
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
            "0.21221, 0.26616, 0.40014, 0.59681", \
            "0.2624, 0.31587, 0.44955, 0.64627", \
            "0.45922, 0.51991, 0.65588, 0.85137" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.149, 0.24646, 0.51712, 0.92969", \
            "0.14933, 0.24682, 0.51729, 0.92975", \
            "0.2158, 0.30639, 0.55745, 0.95355" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.37963, 0.43469, 0.55043, 0.69814", \
            "0.40273, 0.45763, 0.57327, 0.72097", \
            "0.70539, 0.76544, 0.88889, 1.0414" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.17168, 0.23839, 0.40335, 0.64894", \
            "0.17171, 0.23836, 0.40332, 0.64888", \
            "0.22192, 0.2893, 0.4488, 0.68548" \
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
            "0.23042, 0.23104, 0.23298, 0.23521", \
            "0.23044, 0.23039, 0.23186, 0.2341", \
            "0.34283, 0.336, 0.32819, 0.32478" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.28623, 0.28144, 0.27776, 0.27649", \
            "0.28323, 0.27831, 0.27452, 0.27328", \
            "0.38876, 0.37915, 0.3688, 0.36354" \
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
            "0.17878, 0.23337, 0.36759, 0.56402", \
            "0.21988, 0.27384, 0.40785, 0.60457", \
            "0.17463, 0.23515, 0.37196, 0.56926" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.14295, 0.24249, 0.51509, 0.92866", \
            "0.14608, 0.24443, 0.51586, 0.92888", \
            "0.21022, 0.3015, 0.5556, 0.95488" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.37876, 0.43317, 0.5461, 0.69023", \
            "0.41474, 0.46875, 0.58143, 0.72552", \
            "1.0035, 1.0626, 1.1822, 1.3298" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.16796, 0.23288, 0.39413, 0.6378", \
            "0.16796, 0.23317, 0.39431, 0.6379", \
            "0.22052, 0.28519, 0.4388, 0.67171" \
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
            "0.20369, 0.20553, 0.20792, 0.21002", \
            "0.20452, 0.20509, 0.20707, 0.2094", \
            "0.29628, 0.29013, 0.28367, 0.28156" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.28231, 0.27802, 0.27506, 0.27416", \
            "0.27469, 0.27013, 0.26694, 0.26606", \
            "0.36667, 0.35696, 0.34699, 0.34213" \
          );
        }
      }
    }
  }
}
