/* a cell group that is never closed */
library (unclosed) {
  cell (inv) {
    area : 1.0;
