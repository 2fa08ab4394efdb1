library (unexpected) {
  time_unit : "1ns";
  cell (reaxt_rinv_1) {
    area 5.4432;
  }
}
