#------------------------------------------------------------------------
# cells.lef  Datasheet case of the library's LEF, six cells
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
END INVX1

MACRO NAND2X1
  CLASS CORE ;
  FOREIGN NAND2X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.500 BY 5.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 4.500 5.680 ;
    END
  END VDD
END NAND2X1

MACRO AOI21X1
  CLASS CORE ;
  FOREIGN AOI21X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.500 BY 5.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 6.500 5.680 ;
    END
  END VDD
END AOI21X1

MACRO TAPBB
  CLASS CORE WELLTAP ;
  FOREIGN TAPBB ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.000 BY 5.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.000 5.680 ;
    END
  END VDD
END TAPBB

MACRO FILL
  CLASS CORE SPACER ;
  FOREIGN FILL ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.500 BY 5.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 0.500 5.680 ;
    END
  END VDD
END FILL

MACRO ENDCAP
  CLASS ENDCAP ;
  FOREIGN ENDCAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.000 BY 5.460 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.000 5.680 ;
    END
  END VDD
END ENDCAP

END LIBRARY
