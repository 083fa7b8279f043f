# Written by python -m elbin.lef from the layout; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO synapse
  CLASS BLOCK ;
  FOREIGN synapse ;
  ORIGIN 0.000 0.000 ;
  SIZE 55.580 BY 31.390 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 49.775 17.630 55.580 17.890 ;
    END
  END VDD
  PIN VPP
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 16.140 1.755 16.400 ;
    END
  END VPP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.000 55.455 0.425 ;
    END
  END VSS
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 24.205 2.585 24.465 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 51.235 11.995 55.580 12.255 ;
    END
  END OUT
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.775 5.205 55.580 5.465 ;
    END
  END IBIAS
  OBS
    LAYER li1 ;
      RECT 0.210 0.210 55.370 0.380 ;
      RECT 0.210 0.380 0.380 31.010 ;
      RECT 55.200 0.380 55.370 31.180 ;
      RECT 24.500 1.385 53.910 1.555 ;
      RECT 24.500 1.555 24.670 29.985 ;
      RECT 53.740 1.555 53.910 30.155 ;
      RECT 1.650 2.385 22.720 2.555 ;
      RECT 1.670 2.555 1.840 29.985 ;
      RECT 22.530 2.555 22.700 29.985 ;
      RECT 26.850 2.570 29.240 2.740 ;
      RECT 50.310 2.570 52.700 2.740 ;
      RECT 26.850 2.740 27.020 5.015 ;
      RECT 52.530 2.740 52.700 5.015 ;
      RECT 31.130 2.975 31.300 5.015 ;
      RECT 35.410 2.975 35.580 5.015 ;
      RECT 39.690 2.975 39.860 5.015 ;
      RECT 43.970 2.975 44.140 5.015 ;
      RECT 48.250 2.975 48.420 5.015 ;
      RECT 3.090 4.135 3.260 23.855 ;
      RECT 7.370 4.135 7.540 23.855 ;
      RECT 11.650 4.135 11.820 23.855 ;
      RECT 15.930 4.135 16.100 23.855 ;
      RECT 20.210 4.135 20.380 23.855 ;
      RECT 33.190 5.250 37.800 5.420 ;
      RECT 41.750 5.250 46.360 5.420 ;
      RECT 28.510 6.495 32.680 6.665 ;
      RECT 33.630 6.495 37.800 6.665 ;
      RECT 38.750 6.495 42.920 6.665 ;
      RECT 43.870 6.495 48.040 6.665 ;
      RECT 26.670 6.990 26.840 17.175 ;
      RECT 27.950 6.990 28.120 16.850 ;
      RECT 29.230 6.990 29.400 16.850 ;
      RECT 30.510 6.990 30.680 16.850 ;
      RECT 31.790 6.990 31.960 16.850 ;
      RECT 33.070 6.990 33.240 16.850 ;
      RECT 34.350 6.990 34.520 16.850 ;
      RECT 35.630 6.990 35.800 16.850 ;
      RECT 36.910 6.990 37.080 16.850 ;
      RECT 38.190 6.990 38.360 16.850 ;
      RECT 39.470 6.990 39.640 16.850 ;
      RECT 40.750 6.990 40.920 16.850 ;
      RECT 42.030 6.990 42.200 16.850 ;
      RECT 43.310 6.990 43.480 16.850 ;
      RECT 44.590 6.990 44.760 16.850 ;
      RECT 45.870 6.990 46.040 16.850 ;
      RECT 47.150 6.990 47.320 16.850 ;
      RECT 48.430 6.990 48.600 16.850 ;
      RECT 49.710 6.990 49.880 17.175 ;
      RECT 26.670 17.175 27.560 17.345 ;
      RECT 48.990 17.175 49.880 17.345 ;
      RECT 26.720 17.675 49.830 17.845 ;
      RECT 26.670 18.175 27.560 18.345 ;
      RECT 48.990 18.175 49.880 18.345 ;
      RECT 26.670 18.345 26.840 28.530 ;
      RECT 49.710 18.345 49.880 28.530 ;
      RECT 27.950 18.670 28.120 28.530 ;
      RECT 29.230 18.670 29.400 28.530 ;
      RECT 30.510 18.670 30.680 28.530 ;
      RECT 31.790 18.670 31.960 28.530 ;
      RECT 33.070 18.670 33.240 28.530 ;
      RECT 34.350 18.670 34.520 28.530 ;
      RECT 35.630 18.670 35.800 28.530 ;
      RECT 36.910 18.670 37.080 28.530 ;
      RECT 38.190 18.670 38.360 28.530 ;
      RECT 39.470 18.670 39.640 28.530 ;
      RECT 40.750 18.670 40.920 28.530 ;
      RECT 42.030 18.670 42.200 28.530 ;
      RECT 43.310 18.670 43.480 28.530 ;
      RECT 44.590 18.670 44.760 28.530 ;
      RECT 45.870 18.670 46.040 28.530 ;
      RECT 47.150 18.670 47.320 28.530 ;
      RECT 48.430 18.670 48.600 28.530 ;
      RECT 5.150 24.250 18.320 24.420 ;
      RECT 3.090 26.115 3.260 28.835 ;
      RECT 21.370 26.115 21.540 28.835 ;
      RECT 28.510 28.855 32.680 29.025 ;
      RECT 33.630 28.855 37.800 29.025 ;
      RECT 38.750 28.855 42.920 29.025 ;
      RECT 43.870 28.855 48.040 29.025 ;
      RECT 12.145 29.230 12.485 29.400 ;
      RECT 1.650 29.985 22.720 30.155 ;
      RECT 24.500 29.985 53.740 30.155 ;
      RECT 0.210 31.010 55.200 31.180 ;
    LAYER met1 ;
      RECT 0.165 0.425 0.425 30.965 ;
      RECT 11.575 0.425 11.895 0.455 ;
      RECT 55.155 0.425 55.415 30.965 ;
      RECT 39.045 1.310 39.365 1.340 ;
      RECT 24.415 1.340 53.995 1.600 ;
      RECT 24.455 1.600 24.715 29.940 ;
      RECT 39.045 1.600 39.365 1.630 ;
      RECT 53.695 1.600 53.955 17.600 ;
      RECT 26.795 2.040 53.695 2.300 ;
      RECT 26.805 2.300 27.065 4.860 ;
      RECT 31.085 2.300 31.345 4.860 ;
      RECT 39.645 2.300 39.905 4.860 ;
      RECT 48.205 2.300 48.465 4.860 ;
      RECT 52.485 2.300 52.745 4.860 ;
      RECT 1.585 2.340 22.785 2.600 ;
      RECT 1.625 2.600 1.885 16.110 ;
      RECT 22.485 2.600 22.745 29.940 ;
      RECT 21.885 3.010 22.205 3.330 ;
      RECT 25.755 3.010 26.075 3.330 ;
      RECT 3.035 3.040 21.885 3.300 ;
      RECT 35.365 3.130 35.625 4.860 ;
      RECT 43.925 3.130 44.185 4.860 ;
      RECT 3.045 3.300 3.305 23.680 ;
      RECT 11.605 3.300 11.865 23.680 ;
      RECT 20.165 3.300 20.425 23.680 ;
      RECT 21.915 3.330 22.175 25.020 ;
      RECT 25.785 3.330 26.045 29.100 ;
      RECT 7.325 4.310 7.585 23.680 ;
      RECT 15.885 4.310 16.145 23.680 ;
      RECT 33.210 5.205 37.780 5.465 ;
      RECT 41.770 5.205 46.340 5.465 ;
      RECT 30.465 6.020 30.725 6.450 ;
      RECT 45.825 6.020 46.085 6.450 ;
      RECT 50.505 6.020 50.765 29.180 ;
      RECT 28.530 6.450 32.660 6.710 ;
      RECT 33.650 6.450 37.780 6.710 ;
      RECT 38.770 6.450 42.900 6.710 ;
      RECT 43.890 6.450 48.020 6.710 ;
      RECT 26.625 7.095 26.885 17.615 ;
      RECT 27.905 7.095 28.165 17.615 ;
      RECT 29.185 7.095 29.445 16.745 ;
      RECT 30.465 7.095 30.725 17.615 ;
      RECT 31.745 7.095 32.005 16.745 ;
      RECT 33.025 7.095 33.285 17.615 ;
      RECT 34.305 7.095 34.565 16.745 ;
      RECT 35.585 7.095 35.845 17.615 ;
      RECT 36.865 7.095 37.125 16.745 ;
      RECT 38.145 7.095 38.405 17.615 ;
      RECT 39.425 7.095 39.685 16.745 ;
      RECT 40.705 7.095 40.965 17.615 ;
      RECT 41.985 7.095 42.245 16.745 ;
      RECT 43.265 7.095 43.525 17.615 ;
      RECT 44.545 7.095 44.805 16.745 ;
      RECT 45.825 7.095 46.085 17.615 ;
      RECT 47.105 7.095 47.365 16.745 ;
      RECT 48.385 7.095 48.645 17.615 ;
      RECT 49.665 7.095 49.925 17.600 ;
      RECT 25.185 11.555 25.445 24.175 ;
      RECT 51.105 11.965 51.365 23.965 ;
      RECT 1.595 16.110 1.915 16.430 ;
      RECT 1.625 16.430 1.885 29.940 ;
      RECT 49.615 17.600 49.935 17.920 ;
      RECT 53.665 17.600 53.985 17.920 ;
      RECT 26.615 17.615 49.615 17.905 ;
      RECT 26.625 17.905 26.885 28.425 ;
      RECT 27.905 17.905 28.165 28.425 ;
      RECT 30.465 17.905 30.725 28.425 ;
      RECT 33.025 17.905 33.285 28.425 ;
      RECT 35.585 17.905 35.845 28.425 ;
      RECT 38.145 17.905 38.405 28.425 ;
      RECT 40.705 17.905 40.965 28.425 ;
      RECT 43.265 17.905 43.525 28.425 ;
      RECT 45.825 17.905 46.085 28.425 ;
      RECT 48.385 17.905 48.645 28.425 ;
      RECT 49.665 17.920 49.925 28.425 ;
      RECT 53.695 17.920 53.955 29.940 ;
      RECT 29.185 18.775 29.445 28.425 ;
      RECT 31.745 18.775 32.005 28.425 ;
      RECT 34.305 18.775 34.565 28.425 ;
      RECT 36.865 18.775 37.125 28.425 ;
      RECT 39.425 18.775 39.685 28.425 ;
      RECT 41.985 18.775 42.245 28.425 ;
      RECT 44.545 18.775 44.805 28.425 ;
      RECT 47.105 18.775 47.365 28.425 ;
      RECT 2.425 24.175 2.745 24.205 ;
      RECT 20.115 24.175 20.435 24.495 ;
      RECT 25.155 24.175 25.475 24.495 ;
      RECT 2.425 24.205 20.115 24.465 ;
      RECT 2.425 24.465 2.745 24.495 ;
      RECT 2.455 24.495 2.715 29.445 ;
      RECT 3.035 25.020 22.175 25.280 ;
      RECT 3.045 25.280 3.305 28.700 ;
      RECT 21.325 26.250 21.585 28.700 ;
      RECT 28.530 28.810 32.660 29.070 ;
      RECT 33.650 28.810 37.780 29.070 ;
      RECT 38.770 28.810 42.900 29.070 ;
      RECT 43.890 28.810 48.020 29.070 ;
      RECT 35.585 29.070 35.845 29.500 ;
      RECT 40.705 29.070 40.965 29.500 ;
      RECT 50.475 29.180 50.795 29.500 ;
      RECT 2.715 29.185 21.595 29.445 ;
      RECT 1.585 29.940 22.785 30.200 ;
      RECT 24.415 29.940 53.995 30.200 ;
      RECT 0.125 30.965 55.455 31.225 ;
    LAYER met2 ;
      RECT 11.575 0.135 11.895 0.455 ;
      RECT 11.605 0.455 11.865 13.865 ;
      RECT 39.020 1.285 39.390 1.655 ;
      RECT 21.885 3.010 22.205 3.040 ;
      RECT 25.755 3.010 26.075 3.330 ;
      RECT 21.885 3.040 25.755 3.300 ;
      RECT 21.885 3.300 22.205 3.330 ;
      RECT 25.785 3.330 26.045 4.330 ;
      RECT 43.855 3.660 52.995 3.920 ;
      RECT 52.995 3.660 53.255 5.205 ;
      RECT 26.045 4.070 35.655 4.330 ;
      RECT 35.335 5.205 39.775 5.465 ;
      RECT 30.435 6.050 50.795 6.310 ;
      RECT 25.755 6.450 40.995 6.710 ;
      RECT 25.155 11.585 42.275 11.845 ;
      RECT 29.155 11.995 51.235 12.255 ;
      RECT 7.295 13.865 16.175 14.125 ;
      RECT 1.595 16.110 1.915 16.140 ;
      RECT 1.755 16.140 1.915 16.400 ;
      RECT 1.595 16.400 1.915 16.430 ;
      RECT 49.615 17.600 49.935 17.630 ;
      RECT 53.665 17.600 53.985 17.630 ;
      RECT 49.615 17.630 49.775 17.890 ;
      RECT 49.615 17.890 49.935 17.920 ;
      RECT 53.665 17.890 53.985 17.920 ;
      RECT 25.155 23.265 47.395 23.525 ;
      RECT 34.275 23.675 51.395 23.935 ;
      RECT 2.425 24.175 2.745 24.205 ;
      RECT 20.115 24.175 20.435 24.205 ;
      RECT 25.155 24.175 25.475 24.495 ;
      RECT 2.585 24.205 2.745 24.465 ;
      RECT 20.115 24.205 25.155 24.465 ;
      RECT 2.425 24.465 2.745 24.495 ;
      RECT 20.115 24.465 20.435 24.495 ;
      RECT 21.290 27.290 21.660 27.660 ;
      RECT 25.755 28.810 46.115 29.070 ;
      RECT 50.450 29.155 50.820 29.525 ;
      RECT 35.555 29.210 50.450 29.470 ;
    LAYER met3 ;
      RECT 0.970 0.970 54.610 23.090 ;
      RECT 21.230 27.230 21.720 27.720 ;
      RECT 50.390 29.095 50.880 29.585 ;
    LAYER met4 ;
      RECT 0.970 1.970 11.250 23.090 ;
      RECT 11.810 1.970 22.090 23.090 ;
      RECT 22.650 1.970 32.930 23.090 ;
      RECT 33.490 1.970 43.770 23.090 ;
      RECT 44.330 1.970 54.610 23.090 ;
      RECT 0.970 23.090 54.610 24.090 ;
      RECT 21.230 24.090 23.050 27.720 ;
      RECT 50.390 24.090 50.880 29.585 ;
  END
END synapse

END LIBRARY
