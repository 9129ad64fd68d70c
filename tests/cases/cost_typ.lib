/* Stand-in Liberty for the cost reader: only the entry at slew 0.0966 and load 0.0234 of each table counts */
library (cost_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (cost_ab) {
    cell_leakage_power : 300;
    leakage_power () {
      value : 310;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 290;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 305;
      when : "!A&B&!Z";
    }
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
        cell_rise (cost_delay_3x3) {
          index_1 ("0.01, 0.0966, 1");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.1, 0.05, 0.05", \
            "0.05, 0.3, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "!A";
        cell_fall (cost_delay_3x3) {
          index_1 ("0.01, 0.0966, 1");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.95, 0.05, 0.05", \
            "0.05, 0.2, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
    }
  }
  cell (cost_ba) {
    cell_leakage_power : 300;
    leakage_power () {
      value : 310;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 290;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 305;
      when : "!A&B&!Z";
    }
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
        cell_rise (cost_delay_3x3) {
          index_1 ("0.01, 0.0966, 1");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.95, 0.05, 0.05", \
            "0.05, 0.2, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "!A";
        cell_fall (cost_delay_3x3) {
          index_1 ("0.01, 0.0966, 1");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.1, 0.05, 0.05", \
            "0.05, 0.3, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
    }
  }
  cell (cost_grid) {
    cell_leakage_power : 100;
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
        cell_rise (cost_delay_3x3) {
          index_1 ("0.01, 0.0966, 1");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.9, 0.89, 0.88", \
            "0.8, 0.79, 0.78", \
            "0.7, 0.69, 0.68" \
          );
        }
      }
    }
  }
  cell (cost_unsorted) {
    cell_leakage_power : 100;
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
        cell_fall (cost_delay_3x3) {
          index_1 ("1, 0.01, 0.0966");
          index_2 ("0.1, 0.001, 0.0234");
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23", \
            "0.31, 0.32, 0.25" \
          );
        }
      }
    }
  }
  cell (cost_foot) {
    cell_leakage_power : 222;
    pin (P) {
      direction : inout;
    }
  }
  cell (cost_no_leakage) {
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
        cell_rise (cost_delay_3x3) {
          index_1 ("0.01, 0.0966, 1");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.1, 0.05, 0.05", \
            "0.05, 0.3, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
    }
  }
  cell (cost_no_when) {
    cell_leakage_power : 300;
    leakage_power () {
      value : 310;
    }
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
        cell_rise (cost_delay_3x3) {
          index_1 ("0.01, 0.0966, 1");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.1, 0.05, 0.05", \
            "0.05, 0.3, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
    }
  }
  cell (cost_no_timing) {
    cell_leakage_power : 300;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
    }
  }
}
