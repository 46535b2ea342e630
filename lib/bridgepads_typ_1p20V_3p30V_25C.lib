/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap bp_pad_out_standard */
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
    cell_leakage_power : 0.075463;
    leakage_power () {
      when : "!a & !rst";
      value : 0.075463;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.073444;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.072483;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.07002;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.02866;
      rise_capacitance : 0.028647;
      fall_capacitance : 0.02866;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.012525;
      rise_capacitance : 0.012521;
      fall_capacitance : 0.012525;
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
            "0.251, 0.29932, 0.39581, 0.52508", \
            "0.34115, 0.38893, 0.48449, 0.61357", \
            "1.3862, 1.4385, 1.5348, 1.6578" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.1231, 0.18578, 0.34237, 0.58896", \
            "0.12108, 0.18354, 0.3405, 0.58734", \
            "0.16835, 0.22854, 0.37427, 0.60693" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.70228, 0.74946, 0.84111, 0.95122", \
            "0.75202, 0.79898, 0.89049, 1.0005", \
            "1.1121, 1.1592, 1.2509, 1.3611" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.12688, 0.17802, 0.29114, 0.45284", \
            "0.12687, 0.17806, 0.29115, 0.45294", \
            "0.12773, 0.17902, 0.29253, 0.4542" \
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
            "0.37221, 0.36505, 0.35958, 0.35809", \
            "0.3673, 0.36033, 0.35485, 0.35339", \
            "0.52083, 0.50959, 0.49595, 0.48678" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.36509, 0.35665, 0.34869, 0.34491", \
            "0.34952, 0.34094, 0.33282, 0.32888", \
            "0.36189, 0.35319, 0.34481, 0.34068" \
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
            "-0.00037762, -0.00037748, -0.00037741, -0.00037733", \
            "-0.00073461, -0.00073471, -0.00073506, -0.00073443", \
            "0.0034255, 0.0034245, 0.0034261, 0.0034279" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.021053, 0.021053, 0.021052, 0.021053", \
            "0.020774, 0.020774, 0.020772, 0.020772", \
            "0.025598, 0.025598, 0.025597, 0.025596" \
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
            "0.49139, 0.54094, 0.63792, 0.76604", \
            "0.52943, 0.57776, 0.67299, 0.80063", \
            "1.0222, 1.0706, 1.1653, 1.2921" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13424, 0.19688, 0.34944, 0.59325", \
            "0.12903, 0.19081, 0.34374, 0.58913", \
            "0.1327, 0.19402, 0.34544, 0.59014" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.55678, 0.60401, 0.69588, 0.80614", \
            "0.5992, 0.64646, 0.73835, 0.84862", \
            "0.73418, 0.78157, 0.87357, 0.9839" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.12945, 0.18105, 0.29421, 0.45598", \
            "0.12946, 0.18105, 0.29412, 0.45593", \
            "0.13085, 0.18239, 0.29502, 0.45663" \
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
            "0.48916, 0.48081, 0.47376, 0.471", \
            "0.46604, 0.45837, 0.45195, 0.44953", \
            "0.50368, 0.49562, 0.48818, 0.48485" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.99824, 0.98945, 0.98088, 0.97635", \
            "1.011, 1.0022, 0.99369, 0.98922", \
            "1.2554, 1.2464, 1.2376, 1.233" \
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
            "7.1862e-08, 5.8877e-08, 6.2346e-08, 6.4687e-08", \
            "-2.3543e-08, -2.4938e-08, -2.524e-08, -2.3548e-08", \
            "-1.0433e-08, -1.1415e-08, -4.4158e-09, -1.0841e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-2.1681e-08, -2.1037e-08, -2.0354e-08, -1.971e-08", \
            "-3.2166e-09, -3.3774e-09, -3.4542e-09, -2.157e-09", \
            "-9.0874e-09, -9.1336e-09, -9.9784e-09, -9.6628e-09" \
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
            "0.32879, 0.37673, 0.47234, 0.60104", \
            "0.39685, 0.44408, 0.53854, 0.66683", \
            "0.76955, 0.81795, 0.91287, 1.04" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.11217, 0.17597, 0.33342, 0.5825", \
            "0.10967, 0.17288, 0.33035, 0.57995", \
            "0.11802, 0.18149, 0.33643, 0.58338" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.63386, 0.6841, 0.78003, 0.8938", \
            "0.71409, 0.76416, 0.85998, 0.97369", \
            "1.7355, 1.7854, 1.881, 1.9946" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13223, 0.18605, 0.30119, 0.4632", \
            "0.13217, 0.18601, 0.30134, 0.46369", \
            "0.13216, 0.18606, 0.30125, 0.4634" \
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
            "0.33572, 0.3288, 0.32357, 0.32163", \
            "0.31982, 0.31335, 0.30852, 0.30674", \
            "0.33137, 0.32396, 0.31735, 0.31414" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.0076, 0.99847, 0.98951, 0.98509", \
            "1.0028, 0.99359, 0.98461, 0.98015", \
            "1.1362, 1.1269, 1.1176, 1.113" \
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
            "0.021051, 0.021054, 0.021054, 0.021053", \
            "0.020771, 0.020773, 0.020772, 0.020771", \
            "0.025596, 0.025596, 0.025595, 0.025593" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00037721, -0.00037693, -0.00037677, -0.00037677", \
            "-0.00073467, -0.00073446, -0.00073446, -0.00073445", \
            "0.0034279, 0.0034277, 0.0034274, 0.0034273" \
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
            "0.09907, 0.13652, 0.2279, 0.36179", \
            "0.1393, 0.17642, 0.26656, 0.40019", \
            "0.049655, 0.10189, 0.20328, 0.33808" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.063008, 0.12755, 0.30741, 0.57491", \
            "0.069971, 0.13235, 0.30902, 0.57545", \
            "0.14719, 0.21203, 0.3737, 0.62772" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.86717, 0.9174, 1.0133, 1.127", \
            "0.88241, 0.9324, 1.028, 1.1416", \
            "1.3542, 1.4042, 1.4999, 1.6135" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.13223, 0.1861, 0.30121, 0.46369", \
            "0.13215, 0.18615, 0.30128, 0.46323", \
            "0.13277, 0.1867, 0.30215, 0.46432" \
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
            "0.31706, 0.31891, 0.3213, 0.32295", \
            "0.33416, 0.33387, 0.33448, 0.33582", \
            "0.60262, 0.5945, 0.58607, 0.57963" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "1.147, 1.1379, 1.1289, 1.1244", \
            "1.1259, 1.1167, 1.1075, 1.1029", \
            "1.1617, 1.1524, 1.1431, 1.1383" \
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
            "-4.8271e-08, -2.4644e-08, -2.2852e-08, -1.971e-08", \
            "-6.9036e-09, -7.4268e-09, -9.4842e-09, -2.157e-09", \
            "-6.9082e-09, -9.6696e-10, -7.7632e-09, -9.6628e-09" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "6.0247e-08, 6.1368e-08, 6.4954e-08, 6.4687e-08", \
            "-2.3225e-08, -2.4998e-08, -2.4509e-08, -2.3548e-08", \
            "-1.25e-08, -9.8644e-09, -1.0444e-08, -1.0841e-08" \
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
    cell_leakage_power : 2533;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 2532.9;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 2533;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 2532.8;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 2532.9;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.013161;
      rise_capacitance : 0.013158;
      fall_capacitance : 0.013161;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0097696;
      rise_capacitance : 0.0097696;
      fall_capacitance : 0.0096063;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.27013;
      rise_capacitance : 0.27003;
      fall_capacitance : 0.27013;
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
            "2.403, 3.2688, 3.856, 4.1485", \
            "2.4509, 3.3167, 3.9039, 4.1964", \
            "2.5604, 3.4262, 4.0134, 4.3058" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.11909, 1.8593, 3.0762, 3.6872", \
            "0.11908, 1.8593, 3.0762, 3.6872", \
            "0.11912, 1.8593, 3.0762, 3.6872" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.8956, 2.9622, 3.6711, 4.0254", \
            "1.9629, 3.0294, 3.7383, 4.0925", \
            "2.2147, 3.2812, 3.9901, 4.3442" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.13545, 2.0944, 3.4685, 4.1654", \
            "0.1354, 2.0947, 3.468, 4.1666", \
            "0.13534, 2.0943, 3.469, 4.1671" \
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
            "16.821, 17.324, 17.362, 17.559", \
            "16.821, 17.326, 17.361, 17.561", \
            "16.836, 17.343, 17.377, 17.578" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "12.056, 14.346, 14.48, 14.516", \
            "12.053, 14.343, 14.477, 14.513", \
            "12.04, 14.329, 14.464, 14.499" \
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
            "0.10851, 0.10851, 0.10851, 0.10851", \
            "0.10743, 0.10742, 0.10742, 0.10743", \
            "0.12299, 0.12299, 0.12299, 0.12299" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.11934, 0.11918, 0.11937, 0.11929", \
            "0.11874, 0.11874, 0.11872, 0.11874", \
            "0.13426, 0.13426, 0.13425, 0.13427" \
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
            "1.6241, 2.4874, 3.0731, 3.3682", \
            "1.6811, 2.5444, 3.13, 3.4244", \
            "1.8911, 2.7544, 3.3399, 3.6342" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.12398, 1.8594, 3.0774, 3.6912", \
            "0.12398, 1.8594, 3.0772, 3.6925", \
            "0.12399, 1.8593, 3.0776, 3.6899" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.1113, 2.1667, 2.8747, 3.2291", \
            "1.1673, 2.2226, 2.9306, 3.285", \
            "1.3791, 2.4344, 3.1425, 3.4969" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.14514, 2.0951, 3.4729, 4.1634", \
            "0.14512, 2.0967, 3.4727, 4.1636", \
            "0.14531, 2.0966, 3.473, 4.1638" \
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
            "20.2, 20.555, 20.756, 21.126", \
            "20.199, 20.556, 20.757, 21.157", \
            "20.188, 20.544, 20.734, 21.059" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "10.061, 10.006, 10.005, 10.004", \
            "10.06, 10.005, 10.003, 10.003", \
            "10.049, 9.9943, 9.9925, 9.9918" \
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
            "0.10851, 0.1086, 0.1086, 0.10865", \
            "0.10741, 0.10747, 0.10746, 0.1075", \
            "0.11523, 0.11526, 0.11527, 0.11528" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.10992, 0.1098, 0.10986, 0.10993", \
            "0.10887, 0.10891, 0.10892, 0.10893", \
            "0.11684, 0.11688, 0.11688, 0.11689" \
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
            "1.5911, 1.5905, 1.5905, 1.5905", \
            "1.661, 1.6604, 1.6604, 1.6605", \
            "1.934, 1.9334, 1.9333, 1.9334" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.16522, 0.164, 0.16395, 0.16396", \
            "0.16522, 0.16399, 0.16397, 0.16394", \
            "0.16522, 0.164, 0.16397, 0.16396" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "1.2359, 1.2353, 1.2351, 1.235", \
            "1.3063, 1.3057, 1.3056, 1.3055", \
            "1.5845, 1.5839, 1.5838, 1.5837" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.26704, 0.26568, 0.26538, 0.2653", \
            "0.26705, 0.26568, 0.26544, 0.2653", \
            "0.26701, 0.26564, 0.26543, 0.26533" \
          );
        }
      }
    }
  }
}
