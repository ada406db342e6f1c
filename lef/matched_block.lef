VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO matched_block
  CLASS BLOCK ;
  ORIGIN 0.195 1.600 ;
  FOREIGN matched_block -0.195 -1.600 ;
  SIZE 133.200 BY 16.275 ;
  SYMMETRY X Y ;
  PIN ra_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.980 1.880 7.480 2.380 ;
    END
  END ra_p
  PIN ra_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.980 1.880 22.480 2.380 ;
    END
  END ra_n
  PIN rb_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 1.880 4.480 2.380 ;
    END
  END rb_p
  PIN rb_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.980 1.880 25.480 2.380 ;
    END
  END rb_n
  PIN ga
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.300 3.895 35.800 4.095 ;
    END
  END ga
  PIN da
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.300 1.255 35.800 1.455 ;
    END
  END da
  PIN gb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.210 4.495 50.710 4.695 ;
    END
  END gb
  PIN db
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.210 2.585 50.710 2.785 ;
    END
  END db
  PIN mg
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.030 2.025 58.530 2.225 ;
    END
  END mg
  PIN mout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 69.810 3.355 70.310 3.555 ;
    END
  END mout
  PIN ca_top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 93.630 10.300 94.130 10.800 ;
    END
  END ca_top
  PIN ca_bottom
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 95.430 12.700 95.930 13.200 ;
    END
  END ca_bottom
  PIN cb_top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 86.950 11.500 87.450 12.000 ;
    END
  END cb_top
  PIN cb_bottom
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 88.750 13.900 89.250 14.400 ;
    END
  END cb_bottom
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 63.920 0.490 64.420 0.990 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 14.480 0.080 14.980 0.580 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 42.755 0.080 43.255 0.580 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 104.550 0.080 105.050 0.580 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 77.070 0.080 77.570 0.200 ;
      RECT 132.030 0.080 132.530 8.840 ;
      RECT 0.200 0.200 14.480 0.460 ;
      RECT 14.980 0.200 29.260 0.460 ;
      RECT 34.595 0.200 42.755 0.460 ;
      RECT 43.255 0.200 51.415 0.460 ;
      RECT 76.990 0.200 104.550 0.460 ;
      RECT 105.050 0.200 132.030 0.460 ;
      RECT 132.530 0.200 132.610 0.460 ;
      RECT 56.950 0.270 71.390 0.320 ;
      RECT 56.870 0.320 71.470 0.490 ;
      RECT 0.250 0.460 2.210 13.240 ;
      RECT 27.250 0.460 29.210 13.240 ;
      RECT 34.660 0.460 34.920 1.915 ;
      RECT 51.090 0.460 51.350 1.915 ;
      RECT 77.070 0.460 77.570 8.840 ;
      RECT 56.870 0.490 63.920 0.990 ;
      RECT 64.420 0.490 71.470 0.990 ;
      RECT 56.870 0.990 71.470 1.210 ;
      RECT 35.370 1.020 35.530 1.915 ;
      RECT 36.250 1.020 36.410 1.915 ;
      RECT 37.130 1.020 37.290 1.915 ;
      RECT 38.040 1.020 38.200 1.915 ;
      RECT 38.920 1.020 39.080 1.250 ;
      RECT 39.800 1.020 39.960 1.915 ;
      RECT 40.710 1.020 40.870 1.915 ;
      RECT 41.590 1.020 41.750 2.580 ;
      RECT 42.470 1.020 42.630 1.915 ;
      RECT 43.380 1.020 43.540 1.915 ;
      RECT 44.260 1.020 44.420 2.580 ;
      RECT 45.140 1.020 45.300 1.915 ;
      RECT 46.050 1.020 46.210 1.915 ;
      RECT 46.930 1.020 47.090 1.250 ;
      RECT 47.810 1.020 47.970 1.915 ;
      RECT 48.720 1.020 48.880 1.915 ;
      RECT 49.600 1.020 49.760 1.915 ;
      RECT 50.480 1.020 50.640 1.915 ;
      RECT 56.870 1.210 57.710 5.185 ;
      RECT 70.630 1.210 71.390 6.125 ;
      RECT 71.390 1.210 71.470 6.075 ;
      RECT 38.855 1.250 39.145 1.460 ;
      RECT 46.865 1.250 47.155 1.460 ;
      RECT 38.920 1.460 39.080 3.020 ;
      RECT 46.930 1.460 47.090 3.020 ;
      RECT 58.100 1.790 58.260 2.685 ;
      RECT 58.980 1.790 59.140 2.685 ;
      RECT 59.950 1.790 60.110 2.685 ;
      RECT 60.830 1.790 60.990 3.350 ;
      RECT 61.800 1.790 61.960 2.685 ;
      RECT 62.680 1.790 62.840 3.350 ;
      RECT 63.650 1.790 63.810 2.685 ;
      RECT 64.530 1.790 64.690 2.020 ;
      RECT 65.500 1.790 65.660 2.685 ;
      RECT 66.380 1.790 66.540 3.350 ;
      RECT 67.350 1.790 67.510 2.685 ;
      RECT 68.230 1.790 68.390 3.350 ;
      RECT 69.200 1.790 69.360 2.685 ;
      RECT 70.080 1.790 70.240 2.685 ;
      RECT 34.645 1.915 34.935 2.125 ;
      RECT 35.305 1.915 35.595 2.125 ;
      RECT 36.185 1.915 36.475 2.125 ;
      RECT 37.065 1.915 37.355 2.125 ;
      RECT 37.975 1.915 38.265 2.125 ;
      RECT 39.735 1.915 40.025 2.125 ;
      RECT 40.645 1.915 40.935 2.125 ;
      RECT 42.405 1.915 42.695 2.125 ;
      RECT 43.315 1.915 43.605 2.125 ;
      RECT 45.075 1.915 45.365 2.125 ;
      RECT 45.985 1.915 46.275 2.125 ;
      RECT 47.745 1.915 48.035 2.125 ;
      RECT 48.655 1.915 48.945 2.125 ;
      RECT 49.535 1.915 49.825 2.125 ;
      RECT 50.415 1.915 50.705 2.125 ;
      RECT 51.075 1.915 51.365 2.125 ;
      RECT 64.465 2.020 64.755 2.230 ;
      RECT 34.660 2.125 34.920 5.125 ;
      RECT 35.370 2.125 35.530 3.465 ;
      RECT 36.250 2.125 36.410 3.020 ;
      RECT 37.130 2.125 37.290 3.020 ;
      RECT 38.040 2.125 38.200 3.020 ;
      RECT 39.800 2.125 39.960 3.020 ;
      RECT 40.710 2.125 40.870 3.020 ;
      RECT 42.470 2.125 42.630 3.020 ;
      RECT 43.380 2.125 43.540 3.020 ;
      RECT 45.140 2.125 45.300 3.020 ;
      RECT 46.050 2.125 46.210 3.020 ;
      RECT 47.810 2.125 47.970 3.020 ;
      RECT 48.720 2.125 48.880 3.465 ;
      RECT 49.600 2.125 49.760 3.020 ;
      RECT 50.480 2.125 50.640 3.020 ;
      RECT 51.090 2.125 51.350 5.125 ;
      RECT 64.530 2.230 64.690 3.790 ;
      RECT 41.525 2.580 41.815 2.790 ;
      RECT 44.195 2.580 44.485 2.790 ;
      RECT 58.035 2.685 58.325 2.895 ;
      RECT 58.915 2.685 59.205 2.895 ;
      RECT 59.885 2.685 60.175 2.895 ;
      RECT 61.735 2.685 62.025 2.895 ;
      RECT 63.585 2.685 63.875 2.895 ;
      RECT 65.435 2.685 65.725 2.895 ;
      RECT 67.285 2.685 67.575 2.895 ;
      RECT 69.135 2.685 69.425 2.895 ;
      RECT 70.015 2.685 70.305 2.895 ;
      RECT 41.590 2.790 41.750 3.020 ;
      RECT 44.260 2.790 44.420 3.020 ;
      RECT 58.100 2.895 58.260 4.025 ;
      RECT 58.980 2.895 59.140 3.790 ;
      RECT 59.950 2.895 60.110 3.790 ;
      RECT 61.800 2.895 61.960 3.790 ;
      RECT 63.650 2.895 63.810 3.790 ;
      RECT 65.500 2.895 65.660 3.790 ;
      RECT 67.350 2.895 67.510 3.790 ;
      RECT 69.200 2.895 69.360 4.025 ;
      RECT 70.080 2.895 70.240 3.790 ;
      RECT 35.530 3.255 36.680 3.465 ;
      RECT 48.880 3.255 50.030 3.465 ;
      RECT 38.700 3.280 39.300 3.440 ;
      RECT 41.370 3.280 41.970 3.440 ;
      RECT 44.040 3.280 44.640 3.440 ;
      RECT 46.710 3.280 47.310 3.440 ;
      RECT 60.765 3.350 61.055 3.560 ;
      RECT 62.615 3.350 62.905 3.560 ;
      RECT 66.315 3.350 66.605 3.560 ;
      RECT 68.165 3.350 68.455 3.560 ;
      RECT 38.895 3.440 39.105 3.890 ;
      RECT 41.565 3.440 41.775 4.490 ;
      RECT 44.235 3.440 44.445 4.490 ;
      RECT 46.905 3.440 47.115 3.890 ;
      RECT 60.830 3.560 60.990 3.790 ;
      RECT 62.680 3.560 62.840 3.790 ;
      RECT 66.380 3.560 66.540 3.790 ;
      RECT 68.230 3.560 68.390 3.790 ;
      RECT 38.855 3.890 39.145 4.100 ;
      RECT 46.865 3.890 47.155 4.100 ;
      RECT 58.100 4.025 58.970 4.235 ;
      RECT 69.200 4.025 70.070 4.235 ;
      RECT 60.170 4.050 60.770 4.210 ;
      RECT 62.020 4.050 62.620 4.210 ;
      RECT 63.870 4.050 64.470 4.210 ;
      RECT 65.720 4.050 66.320 4.210 ;
      RECT 67.570 4.050 68.170 4.210 ;
      RECT 38.895 4.100 39.105 4.700 ;
      RECT 46.905 4.100 47.115 4.700 ;
      RECT 60.365 4.210 60.575 4.660 ;
      RECT 62.215 4.210 62.425 4.660 ;
      RECT 64.065 4.210 64.275 4.660 ;
      RECT 65.915 4.210 66.125 4.660 ;
      RECT 67.765 4.210 67.975 4.660 ;
      RECT 3.250 4.380 5.210 4.680 ;
      RECT 6.250 4.380 8.210 4.680 ;
      RECT 9.250 4.380 11.210 4.680 ;
      RECT 12.250 4.380 14.210 4.680 ;
      RECT 15.250 4.380 17.210 4.680 ;
      RECT 18.250 4.380 20.210 4.680 ;
      RECT 21.250 4.380 23.210 4.680 ;
      RECT 24.250 4.380 26.210 4.680 ;
      RECT 41.525 4.490 41.815 4.700 ;
      RECT 44.195 4.490 44.485 4.700 ;
      RECT 60.325 4.660 60.615 4.870 ;
      RECT 62.175 4.660 62.465 4.870 ;
      RECT 64.025 4.660 64.315 4.870 ;
      RECT 65.875 4.660 66.165 4.870 ;
      RECT 67.725 4.660 68.015 4.870 ;
      RECT 34.595 5.125 51.415 5.385 ;
      RECT 56.870 5.185 70.630 6.075 ;
      RECT 56.950 6.075 70.630 6.125 ;
      RECT 76.970 8.840 77.670 9.460 ;
      RECT 131.930 8.840 132.630 9.460 ;
      RECT 3.250 12.940 5.210 13.240 ;
      RECT 6.250 12.940 8.210 13.240 ;
      RECT 9.250 12.940 11.210 13.240 ;
      RECT 12.250 12.940 14.210 13.240 ;
      RECT 15.250 12.940 17.210 13.240 ;
      RECT 18.250 12.940 20.210 13.240 ;
      RECT 21.250 12.940 23.210 13.240 ;
      RECT 24.250 12.940 26.210 13.240 ;
    LAYER Metal2 ;
      RECT 35.120 1.175 50.890 1.255 ;
      RECT 35.120 1.255 35.300 1.455 ;
      RECT 35.800 1.255 50.890 1.455 ;
      RECT 35.120 1.455 50.890 1.540 ;
      RECT 34.490 1.840 51.520 2.205 ;
      RECT 57.850 1.945 70.490 2.025 ;
      RECT 57.850 2.025 58.030 2.225 ;
      RECT 58.530 2.025 70.490 2.225 ;
      RECT 57.850 2.225 70.490 2.310 ;
      RECT 3.980 2.380 4.480 4.430 ;
      RECT 6.980 2.380 7.480 4.430 ;
      RECT 21.980 2.380 22.480 4.430 ;
      RECT 24.980 2.380 25.480 4.430 ;
      RECT 35.120 2.500 50.890 2.585 ;
      RECT 35.120 2.585 50.210 2.785 ;
      RECT 50.710 2.585 50.890 2.870 ;
      RECT 56.790 2.610 71.550 2.975 ;
      RECT 35.120 2.785 50.710 2.870 ;
      RECT 9.980 3.080 12.980 3.580 ;
      RECT 12.980 3.080 13.480 4.430 ;
      RECT 15.980 3.080 18.980 3.580 ;
      RECT 18.980 3.080 19.480 4.430 ;
      RECT 57.850 3.270 70.490 3.355 ;
      RECT 57.850 3.355 69.810 3.555 ;
      RECT 70.310 3.355 70.490 3.640 ;
      RECT 57.850 3.555 70.310 3.640 ;
      RECT 9.980 3.580 10.480 4.430 ;
      RECT 15.980 3.580 16.480 4.430 ;
      RECT 35.150 3.845 50.860 3.895 ;
      RECT 35.150 3.895 35.300 4.095 ;
      RECT 35.800 3.895 50.860 4.095 ;
      RECT 35.150 4.095 50.860 4.145 ;
      RECT 3.470 4.430 4.990 4.630 ;
      RECT 6.470 4.430 7.990 4.630 ;
      RECT 9.470 4.430 10.990 4.630 ;
      RECT 12.470 4.430 13.990 4.630 ;
      RECT 15.470 4.430 16.990 4.630 ;
      RECT 18.470 4.430 19.990 4.630 ;
      RECT 21.470 4.430 22.990 4.630 ;
      RECT 24.470 4.430 25.990 4.630 ;
      RECT 35.150 4.445 50.860 4.495 ;
      RECT 35.150 4.495 50.210 4.695 ;
      RECT 50.710 4.495 50.860 4.745 ;
      RECT 57.880 4.615 70.460 4.915 ;
      RECT 3.980 4.630 4.480 4.780 ;
      RECT 6.980 4.630 7.480 4.780 ;
      RECT 9.980 4.630 10.480 4.780 ;
      RECT 12.980 4.630 13.480 4.780 ;
      RECT 15.980 4.630 16.480 4.780 ;
      RECT 18.980 4.630 19.480 4.780 ;
      RECT 21.980 4.630 22.480 4.780 ;
      RECT 24.980 4.630 25.480 4.780 ;
      RECT 35.150 4.695 50.710 4.745 ;
      RECT 76.970 8.845 77.670 9.455 ;
      RECT 131.930 8.845 132.630 9.455 ;
      RECT 3.980 12.840 4.480 14.040 ;
      RECT 9.980 12.840 10.480 14.540 ;
      RECT 12.980 12.840 13.480 14.040 ;
      RECT 15.980 12.840 16.480 14.540 ;
      RECT 18.980 12.840 19.480 14.040 ;
      RECT 24.980 12.840 25.480 14.540 ;
      RECT 3.470 12.990 3.980 13.190 ;
      RECT 4.480 12.990 4.990 13.190 ;
      RECT 6.470 12.990 7.990 13.190 ;
      RECT 9.470 12.990 9.980 13.190 ;
      RECT 10.480 12.990 10.990 13.190 ;
      RECT 12.470 12.990 12.980 13.190 ;
      RECT 13.480 12.990 13.990 13.190 ;
      RECT 15.470 12.990 15.980 13.190 ;
      RECT 16.480 12.990 16.990 13.190 ;
      RECT 18.470 12.990 18.980 13.190 ;
      RECT 19.480 12.990 19.990 13.190 ;
      RECT 21.470 12.990 22.990 13.190 ;
      RECT 24.470 12.990 24.980 13.190 ;
      RECT 25.480 12.990 25.990 13.190 ;
      RECT 3.980 14.040 9.980 14.540 ;
      RECT 12.980 14.040 15.980 14.540 ;
      RECT 18.980 14.040 24.980 14.540 ;
    LAYER Metal3 ;
      RECT 58.180 1.975 58.480 4.915 ;
      RECT 69.860 1.975 70.160 4.915 ;
      RECT 76.970 8.845 77.670 9.455 ;
      RECT 80.170 8.845 80.870 9.455 ;
      RECT 126.930 8.845 127.630 9.455 ;
      RECT 131.930 8.845 132.630 9.455 ;
      RECT 93.530 10.245 94.230 10.300 ;
      RECT 113.570 10.245 114.270 10.855 ;
      RECT 93.530 10.300 93.630 10.800 ;
      RECT 94.130 10.300 113.570 10.800 ;
      RECT 93.530 10.800 94.230 10.855 ;
      RECT 86.850 11.445 87.550 11.500 ;
      RECT 100.210 11.445 100.910 11.500 ;
      RECT 106.890 11.445 107.590 11.500 ;
      RECT 120.250 11.445 120.950 12.055 ;
      RECT 86.850 11.500 86.950 12.000 ;
      RECT 87.450 11.500 120.250 12.000 ;
      RECT 86.850 12.000 87.550 12.055 ;
      RECT 100.210 12.000 100.910 12.055 ;
      RECT 106.890 12.000 107.590 12.055 ;
      RECT 6.980 12.840 7.480 12.990 ;
      RECT 21.980 12.840 22.480 12.990 ;
      RECT 6.880 12.990 7.580 13.190 ;
      RECT 21.880 12.990 22.580 13.190 ;
      RECT 6.980 13.190 7.480 14.040 ;
      RECT 21.980 13.190 22.480 14.540 ;
      RECT 6.980 14.040 21.980 14.540 ;
    LAYER Metal4 ;
      RECT 76.970 8.845 77.670 8.900 ;
      RECT 80.170 8.845 80.870 8.900 ;
      RECT 81.970 8.845 82.670 9.455 ;
      RECT 126.930 8.845 127.630 8.900 ;
      RECT 128.730 8.845 129.430 8.900 ;
      RECT 131.930 8.845 132.630 9.455 ;
      RECT 76.970 8.900 81.970 9.400 ;
      RECT 126.930 8.900 131.930 9.400 ;
      RECT 76.970 9.400 77.670 9.455 ;
      RECT 80.170 9.400 80.870 9.455 ;
      RECT 126.930 9.400 127.630 9.455 ;
      RECT 128.730 9.400 129.430 9.455 ;
      RECT 93.530 10.245 94.230 10.855 ;
      RECT 113.570 10.245 114.270 10.855 ;
      RECT 86.850 11.445 87.550 12.055 ;
      RECT 100.210 11.445 100.910 12.055 ;
      RECT 106.890 11.445 107.590 12.055 ;
      RECT 120.250 11.445 120.950 12.055 ;
      RECT 95.330 12.645 96.030 12.700 ;
      RECT 115.370 12.645 116.070 13.255 ;
      RECT 95.330 12.700 95.430 13.200 ;
      RECT 95.930 12.700 115.370 13.200 ;
      RECT 95.330 13.200 96.030 13.255 ;
      RECT 88.650 13.845 89.350 13.900 ;
      RECT 102.010 13.845 102.710 13.900 ;
      RECT 108.690 13.845 109.390 13.900 ;
      RECT 122.050 13.845 122.750 14.455 ;
      RECT 88.650 13.900 88.750 14.400 ;
      RECT 89.250 13.900 122.050 14.400 ;
      RECT 88.650 14.400 89.350 14.455 ;
      RECT 102.010 14.400 102.710 14.455 ;
      RECT 108.690 14.400 109.390 14.455 ;
    LAYER Metal5 ;
      RECT 78.320 2.430 84.520 8.630 ;
      RECT 85.000 2.430 91.200 8.630 ;
      RECT 91.680 2.430 97.880 8.630 ;
      RECT 98.360 2.430 104.560 8.630 ;
      RECT 105.040 2.430 111.240 8.630 ;
      RECT 111.720 2.430 117.920 8.630 ;
      RECT 118.400 2.430 124.600 8.630 ;
      RECT 125.080 2.430 131.280 8.630 ;
      RECT 81.970 8.630 82.670 9.455 ;
      RECT 88.650 8.630 89.350 14.455 ;
      RECT 95.330 8.630 96.030 13.255 ;
      RECT 102.010 8.630 102.710 14.455 ;
      RECT 108.690 8.630 109.390 14.455 ;
      RECT 115.370 8.630 116.070 13.255 ;
      RECT 122.050 8.630 122.750 14.455 ;
      RECT 128.730 8.630 129.430 9.455 ;
      RECT 80.170 8.840 80.870 9.460 ;
      RECT 126.930 8.840 127.630 9.460 ;
      RECT 93.530 10.240 94.230 10.860 ;
      RECT 113.570 10.240 114.270 10.860 ;
      RECT 86.850 11.440 87.550 12.060 ;
      RECT 100.210 11.440 100.910 12.060 ;
      RECT 106.890 11.440 107.590 12.060 ;
      RECT 120.250 11.440 120.950 12.060 ;
    LAYER TopMetal1 ;
      RECT 78.900 3.010 83.940 9.150 ;
      RECT 85.580 3.010 90.620 11.750 ;
      RECT 92.260 3.010 97.300 10.550 ;
      RECT 98.940 3.010 103.980 11.750 ;
      RECT 105.620 3.010 110.660 11.750 ;
      RECT 112.300 3.010 117.340 10.550 ;
      RECT 118.980 3.010 124.020 11.750 ;
      RECT 125.660 3.010 130.700 9.150 ;
      RECT 79.700 9.150 81.340 9.970 ;
      RECT 126.460 9.150 128.100 9.970 ;
      RECT 93.060 10.550 94.700 11.370 ;
      RECT 113.100 10.550 114.740 11.370 ;
      RECT 86.380 11.750 88.020 12.570 ;
      RECT 99.740 11.750 101.380 12.570 ;
      RECT 106.420 11.750 108.060 12.570 ;
      RECT 119.780 11.750 121.420 12.570 ;
  END
END matched_block

END LIBRARY
