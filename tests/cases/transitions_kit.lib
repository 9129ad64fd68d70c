/* Stand-in kit Liberty for the reference's leakage: two kit cells with round leakage values, whens written as the kit writes them */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (sg13g2_nand2_1) {
    area : 5.4432;
    cell_leakage_power : 25;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 20;
      when : "!A&B";
    }
    leakage_power () {
      value : 30;
      when : "A*!B";
    }
    leakage_power () {
      value : 40;
      when : "A*B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (sg13g2_o21ai_1) {
    area : 7.2576;
    cell_leakage_power : 450;
    leakage_power () {
      value : 100;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 200;
      when : "A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 300;
      when : "!A1&A2&!B1&Y";
    }
    leakage_power () {
      value : 400;
      when : "A1&A2&!B1&Y";
    }
    leakage_power () {
      value : 500;
      when : "!A1&!A2&B1&Y";
    }
    leakage_power () {
      value : 600;
      when : "A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 700;
      when : "!A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 800;
      when : "A1&A2&B1&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!((A1+A2)*B1)";
    }
    pin (A1) {
      direction : "input";
    }
    pin (A2) {
      direction : "input";
    }
    pin (B1) {
      direction : "input";
    }
  }
}
