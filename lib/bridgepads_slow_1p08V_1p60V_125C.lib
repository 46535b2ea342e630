/* python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard */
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
    cell_leakage_power : 0.82158;
    leakage_power () {
      when : "!a & !rst";
      value : 0.52357;
    }
    leakage_power () {
      when : "!a & rst";
      value : 0.51852;
    }
    leakage_power () {
      when : "a & !rst";
      value : 0.82158;
    }
    leakage_power () {
      when : "a & rst";
      value : 0.80042;
    }
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_voltage : vdd_input;
      capacitance : 0.024864;
      rise_capacitance : 0.024857;
      fall_capacitance : 0.024864;
      max_transition : 2.5;
    }
    pin (rst) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      level_shifter_enable_pin : true;
      input_voltage : vddio_input;
      capacitance : 0.011504;
      rise_capacitance : 0.011504;
      fall_capacitance : 0.011497;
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
            "0.40643, 0.53643, 0.85364, 1.3128", \
            "0.49662, 0.62599, 0.94281, 1.4014", \
            "1.3968, 1.529, 1.8419, 2.2976" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21422, 0.42189, 0.99008, 1.8446", \
            "0.21357, 0.42076, 0.99026, 1.8445", \
            "0.25704, 0.44419, 0.9918, 1.8431" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.3384, 2.5588, 2.9284, 3.3246", \
            "2.3796, 2.5999, 2.9695, 3.367", \
            "2.8587, 3.079, 3.4487, 3.8463" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.51077, 0.71554, 1.0994, 1.606", \
            "0.51118, 0.71634, 1.1034, 1.6145", \
            "0.51139, 0.71638, 1.1032, 1.6135" \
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
            "0.061758, 0.062403, 0.063193, 0.063757", \
            "0.060243, 0.060864, 0.061718, 0.062227", \
            "0.059193, 0.05946, 0.060138, 0.060655" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.056632, 0.056352, 0.056367, 0.056598", \
            "0.0556, 0.055329, 0.055356, 0.05558", \
            "0.055952, 0.055679, 0.055708, 0.055939" \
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
            "-0.00020945, -0.00020926, -0.00020916, -0.00020905", \
            "-0.00051666, -0.00051651, -0.00051641, -0.00051648", \
            "0.00085656, 0.00085899, 0.00085807, 0.000854" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.014297, 0.014298, 0.014298, 0.014299", \
            "0.013908, 0.013908, 0.013909, 0.013908", \
            "0.015506, 0.015506, 0.015506, 0.015505" \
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
            "1.8036, 1.9402, 2.2595, 2.7174", \
            "1.8659, 2.0025, 2.3218, 2.7801", \
            "2.6024, 2.7391, 3.0584, 3.5168" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24663, 0.44513, 0.9983, 1.8383", \
            "0.24663, 0.44553, 1.0005, 1.8395", \
            "0.24668, 0.44493, 1.0005, 1.8395" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.2897, 2.5089, 2.8782, 3.2745", \
            "2.3672, 2.5866, 2.9559, 3.3529", \
            "3.0865, 3.3061, 3.6753, 4.0723" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.50401, 0.70979, 1.0961, 1.6055", \
            "0.50453, 0.71066, 1.0999, 1.6131", \
            "0.50441, 0.71073, 1.1001, 1.6112" \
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
            "0.085155, 0.085647, 0.086507, 0.087051", \
            "0.085238, 0.085725, 0.086636, 0.087191", \
            "0.085196, 0.085684, 0.08659, 0.087197" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.22969, 0.22943, 0.22951, 0.22975", \
            "0.22962, 0.2294, 0.22949, 0.22972", \
            "0.23527, 0.23505, 0.23513, 0.23538" \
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
            "3.6361e-08, 4.1016e-08, 4.2787e-08, 4.6373e-08", \
            "-3.7694e-08, -3.7964e-08, -3.5453e-08, -3.5432e-08", \
            "-1.2565e-08, -1.3218e-08, -8.8818e-09, -1.3947e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-9.5869e-08, -9.5836e-08, -9.636e-08, -9.6371e-08", \
            "-1.5398e-08, -1.5797e-08, -1.5192e-08, -1.3875e-08", \
            "-1.5524e-08, -1.5221e-08, -1.5038e-08, -1.4973e-08" \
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
            "0.50277, 0.62781, 0.9382, 1.3905", \
            "0.57735, 0.70228, 1.0126, 1.4652", \
            "1.043, 1.1678, 1.4787, 1.9322" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.19854, 0.40535, 0.97282, 1.8235", \
            "0.19793, 0.4049, 0.9735, 1.8235", \
            "0.20412, 0.40825, 0.97463, 1.8239" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "2.5171, 2.7531, 3.1465, 3.5626", \
            "2.5607, 2.7961, 3.1889, 3.6057", \
            "3.2836, 3.5175, 3.9087, 4.3236" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.54303, 0.7608, 1.1602, 1.6728", \
            "0.54318, 0.76158, 1.1634, 1.6788", \
            "0.54055, 0.75867, 1.16, 1.677" \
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
            "0.055539, 0.056094, 0.056672, 0.056994", \
            "0.054523, 0.05509, 0.055727, 0.05602", \
            "0.054835, 0.055316, 0.055936, 0.056332" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.21712, 0.21679, 0.21681, 0.21707", \
            "0.21558, 0.21528, 0.21531, 0.21558", \
            "0.21401, 0.21371, 0.21372, 0.21399" \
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
            "0.014299, 0.014297, 0.014297, 0.014292", \
            "0.013909, 0.013907, 0.013906, 0.013904", \
            "0.015506, 0.015505, 0.015502, 0.015502" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "-0.00020883, -0.00020853, -0.00020837, -0.00020832", \
            "-0.0005165, -0.00051655, -0.00051658, -0.00051658", \
            "0.00085383, 0.00085383, 0.00085383, 0.00085383" \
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
            "0.34367, 0.47423, 0.79266, 1.2563", \
            "0.42319, 0.55329, 0.87194, 1.3358", \
            "1.0378, 1.1811, 1.5059, 1.9726" \
          );
        }
        rise_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.20618, 0.41971, 0.99673, 1.8519", \
            "0.20638, 0.4203, 0.99696, 1.8524", \
            "0.27522, 0.46937, 1.0209, 1.8648" \
          );
        }
        cell_fall (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "3.6524, 3.8858, 4.2761, 4.6902", \
            "3.7149, 3.9483, 4.3386, 4.7533", \
            "4.4517, 4.6849, 5.0751, 5.4899" \
          );
        }
        fall_transition (delay_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.53731, 0.75401, 1.1528, 1.6662", \
            "0.53812, 0.75513, 1.1563, 1.6731", \
            "0.53805, 0.75523, 1.1567, 1.6731" \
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
            "0.074888, 0.07536, 0.075846, 0.076147", \
            "0.074887, 0.07532, 0.075791, 0.076119", \
            "0.080954, 0.081066, 0.081355, 0.081776" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "0.24119, 0.24084, 0.24078, 0.24065", \
            "0.24107, 0.24077, 0.24075, 0.24079", \
            "0.24075, 0.24046, 0.2405, 0.2408" \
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
            "-9.8731e-08, -9.3855e-08, -9.5205e-08, -9.6371e-08", \
            "-1.4523e-08, -1.2536e-08, -1.3918e-08, -1.3875e-08", \
            "-9.222e-09, -1.1701e-08, -1.3159e-08, -1.4973e-08" \
          );
        }
        fall_power (energy_3x4_2) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.005, 0.02, 0.06, 0.12");
          values ( \
            "5.7178e-08, 5.9559e-08, 5.4651e-08, 4.6373e-08", \
            "-2.1014e-08, -2.4432e-08, -2.7558e-08, -3.5432e-08", \
            "-8.4714e-09, -1.4422e-08, -1.642e-08, -1.3947e-08" \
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
      capacitance : 0.0093373;
      rise_capacitance : 0.0093354;
      fall_capacitance : 0.0093373;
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
            "0.18963, 0.20275, 0.23069, 0.2734", \
            "0.26675, 0.27986, 0.30779, 0.35047", \
            "0.71225, 0.72929, 0.76846, 0.82576" \
          );
        }
        rise_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.077255, 0.090491, 0.12279, 0.18276", \
            "0.077236, 0.090516, 0.12286, 0.18305", \
            "0.17507, 0.18691, 0.21944, 0.27518" \
          );
        }
        cell_fall (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.57451, 0.58982, 0.62471, 0.67569", \
            "0.65617, 0.6714, 0.70616, 0.75701", \
            "1.6945, 1.7097, 1.7445, 1.7952" \
          );
        }
        fall_transition (delay_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.21298, 0.2203, 0.24152, 0.27733", \
            "0.21286, 0.2204, 0.24129, 0.27735", \
            "0.21285, 0.22067, 0.24236, 0.2782" \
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
            "7.5585e-18, 3.705e-18, 4.2834e-18, 2.946e-18", \
            "3.9739e-18, 1.2257e-18, 3.743e-18, 2.3727e-19", \
            "2.2114e-18, 1.9734e-18, -7.8052e-19, 2.1627e-19" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "4.9926e-18, -6.0961e-19, 2.2166e-18, 7.2785e-18", \
            "3.4134e-18, 7.1963e-18, 1.6944e-18, 6.9432e-19", \
            "9.6729e-19, 7.5439e-19, 3.2791e-19, -3.6439e-20" \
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
            "0.012446, 0.012316, 0.012423, 0.012858", \
            "0.01215, 0.012021, 0.012116, 0.012524", \
            "0.016316, 0.014871, 0.013215, 0.012374" \
          );
        }
        fall_power (energy_3x4_3) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.039873, 0.038288, 0.035653, 0.033717", \
            "0.038978, 0.037398, 0.034761, 0.032849", \
            "0.038263, 0.036659, 0.033973, 0.031943" \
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
    cell_leakage_power : 14.984;
    leakage_power () {
      when : "!c2p & !c2p_en";
      value : 14.399;
    }
    leakage_power () {
      when : "!c2p & c2p_en";
      value : 14.984;
    }
    leakage_power () {
      when : "c2p & !c2p_en";
      value : 4.7213;
    }
    leakage_power () {
      when : "c2p & c2p_en";
      value : 6.2804;
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.012865;
      rise_capacitance : 0.012861;
      fall_capacitance : 0.012865;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0095712;
      rise_capacitance : 0.0095712;
      fall_capacitance : 0.0094508;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      related_power_pin : vddio;
      related_ground_pin : vss;
      is_pad : true;
      capacitance : 0.32553;
      rise_capacitance : 0.32543;
      fall_capacitance : 0.32553;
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
            "8.5858, 11.77, 13.946, 15.034", \
            "8.6471, 11.831, 14.007, 15.096", \
            "8.8224, 12.006, 14.182, 15.273" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.37629, 6.2867, 10.418, 12.451", \
            "0.37607, 6.2882, 10.418, 12.451", \
            "0.37583, 6.2879, 10.418, 12.495" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "6.3161, 10.133, 12.711, 14.002", \
            "6.3913, 10.209, 12.788, 14.078", \
            "6.7472, 10.565, 13.148, 14.436" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.46719, 7.5427, 12.504, 14.966", \
            "0.46712, 7.5428, 12.494, 14.968", \
            "0.46688, 7.5429, 12.484, 15.003" \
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
            "3.3523, 3.3724, 3.3967, 3.345", \
            "3.3517, 3.3863, 3.4145, 3.3649", \
            "3.3469, 3.4318, 3.5143, 3.4972" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.4948, 2.9115, 2.9746, 2.9959", \
            "2.4956, 2.9026, 2.9665, 2.9893", \
            "2.5046, 2.8628, 2.9019, 2.9216" \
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
            "0.077401, 0.077394, 0.077391, 0.07739", \
            "0.076236, 0.076225, 0.076221, 0.076221", \
            "0.081603, 0.081581, 0.081579, 0.081579" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.088558, 0.088564, 0.08858, 0.088569", \
            "0.087515, 0.087539, 0.08754, 0.087545", \
            "0.092628, 0.092638, 0.092639, 0.092632" \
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
            "5.6127, 8.7922, 10.969, 12.062", \
            "5.6788, 8.8579, 11.035, 12.128", \
            "5.9883, 9.1675, 11.344, 12.437" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.3893, 6.2881, 10.419, 12.489", \
            "0.3892, 6.2834, 10.42, 12.485", \
            "0.38922, 6.2858, 10.419, 12.486" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.1502, 6.9428, 9.5233, 10.815", \
            "3.2148, 7.0073, 9.588, 10.88", \
            "3.5298, 7.3223, 9.9025, 11.194" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.49647, 7.558, 12.514, 14.994", \
            "0.4965, 7.5624, 12.51, 14.997", \
            "0.49605, 7.563, 12.526, 15.002" \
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
            "3.9972, 4.0326, 4.0893, 4.0894", \
            "3.9977, 4.0398, 4.0934, 4.0966", \
            "3.9973, 4.0447, 4.115, 4.1298" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "2.1106, 2.0843, 2.0838, 2.0835", \
            "2.11, 2.0842, 2.0838, 2.0836", \
            "2.1045, 2.0832, 2.083, 2.0828" \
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
            "0.077949, 0.07801, 0.078063, 0.078015", \
            "0.077104, 0.077162, 0.077184, 0.077193", \
            "0.078904, 0.078946, 0.078976, 0.078986" \
          );
        }
        fall_power (energy_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.08005, 0.080002, 0.080059, 0.080072", \
            "0.079172, 0.079183, 0.0792, 0.079202", \
            "0.081103, 0.081123, 0.081126, 0.081132" \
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
            "5.2605, 5.2615, 5.2611, 5.2612", \
            "5.337, 5.338, 5.3381, 5.3383", \
            "5.7228, 5.7234, 5.7238, 5.7238" \
          );
        }
        rise_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.41679, 0.41572, 0.41513, 0.4152", \
            "0.41679, 0.41572, 0.41566, 0.41576", \
            "0.41674, 0.41537, 0.41571, 0.4157" \
          );
        }
        cell_fall (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "3.2394, 3.2398, 3.2397, 3.2397", \
            "3.3161, 3.3163, 3.3161, 3.3162", \
            "3.7106, 3.7106, 3.7105, 3.7105" \
          );
        }
        fall_transition (delay_3x4_4) {
          index_1 ("0.02, 0.25, 2.5");
          index_2 ("1, 30, 50, 60");
          values ( \
            "0.71334, 0.71285, 0.71264, 0.71257", \
            "0.71358, 0.71286, 0.7126, 0.71257", \
            "0.71384, 0.71291, 0.71269, 0.71262" \
          );
        }
      }
    }
  }
}
