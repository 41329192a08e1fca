/* -----------------------------------------------------------------------------
   tests/cases/leakage/inv_bad_value.lib   leakage value with its unit
   ----------------------------------------------------------------------------- */

library (muthra_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (muthra_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : muthra_typ_1p20V_25C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("0.001, 0.3");
  }
  power_lut_template (power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 2.5");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 45.55;
    leakage_power () {
      value : 37.9;
      when : "!A";
    }
    leakage_power () {
      value : "53.2 pW";
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      internal_power () {
        when : "!Y";
        rise_power (power_2) {
          index_1 ("0.02, 2.5");
          values ("9.5, 9.5");
        }
        fall_power (power_2) {
          index_1 ("0.02, 2.5");
          values ("-9.5, -9.5");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.85", \
            "0.10, 2.05" \
          );
        }
      }
    }
  }
}
