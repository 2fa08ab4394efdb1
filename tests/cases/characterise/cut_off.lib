library (cut_off) {
  time_unit : "1ns";
  cell (reaxt_rinv_1) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.025");
          index_2 ("0.001, 0.005");
          values ( \
            "0.1, 0.2", \
