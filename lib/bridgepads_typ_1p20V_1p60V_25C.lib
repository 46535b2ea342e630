/* python -m bridgepads.characterise bp_schmitt */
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
}
