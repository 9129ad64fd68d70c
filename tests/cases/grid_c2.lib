/* Stand-in Liberty for bench/grid.tcl: olka_c2_wk_1 of tests/cases/char_c2.spice at typ on a 2 x 2 grid, corners from one ngspice run */
library (olka_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (olka_c2_wk_1) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.1688, 0.21261", \
            "0.19591, 0.23976");
        }
        rise_transition (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.10578, 0.16797", \
            "0.10606, 0.168");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_fall (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.18232, 0.21969", \
            "0.21132, 0.2488");
        }
        fall_transition (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.08641, 0.13258", \
            "0.08674, 0.13271");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.16206, 0.20578", \
            "0.18605, 0.22979");
        }
        rise_transition (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.10577, 0.16795", \
            "0.10607, 0.168");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_fall (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.17847, 0.21581", \
            "0.20303, 0.24046");
        }
        fall_transition (olka_delay_2x2) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.0234, 0.039");
          values ("0.08643, 0.13258", \
            "0.08677, 0.13273");
        }
      }
    }
  }
}
