/* python -m bridgepads.characterise bp_schmitt */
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
}
