/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard */
library (bridgepads_typ_1p20V_3p30V_25C) {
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
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
  voltage_map (vdd, 1.2);
  voltage_map (vddio, 3.3);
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
    vil : 0.99;
    vih : 2.31;
    vimin : 0;
    vimax : 3.3;
  }
  output_voltage (vddio_output) {
    vol : 0.33;
    voh : 2.97;
    vomin : 0;
    vomax : 3.3;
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
    cell_leakage_power : 0.1222;
    leakage_power () {
      when : "!a";
      value : 0.1222;
    }
    leakage_power () {
      when : "a";
      value : 0.073655;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.020849;
      rise_capacitance : 0.020849;
      fall_capacitance : 0.020848;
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
            "0.33007, 0.34917, 0.39197, 0.47071", \
            "0.53625, 0.5554, 0.59825, 0.677", \
            "1.2312, 1.2506, 1.2937, 1.3727" \
          );
        }
        rise_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.044497, 0.071793, 0.14704, 0.30307", \
            "0.044798, 0.072211, 0.14701, 0.30356", \
            "0.045822, 0.073195, 0.14826, 0.30416" \
          );
        }
        cell_fall (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.73863, 0.76967, 0.82785, 0.90389", \
            "0.793, 0.82409, 0.88228, 0.95827", \
            "0.80044, 0.83154, 0.88975, 0.96573" \
          );
        }
        fall_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.16561, 0.18533, 0.22934, 0.29784", \
            "0.16545, 0.1853, 0.2295, 0.29741", \
            "0.16592, 0.18574, 0.22976, 0.29791" \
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
            "0.13674, 0.13675, 0.13674, 0.13674", \
            "0.35555, 0.35555, 0.35556, 0.35556", \
            "1.358, 1.358, 1.3579, 1.3579" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.34393, 0.34393, 0.34393, 0.34393", \
            "0.54608, 0.54608, 0.54609, 0.54609", \
            "1.4836, 1.4836, 1.4836, 1.4835" \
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
            "8.4519e-05, 0.00022867, 0.00050682, 0.00070374", \
            "-3.6776e-05, 0.00010743, 0.0003478, 0.0005602", \
            "-0.00017058, -4.8977e-05, 0.00020701, 0.00040129" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.023552, 0.022164, 0.02094, 0.020632", \
            "0.023339, 0.02195, 0.020723, 0.020411", \
            "0.023062, 0.021671, 0.020439, 0.020126" \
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
    cell_leakage_power : 0.075982;
    leakage_power () {
      when : "!a & !rst";
      value : 0.075982;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.075779;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.073002;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.071999;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.028479;
      rise_capacitance : 0.028465;
      fall_capacitance : 0.028479;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.012639;
      rise_capacitance : 0.012636;
      fall_capacitance : 0.012639;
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
            "0.23244, 0.27638, 0.36737, 0.496", \
            "0.32189, 0.36574, 0.45656, 0.5851", \
            "1.2404, 1.2941, 1.394, 1.518" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.10775, 0.16773, 0.32683, 0.58161", \
            "0.10729, 0.16739, 0.32651, 0.58131", \
            "0.17353, 0.23574, 0.38084, 0.6164" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.75802, 0.81329, 0.91937, 1.0439", \
            "0.82929, 0.88459, 0.99066, 1.1152", \
            "1.1989, 1.2544, 1.3607, 1.4856" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.17849, 0.2374, 0.35913, 0.52303", \
            "0.1785, 0.23745, 0.3592, 0.52309", \
            "0.17984, 0.23903, 0.36098, 0.52448" \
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
            "0.36667, 0.36137, 0.35747, 0.35633", \
            "0.36584, 0.36057, 0.35659, 0.35538", \
            "0.49031, 0.47706, 0.46229, 0.45232" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.34716, 0.33501, 0.31991, 0.31125", \
            "0.34666, 0.33452, 0.31943, 0.31076", \
            "0.36586, 0.35363, 0.33832, 0.32949" \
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
            "-0.00037567, -0.00037543, -0.0003754, -0.00037537", \
            "-0.0007312, -0.00073065, -0.00073104, -0.00073122", \
            "0.0034367, 0.0034375, 0.0034389, 0.0034418" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.02053, 0.020529, 0.020529, 0.020529", \
            "0.020261, 0.02026, 0.020259, 0.020259", \
            "0.0251, 0.025099, 0.025097, 0.025096" \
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
            "0.56009, 0.60559, 0.69766, 0.82555", \
            "0.61011, 0.6556, 0.74766, 0.87556", \
            "1.1722, 1.2187, 1.3118, 1.4394" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.1178, 0.17839, 0.33431, 0.58385", \
            "0.11784, 0.17841, 0.3343, 0.58399", \
            "0.12399, 0.1849, 0.33976, 0.58716" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.6484, 0.7038, 0.81011, 0.93478", \
            "0.69135, 0.74679, 0.85309, 0.97777", \
            "0.85809, 0.91358, 1.0198, 1.1446" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.17618, 0.23552, 0.35782, 0.52224", \
            "0.17617, 0.23551, 0.35778, 0.52249", \
            "0.17653, 0.2358, 0.35855, 0.52286" \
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
            "0.4923, 0.48563, 0.48018, 0.47876", \
            "0.49099, 0.48434, 0.47896, 0.4775", \
            "0.55665, 0.54919, 0.54282, 0.54031" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.0772, 1.0652, 1.0504, 1.042", \
            "1.087, 1.075, 1.0602, 1.0519", \
            "1.3154, 1.3034, 1.2884, 1.28" \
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
            "7.3971e-08, 5.6084e-08, 6.7782e-08, 8.203e-08", \
            "-1.7581e-08, -1.8292e-08, -2.0841e-08, -2.0185e-08", \
            "-1.1607e-08, -1.3468e-08, -1.5813e-08, -7.7884e-09" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-2.8814e-08, -2.8631e-08, -2.8278e-08, -2.8515e-08", \
            "-7.2426e-09, -4.8708e-09, -6.558e-09, -6.7068e-09", \
            "-1.3769e-08, -1.2953e-08, -1.1948e-08, -1.4059e-08" \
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
            "0.31017, 0.35386, 0.44422, 0.57221", \
            "0.38194, 0.4256, 0.51596, 0.64394", \
            "0.74439, 0.78975, 0.88146, 1.0087" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.10356, 0.16368, 0.32291, 0.57663", \
            "0.10353, 0.16362, 0.32286, 0.57676", \
            "0.1134, 0.17452, 0.33093, 0.58142" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.70667, 0.76415, 0.87379, 1.002", \
            "0.79161, 0.84904, 0.95865, 1.0869", \
            "1.72, 1.7774, 1.887, 2.0151" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.18836, 0.24937, 0.37352, 0.53853", \
            "0.18831, 0.24934, 0.37365, 0.5391", \
            "0.18829, 0.24926, 0.37379, 0.53877" \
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
            "0.30296, 0.2983, 0.29543, 0.29536", \
            "0.30245, 0.29781, 0.29494, 0.2949", \
            "0.32065, 0.31458, 0.30962, 0.3081" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.0049, 0.99206, 0.97555, 0.96608", \
            "1.0039, 0.99108, 0.97461, 0.96525", \
            "1.1008, 1.088, 1.0713, 1.0616" \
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
            "0.020529, 0.020534, 0.020532, 0.020531", \
            "0.020258, 0.020262, 0.02026, 0.020258", \
            "0.025094, 0.025099, 0.025098, 0.025094" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00037522, -0.00037497, -0.00037481, -0.00037475", \
            "-0.0007311, -0.00073116, -0.00073122, -0.00073124", \
            "0.0034417, 0.0034417, 0.0034418, 0.0034418" \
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
            "0.10349, 0.14043, 0.23061, 0.36253", \
            "0.14085, 0.1774, 0.26641, 0.39816", \
            "-0.020678, 0.029842, 0.12886, 0.2603" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.066473, 0.13047, 0.30749, 0.57421", \
            "0.07329, 0.13502, 0.30925, 0.57483", \
            "0.14875, 0.21227, 0.37027, 0.62234" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.0121, 1.0694, 1.1787, 1.3066", \
            "1.0621, 1.1194, 1.2286, 1.3566", \
            "1.628, 1.6851, 1.7942, 1.9219" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.1864, 0.24716, 0.37112, 0.53702", \
            "0.18636, 0.2472, 0.37146, 0.53676", \
            "0.1859, 0.24667, 0.37038, 0.53571" \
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
            "0.38329, 0.38509, 0.38701, 0.38862", \
            "0.39714, 0.39685, 0.39711, 0.39848", \
            "0.64912, 0.64116, 0.63283, 0.62661" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.1704, 1.1577, 1.1414, 1.1322", \
            "1.169, 1.1563, 1.1401, 1.1309", \
            "1.2319, 1.2192, 1.2029, 1.1937" \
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
            "-3.861e-08, -2.9575e-08, -2.7199e-08, -2.8515e-08", \
            "-2.1384e-09, -1.0438e-08, -1.3481e-08, -6.7068e-09", \
            "-4.9956e-10, 1.5716e-09, -1.1768e-08, -1.4059e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "7.1746e-08, 7.3965e-08, 7.2827e-08, 8.203e-08", \
            "-1.5876e-08, -2.1961e-08, -2.0379e-08, -2.0185e-08", \
            "-9.4858e-09, -1.4766e-08, -1.2464e-08, -7.7884e-09" \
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
      value : 0.28132;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.010283;
      rise_capacitance : 0.010282;
      fall_capacitance : 0.010283;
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
            "0.05904, 0.065054, 0.078502, 0.10097", \
            "0.068269, 0.075208, 0.090344, 0.11475", \
            "-0.39125, -0.38173, -0.35954, -0.3263" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.027631, 0.035143, 0.054676, 0.093431", \
            "0.037331, 0.045064, 0.064683, 0.10364", \
            "0.096148, 0.10311, 0.12359, 0.15965" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.42434, 0.43315, 0.4539, 0.48515", \
            "0.48448, 0.49315, 0.51361, 0.54454", \
            "1.6924, 1.7011, 1.7215, 1.7524" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.13603, 0.13994, 0.15211, 0.17417", \
            "0.13619, 0.14, 0.1519, 0.174", \
            "0.13613, 0.13989, 0.15215, 0.17432" \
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
            "4.803e-17, 3.7092e-17, 3.3778e-17, 4.6283e-17", \
            "4.5514e-17, 4.6357e-17, 4.78e-17, 3.9279e-17", \
            "4.7732e-17, 4.3281e-17, 5.0175e-17, 5.0416e-17" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "4.5173e-17, 6.2033e-17, 7.2216e-17, 5.7815e-17", \
            "5.4782e-17, 3.7389e-17, 5.8151e-17, 3.8872e-17", \
            "4.5641e-17, 5.9329e-17, 3.9201e-17, 6.2766e-17" \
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
            "0.004164, 0.0044625, 0.0052291, 0.0062203", \
            "0.004265, 0.0042149, 0.0044526, 0.0049096", \
            "0.010307, 0.0083695, 0.0060839, 0.0049877" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.067882, 0.065566, 0.061243, 0.057494", \
            "0.063702, 0.061384, 0.057048, 0.053293", \
            "0.062291, 0.059959, 0.055611, 0.05184" \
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
    cell_leakage_power : 0.0039517;
    leakage_power () {
      when : "!p & !n";
      value : 0.0039517;
    }
    leakage_power () {
      when : "p & !n";
      value : 0.0036573;
    }
    leakage_power () {
      when : "p & n";
      value : 0.0030034;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0076772;
      rise_capacitance : 0.0076768;
      fall_capacitance : 0.0076772;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0093936;
      rise_capacitance : 0.0093908;
      fall_capacitance : 0.0093936;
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
            "0.14874, 0.18322, 0.26947, 0.39648", \
            "0.19197, 0.22589, 0.31143, 0.43822", \
            "0.26684, 0.30792, 0.3977, 0.52442" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.096762, 0.15845, 0.33052, 0.59384", \
            "0.098543, 0.15968, 0.3311, 0.59393", \
            "0.15871, 0.2171, 0.37552, 0.62532" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24134, 0.27802, 0.35654, 0.45814", \
            "0.26933, 0.30579, 0.38406, 0.48562", \
            "0.61054, 0.65324, 0.74148, 0.85037" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.11215, 0.15644, 0.26733, 0.43432", \
            "0.11256, 0.15696, 0.26774, 0.43454", \
            "0.17377, 0.21995, 0.32765, 0.4849" \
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
            "0.28411, 0.28385, 0.28584, 0.28887", \
            "0.29245, 0.29048, 0.29053, 0.29309", \
            "0.5518, 0.53929, 0.52368, 0.51403" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.35726, 0.35055, 0.34517, 0.34326", \
            "0.35808, 0.35086, 0.34493, 0.34291", \
            "0.61507, 0.59848, 0.57825, 0.56643" \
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
            "0.11965, 0.15482, 0.24148, 0.36838", \
            "0.14643, 0.18173, 0.26808, 0.39504", \
            "-0.030741, 0.0098351, 0.099287, 0.22702" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.091583, 0.15477, 0.32783, 0.59124", \
            "0.097196, 0.15918, 0.33029, 0.59213", \
            "0.15292, 0.2111, 0.37035, 0.62269" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24228, 0.27861, 0.35544, 0.45505", \
            "0.29214, 0.32816, 0.40471, 0.50425", \
            "0.89522, 0.93613, 1.0197, 1.1225" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.11099, 0.15406, 0.2625, 0.42828", \
            "0.11109, 0.15435, 0.26282, 0.42843", \
            "0.16508, 0.20849, 0.31019, 0.46447" \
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
            "0.2629, 0.26522, 0.26894, 0.27249", \
            "0.27136, 0.27079, 0.27259, 0.27614", \
            "0.4854, 0.47412, 0.46073, 0.45383" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.40014, 0.39383, 0.38916, 0.38786", \
            "0.39607, 0.38921, 0.38399, 0.38269", \
            "0.60846, 0.5924, 0.57415, 0.56431" \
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
    cell_leakage_power : 0.78426;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 0.70158;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 0.78426;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 0.55795;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 0.62127;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.013158;
      rise_capacitance : 0.013158;
      fall_capacitance : 0.013152;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0097695;
      rise_capacitance : 0.0097695;
      fall_capacitance : 0.0096517;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.29862;
      rise_capacitance : 0.29856;
      fall_capacitance : 0.29862;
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
            "2.5169, 3.382, 3.9677, 4.2622", \
            "2.5647, 3.4298, 4.0155, 4.3101", \
            "2.6748, 3.5399, 4.1256, 4.4202" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.12117, 1.8606, 3.0763, 3.6905", \
            "0.12117, 1.8606, 3.0763, 3.6905", \
            "0.12116, 1.8606, 3.0763, 3.6905" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.8993, 2.9646, 3.6732, 4.0277", \
            "1.9666, 3.0319, 3.7406, 4.0949", \
            "2.2197, 3.285, 3.9937, 4.3483" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13714, 2.0979, 3.4733, 4.1676", \
            "0.13709, 2.0961, 3.475, 4.1625", \
            "0.13705, 2.099, 3.4726, 4.1686" \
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
            "16.856, 17.338, 17.46, 17.48", \
            "16.856, 17.338, 17.46, 17.48", \
            "16.867, 17.348, 17.47, 17.49" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "12.44, 14.708, 14.842, 14.878", \
            "12.438, 14.706, 14.841, 14.876", \
            "12.434, 14.703, 14.838, 14.873" \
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
            "0.10711, 0.10711, 0.10711, 0.10711", \
            "0.10601, 0.10602, 0.10602, 0.10602", \
            "0.12158, 0.12158, 0.12159, 0.12159" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.11912, 0.11904, 0.11917, 0.11901", \
            "0.11849, 0.11848, 0.11848, 0.11848", \
            "0.134, 0.13401, 0.13401, 0.13402" \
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
            "1.7202, 2.5828, 3.1684, 3.4611", \
            "1.7772, 2.6398, 3.2253, 3.5183", \
            "1.9876, 2.8502, 3.4362, 3.7286" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.1258, 1.8621, 3.0793, 3.6916", \
            "0.126, 1.8621, 3.0799, 3.6918", \
            "0.12579, 1.8621, 3.0802, 3.6914" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.0958, 2.1501, 2.8579, 3.2124", \
            "1.1517, 2.206, 2.914, 3.2679", \
            "1.3633, 2.4176, 3.1255, 3.4801" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.14728, 2.0993, 3.4756, 4.164", \
            "0.14744, 2.0996, 3.472, 4.1638", \
            "0.14716, 2.0971, 3.4755, 4.1653" \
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
            "20.243, 20.617, 20.823, 20.986", \
            "20.242, 20.614, 20.816, 20.986", \
            "20.243, 20.617, 20.8, 20.989" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "10.433, 10.368, 10.365, 10.364", \
            "10.433, 10.367, 10.365, 10.365", \
            "10.434, 10.367, 10.365, 10.364" \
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
            "0.10684, 0.10672, 0.10696, 0.10697", \
            "0.10582, 0.10587, 0.10584, 0.10589", \
            "0.11362, 0.11364, 0.11366, 0.11367" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.11011, 0.11002, 0.11005, 0.11011", \
            "0.10903, 0.10904, 0.10905, 0.10904", \
            "0.11698, 0.11698, 0.117, 0.117" \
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
            "1.6997, 1.6991, 1.6991, 1.6991", \
            "1.7703, 1.7698, 1.7698, 1.7699", \
            "2.0508, 2.0502, 2.0502, 2.0502" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.16559, 0.1644, 0.16436, 0.16435", \
            "0.16559, 0.1644, 0.16436, 0.16435", \
            "0.16559, 0.1644, 0.16436, 0.16435" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.2267, 1.2261, 1.2259, 1.2259", \
            "1.2973, 1.2967, 1.2965, 1.2964", \
            "1.5773, 1.5766, 1.5765, 1.5764" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.26803, 0.26667, 0.26643, 0.26636", \
            "0.26804, 0.26667, 0.26637, 0.26629", \
            "0.26803, 0.26667, 0.26642, 0.26634" \
          );
        }
      }
    }
  }
}
