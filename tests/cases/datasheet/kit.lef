#------------------------------------------------------------------------
# kit.lef  Datasheet case of the kit's LEF, its site and four cells
#------------------------------------------------------------------------
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_a21oi_1
  CLASS CORE ;
  FOREIGN sg13g2_a21oi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.4 5.680 ;
    END
  END VDD
END sg13g2_a21oi_1

MACRO sg13g2_inv_1
  CLASS CORE ;
  FOREIGN sg13g2_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.44 5.680 ;
    END
  END VDD
END sg13g2_inv_1

MACRO sg13g2_inv_2
  CLASS CORE ;
  FOREIGN sg13g2_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.92 5.680 ;
    END
  END VDD
END sg13g2_inv_2

MACRO sg13g2_nand2_1
  CLASS CORE ;
  FOREIGN sg13g2_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.92 5.680 ;
    END
  END VDD
END sg13g2_nand2_1

END LIBRARY
