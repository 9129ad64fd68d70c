/* Stand-in Liberty: leakage of the stand-in netlists of olka_c2_wk_1 and olka_c2sk_1 at typ, as bench/characterise.tcl gave it */
library (olka_typ_1p20V_25C) {
  leakage_power_unit : "1pW";
  cell (olka_c2_wk_1) {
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
    leakage_power () {
      value : 325.266;
      when : "A&B&Z";
    }
  }
  cell (olka_c2sk_1) {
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
    leakage_power () {
      value : 325.266;
      when : "A&B&Z";
    }
  }
}
