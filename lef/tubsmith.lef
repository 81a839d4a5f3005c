# tubsmith.lef  Cells of the tub-smith library
# Written by gen/lef.tcl from Magic's lef write; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INVX1
  CLASS CORE ;
  FOREIGN INVX1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.431000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 1.900 0.880 2.820 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.012500 ;
    PORT
      LAYER Metal1 ;
        RECT 1.110 0.950 1.370 4.850 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.500 5.680 ;
        RECT 0.130 3.000 0.390 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.220 0.390 1.720 ;
        RECT 0.000 -0.220 1.500 0.220 ;
    END
  END VSS
END INVX1

MACRO TAPBB
  CLASS CORE WELLTAP ;
  FOREIGN TAPBB ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.000 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.000 5.680 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 0.950 0.650 1.720 ;
      LAYER Metal2 ;
        RECT 0.250 1.320 0.750 1.620 ;
      LAYER Metal3 ;
        RECT 0.000 1.320 1.000 1.620 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.000 0.220 ;
    END
  END VSS
END TAPBB

MACRO FILL
  CLASS CORE SPACER ;
  FOREIGN FILL ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 0.500 5.680 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.500 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.150 1.000 0.350 4.800 ;
  END
END FILL

MACRO ENDCAP
  CLASS ENDCAP ;
  FOREIGN ENDCAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.000 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.000 5.680 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 0.950 1.675 1.720 ;
      LAYER Metal2 ;
        RECT 1.275 1.320 1.775 1.620 ;
      LAYER Metal3 ;
        RECT 0.000 1.320 2.000 1.620 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.000 0.220 ;
    END
  END VSS
END ENDCAP

END LIBRARY
