library (wake_case) {
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (th22_1) {
    area : 1.0;
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
    }
  }
}
