/* Stand-in Liberty for the Verilog writer: entry (i, j) of each table is its base plus i/100 plus j/1000 */
library (olka_typ_1p20V_25C) {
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
  operating_conditions (olka_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : olka_typ_1p20V_25C;
  lu_table_template (olka_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
  }
  power_lut_template (olka_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
  }
  cell (olka_c2_wk_1) {
    area : 16.3296;
    statetable ("A B", "IQ") {
      table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204", \
            "0.21, 0.211, 0.212, 0.213, 0.214", \
            "0.22, 0.221, 0.222, 0.223, 0.224", \
            "0.23, 0.231, 0.232, 0.233, 0.234", \
            "0.24, 0.241, 0.242, 0.243, 0.244" \
          );
        }
        rise_transition (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.101, 0.102, 0.103, 0.104", \
            "0.11, 0.111, 0.112, 0.113, 0.114", \
            "0.12, 0.121, 0.122, 0.123, 0.124", \
            "0.13, 0.131, 0.132, 0.133, 0.134", \
            "0.14, 0.141, 0.142, 0.143, 0.144" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_fall (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304", \
            "0.31, 0.311, 0.312, 0.313, 0.314", \
            "0.32, 0.321, 0.322, 0.323, 0.324", \
            "0.33, 0.331, 0.332, 0.333, 0.334", \
            "0.34, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        fall_transition (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204", \
            "0.21, 0.211, 0.212, 0.213, 0.214", \
            "0.22, 0.221, 0.222, 0.223, 0.224", \
            "0.23, 0.231, 0.232, 0.233, 0.234", \
            "0.24, 0.241, 0.242, 0.243, 0.244" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.4, 0.401, 0.402, 0.403, 0.404", \
            "0.41, 0.411, 0.412, 0.413, 0.414", \
            "0.42, 0.421, 0.422, 0.423, 0.424", \
            "0.43, 0.431, 0.432, 0.433, 0.434", \
            "0.44, 0.441, 0.442, 0.443, 0.444" \
          );
        }
        rise_transition (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304", \
            "0.31, 0.311, 0.312, 0.313, 0.314", \
            "0.32, 0.321, 0.322, 0.323, 0.324", \
            "0.33, 0.331, 0.332, 0.333, 0.334", \
            "0.34, 0.341, 0.342, 0.343, 0.344" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_fall (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504", \
            "0.51, 0.511, 0.512, 0.513, 0.514", \
            "0.52, 0.521, 0.522, 0.523, 0.524", \
            "0.53, 0.531, 0.532, 0.533, 0.534", \
            "0.54, 0.541, 0.542, 0.543, 0.544" \
          );
        }
        fall_transition (olka_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.108, 0.18, 0.3");
          values ( \
            "0.4, 0.401, 0.402, 0.403, 0.404", \
            "0.41, 0.411, 0.412, 0.413, 0.414", \
            "0.42, 0.421, 0.422, 0.423, 0.424", \
            "0.43, 0.431, 0.432, 0.433, 0.434", \
            "0.44, 0.441, 0.442, 0.443, 0.444" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
  }
}
