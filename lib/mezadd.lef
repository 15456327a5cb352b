# Routing abstract from mezadd_magic.lef and the layouts (flow/abstract.py); see its header.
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
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.576300 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.690 7.780 3.000 ;
        RECT 7.535 0.590 7.825 0.790 ;
        RECT 7.535 2.900 7.825 3.100 ;
        RECT 7.580 0.790 7.780 2.900 ;
    END
  END SUM
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.430 1.060 1.150 ;
        RECT 0.860 0.430 1.060 1.150 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.630 1.060 3.350 ;
        RECT 0.860 2.630 1.060 3.350 ;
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
        RECT 0.110 0.530 0.400 0.730 ;
        RECT 0.110 2.990 0.400 3.190 ;
        RECT 0.155 0.730 0.355 2.990 ;
        RECT 1.530 0.590 1.820 0.790 ;
        RECT 1.530 2.780 1.820 2.980 ;
        RECT 1.575 0.790 1.775 2.780 ;
        RECT 2.040 0.590 3.350 0.790 ;
        RECT 2.040 2.780 3.350 2.980 ;
        RECT 4.870 0.590 5.160 0.790 ;
        RECT 4.870 2.780 5.160 2.980 ;
        RECT 4.915 0.790 5.115 1.020 ;
        RECT 4.915 1.020 6.180 1.220 ;
        RECT 4.915 1.220 5.115 2.780 ;
        RECT 5.380 0.590 6.690 0.790 ;
        RECT 5.380 2.780 6.690 2.980 ;
        RECT 7.015 0.695 7.215 2.375 ;
      LAYER Metal3 ;
        RECT 0.110 2.840 1.105 3.040 ;
        RECT 0.815 0.740 7.260 0.940 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.995 0.350 3.185 ;
        RECT 1.580 0.595 1.770 0.785 ;
        RECT 1.580 1.025 1.770 1.215 ;
        RECT 1.580 2.785 1.770 2.975 ;
        RECT 2.090 0.595 2.280 0.785 ;
        RECT 2.090 2.785 2.280 2.975 ;
        RECT 3.110 0.595 3.300 0.785 ;
        RECT 3.110 2.785 3.300 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.920 0.595 5.110 0.785 ;
        RECT 4.920 2.785 5.110 2.975 ;
        RECT 5.430 0.595 5.620 0.785 ;
        RECT 5.430 2.785 5.620 2.975 ;
        RECT 5.940 1.025 6.130 1.215 ;
        RECT 6.450 0.595 6.640 0.785 ;
        RECT 6.450 2.785 6.640 2.975 ;
        RECT 7.020 2.135 7.210 2.325 ;
        RECT 7.585 0.595 7.775 0.785 ;
        RECT 7.585 2.905 7.775 3.095 ;
      LAYER Via2 ;
        RECT 0.160 2.845 0.350 3.035 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 7.020 0.745 7.210 0.935 ;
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
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.576300 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.690 7.780 3.000 ;
        RECT 7.535 0.590 7.825 0.790 ;
        RECT 7.535 2.900 7.825 3.100 ;
        RECT 7.580 0.790 7.780 2.900 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.430 1.060 1.150 ;
        RECT 0.860 0.430 1.060 1.150 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.630 1.060 3.350 ;
        RECT 0.860 2.630 1.060 3.350 ;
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
        RECT 0.110 0.530 0.400 0.730 ;
        RECT 0.110 2.990 0.400 3.190 ;
        RECT 0.155 0.730 0.355 2.990 ;
        RECT 1.530 0.590 1.820 0.790 ;
        RECT 1.530 2.780 1.820 2.980 ;
        RECT 1.575 0.790 1.775 2.780 ;
        RECT 2.040 0.590 3.350 0.790 ;
        RECT 2.040 2.780 3.350 2.980 ;
        RECT 4.870 0.590 5.160 0.790 ;
        RECT 4.870 2.780 5.160 2.980 ;
        RECT 4.915 0.790 5.115 1.020 ;
        RECT 4.915 1.020 6.180 1.220 ;
        RECT 4.915 1.220 5.115 2.780 ;
        RECT 5.380 0.590 6.690 0.790 ;
        RECT 5.380 2.780 6.690 2.980 ;
        RECT 7.015 2.085 7.215 3.085 ;
      LAYER Metal3 ;
        RECT 0.110 0.740 1.105 0.940 ;
        RECT 0.815 2.840 7.260 3.040 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.995 0.350 3.185 ;
        RECT 1.580 0.595 1.770 0.785 ;
        RECT 1.580 1.025 1.770 1.215 ;
        RECT 1.580 2.785 1.770 2.975 ;
        RECT 2.090 0.595 2.280 0.785 ;
        RECT 2.090 2.785 2.280 2.975 ;
        RECT 3.110 0.595 3.300 0.785 ;
        RECT 3.110 2.785 3.300 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.920 0.595 5.110 0.785 ;
        RECT 4.920 2.785 5.110 2.975 ;
        RECT 5.430 0.595 5.620 0.785 ;
        RECT 5.430 2.785 5.620 2.975 ;
        RECT 5.940 1.025 6.130 1.215 ;
        RECT 6.450 0.595 6.640 0.785 ;
        RECT 6.450 2.785 6.640 2.975 ;
        RECT 7.020 2.135 7.210 2.325 ;
        RECT 7.585 0.595 7.775 0.785 ;
        RECT 7.585 2.905 7.775 3.095 ;
      LAYER Via2 ;
        RECT 0.160 0.745 0.350 0.935 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 7.020 2.845 7.210 3.035 ;
  END
END mirror28_x1_odd

MACRO mirror28_x2_even
  CLASS CORE ;
  FOREIGN mirror28_x2_even ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.482600 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.690 7.780 2.875 ;
        RECT 7.535 0.590 7.825 0.790 ;
        RECT 7.535 2.775 7.825 2.975 ;
        RECT 7.580 0.790 7.780 2.775 ;
    END
  END SUM
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.430 1.060 1.150 ;
        RECT 0.860 0.430 1.060 1.150 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.630 1.060 3.350 ;
        RECT 0.860 2.630 1.060 3.350 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 8.640 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 8.270 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 0.530 0.400 0.730 ;
        RECT 0.110 2.990 0.400 3.190 ;
        RECT 0.155 0.730 0.355 2.990 ;
        RECT 1.530 0.590 1.820 0.790 ;
        RECT 1.530 2.780 1.820 2.980 ;
        RECT 1.575 0.790 1.775 2.780 ;
        RECT 2.040 0.590 3.350 0.790 ;
        RECT 2.040 2.780 3.350 2.980 ;
        RECT 4.870 0.590 5.160 0.790 ;
        RECT 4.870 2.780 5.160 2.980 ;
        RECT 4.915 0.790 5.115 1.020 ;
        RECT 4.915 1.020 6.180 1.220 ;
        RECT 4.915 1.220 5.115 2.780 ;
        RECT 5.380 0.590 6.690 0.790 ;
        RECT 5.380 2.780 6.690 2.980 ;
        RECT 7.015 0.695 7.215 2.375 ;
      LAYER Metal3 ;
        RECT 0.110 2.840 1.105 3.040 ;
        RECT 0.815 0.740 7.260 0.940 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.995 0.350 3.185 ;
        RECT 1.580 0.595 1.770 0.785 ;
        RECT 1.580 1.025 1.770 1.215 ;
        RECT 1.580 2.785 1.770 2.975 ;
        RECT 2.090 0.595 2.280 0.785 ;
        RECT 2.090 2.785 2.280 2.975 ;
        RECT 3.110 0.595 3.300 0.785 ;
        RECT 3.110 2.785 3.300 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.920 0.595 5.110 0.785 ;
        RECT 4.920 2.785 5.110 2.975 ;
        RECT 5.430 0.595 5.620 0.785 ;
        RECT 5.430 2.785 5.620 2.975 ;
        RECT 5.940 1.025 6.130 1.215 ;
        RECT 6.450 0.595 6.640 0.785 ;
        RECT 6.450 2.785 6.640 2.975 ;
        RECT 7.020 2.135 7.210 2.325 ;
        RECT 7.585 0.595 7.775 0.785 ;
        RECT 7.585 2.780 7.775 2.970 ;
      LAYER Via2 ;
        RECT 0.160 2.845 0.350 3.035 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 7.020 0.745 7.210 0.935 ;
  END
END mirror28_x2_even

MACRO mirror28_x2_odd
  CLASS CORE ;
  FOREIGN mirror28_x2_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.482600 ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 0.690 7.780 2.875 ;
        RECT 7.535 0.590 7.825 0.790 ;
        RECT 7.535 2.775 7.825 2.975 ;
        RECT 7.580 0.790 7.780 2.775 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.430 1.060 1.150 ;
        RECT 0.860 0.430 1.060 1.150 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.630 1.060 3.350 ;
        RECT 0.860 2.630 1.060 3.350 ;
    END
  END CIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 8.640 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 8.270 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 0.530 0.400 0.730 ;
        RECT 0.110 2.990 0.400 3.190 ;
        RECT 0.155 0.730 0.355 2.990 ;
        RECT 1.530 0.590 1.820 0.790 ;
        RECT 1.530 2.780 1.820 2.980 ;
        RECT 1.575 0.790 1.775 2.780 ;
        RECT 2.040 0.590 3.350 0.790 ;
        RECT 2.040 2.780 3.350 2.980 ;
        RECT 4.870 0.590 5.160 0.790 ;
        RECT 4.870 2.780 5.160 2.980 ;
        RECT 4.915 0.790 5.115 1.020 ;
        RECT 4.915 1.020 6.180 1.220 ;
        RECT 4.915 1.220 5.115 2.780 ;
        RECT 5.380 0.590 6.690 0.790 ;
        RECT 5.380 2.780 6.690 2.980 ;
        RECT 7.015 2.085 7.215 3.085 ;
      LAYER Metal3 ;
        RECT 0.110 0.740 1.105 0.940 ;
        RECT 0.815 2.840 7.260 3.040 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.995 0.350 3.185 ;
        RECT 1.580 0.595 1.770 0.785 ;
        RECT 1.580 1.025 1.770 1.215 ;
        RECT 1.580 2.785 1.770 2.975 ;
        RECT 2.090 0.595 2.280 0.785 ;
        RECT 2.090 2.785 2.280 2.975 ;
        RECT 3.110 0.595 3.300 0.785 ;
        RECT 3.110 2.785 3.300 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.920 0.595 5.110 0.785 ;
        RECT 4.920 2.785 5.110 2.975 ;
        RECT 5.430 0.595 5.620 0.785 ;
        RECT 5.430 2.785 5.620 2.975 ;
        RECT 5.940 1.025 6.130 1.215 ;
        RECT 6.450 0.595 6.640 0.785 ;
        RECT 6.450 2.785 6.640 2.975 ;
        RECT 7.020 2.135 7.210 2.325 ;
        RECT 7.585 0.595 7.775 0.785 ;
        RECT 7.585 2.780 7.775 2.970 ;
      LAYER Via2 ;
        RECT 0.160 0.745 0.350 0.935 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 7.020 2.845 7.210 3.035 ;
  END
END mirror28_x2_odd

MACRO domino27_x1_even
  CLASS CORE ;
  FOREIGN domino27_x1_even ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.256100 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 1.490 3.940 2.520 ;
        RECT 3.740 1.345 3.940 2.665 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.146900 ;
    ANTENNADIFFAREA 0.384200 ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.630 5.860 2.885 ;
        RECT 5.615 0.530 5.905 0.730 ;
        RECT 5.615 2.785 5.905 2.985 ;
        RECT 5.660 0.730 5.860 2.785 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.000 14.295 2.200 ;
        RECT 0.105 2.000 14.295 2.200 ;
    END
  END CLK
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.660 12.100 2.880 ;
        RECT 11.855 0.560 12.145 0.760 ;
        RECT 11.855 2.780 12.145 2.980 ;
        RECT 11.900 0.760 12.100 2.780 ;
    END
  END SUM
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240500 ;
    ANTENNADIFFAREA 0.102000 ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 0.430 14.020 1.405 ;
        RECT 13.820 0.430 14.020 1.405 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 2.630 14.020 3.350 ;
        RECT 13.820 2.630 14.020 3.350 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 14.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 14.400 3.780 ;
      LAYER Metal1 ;
        RECT 0.110 0.400 13.700 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 0.560 0.400 0.760 ;
        RECT 0.110 2.780 0.400 2.980 ;
        RECT 0.155 0.760 0.355 2.780 ;
        RECT 0.155 2.980 0.355 3.085 ;
        RECT 0.870 1.955 1.170 2.435 ;
        RECT 1.155 0.545 1.455 1.025 ;
        RECT 1.160 3.050 3.420 3.250 ;
        RECT 1.790 0.975 1.990 2.245 ;
        RECT 2.235 0.545 2.535 1.025 ;
        RECT 3.175 0.590 3.465 0.790 ;
        RECT 3.220 0.790 3.420 3.050 ;
        RECT 4.015 0.545 4.315 1.025 ;
        RECT 4.530 0.530 4.820 0.730 ;
        RECT 4.530 2.785 4.820 2.985 ;
        RECT 4.575 0.730 4.775 2.785 ;
        RECT 6.125 0.530 6.415 0.730 ;
        RECT 6.125 2.785 6.415 2.985 ;
        RECT 6.170 0.730 6.370 2.785 ;
        RECT 6.635 0.530 6.925 0.730 ;
        RECT 6.680 0.730 6.880 1.405 ;
        RECT 6.890 2.785 7.180 2.985 ;
        RECT 6.935 1.715 7.135 2.785 ;
        RECT 7.655 0.530 7.945 0.730 ;
        RECT 7.700 0.730 7.900 2.005 ;
        RECT 8.115 0.975 8.315 2.665 ;
        RECT 8.675 0.530 8.965 0.730 ;
        RECT 8.675 2.785 8.965 2.985 ;
        RECT 8.720 0.730 8.920 2.785 ;
        RECT 9.180 0.545 9.480 1.025 ;
        RECT 9.385 1.535 9.685 2.015 ;
        RECT 10.035 0.590 10.325 0.790 ;
        RECT 10.080 0.790 10.280 1.635 ;
        RECT 10.505 0.975 10.705 2.665 ;
        RECT 10.960 0.545 11.260 1.025 ;
        RECT 12.365 0.975 12.565 2.245 ;
        RECT 12.905 3.050 13.195 3.250 ;
        RECT 12.950 1.345 13.150 3.050 ;
      LAYER Metal3 ;
        RECT 0.110 2.840 14.065 3.040 ;
        RECT 1.160 0.740 11.255 0.940 ;
        RECT 3.695 2.420 10.750 2.620 ;
        RECT 4.530 1.580 9.680 1.780 ;
        RECT 6.635 1.160 14.065 1.360 ;
      LAYER Via1 ;
        RECT 0.160 0.565 0.350 0.755 ;
        RECT 0.160 1.765 0.350 1.955 ;
        RECT 0.160 2.785 0.350 2.975 ;
        RECT 0.925 2.135 1.115 2.325 ;
        RECT 1.210 0.595 1.400 0.785 ;
        RECT 1.210 3.055 1.400 3.245 ;
        RECT 1.795 1.025 1.985 1.215 ;
        RECT 2.290 0.595 2.480 0.785 ;
        RECT 3.225 0.595 3.415 0.785 ;
        RECT 3.225 1.395 3.415 1.585 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.070 0.595 4.260 0.785 ;
        RECT 4.580 0.535 4.770 0.725 ;
        RECT 4.580 1.765 4.770 1.955 ;
        RECT 4.580 2.790 4.770 2.980 ;
        RECT 5.665 0.535 5.855 0.725 ;
        RECT 5.665 1.395 5.855 1.585 ;
        RECT 5.665 2.790 5.855 2.980 ;
        RECT 6.175 0.535 6.365 0.725 ;
        RECT 6.175 2.135 6.365 2.325 ;
        RECT 6.175 2.790 6.365 2.980 ;
        RECT 6.685 0.535 6.875 0.725 ;
        RECT 6.940 1.765 7.130 1.955 ;
        RECT 6.940 2.790 7.130 2.980 ;
        RECT 7.705 0.535 7.895 0.725 ;
        RECT 7.705 1.765 7.895 1.955 ;
        RECT 8.120 1.025 8.310 1.215 ;
        RECT 8.725 0.535 8.915 0.725 ;
        RECT 8.725 1.395 8.915 1.585 ;
        RECT 8.725 2.790 8.915 2.980 ;
        RECT 9.235 0.595 9.425 0.785 ;
        RECT 9.440 1.765 9.630 1.955 ;
        RECT 10.085 0.595 10.275 0.785 ;
        RECT 10.085 1.395 10.275 1.585 ;
        RECT 10.510 1.025 10.700 1.215 ;
        RECT 11.015 0.595 11.205 0.785 ;
        RECT 11.905 0.565 12.095 0.755 ;
        RECT 11.905 1.765 12.095 1.955 ;
        RECT 11.905 2.785 12.095 2.975 ;
        RECT 12.370 1.025 12.560 1.215 ;
        RECT 12.955 1.395 13.145 1.585 ;
        RECT 12.955 3.055 13.145 3.245 ;
      LAYER Via2 ;
        RECT 0.160 2.845 0.350 3.035 ;
        RECT 0.925 2.005 1.115 2.195 ;
        RECT 1.210 0.745 1.400 0.935 ;
        RECT 1.795 2.005 1.985 2.195 ;
        RECT 2.290 0.745 2.480 0.935 ;
        RECT 3.745 2.425 3.935 2.615 ;
        RECT 4.070 0.745 4.260 0.935 ;
        RECT 4.580 1.585 4.770 1.775 ;
        RECT 6.685 1.165 6.875 1.355 ;
        RECT 8.120 2.425 8.310 2.615 ;
        RECT 9.235 0.745 9.425 0.935 ;
        RECT 9.440 1.585 9.630 1.775 ;
        RECT 10.510 2.425 10.700 2.615 ;
        RECT 11.015 0.745 11.205 0.935 ;
        RECT 12.370 2.005 12.560 2.195 ;
        RECT 13.825 1.165 14.015 1.355 ;
        RECT 13.825 2.845 14.015 3.035 ;
  END
END domino27_x1_even

MACRO domino27_x1_odd
  CLASS CORE ;
  FOREIGN domino27_x1_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.256100 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 1.490 3.940 2.520 ;
        RECT 3.740 1.345 3.940 2.665 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.146900 ;
    ANTENNADIFFAREA 0.384200 ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.630 5.860 2.885 ;
        RECT 5.615 0.530 5.905 0.730 ;
        RECT 5.615 2.785 5.905 2.985 ;
        RECT 5.660 0.730 5.860 2.785 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187200 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.000 14.295 2.200 ;
        RECT 0.105 2.000 14.295 2.200 ;
    END
  END CLK
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.660 12.100 2.880 ;
        RECT 11.855 0.560 12.145 0.760 ;
        RECT 11.855 2.780 12.145 2.980 ;
        RECT 11.900 0.760 12.100 2.780 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.019500 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 0.430 14.020 1.405 ;
        RECT 13.820 0.430 14.020 1.405 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.240500 ;
    ANTENNADIFFAREA 0.102000 ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 2.630 14.020 3.350 ;
        RECT 13.820 2.630 14.020 3.350 ;
    END
  END CIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 14.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 14.400 3.780 ;
      LAYER Metal1 ;
        RECT 0.110 0.400 13.700 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 0.560 0.400 0.760 ;
        RECT 0.110 2.780 0.400 2.980 ;
        RECT 0.155 0.760 0.355 2.780 ;
        RECT 0.870 1.955 1.170 2.435 ;
        RECT 1.155 0.545 1.455 1.025 ;
        RECT 1.160 3.050 3.420 3.250 ;
        RECT 1.790 0.975 1.990 2.245 ;
        RECT 2.235 0.545 2.535 1.025 ;
        RECT 3.175 0.590 3.465 0.790 ;
        RECT 3.220 0.790 3.420 3.050 ;
        RECT 4.015 0.545 4.315 1.025 ;
        RECT 4.530 0.530 4.820 0.730 ;
        RECT 4.530 2.785 4.820 2.985 ;
        RECT 4.575 0.730 4.775 2.785 ;
        RECT 5.080 0.975 5.280 3.085 ;
        RECT 6.125 0.530 6.415 0.730 ;
        RECT 6.125 2.785 6.415 2.985 ;
        RECT 6.170 0.730 6.370 2.785 ;
        RECT 6.890 2.785 7.180 2.985 ;
        RECT 6.935 1.715 7.135 2.785 ;
        RECT 7.655 0.530 7.945 0.730 ;
        RECT 7.700 0.730 7.900 2.005 ;
        RECT 8.115 0.975 8.315 2.665 ;
        RECT 8.675 0.530 8.965 0.730 ;
        RECT 8.675 2.785 8.965 2.985 ;
        RECT 8.720 0.730 8.920 2.785 ;
        RECT 9.180 0.545 9.480 1.025 ;
        RECT 9.385 1.535 9.685 2.015 ;
        RECT 10.035 0.590 10.325 0.790 ;
        RECT 10.080 0.790 10.280 1.635 ;
        RECT 10.505 0.975 10.705 2.665 ;
        RECT 10.960 0.545 11.260 1.025 ;
        RECT 12.365 0.975 12.565 2.245 ;
        RECT 12.905 3.050 13.195 3.250 ;
        RECT 12.950 1.345 13.150 3.050 ;
      LAYER Metal3 ;
        RECT 0.110 1.160 14.065 1.360 ;
        RECT 1.160 0.740 11.255 0.940 ;
        RECT 3.695 2.420 10.750 2.620 ;
        RECT 4.530 1.580 9.680 1.780 ;
        RECT 5.035 2.840 14.065 3.040 ;
      LAYER Via1 ;
        RECT 0.160 0.565 0.350 0.755 ;
        RECT 0.160 1.765 0.350 1.955 ;
        RECT 0.160 2.785 0.350 2.975 ;
        RECT 0.925 2.135 1.115 2.325 ;
        RECT 1.210 0.595 1.400 0.785 ;
        RECT 1.210 3.055 1.400 3.245 ;
        RECT 1.795 1.025 1.985 1.215 ;
        RECT 2.290 0.595 2.480 0.785 ;
        RECT 3.225 0.595 3.415 0.785 ;
        RECT 3.225 1.395 3.415 1.585 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.070 0.595 4.260 0.785 ;
        RECT 4.580 0.535 4.770 0.725 ;
        RECT 4.580 1.765 4.770 1.955 ;
        RECT 4.580 2.790 4.770 2.980 ;
        RECT 5.085 1.025 5.275 1.215 ;
        RECT 5.665 0.535 5.855 0.725 ;
        RECT 5.665 1.395 5.855 1.585 ;
        RECT 5.665 2.790 5.855 2.980 ;
        RECT 6.175 0.535 6.365 0.725 ;
        RECT 6.175 2.135 6.365 2.325 ;
        RECT 6.175 2.790 6.365 2.980 ;
        RECT 6.940 1.765 7.130 1.955 ;
        RECT 6.940 2.790 7.130 2.980 ;
        RECT 7.705 0.535 7.895 0.725 ;
        RECT 7.705 1.765 7.895 1.955 ;
        RECT 8.120 1.025 8.310 1.215 ;
        RECT 8.725 0.535 8.915 0.725 ;
        RECT 8.725 1.395 8.915 1.585 ;
        RECT 8.725 2.790 8.915 2.980 ;
        RECT 9.235 0.595 9.425 0.785 ;
        RECT 9.440 1.765 9.630 1.955 ;
        RECT 10.085 0.595 10.275 0.785 ;
        RECT 10.085 1.395 10.275 1.585 ;
        RECT 10.510 1.025 10.700 1.215 ;
        RECT 11.015 0.595 11.205 0.785 ;
        RECT 11.905 0.565 12.095 0.755 ;
        RECT 11.905 1.765 12.095 1.955 ;
        RECT 11.905 2.785 12.095 2.975 ;
        RECT 12.370 1.025 12.560 1.215 ;
        RECT 12.955 1.395 13.145 1.585 ;
        RECT 12.955 3.055 13.145 3.245 ;
      LAYER Via2 ;
        RECT 0.160 1.165 0.350 1.355 ;
        RECT 0.925 2.005 1.115 2.195 ;
        RECT 1.210 0.745 1.400 0.935 ;
        RECT 1.795 2.005 1.985 2.195 ;
        RECT 2.290 0.745 2.480 0.935 ;
        RECT 3.745 2.425 3.935 2.615 ;
        RECT 4.070 0.745 4.260 0.935 ;
        RECT 4.580 1.585 4.770 1.775 ;
        RECT 5.085 2.845 5.275 3.035 ;
        RECT 8.120 2.425 8.310 2.615 ;
        RECT 9.235 0.745 9.425 0.935 ;
        RECT 9.440 1.585 9.630 1.775 ;
        RECT 10.510 2.425 10.700 2.615 ;
        RECT 11.015 0.745 11.205 0.935 ;
        RECT 12.370 2.005 12.560 2.195 ;
        RECT 13.825 1.165 14.015 1.355 ;
        RECT 13.825 2.845 14.015 3.035 ;
  END
END domino27_x1_odd

MACRO comp42_x1_even
  CLASS CORE ;
  FOREIGN comp42_x1_even ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 1.345 6.820 2.375 ;
        RECT 6.620 1.345 6.820 2.375 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.975 12.100 2.375 ;
        RECT 11.900 0.975 12.100 2.375 ;
    END
  END X4
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.576300 ;
    PORT
      LAYER Metal2 ;
        RECT 15.740 0.690 15.940 3.000 ;
        RECT 15.695 0.590 15.985 0.790 ;
        RECT 15.695 2.900 15.985 3.100 ;
        RECT 15.740 0.790 15.940 2.900 ;
    END
  END SUM
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 0.630 8.260 3.090 ;
        RECT 8.015 0.530 8.305 0.730 ;
        RECT 8.015 2.990 8.305 3.190 ;
        RECT 8.060 0.730 8.260 2.990 ;
    END
  END CARRY
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.430 1.060 1.150 ;
        RECT 0.860 0.430 1.060 1.150 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.630 1.060 3.350 ;
        RECT 0.860 2.630 1.060 3.350 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 16.320 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 15.945 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 0.530 0.400 0.730 ;
        RECT 0.110 2.990 0.400 3.190 ;
        RECT 0.155 0.730 0.355 2.990 ;
        RECT 1.530 0.590 1.820 0.790 ;
        RECT 1.530 2.780 1.820 2.980 ;
        RECT 1.575 0.790 1.775 2.780 ;
        RECT 2.040 0.590 3.350 0.790 ;
        RECT 2.040 2.780 3.350 2.980 ;
        RECT 4.870 0.590 5.160 0.790 ;
        RECT 4.870 2.780 5.160 2.980 ;
        RECT 4.915 0.790 5.115 1.020 ;
        RECT 4.915 1.020 6.180 1.220 ;
        RECT 4.915 1.220 5.115 2.780 ;
        RECT 5.380 0.590 6.690 0.790 ;
        RECT 5.380 2.780 6.690 2.980 ;
        RECT 7.420 0.590 7.710 0.790 ;
        RECT 7.420 2.900 7.710 3.100 ;
        RECT 7.465 0.790 7.665 2.900 ;
        RECT 9.435 0.590 9.725 0.790 ;
        RECT 9.435 2.780 9.725 2.980 ;
        RECT 9.480 0.790 9.680 2.780 ;
        RECT 9.945 0.590 11.255 0.790 ;
        RECT 9.945 2.780 11.255 2.980 ;
        RECT 12.775 0.590 13.065 0.790 ;
        RECT 12.775 2.780 13.065 2.980 ;
        RECT 12.820 0.790 13.020 1.020 ;
        RECT 12.820 1.020 14.085 1.220 ;
        RECT 12.820 1.220 13.020 2.780 ;
        RECT 13.285 0.590 14.595 0.790 ;
        RECT 13.285 2.780 14.595 2.980 ;
        RECT 15.045 0.695 15.245 2.375 ;
      LAYER Metal3 ;
        RECT 0.110 2.840 1.105 3.040 ;
        RECT 0.815 0.740 15.290 0.940 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.995 0.350 3.185 ;
        RECT 1.580 0.595 1.770 0.785 ;
        RECT 1.580 1.025 1.770 1.215 ;
        RECT 1.580 2.785 1.770 2.975 ;
        RECT 2.090 0.595 2.280 0.785 ;
        RECT 2.090 2.785 2.280 2.975 ;
        RECT 3.110 0.595 3.300 0.785 ;
        RECT 3.110 2.785 3.300 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.920 0.595 5.110 0.785 ;
        RECT 4.920 2.785 5.110 2.975 ;
        RECT 5.430 0.595 5.620 0.785 ;
        RECT 5.430 2.785 5.620 2.975 ;
        RECT 5.940 1.025 6.130 1.215 ;
        RECT 6.450 0.595 6.640 0.785 ;
        RECT 6.450 2.785 6.640 2.975 ;
        RECT 6.625 2.135 6.815 2.325 ;
        RECT 7.470 0.595 7.660 0.785 ;
        RECT 7.470 1.395 7.660 1.585 ;
        RECT 7.470 2.905 7.660 3.095 ;
        RECT 8.065 0.535 8.255 0.725 ;
        RECT 8.065 2.995 8.255 3.185 ;
        RECT 9.485 0.595 9.675 0.785 ;
        RECT 9.485 1.025 9.675 1.215 ;
        RECT 9.485 2.785 9.675 2.975 ;
        RECT 9.995 0.595 10.185 0.785 ;
        RECT 9.995 2.785 10.185 2.975 ;
        RECT 11.015 0.595 11.205 0.785 ;
        RECT 11.015 2.785 11.205 2.975 ;
        RECT 11.905 1.765 12.095 1.955 ;
        RECT 12.825 0.595 13.015 0.785 ;
        RECT 12.825 2.785 13.015 2.975 ;
        RECT 13.335 0.595 13.525 0.785 ;
        RECT 13.335 2.785 13.525 2.975 ;
        RECT 13.845 1.025 14.035 1.215 ;
        RECT 14.355 0.595 14.545 0.785 ;
        RECT 14.355 2.785 14.545 2.975 ;
        RECT 15.050 2.135 15.240 2.325 ;
        RECT 15.745 0.595 15.935 0.785 ;
        RECT 15.745 2.905 15.935 3.095 ;
      LAYER Via2 ;
        RECT 0.160 2.845 0.350 3.035 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 15.050 0.745 15.240 0.935 ;
  END
END comp42_x1_even

MACRO comp42_x1_odd
  CLASS CORE ;
  FOREIGN comp42_x1_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.975 3.940 2.375 ;
        RECT 3.740 0.975 3.940 2.375 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.975 4.420 2.375 ;
        RECT 4.220 0.975 4.420 2.375 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 1.345 6.820 2.375 ;
        RECT 6.620 1.345 6.820 2.375 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.655200 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.975 12.100 2.375 ;
        RECT 11.900 0.975 12.100 2.375 ;
    END
  END X4
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.576300 ;
    PORT
      LAYER Metal2 ;
        RECT 15.740 0.690 15.940 3.000 ;
        RECT 15.695 0.590 15.985 0.790 ;
        RECT 15.695 2.900 15.985 3.100 ;
        RECT 15.740 0.790 15.940 2.900 ;
    END
  END SUM
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 0.630 8.260 3.090 ;
        RECT 8.015 0.530 8.305 0.730 ;
        RECT 8.015 2.990 8.305 3.190 ;
        RECT 8.060 0.730 8.260 2.990 ;
    END
  END CARRY
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.430 1.060 1.150 ;
        RECT 0.860 0.430 1.060 1.150 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.491400 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.630 1.060 3.350 ;
        RECT 0.860 2.630 1.060 3.350 ;
    END
  END CIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 16.320 3.780 ;
      LAYER Metal1 ;
        RECT 0.150 0.400 15.945 3.380 ;
      LAYER Metal2 ;
        RECT 0.110 0.530 0.400 0.730 ;
        RECT 0.110 2.990 0.400 3.190 ;
        RECT 0.155 0.730 0.355 2.990 ;
        RECT 1.530 0.590 1.820 0.790 ;
        RECT 1.530 2.780 1.820 2.980 ;
        RECT 1.575 0.790 1.775 2.780 ;
        RECT 2.040 0.590 3.350 0.790 ;
        RECT 2.040 2.780 3.350 2.980 ;
        RECT 4.870 0.590 5.160 0.790 ;
        RECT 4.870 2.780 5.160 2.980 ;
        RECT 4.915 0.790 5.115 1.020 ;
        RECT 4.915 1.020 6.180 1.220 ;
        RECT 4.915 1.220 5.115 2.780 ;
        RECT 5.380 0.590 6.690 0.790 ;
        RECT 5.380 2.780 6.690 2.980 ;
        RECT 7.420 0.590 7.710 0.790 ;
        RECT 7.420 2.900 7.710 3.100 ;
        RECT 7.465 0.790 7.665 2.900 ;
        RECT 9.435 0.590 9.725 0.790 ;
        RECT 9.435 2.780 9.725 2.980 ;
        RECT 9.480 0.790 9.680 2.780 ;
        RECT 9.945 0.590 11.255 0.790 ;
        RECT 9.945 2.780 11.255 2.980 ;
        RECT 12.775 0.590 13.065 0.790 ;
        RECT 12.775 2.780 13.065 2.980 ;
        RECT 12.820 0.790 13.020 1.020 ;
        RECT 12.820 1.020 14.085 1.220 ;
        RECT 12.820 1.220 13.020 2.780 ;
        RECT 13.285 0.590 14.595 0.790 ;
        RECT 13.285 2.780 14.595 2.980 ;
        RECT 15.045 2.085 15.245 3.085 ;
      LAYER Metal3 ;
        RECT 0.110 0.740 1.105 0.940 ;
        RECT 0.815 2.840 15.290 3.040 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.995 0.350 3.185 ;
        RECT 1.580 0.595 1.770 0.785 ;
        RECT 1.580 1.025 1.770 1.215 ;
        RECT 1.580 2.785 1.770 2.975 ;
        RECT 2.090 0.595 2.280 0.785 ;
        RECT 2.090 2.785 2.280 2.975 ;
        RECT 3.110 0.595 3.300 0.785 ;
        RECT 3.110 2.785 3.300 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.920 0.595 5.110 0.785 ;
        RECT 4.920 2.785 5.110 2.975 ;
        RECT 5.430 0.595 5.620 0.785 ;
        RECT 5.430 2.785 5.620 2.975 ;
        RECT 5.940 1.025 6.130 1.215 ;
        RECT 6.450 0.595 6.640 0.785 ;
        RECT 6.450 2.785 6.640 2.975 ;
        RECT 6.625 2.135 6.815 2.325 ;
        RECT 7.470 0.595 7.660 0.785 ;
        RECT 7.470 1.395 7.660 1.585 ;
        RECT 7.470 2.905 7.660 3.095 ;
        RECT 8.065 0.535 8.255 0.725 ;
        RECT 8.065 2.995 8.255 3.185 ;
        RECT 9.485 0.595 9.675 0.785 ;
        RECT 9.485 1.025 9.675 1.215 ;
        RECT 9.485 2.785 9.675 2.975 ;
        RECT 9.995 0.595 10.185 0.785 ;
        RECT 9.995 2.785 10.185 2.975 ;
        RECT 11.015 0.595 11.205 0.785 ;
        RECT 11.015 2.785 11.205 2.975 ;
        RECT 11.905 1.765 12.095 1.955 ;
        RECT 12.825 0.595 13.015 0.785 ;
        RECT 12.825 2.785 13.015 2.975 ;
        RECT 13.335 0.595 13.525 0.785 ;
        RECT 13.335 2.785 13.525 2.975 ;
        RECT 13.845 1.025 14.035 1.215 ;
        RECT 14.355 0.595 14.545 0.785 ;
        RECT 14.355 2.785 14.545 2.975 ;
        RECT 15.050 2.135 15.240 2.325 ;
        RECT 15.745 0.595 15.935 0.785 ;
        RECT 15.745 2.905 15.935 3.095 ;
      LAYER Via2 ;
        RECT 0.160 0.745 0.350 0.935 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 15.050 2.845 15.240 3.035 ;
  END
END comp42_x1_odd

END LIBRARY
