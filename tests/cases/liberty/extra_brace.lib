/*------------------------------------------------------------------------
  extra_brace.lib  One closing brace too many after INVX1
------------------------------------------------------------------------*/
library (case_extra) {
  time_unit : "1ns" ;
  cell (INVX1) {
    pin (A) {
      direction : input ;
    }
  }
  }
  cell (NAND2X1) {
    area : 2.73 ;
  }
}
