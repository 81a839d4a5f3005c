#------------------------------------------------------------------------
# cells.lef  Tub bench case of four macro sizes
#------------------------------------------------------------------------

VERSION 5.8 ;
MACRO INVX1
  CLASS CORE ;
  SIZE 1.500 BY 5.460 ;
END INVX1
MACRO NAND2X1
  CLASS CORE ;
  SIZE 4.500 BY 5.460 ;
END NAND2X1
MACRO TAPBB
  CLASS CORE WELLTAP ;
  SIZE 1.000 BY 5.460 ;
END TAPBB
MACRO INVX4
  CLASS CORE ;
  SIZE 4.500 BY 5.460 ;
END INVX4
END LIBRARY
