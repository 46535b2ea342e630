/* python -m bridgepads.characterise bp_schmitt */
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
}
