library (truncated) {
  time_unit : "1ns" ;
  cell (a) {
    pin (A) {
      direction : input ;
    }
    pin (Z) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (del) {
          index_1 ("0.01, 1.5") ;
          values ("0.1, 0.2") ;
        }
