library (driven_case) {
  time_unit : "1ns";
  cell (sel) {
    pin (Y) {
      direction : output;
      function : "!((S&A1)|(!S&A0))";
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( "0.11, 0.12", "0.13, 0.14" );
        }
        cell_fall (delay_2x2) {
          values ( "0.21, 0.22", "0.23, 0.24" );
        }
      }
      timing () {
        related_pin : "S";
        when : "A0&!A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ( "0.91, 0.92", "0.93, 0.94" );
        }
        cell_fall (delay_2x2) {
          values ( "0.91, 0.92", "0.93, 0.94" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ( "0.31, 0.32", "0.33, 0.34" );
        }
        cell_fall (delay_2x2) {
          values ( "0.41, 0.42", "0.43, 0.44" );
        }
      }
    }
  }
}
