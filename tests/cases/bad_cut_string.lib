/* A typical library cut in the middle of a string, for the bad-input cases */
library (olka_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (olka_c2_wk_1) {
    area : 21.7728;
    pin (Z) {
      direction : output;
      function : "IQ
