/* a table entry that is not a number */
library (bad_value) {
  cell (buf) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, nan?");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
