/* Stand-in Liberty for the cost reader with an attribute that has no value */
library (cost_typ) {
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  cell (cost_foot) {
    area : ;
    cell_leakage_power : 222;
    pin (P) {
      direction : inout;
    }
  }
}
