/* an attribute without its semicolon */
library (no_semicolon) {
  cell (inv) {
    area : 1.0
  }
}
