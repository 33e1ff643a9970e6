/* ==================================================================================================
    power_outlier.lib
    Planted case: xnr2_x1's A rise_power when B at typ_1p20V_25C, as lib/ held it at dfa6593
   ==================================================================================================
    Cut from the project's own Liberty of dfa6593 (python -m ichor.char, kit grid 7 x 7). The entry at
    174 ps and 300 fF, 1.76 fJ between neighbours of about 4.0 fJ, is the outlier of design review P5-3:
    ngspice's supply charge at its default reltol strayed from the load's CV by 2 fC there.
*/
library (power_outlier) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (xnr2_x1) {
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
      function : "!(A^B)";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_7x7) {
          values ( \
            "0.00395752, 0.00430501, 0.00443348, 0.00458043, 0.00435322, 0.00431358, 0.00429979", \
            "0.00362238, 0.00400058, 0.00407591, 0.00400694, 0.00395184, 0.00398081, 0.00389847", \
            "0.00355618, 0.00394741, 0.00399132, 0.00396943, 0.00397113, 0.00397499, 0.0017592", \
            "0.00364118, 0.00398647, 0.00407322, 0.00419352, 0.0040912, 0.00494572, 0.00403074", \
            "0.00421754, 0.00446876, 0.00456789, 0.00464827, 0.00479666, 0.00499239, 0.0040426", \
            "0.00599744, 0.00610329, 0.00619223, 0.0062908, 0.0063744, 0.00646933, 0.00682154", \
            "0.0102756, 0.0101269, 0.0101768, 0.0102559, 0.010358, 0.0104758, 0.0103266" \
          );
        }
      }
    }
  }
}
