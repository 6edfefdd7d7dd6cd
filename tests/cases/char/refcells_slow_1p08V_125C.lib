/* Stand-in for the kit Liberty in the datasheet tests, with made-up cells ref_xor2, ref_buf and ref_fill2 at slow_1p08V_125C. */
library (refcells_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (ref_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (ref_fill2) {
    area : 3.6288;
    cell_leakage_power : 0;
  }
  cell (ref_buf) {
    area : 7.2576;
    cell_leakage_power : 50.0;
    pin (Z) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.032, 0.05", \
            "0.072, 0.09" \
          );
        }
        rise_transition (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.022, 0.04", \
            "0.062, 0.08" \
          );
        }
        cell_fall (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.042, 0.06", \
            "0.082, 0.1" \
          );
        }
        fall_transition (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.032, 0.05", \
            "0.072, 0.09" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (ref_xor2) {
    area : 14.5152;
    cell_leakage_power : 184.8;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.062, 0.08", \
            "0.102, 0.12" \
          );
        }
        cell_fall (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.052, 0.07", \
            "0.092, 0.11" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.052, 0.07", \
            "0.092, 0.11" \
          );
        }
        cell_fall (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.072, 0.09", \
            "0.112, 0.13" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "!A";
        cell_rise (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.042, 0.06", \
            "0.082, 0.1" \
          );
        }
        cell_fall (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.082, 0.1", \
            "0.122, 0.14" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.067, 0.085", \
            "0.107, 0.125" \
          );
        }
        cell_fall (ref_delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.057, 0.075", \
            "0.097, 0.115" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0057;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0051;
    }
  }
}
