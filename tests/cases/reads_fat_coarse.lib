/* Test case of tests/test_reads.py: the muthra_fat_1 timing group A to CO
   with when !B&CI, as muthra/liberty.py wrote it into lib/muthra_typ_1p20V_25C.lib
   at commit 926fc43 on the 5 x 5 index, with the library header of that file.
   Everything else of the cell is cut. */

library (muthra_typ_1p20V_25C) {
  comment : "muthra, characterised with ngspice on signoff extract netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (muthra_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : muthra_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (muthra_fat_1) {
    pin (S) {
      direction : "output";
      function : "A ^ B ^ CI";
    }
    pin (CO) {
      direction : "output";
      function : "(A&B) | (A&CI) | (B&CI)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&CI";
        sdf_cond : "!B && CI";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.067849, 0.151694, 0.278953, 0.630975, 0.997598", \
            "0.0439844, 0.129425, 0.256672, 0.608719, 0.975333", \
            "-0.0267895, 0.0725965, 0.202017, 0.55467, 0.921265", \
            "-0.373822, -0.209395, -0.0385848, 0.341395, 0.709705", \
            "-0.869998, -0.648651, -0.428696, 0.0215287, 0.419444" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0283021, 0.119668, 0.297107, 0.802135, 1.32883", \
            "0.0304488, 0.120407, 0.297102, 0.802139, 1.32885", \
            "0.0438771, 0.129299, 0.300363, 0.8028, 1.32885", \
            "0.0878739, 0.199047, 0.364779, 0.83201, 1.34022", \
            "0.132494, 0.274377, 0.457832, 0.932543, 1.41335" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0808567, 0.191256, 0.370076, 0.865045, 1.3804", \
            "0.121627, 0.232091, 0.4111, 0.906181, 1.42157", \
            "0.251787, 0.365092, 0.544036, 1.03929, 1.55475", \
            "0.707092, 0.872706, 1.06679, 1.56042, 2.07553", \
            "1.27771, 1.49558, 1.7311, 2.25076, 2.76464" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0307094, 0.155317, 0.389085, 1.04921, 1.73727", \
            "0.030825, 0.155309, 0.389115, 1.04924, 1.73728", \
            "0.0402221, 0.156174, 0.389135, 1.04925, 1.73728", \
            "0.0835928, 0.204662, 0.408837, 1.04938, 1.73729", \
            "0.128404, 0.272119, 0.483004, 1.07771, 1.74183" \
          );
        }
      }
    }
  }
}
