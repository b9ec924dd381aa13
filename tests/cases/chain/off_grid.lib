library (chain_case) {
  delay_model : table_lookup;
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0970, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ("0.050, 0.110, 0.200", \
            "0.085, 0.149228, 0.230", \
            "0.130, 0.200, 0.310");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0970, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ("0.050, 0.110, 0.200", \
            "0.085, 0.142136, 0.230", \
            "0.130, 0.200, 0.310");
        }
      }
    }
  }
}
