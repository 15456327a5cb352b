# Mezadd full-adder slices for IHP SG13G2 (written by flow/views.tcl from the layouts)
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO mirror28_x1_even
  CLASS CORE ;
  FOREIGN mirror28_x1_even ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.401850 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.630 7.780 3.090 ;
    END
  END SUM
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.487500 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.000 1.060 0.305 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 3.475 1.060 3.780 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 8.160 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 7.785 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 3.265 0.650 3.675 ;
        RECT 1.270 3.300 7.825 3.675 ;
        RECT 1.270 3.265 7.370 3.300 ;
        RECT 0.110 2.585 7.370 3.265 ;
        RECT 0.110 0.765 3.530 2.585 ;
        RECT 4.630 0.765 7.370 2.585 ;
        RECT 0.110 0.515 7.370 0.765 ;
        RECT 0.110 0.105 0.650 0.515 ;
        RECT 1.270 0.420 7.370 0.515 ;
        RECT 1.270 0.105 7.825 0.420 ;
  END
END mirror28_x1_even

MACRO mirror28_x1_odd
  CLASS CORE ;
  FOREIGN mirror28_x1_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.401850 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.630 7.780 3.090 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.000 1.060 0.305 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.487500 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 3.475 1.060 3.780 ;
    END
  END CIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 8.160 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 7.785 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 3.265 0.650 3.675 ;
        RECT 1.270 3.300 7.825 3.675 ;
        RECT 1.270 3.265 7.370 3.300 ;
        RECT 0.110 2.585 7.370 3.265 ;
        RECT 0.110 0.765 3.530 2.585 ;
        RECT 4.630 0.765 7.370 2.585 ;
        RECT 0.110 0.515 7.370 0.765 ;
        RECT 0.110 0.105 0.650 0.515 ;
        RECT 1.270 0.420 7.370 0.515 ;
        RECT 1.270 0.105 7.825 0.420 ;
  END
END mirror28_x1_odd

MACRO mirror28_x2_even
  CLASS CORE ;
  FOREIGN mirror28_x2_even ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.706250 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.690 7.780 2.885 ;
    END
  END SUM
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.487500 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.000 1.060 0.305 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.425000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 3.475 1.060 3.780 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 8.160 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 7.785 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 3.265 0.650 3.675 ;
        RECT 1.270 3.265 7.825 3.675 ;
        RECT 0.110 3.095 7.825 3.265 ;
        RECT 0.110 2.585 7.370 3.095 ;
        RECT 0.110 0.765 3.530 2.585 ;
        RECT 4.630 0.765 7.370 2.585 ;
        RECT 0.110 0.515 7.370 0.765 ;
        RECT 0.110 0.105 0.650 0.515 ;
        RECT 1.270 0.480 7.370 0.515 ;
        RECT 1.270 0.105 7.825 0.480 ;
  END
END mirror28_x2_even

MACRO mirror28_x2_odd
  CLASS CORE ;
  FOREIGN mirror28_x2_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.650000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.706250 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.690 7.780 2.885 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.425000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.000 1.060 0.305 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.487500 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 3.475 1.060 3.780 ;
    END
  END CIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 8.160 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 7.785 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 3.265 0.650 3.675 ;
        RECT 1.270 3.265 7.825 3.675 ;
        RECT 0.110 3.095 7.825 3.265 ;
        RECT 0.110 2.585 7.370 3.095 ;
        RECT 0.110 0.765 3.530 2.585 ;
        RECT 4.630 0.765 7.370 2.585 ;
        RECT 0.110 0.515 7.370 0.765 ;
        RECT 0.110 0.105 0.650 0.515 ;
        RECT 1.270 0.480 7.370 0.515 ;
        RECT 1.270 0.105 7.825 0.480 ;
  END
END mirror28_x2_odd

MACRO domino27_x1_even
  CLASS CORE ;
  FOREIGN domino27_x1_even ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.202800 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 1.490 3.940 2.520 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.093600 ;
    ANTENNADIFFAREA 0.211500 ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.630 5.860 3.150 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.000 13.920 2.200 ;
    END
  END CLK
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.428400 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.690 12.100 2.880 ;
    END
  END SUM
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    ANTENNADIFFAREA 0.102000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 0.000 0.580 0.305 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.428400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 3.475 0.580 3.780 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 13.920 3.780 ;
      LAYER Metal1 ;
        RECT 0.110 0.400 13.700 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 3.265 0.170 3.675 ;
        RECT 0.790 3.360 13.195 3.675 ;
        RECT 0.790 3.265 5.450 3.360 ;
        RECT 0.110 2.730 5.450 3.265 ;
        RECT 0.110 1.280 3.530 2.730 ;
        RECT 4.150 1.280 5.450 2.730 ;
        RECT 0.110 0.515 5.450 1.280 ;
        RECT 0.110 0.105 0.170 0.515 ;
        RECT 0.790 0.420 5.450 0.515 ;
        RECT 6.070 3.090 13.195 3.360 ;
        RECT 6.070 0.480 11.690 3.090 ;
        RECT 12.310 0.480 13.195 3.090 ;
        RECT 6.070 0.420 13.195 0.480 ;
        RECT 0.790 0.105 13.195 0.420 ;
      LAYER Metal3 ;
        RECT 1.160 2.410 11.345 2.620 ;
        RECT 1.160 0.740 11.345 1.790 ;
  END
END domino27_x1_even

MACRO domino27_x1_odd
  CLASS CORE ;
  FOREIGN domino27_x1_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.202800 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 1.490 3.940 2.520 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.093600 ;
    ANTENNADIFFAREA 0.211500 ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.630 5.860 3.150 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.000 13.920 2.200 ;
    END
  END CLK
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.428400 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.690 12.100 2.880 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.428400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 0.000 0.580 0.305 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    ANTENNADIFFAREA 0.102000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 3.475 0.580 3.780 ;
    END
  END CIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 13.920 3.780 ;
      LAYER Metal1 ;
        RECT 0.110 0.400 13.700 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 3.265 0.170 3.675 ;
        RECT 0.790 3.360 13.195 3.675 ;
        RECT 0.790 3.265 5.450 3.360 ;
        RECT 0.110 2.730 5.450 3.265 ;
        RECT 0.110 1.280 3.530 2.730 ;
        RECT 4.150 1.280 5.450 2.730 ;
        RECT 0.110 0.515 5.450 1.280 ;
        RECT 0.110 0.105 0.170 0.515 ;
        RECT 0.790 0.420 5.450 0.515 ;
        RECT 6.070 3.090 13.195 3.360 ;
        RECT 6.070 0.480 11.690 3.090 ;
        RECT 12.310 0.480 13.195 3.090 ;
        RECT 6.070 0.420 13.195 0.480 ;
        RECT 0.790 0.105 13.195 0.420 ;
      LAYER Metal3 ;
        RECT 1.160 2.410 11.345 2.620 ;
        RECT 1.160 0.740 11.345 1.790 ;
  END
END domino27_x1_odd

END LIBRARY
