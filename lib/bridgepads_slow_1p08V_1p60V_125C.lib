/* python -m bridgepads.characterise bp_schmitt */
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
}
