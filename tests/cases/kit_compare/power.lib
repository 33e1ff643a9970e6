/* ==================================================================================================
    power.lib
    Energy and leakage cases for the kit comparison
   ==================================================================================================
*/
library (power) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (DELAY_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  power_lut_template (POWER_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  cell (more_first) {
    area : 1;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 300;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.004, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.014, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.003, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.01, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
    }
  }
  cell (more_second) {
    area : 1;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 300;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.003, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.01, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.004, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.014, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
    }
  }
  cell (one_edge) {
    area : 1;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 300;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.005, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.02, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.008, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
    }
  }
  cell (when_order) {
    area : 1;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 300;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.002, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.002, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.006, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.007, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
    }
  }
  cell (no_power) {
    area : 1;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 300;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.004, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
        fall_power (POWER_2x3) {
          values ( \
            "0.001, 0.014, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
    }
  }
  cell (no_fall) {
    area : 1;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 300;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        rise_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
        fall_transition (DELAY_2x3) {
          values ( \
            "0.05, 0.1, 0.2", \
            "0.1, 0.2, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x3) {
          values ( \
            "0.001, 0.004, 0.009", \
            "0.002, 0.003, 0.004" \
          );
        }
      }
    }
  }
}
