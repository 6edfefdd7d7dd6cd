/* Test Liberty, with an unclosed timing group */
library (garbled) {
  time_unit : "1ns";
  cell (one) {
    area : 1.8144;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.03, 0.05", \
            "0.07, 0.09" \
          );
        }
    }
  }
}
