/* Stand-in Liberty: olka_c2_wk_1 with the leakage of state A&B&Z left out */
library (olka_typ_1p20V_25C) {
  leakage_power_unit : "1pW";
  cell (olka_c2_wk_1) {
    area : 18.144;
    cell_leakage_power : 345.082;
    leakage_power () {
      value : 346.165;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 366.262;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 332.587;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 340.321;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 359.893;
      when : "A&!B&Z";
    }
  }
}
