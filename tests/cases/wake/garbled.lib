library (wake_case) {
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (th22_1) {
    area : 1.0;
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) 
      direction : "input";
      capacitance : 0.005;
    }
    pin (X) {
      direction : "output";
    }
  }
  cell (th22m_1) {
    area : 1.0;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (SLEEP) {
      direction : "input";
      capacitance : 0.0035;
    }
    pin (X) {
      direction : "output";
    }
  }
}
