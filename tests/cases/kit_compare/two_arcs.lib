/* ==================================================================================================
    two_arcs.lib
    Two-arc cells with the slower arc first and second
   ==================================================================================================
*/
library (two_arcs) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  lu_table_template (DELAY_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  cell (slow_first) {
    area : 1;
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
            "0.21, 0.22, 0.23", \
            "0.91, 0.92, 0.93" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.31, 0.32, 0.33", \
            "0.81, 0.82, 0.83" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.11, 0.12, 0.13", \
            "0.61, 0.62, 0.63" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.14, 0.15, 0.16", \
            "0.51, 0.52, 0.53" \
          );
        }
      }
    }
  }
  cell (slow_second) {
    area : 1;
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
            "0.11, 0.12, 0.13", \
            "0.61, 0.62, 0.63" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.14, 0.15, 0.16", \
            "0.51, 0.52, 0.53" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DELAY_2x3) {
          values ( \
            "0.21, 0.22, 0.23", \
            "0.91, 0.92, 0.93" \
          );
        }
        cell_fall (DELAY_2x3) {
          values ( \
            "0.31, 0.32, 0.33", \
            "0.81, 0.82, 0.83" \
          );
        }
      }
    }
  }
}
