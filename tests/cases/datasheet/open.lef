#------------------------------------------------------------------------
# open.lef  LEF case whose macro is not closed
#------------------------------------------------------------------------
VERSION 5.7 ;

MACRO INVX1
  CLASS CORE ;
  FOREIGN INVX1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.500 BY 5.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.500 5.680 ;
    END
  END VDD
