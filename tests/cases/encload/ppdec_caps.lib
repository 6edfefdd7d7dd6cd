/* Stand-in for the project Liberty in the encoder bench tests, with made-up input capacitances of ppdec_tg. */
library (ppdec_caps) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (ppdec_tg) {
    area : 21.7728;
    pin (NEG) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (NEGB) {
      direction : "input";
      capacitance : 0.0022;
    }
    pin (X) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (XB) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (Z) {
      direction : "input";
      capacitance : 0.0019;
    }
    pin (ZB) {
      direction : "input";
      capacitance : 0.0033;
    }
  }
}
