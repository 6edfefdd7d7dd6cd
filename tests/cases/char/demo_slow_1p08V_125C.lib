/* Test Liberty in the kit's layout, with made-up cells demo and demotap at slow_1p08V_125C. */
library (demo_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (demo_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
    cell_leakage_power : 2410.4;
    leakage_power () {
      value : 2410.4;
      when : "!A&!B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00205;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00176;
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
            "0.045, 0.0675, 0.165", \
            "0.06, 0.084, 0.1875", \
            "0.0825, 0.108, 0.225" \
          );
        }
        rise_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03, 0.06, 0.195", \
            "0.036, 0.066, 0.201", \
            "0.045, 0.075, 0.21" \
          );
        }
        cell_fall (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0375, 0.0555, 0.135", \
            "0.0495, 0.069, 0.1515", \
            "0.069, 0.09, 0.177" \
          );
        }
        fall_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0225, 0.045, 0.1425", \
            "0.0285, 0.051, 0.1485", \
            "0.0375, 0.06, 0.1575" \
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
            "0.047, 0.0695, 0.167", \
            "0.062, 0.086, 0.1895", \
            "0.0845, 0.11, 0.227" \
          );
        }
        rise_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03, 0.06, 0.195", \
            "0.036, 0.066, 0.201", \
            "0.045, 0.075, 0.21" \
          );
        }
        cell_fall (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0405, 0.0585, 0.138", \
            "0.0525, 0.072, 0.1545", \
            "0.072, 0.093, 0.18" \
          );
        }
        fall_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0225, 0.045, 0.1425", \
            "0.0285, 0.051, 0.1485", \
            "0.0375, 0.06, 0.1575" \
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
            "0.05, 0.0725, 0.17", \
            "0.065, 0.089, 0.1925", \
            "0.0875, 0.113, 0.23" \
          );
        }
        rise_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.03, 0.06, 0.195", \
            "0.036, 0.066, 0.201", \
            "0.045, 0.075, 0.21" \
          );
        }
        cell_fall (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0385, 0.0565, 0.136", \
            "0.0505, 0.07, 0.1525", \
            "0.07, 0.091, 0.178" \
          );
        }
        fall_transition (demo_delay_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0225, 0.045, 0.1425", \
            "0.0285, 0.051, 0.1485", \
            "0.0375, 0.06, 0.1575" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.003, 0.00315, 0.00375", \
            "0.0033, 0.00345, 0.00405", \
            "0.0039, 0.00405, 0.00465" \
          );
        }
        fall_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0025, 0.00265, 0.00325", \
            "0.0028, 0.00295, 0.00355", \
            "0.0034, 0.00355, 0.00415" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0033, 0.00345, 0.00405", \
            "0.0036, 0.00375, 0.00435", \
            "0.0042, 0.00435, 0.00495" \
          );
        }
        fall_power (demo_power_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0028, 0.00295, 0.00355", \
            "0.0031, 0.00325, 0.00385", \
            "0.0037, 0.00385, 0.00445" \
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
