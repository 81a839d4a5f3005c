/*------------------------------------------------------------------------
  unknown_statement.lib  An attribute without its colon
------------------------------------------------------------------------*/
library (case_unknown) {
  time_unit : "1ns" ;
  cell (INVX1) {
    pin (A) {
      direction input ;
    }
  }
}
