/*------------------------------------------------------------------------
  unclosed_group.lib  Pin A lacks its closing brace
------------------------------------------------------------------------*/
library (case_unclosed) {
  time_unit : "1ns" ;
  cell (INVX1) {
    pin (A) {
      direction : input ;
      capacitance : 0.0021 ;
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}
