VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tia
  CLASS BLOCK ;
  ORIGIN 30.240 0.195 ;
  FOREIGN tia -30.240 -0.195 ;
  SIZE 59.085 BY 87.470 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -10.750 57.845 -10.250 58.345 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.750 58.145 -7.250 58.645 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.250 69.115 10.750 69.615 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.250 70.785 7.750 71.285 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT -0.800 85.385 0.800 86.985 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT -0.800 62.775 0.800 64.375 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT -30.240 -0.195 28.845 87.275 ;
    LAYER Metal2 ;
      RECT -30.240 -0.195 28.845 87.275 ;
    LAYER Metal3 ;
      RECT 17.070 1.425 17.770 2.035 ;
      RECT 8.420 1.530 8.820 34.635 ;
      RECT 10.420 1.935 10.820 24.270 ;
      RECT 20.770 2.925 21.470 3.535 ;
      RECT 14.420 3.030 14.820 6.085 ;
      RECT 11.420 4.435 11.820 29.410 ;
      RECT 13.520 9.100 13.720 9.250 ;
      RECT 27.210 9.145 27.910 9.755 ;
      RECT 13.420 9.250 13.820 9.850 ;
      RECT 27.310 9.755 27.810 76.615 ;
      RECT 12.420 12.780 12.820 31.460 ;
      RECT 9.420 25.535 9.820 31.555 ;
      RECT 9.270 31.555 9.970 32.165 ;
      RECT 9.420 32.165 9.820 32.260 ;
      RECT -0.760 37.795 0.760 37.995 ;
      RECT -13.350 42.910 -12.650 43.520 ;
      RECT -11.750 42.910 -11.050 43.520 ;
      RECT -7.550 42.910 -6.850 43.520 ;
      RECT -3.350 42.910 -2.650 43.520 ;
      RECT 0.850 42.910 1.550 43.520 ;
      RECT 5.050 42.910 5.750 43.520 ;
      RECT 9.250 42.910 9.950 43.520 ;
      RECT 12.650 42.910 13.350 43.520 ;
      RECT -7.450 43.520 -6.950 45.565 ;
      RECT -3.250 43.520 -2.750 44.310 ;
      RECT 0.950 43.520 1.450 44.865 ;
      RECT 5.150 43.520 5.650 46.065 ;
      RECT -3.350 44.310 -2.650 44.365 ;
      RECT 2.650 44.310 3.350 44.920 ;
      RECT -3.350 44.365 -2.650 44.920 ;
      RECT -2.650 44.365 0.950 44.865 ;
      RECT -10.850 45.510 -10.150 45.565 ;
      RECT 10.150 45.510 10.850 46.120 ;
      RECT -10.850 45.565 -10.150 46.120 ;
      RECT -10.150 45.565 5.150 46.065 ;
      RECT -10.600 48.465 -10.400 48.565 ;
      RECT -7.600 48.465 -7.400 48.565 ;
      RECT 7.400 48.465 7.600 48.565 ;
      RECT 10.400 48.465 10.600 48.565 ;
      RECT -10.750 48.565 -10.250 57.845 ;
      RECT -7.750 48.565 -7.250 58.145 ;
      RECT 7.250 48.565 7.750 70.785 ;
      RECT 10.250 48.565 10.750 69.115 ;
      RECT -10.750 58.345 -10.250 67.275 ;
      RECT -7.750 58.645 -7.250 67.875 ;
      RECT -0.350 63.270 0.350 63.880 ;
      RECT -0.250 63.880 0.250 69.895 ;
      RECT -10.850 67.275 -10.150 67.475 ;
      RECT -10.750 67.475 -10.250 67.625 ;
      RECT -7.850 67.875 -7.150 68.075 ;
      RECT -7.750 68.075 -7.250 68.225 ;
      RECT 10.150 69.265 10.250 69.465 ;
      RECT 10.750 69.265 10.850 69.465 ;
      RECT 10.250 69.615 10.750 81.495 ;
      RECT -0.350 69.895 0.350 70.505 ;
      RECT 7.150 70.935 7.250 71.135 ;
      RECT 7.750 70.935 7.850 71.135 ;
      RECT 7.250 71.285 7.750 79.865 ;
      RECT 27.210 76.615 27.910 77.225 ;
      RECT -22.660 76.770 -22.360 83.735 ;
      RECT 22.360 76.770 22.660 83.735 ;
      RECT -0.350 78.245 0.350 78.855 ;
      RECT -0.250 78.855 0.250 85.880 ;
      RECT 7.150 79.865 7.850 80.475 ;
      RECT 10.150 81.495 10.850 82.105 ;
      RECT -0.350 85.880 0.350 86.490 ;
      RECT -0.250 86.490 0.250 86.685 ;
    LAYER Metal4 ;
      RECT 17.070 1.425 17.770 2.035 ;
      RECT 8.370 1.480 17.070 1.980 ;
      RECT 20.770 2.925 21.470 3.535 ;
      RECT 14.370 2.980 20.770 3.480 ;
      RECT 13.520 9.100 13.720 9.200 ;
      RECT 27.210 9.145 27.910 9.755 ;
      RECT 13.370 9.200 27.210 9.700 ;
      RECT 13.520 9.700 13.720 9.800 ;
      RECT 9.270 31.555 9.970 32.165 ;
      RECT 8.120 33.735 25.060 34.735 ;
      RECT 24.060 34.735 25.060 63.075 ;
      RECT -0.500 37.395 24.060 38.395 ;
      RECT -0.760 37.795 -0.500 37.995 ;
      RECT -13.350 42.910 -12.650 42.965 ;
      RECT -11.750 42.910 -11.050 42.965 ;
      RECT -9.950 42.910 -9.250 43.520 ;
      RECT -7.550 42.910 -6.850 43.520 ;
      RECT -5.750 42.910 -5.050 43.520 ;
      RECT -3.350 42.910 -2.650 43.520 ;
      RECT -1.550 42.910 -0.850 43.520 ;
      RECT 0.850 42.910 1.550 43.520 ;
      RECT 2.650 42.910 3.350 43.520 ;
      RECT 5.050 42.910 5.750 43.520 ;
      RECT 6.850 42.910 7.550 43.520 ;
      RECT 9.250 42.910 9.950 42.965 ;
      RECT 11.050 42.910 11.750 42.965 ;
      RECT 12.650 42.910 13.350 43.520 ;
      RECT -13.350 42.965 -9.950 43.465 ;
      RECT 9.250 42.965 12.650 43.465 ;
      RECT -13.350 43.465 -12.650 43.520 ;
      RECT -11.750 43.465 -11.050 43.520 ;
      RECT 9.250 43.465 9.950 43.520 ;
      RECT 11.050 43.465 11.750 43.520 ;
      RECT -5.650 43.520 -5.150 45.565 ;
      RECT -1.450 43.520 -0.950 44.365 ;
      RECT 2.750 43.520 3.250 44.310 ;
      RECT 6.950 43.520 7.450 45.565 ;
      RECT 2.650 44.310 3.350 44.920 ;
      RECT -1.450 44.365 2.650 44.865 ;
      RECT 10.150 45.510 10.850 46.120 ;
      RECT -5.650 45.565 10.150 46.065 ;
      RECT 0.800 63.075 25.060 64.075 ;
      RECT -0.350 85.880 0.350 86.490 ;
    LAYER Metal5 ;
      RECT 9.120 31.360 26.560 32.360 ;
      RECT 25.560 32.360 26.560 85.685 ;
      RECT -12.000 39.695 -9.000 42.695 ;
      RECT -7.800 39.695 -4.800 42.695 ;
      RECT -3.600 39.695 -0.600 42.695 ;
      RECT 0.600 39.695 3.600 42.695 ;
      RECT 4.800 39.695 7.800 42.695 ;
      RECT 9.000 39.695 12.000 42.695 ;
      RECT -9.950 42.695 -9.250 43.520 ;
      RECT -5.750 42.695 -5.050 43.520 ;
      RECT -1.550 42.695 -0.850 43.520 ;
      RECT 2.650 42.695 3.350 43.520 ;
      RECT 6.850 42.695 7.550 43.520 ;
      RECT 11.050 42.695 11.750 43.520 ;
      RECT -11.750 42.905 -11.050 43.525 ;
      RECT -7.550 42.905 -6.850 43.525 ;
      RECT -3.350 42.905 -2.650 43.525 ;
      RECT 0.850 42.905 1.550 43.525 ;
      RECT 5.050 42.905 5.750 43.525 ;
      RECT 9.250 42.905 9.950 43.525 ;
      RECT 0.800 85.685 26.560 86.685 ;
    LAYER TopMetal1 ;
      RECT -12.220 40.565 -10.580 44.035 ;
      RECT -10.580 40.565 -9.870 43.215 ;
      RECT -8.020 40.565 -6.380 44.035 ;
      RECT -6.380 40.565 -5.670 43.215 ;
      RECT -3.820 40.565 -2.180 44.035 ;
      RECT -2.180 40.565 -1.470 43.215 ;
      RECT 0.380 40.565 2.020 44.035 ;
      RECT 2.020 40.565 2.730 43.215 ;
      RECT 4.580 40.565 6.220 44.035 ;
      RECT 6.220 40.565 6.930 43.215 ;
      RECT 8.780 40.565 10.420 44.035 ;
      RECT 10.420 40.565 11.130 43.215 ;
  END
END tia

END LIBRARY
