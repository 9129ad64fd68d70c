/* Stand-in Liberty for the cost reader in picoseconds */
library (cost_typ) {
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  cell (cost_foot) {
    cell_leakage_power : 222;
    pin (P) {
      direction : inout;
    }
  }
}
