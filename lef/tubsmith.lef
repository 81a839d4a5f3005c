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
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 1.500 2.360 ;
    END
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

MACRO NAND2X1
  CLASS CORE ;
  FOREIGN NAND2X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.862000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.650 1.860 3.850 2.070 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.862000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.540 2.250 1.980 2.460 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.365200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.140 2.850 1.400 4.800 ;
        RECT 3.100 2.850 3.360 4.800 ;
        RECT 0.160 2.640 4.340 2.850 ;
        RECT 0.160 1.000 0.420 2.640 ;
        RECT 4.080 1.000 4.340 2.640 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 4.500 5.680 ;
        RECT 0.160 3.050 0.420 5.240 ;
        RECT 2.120 3.050 2.380 5.240 ;
        RECT 4.080 3.050 4.340 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 4.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.120 0.220 2.380 1.670 ;
        RECT 0.000 -0.220 4.500 0.220 ;
    END
  END VSS
END NAND2X1

MACRO AOI21X1
  CLASS CORE ;
  FOREIGN AOI21X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.862000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.680 1.860 2.900 2.070 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.862000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.660 2.250 3.880 2.460 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.807000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.600 2.250 5.040 2.460 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.502900 ;
    PORT
      LAYER Metal1 ;
        RECT 5.090 2.850 5.350 4.800 ;
        RECT 7.050 2.850 7.310 4.800 ;
        RECT 0.190 2.640 7.310 2.850 ;
        RECT 0.190 1.000 0.450 2.640 ;
        RECT 4.110 1.000 4.370 2.640 ;
        RECT 6.070 1.000 6.330 2.640 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 7.500 5.680 ;
        RECT 1.170 3.050 1.430 5.240 ;
        RECT 3.130 3.050 3.390 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 7.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.150 0.220 2.410 1.670 ;
        RECT 5.090 0.220 5.350 1.670 ;
        RECT 0.000 -0.220 7.500 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.190 3.050 0.450 4.800 ;
        RECT 2.150 3.050 2.410 4.800 ;
        RECT 4.110 3.050 4.370 4.800 ;
        RECT 6.070 3.050 6.330 4.800 ;
      LAYER Metal2 ;
        RECT 0.170 3.775 6.350 4.075 ;
  END
END AOI21X1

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
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 0.500 2.360 ;
    END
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
  CLASS ENDCAP PRE ;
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

MACRO INVX2
  CLASS CORE ;
  FOREIGN INVX2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.862000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.630 1.900 0.890 2.820 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.215000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 0.950 1.380 4.850 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.500 5.680 ;
        RECT 0.140 3.000 0.400 5.240 ;
        RECT 2.100 3.000 2.360 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 2.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.140 0.220 0.400 1.720 ;
        RECT 2.100 0.220 2.360 1.720 ;
        RECT 0.000 -0.220 2.500 0.220 ;
    END
  END VSS
END INVX2

MACRO INVX4
  CLASS CORE ;
  FOREIGN INVX4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.724000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.650 1.900 0.910 2.820 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.430000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.140 2.800 1.400 4.850 ;
        RECT 3.100 2.800 3.360 4.850 ;
        RECT 1.140 2.560 3.360 2.800 ;
        RECT 1.140 0.950 1.400 2.560 ;
        RECT 3.100 0.950 3.360 2.560 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 4.500 5.680 ;
        RECT 0.160 3.000 0.420 5.240 ;
        RECT 2.120 3.000 2.380 5.240 ;
        RECT 4.080 3.000 4.340 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 4.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 0.220 0.420 1.720 ;
        RECT 2.120 0.220 2.380 1.720 ;
        RECT 4.080 0.220 4.340 1.720 ;
        RECT 0.000 -0.220 4.500 0.220 ;
    END
  END VSS
END INVX4

MACRO BUFX2
  CLASS CORE ;
  FOREIGN BUFX2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.431000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.860 1.030 2.070 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.215000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.110 1.000 2.370 4.800 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 3.500 5.680 ;
        RECT 1.130 3.050 1.390 5.240 ;
        RECT 3.090 3.050 3.350 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 3.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.130 0.220 1.390 1.670 ;
        RECT 3.090 0.220 3.350 1.670 ;
        RECT 0.000 -0.220 3.500 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.500 4.870 2.000 5.050 ;
        RECT 2.480 4.870 2.980 5.050 ;
        RECT 1.500 2.910 2.000 2.980 ;
        RECT 2.480 2.910 2.980 2.980 ;
        RECT 1.500 2.780 2.980 2.910 ;
        RECT 1.500 1.920 2.000 2.780 ;
        RECT 2.480 1.920 2.980 2.780 ;
        RECT 1.450 1.740 2.050 1.920 ;
        RECT 2.430 1.740 3.030 1.920 ;
        RECT 1.450 0.750 2.050 0.930 ;
        RECT 2.430 0.750 3.030 0.930 ;
      LAYER Metal1 ;
        RECT 0.150 2.460 0.410 4.800 ;
        RECT 0.150 2.250 1.880 2.460 ;
        RECT 0.150 1.000 0.410 2.250 ;
  END
END BUFX2

MACRO NOR2X1
  CLASS CORE ;
  FOREIGN NOR2X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.238000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 2.250 7.810 2.460 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.238000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 2.640 6.830 2.850 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.304800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 2.070 0.460 4.800 ;
        RECT 4.120 3.050 4.380 4.800 ;
        RECT 8.040 2.070 8.300 4.800 ;
        RECT 0.200 1.860 8.300 2.070 ;
        RECT 1.180 1.000 1.440 1.860 ;
        RECT 3.140 1.000 3.400 1.860 ;
        RECT 5.100 1.000 5.360 1.860 ;
      LAYER Metal2 ;
        RECT 0.180 3.775 8.320 4.075 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 8.500 5.680 ;
        RECT 2.160 3.050 2.420 5.240 ;
        RECT 6.080 3.050 6.340 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 8.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 0.220 0.460 1.670 ;
        RECT 2.160 0.220 2.420 1.670 ;
        RECT 4.120 0.220 4.380 1.670 ;
        RECT 6.080 0.220 6.340 1.670 ;
        RECT 0.000 -0.220 8.500 0.220 ;
    END
  END VSS
END NOR2X1

MACRO TIEHI
  CLASS CORE ;
  FOREIGN TIEHI ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.486000 ;
    ANTENNADIFFAREA 0.737100 ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 2.460 1.380 4.800 ;
        RECT 1.120 2.250 1.870 2.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.500 5.680 ;
        RECT 0.140 3.050 0.400 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 2.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.140 0.220 0.400 1.670 ;
        RECT 2.100 0.220 2.360 1.670 ;
        RECT 0.000 -0.220 2.500 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.510 4.870 1.010 5.050 ;
        RECT 0.510 1.920 1.010 2.980 ;
        RECT 0.460 1.740 1.060 1.920 ;
        RECT 0.460 0.750 1.060 0.930 ;
      LAYER Metal1 ;
        RECT 0.630 1.860 1.380 2.070 ;
        RECT 1.120 1.000 1.380 1.860 ;
  END
END TIEHI

MACRO TIELO
  CLASS CORE ;
  FOREIGN TIELO ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.275400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.110 1.000 1.370 2.460 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.500 5.680 ;
        RECT 0.130 3.050 0.390 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 1.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.220 0.390 1.670 ;
        RECT 0.000 -0.220 1.500 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.500 4.870 1.000 5.050 ;
        RECT 0.500 1.920 1.000 2.980 ;
        RECT 0.450 1.740 1.050 1.920 ;
        RECT 0.450 0.750 1.050 0.930 ;
      LAYER Metal1 ;
        RECT 1.110 2.850 1.370 4.800 ;
        RECT 0.620 2.640 1.370 2.850 ;
  END
END TIELO

MACRO NAND2X2
  CLASS CORE ;
  FOREIGN NAND2X2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.500 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.724000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 1.860 7.810 2.070 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.724000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 2.250 5.850 2.460 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.487400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.180 2.850 1.440 4.800 ;
        RECT 3.140 2.850 3.400 4.800 ;
        RECT 5.100 2.850 5.360 4.800 ;
        RECT 7.060 2.850 7.320 4.800 ;
        RECT 0.200 2.640 8.300 2.850 ;
        RECT 0.200 1.000 0.460 2.640 ;
        RECT 4.120 1.000 4.380 1.670 ;
        RECT 8.040 1.000 8.300 2.640 ;
      LAYER Metal2 ;
        RECT 0.180 1.100 8.320 1.400 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 8.500 5.680 ;
        RECT 0.200 3.050 0.460 5.240 ;
        RECT 2.160 3.050 2.420 5.240 ;
        RECT 4.120 3.050 4.380 5.240 ;
        RECT 6.080 3.050 6.340 5.240 ;
        RECT 8.040 3.050 8.300 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 8.500 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.160 0.220 2.420 1.670 ;
        RECT 6.080 0.220 6.340 1.670 ;
        RECT 0.000 -0.220 8.500 0.220 ;
    END
  END VSS
END NAND2X2

MACRO INVX1L10
  CLASS CORE ;
  FOREIGN INVX1L10 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.000 BY 5.460 ;
  SYMMETRY X Y ;
  SITE TubSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.700000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.870 1.900 1.130 2.820 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.918000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.560 0.950 1.820 4.850 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.000 5.680 ;
        RECT 0.180 3.000 0.440 5.240 ;
    END
  END VDD
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER LOCKED ;
        RECT 0.000 0.310 2.000 2.360 ;
    END
  END VNB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.220 0.440 1.720 ;
        RECT 0.000 -0.220 2.000 0.220 ;
    END
  END VSS
END INVX1L10

END LIBRARY
