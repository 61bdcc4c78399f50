/* a default A0 arc and a when arc, whose value at table point (2, 2) comes first and smaller, second and smaller, or first and larger */
library (when_tables) {
  cell (when_first) {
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
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.6");
        }
      }
    }
  }
  cell (when_second) {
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
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.6");
        }
      }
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
  cell (when_larger_at_point) {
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
          values ("0.1, 0.2", "0.3, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.7");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.6");
        }
      }
    }
  }
}
