# Written by python -m elbin.lef from the layout; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO synapse
  CLASS BLOCK ;
  FOREIGN synapse ;
  ORIGIN 0.000 0.000 ;
  SIZE 50.500 BY 35.980 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.650 3.510 8.910 ;
    END
  END VDD
  PIN VPP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 28.220 1.320 28.480 ;
    END
  END VPP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.000 50.375 0.425 ;
    END
  END VSS
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.785 2.050 12.045 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.450 5.515 50.500 5.775 ;
    END
  END OUT
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.280 19.185 50.500 19.445 ;
    END
  END IBIAS
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 50.290 0.380 ;
      RECT 0.210 0.380 0.380 35.600 ;
      RECT 50.120 0.380 50.290 35.770 ;
      RECT 1.235 1.385 49.265 1.555 ;
      RECT 1.235 1.555 1.405 19.985 ;
      RECT 49.095 1.555 49.265 20.155 ;
      RECT 5.245 2.515 14.535 2.685 ;
      RECT 15.485 2.515 24.775 2.685 ;
      RECT 25.725 2.515 35.015 2.685 ;
      RECT 35.965 2.515 45.255 2.685 ;
      RECT 3.405 3.060 3.575 8.195 ;
      RECT 4.685 3.060 4.855 7.820 ;
      RECT 5.965 3.060 6.135 7.820 ;
      RECT 7.245 3.060 7.415 7.820 ;
      RECT 8.525 3.060 8.695 7.820 ;
      RECT 9.805 3.060 9.975 7.820 ;
      RECT 11.085 3.060 11.255 7.820 ;
      RECT 12.365 3.060 12.535 7.820 ;
      RECT 13.645 3.060 13.815 7.820 ;
      RECT 14.925 3.060 15.095 7.820 ;
      RECT 16.205 3.060 16.375 7.820 ;
      RECT 17.485 3.060 17.655 7.820 ;
      RECT 18.765 3.060 18.935 7.820 ;
      RECT 20.045 3.060 20.215 7.820 ;
      RECT 21.325 3.060 21.495 7.820 ;
      RECT 22.605 3.060 22.775 7.820 ;
      RECT 23.885 3.060 24.055 7.820 ;
      RECT 25.165 3.060 25.335 7.820 ;
      RECT 26.445 3.060 26.615 7.820 ;
      RECT 27.725 3.060 27.895 7.820 ;
      RECT 29.005 3.060 29.175 7.820 ;
      RECT 30.285 3.060 30.455 7.820 ;
      RECT 31.565 3.060 31.735 7.820 ;
      RECT 32.845 3.060 33.015 7.820 ;
      RECT 34.125 3.060 34.295 7.820 ;
      RECT 35.405 3.060 35.575 7.820 ;
      RECT 36.685 3.060 36.855 7.820 ;
      RECT 37.965 3.060 38.135 7.820 ;
      RECT 39.245 3.060 39.415 7.820 ;
      RECT 40.525 3.060 40.695 7.820 ;
      RECT 41.805 3.060 41.975 7.820 ;
      RECT 43.085 3.060 43.255 7.820 ;
      RECT 44.365 3.060 44.535 7.820 ;
      RECT 45.645 3.060 45.815 7.820 ;
      RECT 46.925 3.060 47.095 8.195 ;
      RECT 3.405 8.195 4.295 8.365 ;
      RECT 46.205 8.195 47.095 8.365 ;
      RECT 3.495 8.695 47.005 8.865 ;
      RECT 3.405 9.195 4.295 9.365 ;
      RECT 46.205 9.195 47.095 9.365 ;
      RECT 3.405 9.365 3.575 14.500 ;
      RECT 46.925 9.365 47.095 14.500 ;
      RECT 4.685 9.740 4.855 14.500 ;
      RECT 5.965 9.740 6.135 14.500 ;
      RECT 7.245 9.740 7.415 14.500 ;
      RECT 8.525 9.740 8.695 14.500 ;
      RECT 9.805 9.740 9.975 14.500 ;
      RECT 11.085 9.740 11.255 14.500 ;
      RECT 12.365 9.740 12.535 14.500 ;
      RECT 13.645 9.740 13.815 14.500 ;
      RECT 14.925 9.740 15.095 14.500 ;
      RECT 16.205 9.740 16.375 14.500 ;
      RECT 17.485 9.740 17.655 14.500 ;
      RECT 18.765 9.740 18.935 14.500 ;
      RECT 20.045 9.740 20.215 14.500 ;
      RECT 21.325 9.740 21.495 14.500 ;
      RECT 22.605 9.740 22.775 14.500 ;
      RECT 23.885 9.740 24.055 14.500 ;
      RECT 25.165 9.740 25.335 14.500 ;
      RECT 26.445 9.740 26.615 14.500 ;
      RECT 27.725 9.740 27.895 14.500 ;
      RECT 29.005 9.740 29.175 14.500 ;
      RECT 30.285 9.740 30.455 14.500 ;
      RECT 31.565 9.740 31.735 14.500 ;
      RECT 32.845 9.740 33.015 14.500 ;
      RECT 34.125 9.740 34.295 14.500 ;
      RECT 35.405 9.740 35.575 14.500 ;
      RECT 36.685 9.740 36.855 14.500 ;
      RECT 37.965 9.740 38.135 14.500 ;
      RECT 39.245 9.740 39.415 14.500 ;
      RECT 40.525 9.740 40.695 14.500 ;
      RECT 41.805 9.740 41.975 14.500 ;
      RECT 43.085 9.740 43.255 14.500 ;
      RECT 44.365 9.740 44.535 14.500 ;
      RECT 45.645 9.740 45.815 14.500 ;
      RECT 5.245 14.875 14.535 15.045 ;
      RECT 15.485 14.875 24.775 15.045 ;
      RECT 25.725 14.875 35.015 15.045 ;
      RECT 35.965 14.875 45.255 15.045 ;
      RECT 3.585 16.550 5.975 16.720 ;
      RECT 27.045 16.550 29.435 16.720 ;
      RECT 3.585 16.720 3.755 18.995 ;
      RECT 29.265 16.720 29.435 18.995 ;
      RECT 7.865 16.955 8.035 18.995 ;
      RECT 12.145 16.955 12.315 18.995 ;
      RECT 16.425 16.955 16.595 18.995 ;
      RECT 20.705 16.955 20.875 18.995 ;
      RECT 24.985 16.955 25.155 18.995 ;
      RECT 9.925 19.230 14.535 19.400 ;
      RECT 18.485 19.230 23.095 19.400 ;
      RECT 1.235 19.985 49.095 20.155 ;
      RECT 1.235 21.955 49.265 22.125 ;
      RECT 1.235 22.125 1.405 34.575 ;
      RECT 49.095 22.125 49.265 34.745 ;
      RECT 3.405 23.140 4.295 23.310 ;
      RECT 20.605 23.140 21.495 23.310 ;
      RECT 36.845 23.140 38.235 23.310 ;
      RECT 42.465 23.140 43.855 23.310 ;
      RECT 3.405 23.310 3.575 33.495 ;
      RECT 21.325 23.310 21.495 33.495 ;
      RECT 36.845 23.310 37.015 24.575 ;
      RECT 43.685 23.310 43.855 24.575 ;
      RECT 39.125 23.555 39.295 24.575 ;
      RECT 41.405 23.555 41.575 24.575 ;
      RECT 4.685 23.635 4.855 33.495 ;
      RECT 5.965 23.635 6.135 33.495 ;
      RECT 7.245 23.635 7.415 33.495 ;
      RECT 8.525 23.635 8.695 33.495 ;
      RECT 9.805 23.635 9.975 33.495 ;
      RECT 11.085 23.635 11.255 33.495 ;
      RECT 12.365 23.635 12.535 33.495 ;
      RECT 13.645 23.635 13.815 33.495 ;
      RECT 14.925 23.635 15.095 33.495 ;
      RECT 16.205 23.635 16.375 33.495 ;
      RECT 17.485 23.635 17.655 33.495 ;
      RECT 18.765 23.635 18.935 33.495 ;
      RECT 20.045 23.635 20.215 33.495 ;
      RECT 40.180 24.820 40.520 24.990 ;
      RECT 5.245 33.820 19.655 33.990 ;
      RECT 1.235 34.575 49.095 34.745 ;
      RECT 0.210 35.600 50.120 35.770 ;
    LAYER met1 ;
      RECT 0.165 0.425 0.425 35.555 ;
      RECT 50.075 0.425 50.335 35.555 ;
      RECT 17.710 1.310 18.030 1.340 ;
      RECT 1.150 1.340 49.350 1.600 ;
      RECT 1.190 1.600 1.450 8.620 ;
      RECT 17.710 1.600 18.030 1.630 ;
      RECT 49.050 1.600 49.310 19.940 ;
      RECT 9.760 2.040 10.020 2.470 ;
      RECT 40.480 2.040 40.740 2.470 ;
      RECT 47.720 2.040 47.980 15.520 ;
      RECT 2.520 2.440 2.780 15.120 ;
      RECT 5.265 2.470 14.515 2.730 ;
      RECT 15.505 2.470 24.755 2.730 ;
      RECT 25.745 2.470 34.995 2.730 ;
      RECT 35.985 2.470 45.235 2.730 ;
      RECT 3.360 3.135 3.620 8.620 ;
      RECT 4.640 3.135 4.900 8.635 ;
      RECT 5.920 3.135 6.180 7.745 ;
      RECT 7.200 3.135 7.460 8.635 ;
      RECT 8.480 3.135 8.740 7.745 ;
      RECT 9.760 3.135 10.020 8.635 ;
      RECT 11.040 3.135 11.300 7.745 ;
      RECT 12.320 3.135 12.580 8.635 ;
      RECT 13.600 3.135 13.860 7.745 ;
      RECT 14.880 3.135 15.140 8.635 ;
      RECT 16.160 3.135 16.420 7.745 ;
      RECT 17.440 3.135 17.700 8.635 ;
      RECT 18.720 3.135 18.980 7.745 ;
      RECT 20.000 3.135 20.260 8.635 ;
      RECT 21.280 3.135 21.540 7.745 ;
      RECT 22.560 3.135 22.820 8.635 ;
      RECT 23.840 3.135 24.100 7.745 ;
      RECT 25.120 3.135 25.380 8.635 ;
      RECT 26.400 3.135 26.660 7.745 ;
      RECT 27.680 3.135 27.940 8.635 ;
      RECT 28.960 3.135 29.220 7.745 ;
      RECT 30.240 3.135 30.500 8.635 ;
      RECT 31.520 3.135 31.780 7.745 ;
      RECT 32.800 3.135 33.060 8.635 ;
      RECT 34.080 3.135 34.340 7.745 ;
      RECT 35.360 3.135 35.620 8.635 ;
      RECT 36.640 3.135 36.900 7.745 ;
      RECT 37.920 3.135 38.180 8.635 ;
      RECT 39.200 3.135 39.460 7.745 ;
      RECT 40.480 3.135 40.740 8.635 ;
      RECT 41.760 3.135 42.020 7.745 ;
      RECT 43.040 3.135 43.300 8.635 ;
      RECT 44.320 3.135 44.580 7.745 ;
      RECT 45.600 3.135 45.860 8.635 ;
      RECT 46.880 3.135 47.140 14.425 ;
      RECT 1.920 5.075 2.180 12.075 ;
      RECT 48.320 5.485 48.580 12.485 ;
      RECT 1.160 8.620 1.480 8.940 ;
      RECT 3.350 8.620 3.670 8.635 ;
      RECT 3.350 8.635 46.880 8.925 ;
      RECT 47.140 8.635 47.150 8.925 ;
      RECT 3.350 8.925 3.670 8.940 ;
      RECT 4.640 8.925 4.900 14.425 ;
      RECT 7.200 8.925 7.460 14.425 ;
      RECT 9.760 8.925 10.020 14.425 ;
      RECT 12.320 8.925 12.580 14.425 ;
      RECT 14.880 8.925 15.140 14.425 ;
      RECT 17.440 8.925 17.700 14.425 ;
      RECT 20.000 8.925 20.260 14.425 ;
      RECT 22.560 8.925 22.820 14.425 ;
      RECT 25.120 8.925 25.380 14.425 ;
      RECT 27.680 8.925 27.940 14.425 ;
      RECT 30.240 8.925 30.500 14.425 ;
      RECT 32.800 8.925 33.060 14.425 ;
      RECT 35.360 8.925 35.620 14.425 ;
      RECT 37.920 8.925 38.180 14.425 ;
      RECT 40.480 8.925 40.740 14.425 ;
      RECT 43.040 8.925 43.300 14.425 ;
      RECT 45.600 8.925 45.860 14.425 ;
      RECT 1.190 8.940 1.450 16.280 ;
      RECT 3.360 8.940 3.620 14.425 ;
      RECT 5.920 9.815 6.180 14.425 ;
      RECT 8.480 9.815 8.740 14.425 ;
      RECT 11.040 9.815 11.300 14.425 ;
      RECT 13.600 9.815 13.860 14.425 ;
      RECT 16.160 9.815 16.420 14.425 ;
      RECT 18.720 9.815 18.980 14.425 ;
      RECT 21.280 9.815 21.540 14.425 ;
      RECT 23.840 9.815 24.100 14.425 ;
      RECT 26.400 9.815 26.660 14.425 ;
      RECT 28.960 9.815 29.220 14.425 ;
      RECT 31.520 9.815 31.780 14.425 ;
      RECT 34.080 9.815 34.340 14.425 ;
      RECT 36.640 9.815 36.900 14.425 ;
      RECT 39.200 9.815 39.460 14.425 ;
      RECT 41.760 9.815 42.020 14.425 ;
      RECT 44.320 9.815 44.580 14.425 ;
      RECT 5.265 14.830 14.515 15.090 ;
      RECT 15.505 14.830 24.755 15.090 ;
      RECT 25.745 14.830 34.995 15.090 ;
      RECT 35.985 14.830 45.235 15.090 ;
      RECT 20.000 15.090 20.260 15.520 ;
      RECT 30.240 15.090 30.500 15.520 ;
      RECT 1.450 16.020 29.490 16.280 ;
      RECT 1.190 16.280 1.450 19.940 ;
      RECT 3.540 16.280 3.800 18.840 ;
      RECT 7.820 16.280 8.080 18.840 ;
      RECT 16.380 16.280 16.640 18.840 ;
      RECT 24.940 16.280 25.200 18.840 ;
      RECT 29.220 16.280 29.480 18.840 ;
      RECT 12.100 17.110 12.360 18.840 ;
      RECT 20.660 17.110 20.920 18.840 ;
      RECT 47.260 19.155 47.580 19.185 ;
      RECT 48.120 19.155 48.440 19.475 ;
      RECT 9.945 19.185 14.515 19.445 ;
      RECT 18.505 19.185 23.075 19.445 ;
      RECT 47.260 19.185 48.120 19.445 ;
      RECT 47.260 19.445 47.580 19.475 ;
      RECT 1.150 19.940 49.350 20.200 ;
      RECT 1.150 21.910 49.350 22.170 ;
      RECT 1.190 22.170 1.450 28.190 ;
      RECT 49.050 22.170 49.310 34.530 ;
      RECT 2.490 22.580 2.810 22.870 ;
      RECT 2.810 22.610 43.910 22.870 ;
      RECT 2.490 22.870 2.810 22.900 ;
      RECT 3.360 22.870 3.620 33.390 ;
      RECT 4.640 22.870 4.900 33.390 ;
      RECT 7.200 22.870 7.460 33.390 ;
      RECT 9.760 22.870 10.020 33.390 ;
      RECT 12.320 22.870 12.580 33.390 ;
      RECT 14.880 22.870 15.140 33.390 ;
      RECT 17.440 22.870 17.700 33.390 ;
      RECT 20.000 22.870 20.260 33.390 ;
      RECT 21.280 22.870 21.540 33.390 ;
      RECT 36.800 22.870 37.060 24.390 ;
      RECT 39.080 22.870 39.340 24.390 ;
      RECT 5.920 23.740 6.180 33.390 ;
      RECT 8.480 23.740 8.740 33.390 ;
      RECT 11.040 23.740 11.300 33.390 ;
      RECT 13.600 23.740 13.860 33.390 ;
      RECT 16.160 23.740 16.420 33.390 ;
      RECT 18.720 23.740 18.980 33.390 ;
      RECT 41.360 23.740 41.620 24.390 ;
      RECT 43.640 23.740 43.900 24.390 ;
      RECT 35.850 24.775 43.910 25.035 ;
      RECT 35.850 25.035 36.110 34.035 ;
      RECT 1.160 28.190 1.480 28.510 ;
      RECT 1.190 28.510 1.450 34.530 ;
      RECT 1.890 33.745 2.210 33.775 ;
      RECT 1.890 33.775 2.210 34.065 ;
      RECT 2.210 33.775 35.850 34.035 ;
      RECT 1.150 34.530 49.350 34.790 ;
      RECT 12.290 35.525 12.610 35.555 ;
      RECT 0.125 35.555 50.375 35.815 ;
      RECT 12.290 35.815 12.610 35.845 ;
    LAYER met2 ;
      RECT 17.685 1.285 18.055 1.655 ;
      RECT 9.730 2.070 48.010 2.330 ;
      RECT 2.490 2.470 30.530 2.730 ;
      RECT 1.890 5.105 34.370 5.365 ;
      RECT 5.890 5.515 48.450 5.775 ;
      RECT 1.160 8.620 1.480 8.650 ;
      RECT 3.350 8.620 3.670 8.650 ;
      RECT 3.510 8.650 3.670 8.910 ;
      RECT 1.160 8.910 1.480 8.940 ;
      RECT 3.350 8.910 3.670 8.940 ;
      RECT 2.050 11.785 44.610 12.045 ;
      RECT 1.920 12.045 2.180 33.745 ;
      RECT 16.130 12.195 48.610 12.455 ;
      RECT 2.490 14.830 40.770 15.090 ;
      RECT 2.520 15.090 2.780 22.580 ;
      RECT 19.970 15.230 48.010 15.490 ;
      RECT 47.720 15.490 47.980 24.195 ;
      RECT 20.590 17.640 29.730 17.900 ;
      RECT 29.730 17.640 29.990 19.185 ;
      RECT 2.780 18.050 12.390 18.310 ;
      RECT 47.260 19.155 47.580 19.475 ;
      RECT 48.120 19.155 48.440 19.185 ;
      RECT 12.070 19.185 47.260 19.445 ;
      RECT 48.120 19.185 48.280 19.445 ;
      RECT 48.120 19.445 48.440 19.475 ;
      RECT 2.490 22.580 2.810 22.900 ;
      RECT 35.110 23.405 35.480 23.775 ;
      RECT 35.165 23.775 35.425 23.935 ;
      RECT 35.165 23.935 47.720 24.195 ;
      RECT 1.160 28.190 1.480 28.220 ;
      RECT 1.320 28.220 1.480 28.480 ;
      RECT 5.890 28.435 19.010 28.695 ;
      RECT 1.160 28.480 1.480 28.510 ;
      RECT 12.320 28.695 12.580 35.525 ;
      RECT 1.890 33.745 2.210 34.065 ;
      RECT 12.290 35.525 12.610 35.845 ;
    LAYER met3 ;
      RECT 1.890 0.970 33.850 23.090 ;
      RECT 35.050 23.345 35.540 23.835 ;
    LAYER met4 ;
      RECT 1.890 1.970 12.170 23.090 ;
      RECT 12.730 1.970 23.010 23.090 ;
      RECT 23.570 1.970 33.850 23.090 ;
      RECT 1.890 23.090 35.295 24.090 ;
      RECT 35.295 23.345 35.540 23.835 ;
  END
END synapse

END LIBRARY
