/* two arcs from one pin, at table point (2, 2) the slower rise first and the slower fall second */
library (two_arcs) {
  cell (rise_first) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.3");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.6");
        }
      }
    }
  }
  cell (rise_second) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.3");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.6");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.5");
        }
      }
    }
  }
}
