/* Stand-in Liberty for the transitions check: only the entry at slew 0.0966 and load 0.0234 of each table counts */
library (olka_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (olka_c2_wk_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        cell_rise (olka_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B";
        cell_fall (olka_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "A";
        cell_rise (olka_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "!A";
        cell_fall (olka_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (olka_energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.01" \
          );
        }
        fall_power (olka_energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.01" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (olka_energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.01" \
          );
        }
        fall_power (olka_energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.01" \
          );
        }
      }
    }
  }
  cell (olka_ac2_wk_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        cell_rise (olka_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.17203" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_fall (olka_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.14998" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "A";
        cell_rise (olka_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.17139" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (olka_energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.0071853" \
          );
        }
        fall_power (olka_energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.013571" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (olka_energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.0085483" \
          );
        }
      }
    }
  }
}
