/* Two by two delay table */
library (table_2x2) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (stand_in) {
    pin (Cout) {
      direction : output;
      timing () {
        related_pin : "Cin";
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("1.0, 2.0", \
                  "3.0, 5.0");
        }
      }
    }
  }
}
