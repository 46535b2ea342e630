/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap bp_pad_out_standard */
library (bridgepads_slow_1p08V_1p60V_125C) {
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
  operating_conditions (slow_1p08V_1p60V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_1p60V_125C;
  voltage_map (vdd, 1.08);
  voltage_map (vddio, 1.6);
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
    cell_leakage_power : 0.6534;
    leakage_power () {
      when : "!a";
      value : 0.6534;
    }
    leakage_power () {
      when : "a";
      value : 0.52498;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.018536;
      rise_capacitance : 0.018536;
      fall_capacitance : 0.018536;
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
            "1.2518, 1.2906, 1.367, 1.4948", \
            "1.5472, 1.586, 1.6625, 1.7902", \
            "2.6921, 2.7311, 2.8076, 2.9354" \
          );
        }
        rise_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.11043, 0.1537, 0.264, 0.49555", \
            "0.11045, 0.15365, 0.26412, 0.49632", \
            "0.11104, 0.15437, 0.26467, 0.49576" \
          );
        }
        cell_fall (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "1.3167, 1.3701, 1.4673, 1.5918", \
            "1.5683, 1.6218, 1.7189, 1.8434", \
            "2.0923, 2.1457, 2.2427, 2.3672" \
          );
        }
        fall_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.27249, 0.30724, 0.37833, 0.48749", \
            "0.27231, 0.30708, 0.37867, 0.48781", \
            "0.27207, 0.30735, 0.37871, 0.48698" \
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
            "0.034536, 0.034537, 0.034539, 0.034541", \
            "0.034022, 0.034023, 0.034025, 0.034026", \
            "0.056215, 0.056215, 0.056215, 0.056218" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.072536, 0.072536, 0.072537, 0.072534", \
            "0.074551, 0.074551, 0.074552, 0.074551", \
            "0.091622, 0.091624, 0.091623, 0.091621" \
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
            "0.0031864, 0.0031822, 0.0032899, 0.0034182", \
            "0.0031715, 0.0031654, 0.0032733, 0.0034009", \
            "0.0031032, 0.0030966, 0.0032099, 0.0033063" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.014381, 0.013511, 0.012829, 0.012661", \
            "0.014338, 0.013468, 0.012786, 0.012616", \
            "0.014229, 0.01336, 0.01268, 0.012505" \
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
    cell_leakage_power : 0.80512;
    leakage_power () {
      when : "!a & !rst";
      value : 0.5071;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.48283;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.80512;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.78668;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.024862;
      rise_capacitance : 0.024851;
      fall_capacitance : 0.024862;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.011391;
      rise_capacitance : 0.011388;
      fall_capacitance : 0.011391;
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
            "0.39565, 0.53006, 0.85458, 1.3164", \
            "0.4851, 0.61848, 0.94206, 1.4027", \
            "1.4414, 1.5776, 1.8971, 2.356" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2149, 0.42677, 0.99695, 1.848", \
            "0.21372, 0.42535, 0.99555, 1.845", \
            "0.25975, 0.44963, 0.99851, 1.8412" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.0116, 2.1837, 2.4805, 2.8218", \
            "1.9987, 2.1706, 2.4679, 2.8093", \
            "2.3897, 2.5612, 2.858, 3.1989" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.3741, 0.53976, 0.88917, 1.3954", \
            "0.37418, 0.53977, 0.89251, 1.3999", \
            "0.37414, 0.53998, 0.89288, 1.4" \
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
            "0.063894, 0.064635, 0.065583, 0.066244", \
            "0.06186, 0.062573, 0.063595, 0.064126", \
            "0.06682, 0.067128, 0.067927, 0.068496" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.06413, 0.064156, 0.064516, 0.064956", \
            "0.059914, 0.059921, 0.060283, 0.060686", \
            "0.05637, 0.05636, 0.056688, 0.057033" \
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
            "-0.00021016, -0.00020994, -0.00020984, -0.00020979", \
            "-0.00052018, -0.00051993, -0.00051995, -0.00051974", \
            "0.0008484, 0.00084673, 0.00084694, 0.00084413" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.014605, 0.014606, 0.014606, 0.014607", \
            "0.014206, 0.014206, 0.014206, 0.014206", \
            "0.015793, 0.015793, 0.015794, 0.015793" \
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
            "1.4363, 1.5749, 1.8993, 2.3588", \
            "1.4858, 1.6237, 1.9468, 2.4051", \
            "2.2109, 2.3478, 2.6695, 3.1265" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24362, 0.44543, 1.001, 1.8394", \
            "0.24161, 0.44388, 0.99921, 1.8386", \
            "0.23979, 0.44152, 0.99609, 1.8347" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.1156, 2.2895, 2.5891, 2.9327", \
            "2.193, 2.367, 2.6673, 3.0112", \
            "2.889, 3.0632, 3.3636, 3.7072" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.38322, 0.55042, 0.90144, 1.4083", \
            "0.38333, 0.55042, 0.90393, 1.4129", \
            "0.38328, 0.55055, 0.90514, 1.4123" \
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
            "0.086972, 0.087519, 0.088476, 0.089075", \
            "0.084691, 0.085238, 0.086216, 0.08674", \
            "0.082294, 0.082844, 0.083795, 0.08432" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21774, 0.21768, 0.2179, 0.21819", \
            "0.21768, 0.21764, 0.21787, 0.21815", \
            "0.22505, 0.22503, 0.22526, 0.22554" \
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
            "6.8621e-08, 7.2428e-08, 7.1666e-08, 7.2649e-08", \
            "-1.4998e-08, -1.3016e-08, -1.1537e-08, -1.2368e-08", \
            "-1.0691e-08, -1.6393e-08, -1.5605e-08, -1.0324e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-9.6798e-08, -9.6733e-08, -9.6549e-08, -9.656e-08", \
            "-1.8416e-08, -1.8081e-08, -1.8044e-08, -1.8103e-08", \
            "-1.5065e-08, -1.4406e-08, -1.4163e-08, -1.4168e-08" \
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
            "0.49838, 0.6282, 0.94596, 1.4029", \
            "0.57009, 0.69884, 1.0147, 1.4696", \
            "1.0388, 1.1666, 1.4807, 1.9343" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.19557, 0.40543, 0.97521, 1.8245", \
            "0.19332, 0.40269, 0.97156, 1.8204", \
            "0.19824, 0.40351, 0.96797, 1.8168" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.0337, 2.224, 2.5425, 2.8983", \
            "2.0828, 2.2723, 2.5913, 2.9473", \
            "2.9761, 3.1652, 3.4834, 3.839" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.38964, 0.56899, 0.92671, 1.4313", \
            "0.38962, 0.5689, 0.9302, 1.4352", \
            "0.3892, 0.56847, 0.92883, 1.4334" \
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
            "0.06385, 0.064307, 0.064799, 0.065061", \
            "0.059585, 0.060065, 0.060611, 0.060801", \
            "0.055893, 0.056297, 0.056833, 0.057113" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21975, 0.21973, 0.22004, 0.2205", \
            "0.21764, 0.21763, 0.21796, 0.21838", \
            "0.22199, 0.22197, 0.22229, 0.2227" \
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
            "0.014607, 0.014606, 0.014607, 0.014607", \
            "0.014207, 0.014205, 0.014205, 0.014205", \
            "0.015795, 0.015792, 0.01579, 0.01579" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00020958, -0.00020932, -0.00020919, -0.00020915", \
            "-0.00051977, -0.00051985, -0.00051985, -0.00051985", \
            "0.00084416, 0.00084408, 0.00084407, 0.00084405" \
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
            "0.32584, 0.45858, 0.78269, 1.2527", \
            "0.40596, 0.53824, 0.86257, 1.3328", \
            "1.051, 1.1991, 1.5305, 2.0026" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.19625, 0.41231, 0.99814, 1.8568", \
            "0.19654, 0.41242, 0.99839, 1.8572", \
            "0.26761, 0.46423, 1.0234, 1.8685" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.9332, 3.1223, 3.4397, 3.7946", \
            "2.9415, 3.1306, 3.4483, 3.8035", \
            "3.6224, 3.8112, 4.1284, 4.4833" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.38893, 0.56757, 0.9254, 1.4295", \
            "0.38888, 0.56793, 0.9277, 1.4343", \
            "0.38871, 0.56751, 0.92819, 1.4335" \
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
            "0.063442, 0.063945, 0.064359, 0.064586", \
            "0.063447, 0.063903, 0.064324, 0.064551", \
            "0.071165, 0.07131, 0.071611, 0.071939" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24205, 0.24199, 0.24227, 0.24267", \
            "0.23969, 0.23966, 0.23998, 0.24034", \
            "0.23727, 0.23725, 0.23757, 0.23792" \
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
            "-9.7629e-08, -9.6987e-08, -9.6393e-08, -9.656e-08", \
            "-1.5635e-08, -1.4944e-08, -1.7212e-08, -1.8103e-08", \
            "-7.3914e-09, -8.6712e-09, -1.2786e-08, -1.4168e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "7.779e-08, 8.0349e-08, 7.6316e-08, 7.2649e-08", \
            "-1.374e-08, -1.0667e-08, -1.1007e-08, -1.2368e-08", \
            "-8.9736e-09, -1.568e-08, -8.4228e-09, -1.0324e-08" \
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
    cell_leakage_power : 0.21852;
    leakage_power () {
      when : "!p & !n";
      value : 0.21852;
    }
    leakage_power () {
      when : "p & !n";
      value : 0.2023;
    }
    leakage_power () {
      when : "p & n";
      value : 0.13676;
    }
    pin (p) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0068219;
      rise_capacitance : 0.0068219;
      fall_capacitance : 0.0068217;
      max_transition : 2.5;
    }
    pin (n) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.0083889;
      rise_capacitance : 0.0083857;
      fall_capacitance : 0.0083889;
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
            "0.46991, 0.5917, 0.89478, 1.3408", \
            "0.54394, 0.66567, 0.96891, 1.4152", \
            "1.1747, 1.301, 1.6056, 2.0522" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.2899, 0.49381, 1.0525, 1.9024", \
            "0.28996, 0.49368, 1.0526, 1.9026", \
            "0.33611, 0.52591, 1.067, 1.908" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.88251, 1.0016, 1.2435, 1.5534", \
            "0.94208, 1.0612, 1.3032, 1.6134", \
            "1.4175, 1.5411, 1.787, 2.0985" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.32938, 0.46854, 0.81575, 1.3409", \
            "0.32962, 0.46856, 0.81651, 1.342", \
            "0.35733, 0.49397, 0.83434, 1.3523" \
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
            "0.061205, 0.061678, 0.061991, 0.061885", \
            "0.060523, 0.060987, 0.061331, 0.061317", \
            "0.060143, 0.060284, 0.06051, 0.060711" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.069051, 0.069482, 0.070225, 0.070712", \
            "0.068483, 0.06891, 0.069649, 0.070088", \
            "0.068171, 0.068329, 0.06881, 0.069209" \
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
            "0.42357, 0.54591, 0.8482, 1.2932", \
            "0.49116, 0.61345, 0.91621, 1.3616", \
            "0.94127, 1.0697, 1.3786, 1.8287" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.28386, 0.48927, 1.0473, 1.895", \
            "0.2843, 0.48965, 1.0479, 1.8955", \
            "0.33572, 0.5281, 1.0723, 1.9092" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.88921, 1.0057, 1.2411, 1.5457", \
            "0.92989, 1.0463, 1.2818, 1.5866", \
            "1.6625, 1.7793, 2.0146, 2.3197" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.32397, 0.45797, 0.7994, 1.3239", \
            "0.32408, 0.45809, 0.80062, 1.326", \
            "0.34299, 0.47301, 0.80804, 1.3304" \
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
            "0.057169, 0.057789, 0.058146, 0.057895", \
            "0.056605, 0.05721, 0.057623, 0.057558", \
            "0.055727, 0.056008, 0.056398, 0.056669" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.079105, 0.079649, 0.080542, 0.081128", \
            "0.077315, 0.077847, 0.078737, 0.079258", \
            "0.0765, 0.076678, 0.077183, 0.077617" \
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
    cell_leakage_power : 140.22;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 139.69;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 140.22;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 133.08;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 134.46;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.012866;
      rise_capacitance : 0.012861;
      fall_capacitance : 0.012866;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0095713;
      rise_capacitance : 0.0095713;
      fall_capacitance : 0.0093957;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.29387;
      rise_capacitance : 0.29377;
      fall_capacitance : 0.29387;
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
            "8.0319, 11.217, 13.394, 14.482", \
            "8.093, 11.278, 13.455, 14.543", \
            "8.2646, 11.45, 13.626, 14.714" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.36884, 6.2835, 10.411, 12.479", \
            "0.36888, 6.2818, 10.412, 12.478", \
            "0.36887, 6.2816, 10.415, 12.48" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "6.2058, 10.026, 12.605, 13.895", \
            "6.2809, 10.101, 12.681, 13.972", \
            "6.6356, 10.456, 13.039, 14.332" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.46077, 7.5601, 12.527, 14.976", \
            "0.46079, 7.5602, 12.527, 14.991", \
            "0.46079, 7.5603, 12.527, 14.992" \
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
            "3.3499, 3.378, 3.4554, 3.441", \
            "3.3494, 3.3973, 3.4719, 3.4579", \
            "3.3451, 3.428, 3.5536, 3.5577" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.4172, 2.816, 2.8758, 2.8973", \
            "2.418, 2.8101, 2.8696, 2.8921", \
            "2.4215, 2.7802, 2.8156, 2.8336" \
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
            "0.077837, 0.077817, 0.077816, 0.077816", \
            "0.076665, 0.076645, 0.076644, 0.076644", \
            "0.082025, 0.082016, 0.082016, 0.082016" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.088482, 0.088487, 0.088507, 0.088502", \
            "0.087443, 0.087476, 0.087478, 0.087475", \
            "0.092542, 0.092589, 0.092576, 0.092589" \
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
            "5.0301, 8.211, 10.388, 11.483", \
            "5.0961, 8.277, 10.454, 11.548", \
            "5.4061, 8.5871, 10.763, 11.858" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.38247, 6.2808, 10.407, 12.5", \
            "0.38255, 6.28, 10.408, 12.502", \
            "0.38246, 6.2833, 10.408, 12.502" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.0766, 6.8714, 9.452, 10.744", \
            "3.1412, 6.936, 9.517, 10.808", \
            "3.4563, 7.251, 9.8313, 11.122" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.49009, 7.5497, 12.488, 14.982", \
            "0.49005, 7.5465, 12.475, 14.987", \
            "0.49043, 7.5503, 12.526, 14.989" \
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
            "3.9992, 4.0307, 4.2146, 4.2949", \
            "3.9995, 4.0231, 4.2157, 4.352", \
            "3.9958, 4.0186, 4.2291, 4.3761" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.0269, 2.0052, 2.0046, 2.0042", \
            "2.0264, 2.0051, 2.0045, 2.0042", \
            "2.0193, 2.001, 2.0007, 2.0005" \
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
            "0.078541, 0.078662, 0.078682, 0.078692", \
            "0.077696, 0.077762, 0.077777, 0.077791", \
            "0.079515, 0.079555, 0.079571, 0.079593" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.079683, 0.079725, 0.079739, 0.079741", \
            "0.078822, 0.078856, 0.078874, 0.078877", \
            "0.080761, 0.080785, 0.080798, 0.080811" \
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
            "4.7253, 4.7263, 4.7266, 4.7262", \
            "4.8012, 4.8023, 4.8022, 4.8025", \
            "5.1606, 5.1617, 5.1615, 5.1615" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.41561, 0.41441, 0.41472, 0.41434", \
            "0.41558, 0.41447, 0.41461, 0.41458", \
            "0.41558, 0.41465, 0.41444, 0.41443" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.1841, 3.1846, 3.1844, 3.1844", \
            "3.2611, 3.2607, 3.261, 3.2606", \
            "3.6536, 3.6532, 3.6531, 3.6533" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.71013, 0.7097, 0.70928, 0.70921", \
            "0.71075, 0.70943, 0.70944, 0.70909", \
            "0.71086, 0.70955, 0.70923, 0.70934" \
          );
        }
      }
    }
  }
}
