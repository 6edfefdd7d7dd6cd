/* Test Liberty in the kit's layout, with made-up cells demo and demotap at typ_1p20V_25C. */
library (demo_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (demo_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  // one grid for every table
  lu_table_template (demo_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1");
    index_2 ("0.001, 0.01, 0.05");
  }
  power_lut_template (demo_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (demo) {
    area : 7.2576;
    cell_leakage_power : 120.5;
    leakage_power () {
      value : 120.5;
      when : "!A&!B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0018;
    }
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03, 0.045, 0.11", \
            "0.04, 0.056, 0.125", \
            "0.055, 0.072, 0.15" \
          );
        }
        rise_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02, 0.04, 0.13", \
            "0.024, 0.044, 0.134", \
            "0.03, 0.05, 0.14" \
          );
        }
        cell_fall (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.025, 0.037, 0.09", \
            "0.033, 0.046, 0.101", \
            "0.046, 0.06, 0.118" \
          );
        }
        fall_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.015, 0.03, 0.095", \
            "0.019, 0.034, 0.099", \
            "0.025, 0.04, 0.105" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.032, 0.047, 0.112", \
            "0.042, 0.058, 0.127", \
            "0.057, 0.074, 0.152" \
          );
        }
        rise_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02, 0.04, 0.13", \
            "0.024, 0.044, 0.134", \
            "0.03, 0.05, 0.14" \
          );
        }
        cell_fall (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.028, 0.04, 0.093", \
            "0.036, 0.049, 0.104", \
            "0.049, 0.063, 0.121" \
          );
        }
        fall_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.015, 0.03, 0.095", \
            "0.019, 0.034, 0.099", \
            "0.025, 0.04, 0.105" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.035, 0.05, 0.115", \
            "0.045, 0.061, 0.13", \
            "0.06, 0.077, 0.155" \
          );
        }
        rise_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02, 0.04, 0.13", \
            "0.024, 0.044, 0.134", \
            "0.03, 0.05, 0.14" \
          );
        }
        cell_fall (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.026, 0.038, 0.091", \
            "0.034, 0.047, 0.102", \
            "0.047, 0.061, 0.119" \
          );
        }
        fall_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.015, 0.03, 0.095", \
            "0.019, 0.034, 0.099", \
            "0.025, 0.04, 0.105" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.002, 0.0021, 0.0025", \
            "0.0022, 0.0023, 0.0027", \
            "0.0026, 0.0027, 0.0031" \
          );
        }
        fall_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0015, 0.0016, 0.002", \
            "0.0017, 0.0018, 0.0022", \
            "0.0021, 0.0022, 0.0026" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0023, 0.0024, 0.0028", \
            "0.0025, 0.0026, 0.003", \
            "0.0029, 0.003, 0.0034" \
          );
        }
        fall_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0018, 0.0019, 0.0023", \
            "0.002, 0.0021, 0.0025", \
            "0.0024, 0.0025, 0.0029" \
          );
        }
      }
    }
  }
  cell (demotap) {
    area : 3.6288;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}
