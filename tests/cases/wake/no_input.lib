library (wake_case) {
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (tie_1) {
    area : 1.0;
    pin (X) {
      direction : "output";
    }
  }
}
