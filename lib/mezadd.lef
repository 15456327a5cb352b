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
    ANTENNADIFFAREA 0.306000 ;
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
        RECT 0.110 2.900 0.400 3.100 ;
        RECT 0.155 0.730 0.355 2.900 ;
        RECT 1.440 0.590 1.730 0.790 ;
        RECT 1.440 2.780 1.730 2.980 ;
        RECT 1.485 0.790 1.685 2.780 ;
        RECT 1.950 0.590 3.260 0.790 ;
        RECT 1.950 2.780 3.260 2.980 ;
        RECT 4.780 0.590 5.070 0.790 ;
        RECT 4.780 2.780 5.070 2.980 ;
        RECT 4.825 0.790 5.025 1.020 ;
        RECT 4.825 1.020 6.090 1.220 ;
        RECT 4.825 1.220 5.025 2.780 ;
        RECT 5.290 0.590 6.600 0.790 ;
        RECT 5.290 2.780 6.600 2.980 ;
        RECT 6.970 0.695 7.170 2.375 ;
      LAYER Metal3 ;
        RECT 0.110 2.840 1.105 3.040 ;
        RECT 0.815 0.740 7.215 0.940 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.905 0.350 3.095 ;
        RECT 1.490 0.595 1.680 0.785 ;
        RECT 1.490 1.025 1.680 1.215 ;
        RECT 1.490 2.785 1.680 2.975 ;
        RECT 2.000 0.595 2.190 0.785 ;
        RECT 2.000 2.785 2.190 2.975 ;
        RECT 3.020 0.595 3.210 0.785 ;
        RECT 3.020 2.785 3.210 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.830 0.595 5.020 0.785 ;
        RECT 4.830 2.785 5.020 2.975 ;
        RECT 5.340 0.595 5.530 0.785 ;
        RECT 5.340 2.785 5.530 2.975 ;
        RECT 5.850 1.025 6.040 1.215 ;
        RECT 6.360 0.595 6.550 0.785 ;
        RECT 6.360 2.785 6.550 2.975 ;
        RECT 6.975 2.135 7.165 2.325 ;
        RECT 7.585 0.595 7.775 0.785 ;
        RECT 7.585 2.905 7.775 3.095 ;
      LAYER Via2 ;
        RECT 0.160 2.845 0.350 3.035 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 6.975 0.745 7.165 0.935 ;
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
    ANTENNADIFFAREA 0.306000 ;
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
        RECT 0.110 2.900 0.400 3.100 ;
        RECT 0.155 0.730 0.355 2.900 ;
        RECT 1.440 0.590 1.730 0.790 ;
        RECT 1.440 2.780 1.730 2.980 ;
        RECT 1.485 0.790 1.685 2.780 ;
        RECT 1.950 0.590 3.260 0.790 ;
        RECT 1.950 2.780 3.260 2.980 ;
        RECT 4.780 0.590 5.070 0.790 ;
        RECT 4.780 2.780 5.070 2.980 ;
        RECT 4.825 0.790 5.025 1.020 ;
        RECT 4.825 1.020 6.090 1.220 ;
        RECT 4.825 1.220 5.025 2.780 ;
        RECT 5.290 0.590 6.600 0.790 ;
        RECT 5.290 2.780 6.600 2.980 ;
        RECT 6.970 2.085 7.170 3.085 ;
      LAYER Metal3 ;
        RECT 0.110 0.740 1.105 0.940 ;
        RECT 0.815 2.840 7.215 3.040 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.905 0.350 3.095 ;
        RECT 1.490 0.595 1.680 0.785 ;
        RECT 1.490 1.025 1.680 1.215 ;
        RECT 1.490 2.785 1.680 2.975 ;
        RECT 2.000 0.595 2.190 0.785 ;
        RECT 2.000 2.785 2.190 2.975 ;
        RECT 3.020 0.595 3.210 0.785 ;
        RECT 3.020 2.785 3.210 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.830 0.595 5.020 0.785 ;
        RECT 4.830 2.785 5.020 2.975 ;
        RECT 5.340 0.595 5.530 0.785 ;
        RECT 5.340 2.785 5.530 2.975 ;
        RECT 5.850 1.025 6.040 1.215 ;
        RECT 6.360 0.595 6.550 0.785 ;
        RECT 6.360 2.785 6.550 2.975 ;
        RECT 6.975 2.135 7.165 2.325 ;
        RECT 7.585 0.595 7.775 0.785 ;
        RECT 7.585 2.905 7.775 3.095 ;
      LAYER Via2 ;
        RECT 0.160 0.745 0.350 0.935 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 6.975 2.845 7.165 3.035 ;
  END
END mirror28_x1_odd

MACRO mirror28_x2_even
  CLASS CORE ;
  FOREIGN mirror28_x2_even ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.520 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.988000 ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 0.975 6.820 2.375 ;
        RECT 6.620 0.975 6.820 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.988000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.100 0.975 7.300 2.375 ;
        RECT 7.100 0.975 7.300 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.482600 ;
    PORT
      LAYER Metal2 ;
        RECT 10.460 0.690 10.660 2.875 ;
        RECT 10.415 0.590 10.705 0.790 ;
        RECT 10.415 2.775 10.705 2.975 ;
        RECT 10.460 0.790 10.660 2.775 ;
    END
  END SUM
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.657800 ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 0.430 11.140 1.150 ;
        RECT 10.940 0.430 11.140 1.150 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.482600 ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 2.630 11.140 3.350 ;
        RECT 10.940 2.630 11.140 3.350 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 11.520 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.520 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 11.520 3.780 ;
      LAYER Metal1 ;
        RECT 0.175 0.400 11.150 3.380 ;
      LAYER Metal2 ;
        RECT 0.620 0.590 0.910 0.790 ;
        RECT 0.620 2.775 0.910 2.975 ;
        RECT 0.665 0.790 0.865 2.775 ;
        RECT 0.665 2.975 0.865 3.085 ;
        RECT 1.670 2.375 1.900 3.020 ;
        RECT 1.685 0.545 1.885 1.405 ;
        RECT 2.150 0.590 2.440 0.790 ;
        RECT 2.150 2.775 2.440 2.975 ;
        RECT 2.195 0.790 2.395 2.775 ;
        RECT 2.660 0.590 4.990 0.790 ;
        RECT 2.660 2.775 4.990 2.975 ;
        RECT 5.210 0.590 5.500 0.790 ;
        RECT 5.210 2.775 5.500 2.975 ;
        RECT 5.255 0.790 5.455 2.775 ;
        RECT 5.750 2.375 5.980 3.020 ;
        RECT 5.765 0.545 5.965 1.405 ;
        RECT 7.530 0.590 7.820 0.790 ;
        RECT 7.530 2.780 7.820 2.980 ;
        RECT 7.575 0.790 7.775 1.020 ;
        RECT 7.575 1.020 8.840 1.220 ;
        RECT 7.575 1.220 7.775 2.780 ;
        RECT 8.040 0.590 9.350 0.790 ;
        RECT 8.040 2.780 9.350 2.980 ;
        RECT 9.785 0.695 9.985 2.375 ;
      LAYER Metal3 ;
        RECT 0.620 2.840 11.185 3.040 ;
        RECT 1.640 1.160 6.010 1.360 ;
        RECT 1.640 2.420 6.010 2.620 ;
        RECT 9.740 0.740 11.185 0.940 ;
      LAYER Via1 ;
        RECT 0.670 0.595 0.860 0.785 ;
        RECT 0.670 2.780 0.860 2.970 ;
        RECT 1.690 0.595 1.880 0.785 ;
        RECT 1.690 2.780 1.880 2.970 ;
        RECT 2.200 0.595 2.390 0.785 ;
        RECT 2.200 1.025 2.390 1.215 ;
        RECT 2.200 2.780 2.390 2.970 ;
        RECT 2.710 0.595 2.900 0.785 ;
        RECT 2.710 2.780 2.900 2.970 ;
        RECT 3.730 0.595 3.920 0.785 ;
        RECT 3.730 2.780 3.920 2.970 ;
        RECT 4.750 0.595 4.940 0.785 ;
        RECT 4.750 2.780 4.940 2.970 ;
        RECT 5.260 0.595 5.450 0.785 ;
        RECT 5.260 1.025 5.450 1.215 ;
        RECT 5.260 2.780 5.450 2.970 ;
        RECT 5.770 0.595 5.960 0.785 ;
        RECT 5.770 2.780 5.960 2.970 ;
        RECT 6.625 1.395 6.815 1.585 ;
        RECT 7.105 1.765 7.295 1.955 ;
        RECT 7.580 0.595 7.770 0.785 ;
        RECT 7.580 2.785 7.770 2.975 ;
        RECT 8.090 0.595 8.280 0.785 ;
        RECT 8.090 2.785 8.280 2.975 ;
        RECT 8.600 1.025 8.790 1.215 ;
        RECT 9.110 0.595 9.300 0.785 ;
        RECT 9.110 2.785 9.300 2.975 ;
        RECT 9.790 2.135 9.980 2.325 ;
        RECT 10.465 0.595 10.655 0.785 ;
        RECT 10.465 2.780 10.655 2.970 ;
      LAYER Via2 ;
        RECT 0.670 2.845 0.860 3.035 ;
        RECT 1.690 1.165 1.880 1.355 ;
        RECT 1.690 2.425 1.880 2.615 ;
        RECT 5.770 1.165 5.960 1.355 ;
        RECT 5.770 2.425 5.960 2.615 ;
        RECT 9.790 0.745 9.980 0.935 ;
        RECT 10.945 0.745 11.135 0.935 ;
        RECT 10.945 2.845 11.135 3.035 ;
  END
END mirror28_x2_even

MACRO mirror28_x2_odd
  CLASS CORE ;
  FOREIGN mirror28_x2_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.520 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.988000 ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 0.975 6.820 2.375 ;
        RECT 6.620 0.975 6.820 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.988000 ;
    PORT
      LAYER Metal2 ;
        RECT 7.100 0.975 7.300 2.375 ;
        RECT 7.100 0.975 7.300 2.375 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.482600 ;
    PORT
      LAYER Metal2 ;
        RECT 10.460 0.690 10.660 2.875 ;
        RECT 10.415 0.590 10.705 0.790 ;
        RECT 10.415 2.775 10.705 2.975 ;
        RECT 10.460 0.790 10.660 2.775 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.482600 ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 0.430 11.140 1.150 ;
        RECT 10.940 0.430 11.140 1.150 ;
    END
  END COUT
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.657800 ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 2.630 11.140 3.350 ;
        RECT 10.940 2.630 11.140 3.350 ;
    END
  END CIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 11.520 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.520 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 11.520 3.780 ;
      LAYER Metal1 ;
        RECT 0.175 0.400 11.150 3.380 ;
      LAYER Metal2 ;
        RECT 0.620 0.590 0.910 0.790 ;
        RECT 0.620 2.775 0.910 2.975 ;
        RECT 0.665 0.790 0.865 2.775 ;
        RECT 1.670 2.375 1.900 3.020 ;
        RECT 1.685 0.545 1.885 1.405 ;
        RECT 2.150 0.590 2.440 0.790 ;
        RECT 2.150 2.775 2.440 2.975 ;
        RECT 2.195 0.790 2.395 2.775 ;
        RECT 2.660 0.590 4.990 0.790 ;
        RECT 2.660 2.775 4.990 2.975 ;
        RECT 5.210 0.590 5.500 0.790 ;
        RECT 5.210 2.775 5.500 2.975 ;
        RECT 5.255 0.790 5.455 2.775 ;
        RECT 5.750 2.375 5.980 3.020 ;
        RECT 5.765 0.545 5.965 1.405 ;
        RECT 7.530 0.590 7.820 0.790 ;
        RECT 7.530 2.780 7.820 2.980 ;
        RECT 7.575 0.790 7.775 1.020 ;
        RECT 7.575 1.020 8.840 1.220 ;
        RECT 7.575 1.220 7.775 2.780 ;
        RECT 8.040 0.590 9.350 0.790 ;
        RECT 8.040 2.780 9.350 2.980 ;
        RECT 9.785 2.085 9.985 3.085 ;
      LAYER Metal3 ;
        RECT 0.620 0.740 11.185 0.940 ;
        RECT 1.640 1.160 6.010 1.360 ;
        RECT 1.640 2.420 6.010 2.620 ;
        RECT 9.740 2.840 11.185 3.040 ;
      LAYER Via1 ;
        RECT 0.670 0.595 0.860 0.785 ;
        RECT 0.670 2.780 0.860 2.970 ;
        RECT 1.690 0.595 1.880 0.785 ;
        RECT 1.690 2.780 1.880 2.970 ;
        RECT 2.200 0.595 2.390 0.785 ;
        RECT 2.200 1.025 2.390 1.215 ;
        RECT 2.200 2.780 2.390 2.970 ;
        RECT 2.710 0.595 2.900 0.785 ;
        RECT 2.710 2.780 2.900 2.970 ;
        RECT 3.730 0.595 3.920 0.785 ;
        RECT 3.730 2.780 3.920 2.970 ;
        RECT 4.750 0.595 4.940 0.785 ;
        RECT 4.750 2.780 4.940 2.970 ;
        RECT 5.260 0.595 5.450 0.785 ;
        RECT 5.260 1.025 5.450 1.215 ;
        RECT 5.260 2.780 5.450 2.970 ;
        RECT 5.770 0.595 5.960 0.785 ;
        RECT 5.770 2.780 5.960 2.970 ;
        RECT 6.625 1.395 6.815 1.585 ;
        RECT 7.105 1.765 7.295 1.955 ;
        RECT 7.580 0.595 7.770 0.785 ;
        RECT 7.580 2.785 7.770 2.975 ;
        RECT 8.090 0.595 8.280 0.785 ;
        RECT 8.090 2.785 8.280 2.975 ;
        RECT 8.600 1.025 8.790 1.215 ;
        RECT 9.110 0.595 9.300 0.785 ;
        RECT 9.110 2.785 9.300 2.975 ;
        RECT 9.790 2.135 9.980 2.325 ;
        RECT 10.465 0.595 10.655 0.785 ;
        RECT 10.465 2.780 10.655 2.970 ;
      LAYER Via2 ;
        RECT 0.670 0.745 0.860 0.935 ;
        RECT 1.690 1.165 1.880 1.355 ;
        RECT 1.690 2.425 1.880 2.615 ;
        RECT 5.770 1.165 5.960 1.355 ;
        RECT 5.770 2.425 5.960 2.615 ;
        RECT 9.790 2.845 9.980 3.035 ;
        RECT 10.945 0.745 11.135 0.935 ;
        RECT 10.945 2.845 11.135 3.035 ;
  END
END mirror28_x2_odd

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
    ANTENNADIFFAREA 0.711900 ;
    PORT
      LAYER Metal2 ;
        RECT 15.740 0.690 15.940 2.880 ;
        RECT 15.695 0.590 15.985 0.790 ;
        RECT 15.695 2.780 15.985 2.980 ;
        RECT 15.740 0.790 15.940 2.780 ;
    END
  END SUM
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306000 ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 0.630 8.260 3.000 ;
        RECT 8.015 0.530 8.305 0.730 ;
        RECT 8.015 2.900 8.305 3.100 ;
        RECT 8.060 0.730 8.260 2.900 ;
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
    ANTENNADIFFAREA 0.306000 ;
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
        RECT 0.110 2.900 0.400 3.100 ;
        RECT 0.155 0.730 0.355 2.900 ;
        RECT 1.440 0.590 1.730 0.790 ;
        RECT 1.440 2.780 1.730 2.980 ;
        RECT 1.485 0.790 1.685 2.780 ;
        RECT 1.950 0.590 3.260 0.790 ;
        RECT 1.950 2.780 3.260 2.980 ;
        RECT 4.780 0.590 5.070 0.790 ;
        RECT 4.780 2.780 5.070 2.980 ;
        RECT 4.825 0.790 5.025 1.020 ;
        RECT 4.825 1.020 6.090 1.220 ;
        RECT 4.825 1.220 5.025 2.780 ;
        RECT 5.290 0.590 6.600 0.790 ;
        RECT 5.290 2.780 6.600 2.980 ;
        RECT 7.330 0.590 7.620 0.790 ;
        RECT 7.330 2.780 7.620 2.980 ;
        RECT 7.375 0.790 7.575 2.780 ;
        RECT 9.345 0.590 9.635 0.790 ;
        RECT 9.345 2.780 9.635 2.980 ;
        RECT 9.390 0.790 9.590 2.780 ;
        RECT 9.855 0.590 11.165 0.790 ;
        RECT 9.855 2.780 11.165 2.980 ;
        RECT 12.685 0.590 12.975 0.790 ;
        RECT 12.685 2.780 12.975 2.980 ;
        RECT 12.730 0.790 12.930 1.020 ;
        RECT 12.730 1.020 13.995 1.220 ;
        RECT 12.730 1.220 12.930 2.780 ;
        RECT 13.195 0.590 14.505 0.790 ;
        RECT 13.195 2.780 14.505 2.980 ;
        RECT 15.000 0.695 15.200 2.375 ;
      LAYER Metal3 ;
        RECT 0.110 2.840 1.105 3.040 ;
        RECT 0.815 0.740 15.245 0.940 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.905 0.350 3.095 ;
        RECT 1.490 0.595 1.680 0.785 ;
        RECT 1.490 1.025 1.680 1.215 ;
        RECT 1.490 2.785 1.680 2.975 ;
        RECT 2.000 0.595 2.190 0.785 ;
        RECT 2.000 2.785 2.190 2.975 ;
        RECT 3.020 0.595 3.210 0.785 ;
        RECT 3.020 2.785 3.210 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.830 0.595 5.020 0.785 ;
        RECT 4.830 2.785 5.020 2.975 ;
        RECT 5.340 0.595 5.530 0.785 ;
        RECT 5.340 2.785 5.530 2.975 ;
        RECT 5.850 1.025 6.040 1.215 ;
        RECT 6.360 0.595 6.550 0.785 ;
        RECT 6.360 2.785 6.550 2.975 ;
        RECT 6.625 2.135 6.815 2.325 ;
        RECT 7.380 0.595 7.570 0.785 ;
        RECT 7.380 1.395 7.570 1.585 ;
        RECT 7.380 2.785 7.570 2.975 ;
        RECT 8.065 0.535 8.255 0.725 ;
        RECT 8.065 2.905 8.255 3.095 ;
        RECT 9.395 0.595 9.585 0.785 ;
        RECT 9.395 1.025 9.585 1.215 ;
        RECT 9.395 2.785 9.585 2.975 ;
        RECT 9.905 0.595 10.095 0.785 ;
        RECT 9.905 2.785 10.095 2.975 ;
        RECT 10.925 0.595 11.115 0.785 ;
        RECT 10.925 2.785 11.115 2.975 ;
        RECT 11.905 1.765 12.095 1.955 ;
        RECT 12.735 0.595 12.925 0.785 ;
        RECT 12.735 2.785 12.925 2.975 ;
        RECT 13.245 0.595 13.435 0.785 ;
        RECT 13.245 2.785 13.435 2.975 ;
        RECT 13.755 1.025 13.945 1.215 ;
        RECT 14.265 0.595 14.455 0.785 ;
        RECT 14.265 2.785 14.455 2.975 ;
        RECT 15.005 2.135 15.195 2.325 ;
        RECT 15.745 0.595 15.935 0.785 ;
        RECT 15.745 2.785 15.935 2.975 ;
      LAYER Via2 ;
        RECT 0.160 2.845 0.350 3.035 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 15.005 0.745 15.195 0.935 ;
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
    ANTENNADIFFAREA 0.711900 ;
    PORT
      LAYER Metal2 ;
        RECT 15.740 0.690 15.940 2.880 ;
        RECT 15.695 0.590 15.985 0.790 ;
        RECT 15.695 2.780 15.985 2.980 ;
        RECT 15.740 0.790 15.940 2.780 ;
    END
  END SUM
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306000 ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 0.630 8.260 3.000 ;
        RECT 8.015 0.530 8.305 0.730 ;
        RECT 8.015 2.900 8.305 3.100 ;
        RECT 8.060 0.730 8.260 2.900 ;
    END
  END CARRY
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306000 ;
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
        RECT 0.110 2.900 0.400 3.100 ;
        RECT 0.155 0.730 0.355 2.900 ;
        RECT 1.440 0.590 1.730 0.790 ;
        RECT 1.440 2.780 1.730 2.980 ;
        RECT 1.485 0.790 1.685 2.780 ;
        RECT 1.950 0.590 3.260 0.790 ;
        RECT 1.950 2.780 3.260 2.980 ;
        RECT 4.780 0.590 5.070 0.790 ;
        RECT 4.780 2.780 5.070 2.980 ;
        RECT 4.825 0.790 5.025 1.020 ;
        RECT 4.825 1.020 6.090 1.220 ;
        RECT 4.825 1.220 5.025 2.780 ;
        RECT 5.290 0.590 6.600 0.790 ;
        RECT 5.290 2.780 6.600 2.980 ;
        RECT 7.330 0.590 7.620 0.790 ;
        RECT 7.330 2.780 7.620 2.980 ;
        RECT 7.375 0.790 7.575 2.780 ;
        RECT 9.345 0.590 9.635 0.790 ;
        RECT 9.345 2.780 9.635 2.980 ;
        RECT 9.390 0.790 9.590 2.780 ;
        RECT 9.855 0.590 11.165 0.790 ;
        RECT 9.855 2.780 11.165 2.980 ;
        RECT 12.685 0.590 12.975 0.790 ;
        RECT 12.685 2.780 12.975 2.980 ;
        RECT 12.730 0.790 12.930 1.020 ;
        RECT 12.730 1.020 13.995 1.220 ;
        RECT 12.730 1.220 12.930 2.780 ;
        RECT 13.195 0.590 14.505 0.790 ;
        RECT 13.195 2.780 14.505 2.980 ;
        RECT 15.000 2.085 15.200 3.085 ;
      LAYER Metal3 ;
        RECT 0.110 0.740 1.105 0.940 ;
        RECT 0.815 2.840 15.245 3.040 ;
      LAYER Via1 ;
        RECT 0.160 0.535 0.350 0.725 ;
        RECT 0.160 2.905 0.350 3.095 ;
        RECT 1.490 0.595 1.680 0.785 ;
        RECT 1.490 1.025 1.680 1.215 ;
        RECT 1.490 2.785 1.680 2.975 ;
        RECT 2.000 0.595 2.190 0.785 ;
        RECT 2.000 2.785 2.190 2.975 ;
        RECT 3.020 0.595 3.210 0.785 ;
        RECT 3.020 2.785 3.210 2.975 ;
        RECT 3.745 1.395 3.935 1.585 ;
        RECT 4.225 1.765 4.415 1.955 ;
        RECT 4.830 0.595 5.020 0.785 ;
        RECT 4.830 2.785 5.020 2.975 ;
        RECT 5.340 0.595 5.530 0.785 ;
        RECT 5.340 2.785 5.530 2.975 ;
        RECT 5.850 1.025 6.040 1.215 ;
        RECT 6.360 0.595 6.550 0.785 ;
        RECT 6.360 2.785 6.550 2.975 ;
        RECT 6.625 2.135 6.815 2.325 ;
        RECT 7.380 0.595 7.570 0.785 ;
        RECT 7.380 1.395 7.570 1.585 ;
        RECT 7.380 2.785 7.570 2.975 ;
        RECT 8.065 0.535 8.255 0.725 ;
        RECT 8.065 2.905 8.255 3.095 ;
        RECT 9.395 0.595 9.585 0.785 ;
        RECT 9.395 1.025 9.585 1.215 ;
        RECT 9.395 2.785 9.585 2.975 ;
        RECT 9.905 0.595 10.095 0.785 ;
        RECT 9.905 2.785 10.095 2.975 ;
        RECT 10.925 0.595 11.115 0.785 ;
        RECT 10.925 2.785 11.115 2.975 ;
        RECT 11.905 1.765 12.095 1.955 ;
        RECT 12.735 0.595 12.925 0.785 ;
        RECT 12.735 2.785 12.925 2.975 ;
        RECT 13.245 0.595 13.435 0.785 ;
        RECT 13.245 2.785 13.435 2.975 ;
        RECT 13.755 1.025 13.945 1.215 ;
        RECT 14.265 0.595 14.455 0.785 ;
        RECT 14.265 2.785 14.455 2.975 ;
        RECT 15.005 2.135 15.195 2.325 ;
        RECT 15.745 0.595 15.935 0.785 ;
        RECT 15.745 2.785 15.935 2.975 ;
      LAYER Via2 ;
        RECT 0.160 0.745 0.350 0.935 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 0.865 2.845 1.055 3.035 ;
        RECT 15.005 2.845 15.195 3.035 ;
  END
END comp42_x1_odd

END LIBRARY
