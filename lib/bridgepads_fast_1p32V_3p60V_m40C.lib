/* python -m bridgepads.characterise bp_schmitt */
library (bridgepads_fast_1p32V_3p60V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_3p60V_m40C;
  voltage_map (vdd, 1.32);
  voltage_map (vddio, 3.6);
  voltage_map (vss, 0);
  lu_table_template (delay_3x4_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
  }
  power_lut_template (energy_3x4_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 5");
    index_2 ("0.002, 0.008, 0.025, 0.06");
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
    cell_leakage_power : 0.31527;
    leakage_power () {
      when : "!a";
      value : 0.31527;
    }
    leakage_power () {
      when : "a";
      value : 0.11088;
    }
    pin (a) {
      direction : input;
      related_power_pin : vddio;
      related_ground_pin : vss;
      capacitance : 0.021643;
      rise_capacitance : 0.021643;
      fall_capacitance : 0.021643;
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
            "0.23933, 0.25173, 0.27927, 0.32958", \
            "0.44384, 0.45629, 0.48387, 0.53425", \
            "1.1585, 1.1711, 1.1989, 1.2495" \
          );
        }
        rise_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.029747, 0.047354, 0.095612, 0.19608", \
            "0.030006, 0.047651, 0.095775, 0.19621", \
            "0.030977, 0.048492, 0.096634, 0.19709" \
          );
        }
        cell_fall (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.45447, 0.47243, 0.50751, 0.55551", \
            "0.49236, 0.51034, 0.54543, 0.59343", \
            "0.44808, 0.46605, 0.50117, 0.54913" \
          );
        }
        fall_transition (delay_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.10016, 0.11242, 0.14141, 0.18944", \
            "0.10034, 0.11231, 0.14127, 0.18914", \
            "0.1005, 0.11243, 0.14157, 0.18982" \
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
            "0.17527, 0.17528, 0.17527, 0.17527", \
            "0.62167, 0.62168, 0.62167, 0.62168", \
            "2.5981, 2.5981, 2.5981, 2.598" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.43727, 0.43727, 0.43728, 0.43729", \
            "0.85226, 0.85226, 0.85227, 0.85227", \
            "2.7144, 2.7143, 2.7142, 2.7142" \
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
            "7.5282e-05, 0.00015299, 0.00044049, 0.00067848", \
            "-8.9854e-05, -2.4607e-05, 0.00026434, 0.00052913", \
            "-0.00024162, -0.0002047, 1.8643e-05, 0.00023314" \
          );
        }
        fall_power (energy_3x4_1) {
          index_1 ("0.1, 1, 5");
          index_2 ("0.002, 0.008, 0.025, 0.06");
          values ( \
            "0.030833, 0.028718, 0.026349, 0.025508", \
            "0.030569, 0.028455, 0.026088, 0.025237", \
            "0.030272, 0.02815, 0.025777, 0.024921" \
          );
        }
      }
    }
  }
}
