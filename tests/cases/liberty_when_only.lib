/* an A0 arc with a when and no default arc */
library (when_only) {
  cell (when_only) {
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(S&A1)|(!S&A0)";
      timing () {
        related_pin : "A0";
        when : "!A1&!S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.3");
        }
      }
    }
  }
}
