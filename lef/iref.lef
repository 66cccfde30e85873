# made by python3 -m floorbias.lef build/gds/iref.gds build/lef/iref.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO iref
  CLASS BLOCK ;
  FOREIGN iref -1.620 -11.295 ;
  ORIGIN 1.620 11.295 ;
  SIZE 431.510 BY 51.055 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 17.810 39.220 296.410 39.520 ;
      LAYER Metal3 ;
        RECT 17.660 19.150 18.810 19.550 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -1.570 -11.265 429.860 -10.965 ;
    END
  END VSS
  PIN IOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 17.660 14.150 18.810 14.550 ;
    END
  END IOUT
  PIN IBN1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 17.660 15.150 18.810 15.550 ;
    END
  END IBN1
  PIN IBP0
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 17.660 20.150 18.810 20.550 ;
    END
  END IBP0
  PIN IBP1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 17.660 21.150 18.810 21.550 ;
    END
  END IBP1
  OBS
    LAYER Metal1 ;
      RECT -1.570 -10.965 -1.270 12.050 ;
      RECT 2.000 -10.965 355.220 -9.565 ;
      RECT 384.650 -10.965 385.150 10.005 ;
      RECT 396.530 -10.965 397.030 9.705 ;
      RECT 400.500 -10.965 421.560 -9.965 ;
      RECT 429.560 -10.965 429.860 12.050 ;
      RECT 400.500 -9.965 422.560 -9.565 ;
      RECT 385.970 -9.785 387.790 -9.485 ;
      RECT 388.610 -9.785 390.430 -9.485 ;
      RECT 391.250 -9.785 393.070 -9.485 ;
      RECT 393.890 -9.785 395.710 -9.485 ;
      RECT 2.070 -9.565 2.230 -8.780 ;
      RECT 400.570 -9.565 400.730 0.615 ;
      RECT 421.330 -9.565 421.490 0.615 ;
      RECT 421.960 -9.565 422.560 1.285 ;
      RECT 12.450 -9.345 12.610 -8.780 ;
      RECT 22.830 -9.345 22.990 -8.780 ;
      RECT 33.210 -9.345 33.370 -8.780 ;
      RECT 43.590 -9.345 43.750 -8.780 ;
      RECT 53.970 -9.345 54.130 -8.780 ;
      RECT 64.350 -9.345 64.510 -8.780 ;
      RECT 74.730 -9.345 74.890 -8.780 ;
      RECT 85.110 -9.345 85.270 -8.780 ;
      RECT 95.490 -9.345 95.650 -8.780 ;
      RECT 105.870 -9.345 106.030 -8.780 ;
      RECT 116.250 -9.345 116.410 -8.780 ;
      RECT 126.630 -9.345 126.790 -8.780 ;
      RECT 137.010 -9.345 137.170 -8.780 ;
      RECT 147.390 -9.345 147.550 -8.780 ;
      RECT 157.770 -9.345 157.930 -8.780 ;
      RECT 168.150 -9.345 168.310 -8.780 ;
      RECT 178.530 -9.345 178.690 -8.780 ;
      RECT 188.910 -9.345 189.070 -8.780 ;
      RECT 199.290 -9.345 199.450 -8.780 ;
      RECT 209.670 -9.345 209.830 -8.780 ;
      RECT 220.050 -9.345 220.210 -8.780 ;
      RECT 230.430 -9.345 230.590 -8.780 ;
      RECT 240.810 -9.345 240.970 -8.780 ;
      RECT 251.190 -9.345 251.350 -8.780 ;
      RECT 261.570 -9.345 261.730 -8.780 ;
      RECT 271.950 -9.345 272.110 -8.780 ;
      RECT 282.330 -9.345 282.490 -8.780 ;
      RECT 292.710 -9.345 292.870 -8.780 ;
      RECT 303.090 -9.345 303.250 -8.780 ;
      RECT 313.470 -9.345 313.630 -8.780 ;
      RECT 323.850 -9.345 324.010 -8.780 ;
      RECT 334.230 -9.345 334.390 -8.780 ;
      RECT 344.610 -9.345 344.770 -8.780 ;
      RECT 410.950 -9.345 411.110 1.285 ;
      RECT 354.990 -9.040 355.150 -8.110 ;
      RECT 2.410 -8.690 12.270 -8.330 ;
      RECT 12.790 -8.690 22.650 -8.330 ;
      RECT 23.170 -8.690 33.030 -8.330 ;
      RECT 33.550 -8.690 43.410 -8.330 ;
      RECT 43.930 -8.690 53.790 -8.330 ;
      RECT 54.310 -8.690 64.170 -8.330 ;
      RECT 64.690 -8.690 74.550 -8.330 ;
      RECT 75.070 -8.690 84.930 -8.330 ;
      RECT 85.450 -8.690 95.310 -8.330 ;
      RECT 95.830 -8.690 105.690 -8.330 ;
      RECT 106.210 -8.690 116.070 -8.330 ;
      RECT 116.590 -8.690 126.450 -8.330 ;
      RECT 126.970 -8.690 136.830 -8.330 ;
      RECT 137.350 -8.690 147.210 -8.330 ;
      RECT 147.730 -8.690 157.590 -8.330 ;
      RECT 158.110 -8.690 167.970 -8.330 ;
      RECT 168.490 -8.690 178.350 -8.330 ;
      RECT 178.870 -8.690 188.730 -8.330 ;
      RECT 189.250 -8.690 199.110 -8.330 ;
      RECT 199.630 -8.690 209.490 -8.330 ;
      RECT 210.010 -8.690 219.870 -8.330 ;
      RECT 220.390 -8.690 230.250 -8.330 ;
      RECT 230.770 -8.690 240.630 -8.330 ;
      RECT 241.150 -8.690 251.010 -8.330 ;
      RECT 251.530 -8.690 261.390 -8.330 ;
      RECT 261.910 -8.690 271.770 -8.330 ;
      RECT 272.290 -8.690 282.150 -8.330 ;
      RECT 282.670 -8.690 292.530 -8.330 ;
      RECT 293.050 -8.690 302.910 -8.330 ;
      RECT 303.430 -8.690 313.290 -8.330 ;
      RECT 313.810 -8.690 323.670 -8.330 ;
      RECT 324.190 -8.690 334.050 -8.330 ;
      RECT 334.570 -8.690 344.430 -8.330 ;
      RECT 344.950 -8.690 354.810 -8.330 ;
      RECT 2.000 -8.110 365.600 -7.710 ;
      RECT 2.070 -7.710 2.230 -6.925 ;
      RECT 12.450 -7.490 12.610 -6.925 ;
      RECT 22.830 -7.490 22.990 -6.925 ;
      RECT 33.210 -7.490 33.370 -6.925 ;
      RECT 43.590 -7.490 43.750 -6.925 ;
      RECT 53.970 -7.490 54.130 -6.925 ;
      RECT 64.350 -7.490 64.510 -6.925 ;
      RECT 74.730 -7.490 74.890 -6.925 ;
      RECT 85.110 -7.490 85.270 -6.925 ;
      RECT 95.490 -7.490 95.650 -6.925 ;
      RECT 105.870 -7.490 106.030 -6.925 ;
      RECT 116.250 -7.490 116.410 -6.925 ;
      RECT 126.630 -7.490 126.790 -6.925 ;
      RECT 137.010 -7.490 137.170 -6.925 ;
      RECT 147.390 -7.490 147.550 -6.925 ;
      RECT 157.770 -7.490 157.930 -6.925 ;
      RECT 168.150 -7.490 168.310 -6.925 ;
      RECT 178.530 -7.490 178.690 -6.925 ;
      RECT 188.910 -7.490 189.070 -6.925 ;
      RECT 199.290 -7.490 199.450 -6.925 ;
      RECT 209.670 -7.490 209.830 -6.925 ;
      RECT 220.050 -7.490 220.210 -6.925 ;
      RECT 230.430 -7.490 230.590 -6.925 ;
      RECT 240.810 -7.490 240.970 -6.925 ;
      RECT 251.190 -7.490 251.350 -6.925 ;
      RECT 261.570 -7.490 261.730 -6.925 ;
      RECT 271.950 -7.490 272.110 -6.925 ;
      RECT 282.330 -7.490 282.490 -6.925 ;
      RECT 292.710 -7.490 292.870 -6.925 ;
      RECT 303.090 -7.490 303.250 -6.925 ;
      RECT 313.470 -7.490 313.630 -6.925 ;
      RECT 323.850 -7.490 324.010 -6.925 ;
      RECT 334.230 -7.490 334.390 -6.925 ;
      RECT 344.610 -7.490 344.770 -6.925 ;
      RECT 354.990 -7.490 355.150 -6.925 ;
      RECT 365.370 -7.185 365.530 -6.255 ;
      RECT 2.410 -6.835 12.270 -6.475 ;
      RECT 12.790 -6.835 22.650 -6.475 ;
      RECT 23.170 -6.835 33.030 -6.475 ;
      RECT 33.550 -6.835 43.410 -6.475 ;
      RECT 43.930 -6.835 53.790 -6.475 ;
      RECT 54.310 -6.835 64.170 -6.475 ;
      RECT 64.690 -6.835 74.550 -6.475 ;
      RECT 75.070 -6.835 84.930 -6.475 ;
      RECT 85.450 -6.835 95.310 -6.475 ;
      RECT 95.830 -6.835 105.690 -6.475 ;
      RECT 106.210 -6.835 116.070 -6.475 ;
      RECT 116.590 -6.835 126.450 -6.475 ;
      RECT 126.970 -6.835 136.830 -6.475 ;
      RECT 137.350 -6.835 147.210 -6.475 ;
      RECT 147.730 -6.835 157.590 -6.475 ;
      RECT 158.110 -6.835 167.970 -6.475 ;
      RECT 168.490 -6.835 178.350 -6.475 ;
      RECT 178.870 -6.835 188.730 -6.475 ;
      RECT 189.250 -6.835 199.110 -6.475 ;
      RECT 199.630 -6.835 209.490 -6.475 ;
      RECT 210.010 -6.835 219.870 -6.475 ;
      RECT 220.390 -6.835 230.250 -6.475 ;
      RECT 230.770 -6.835 240.630 -6.475 ;
      RECT 241.150 -6.835 251.010 -6.475 ;
      RECT 251.530 -6.835 261.390 -6.475 ;
      RECT 261.910 -6.835 271.770 -6.475 ;
      RECT 272.290 -6.835 282.150 -6.475 ;
      RECT 282.670 -6.835 292.530 -6.475 ;
      RECT 293.050 -6.835 302.910 -6.475 ;
      RECT 303.430 -6.835 313.290 -6.475 ;
      RECT 313.810 -6.835 323.670 -6.475 ;
      RECT 324.190 -6.835 334.050 -6.475 ;
      RECT 334.570 -6.835 344.430 -6.475 ;
      RECT 344.950 -6.835 354.810 -6.475 ;
      RECT 355.330 -6.835 365.190 -6.475 ;
      RECT 2.000 -6.255 365.600 -5.855 ;
      RECT 2.070 -5.855 2.230 -5.070 ;
      RECT 12.450 -5.635 12.610 -5.070 ;
      RECT 22.830 -5.635 22.990 -5.070 ;
      RECT 33.210 -5.635 33.370 -5.070 ;
      RECT 43.590 -5.635 43.750 -5.070 ;
      RECT 53.970 -5.635 54.130 -5.070 ;
      RECT 64.350 -5.635 64.510 -5.070 ;
      RECT 74.730 -5.635 74.890 -5.070 ;
      RECT 85.110 -5.635 85.270 -5.070 ;
      RECT 95.490 -5.635 95.650 -5.070 ;
      RECT 105.870 -5.635 106.030 -5.070 ;
      RECT 116.250 -5.635 116.410 -5.070 ;
      RECT 126.630 -5.635 126.790 -5.070 ;
      RECT 137.010 -5.635 137.170 -5.070 ;
      RECT 147.390 -5.635 147.550 -5.070 ;
      RECT 157.770 -5.635 157.930 -5.070 ;
      RECT 168.150 -5.635 168.310 -5.070 ;
      RECT 178.530 -5.635 178.690 -5.070 ;
      RECT 188.910 -5.635 189.070 -5.070 ;
      RECT 199.290 -5.635 199.450 -5.070 ;
      RECT 209.670 -5.635 209.830 -5.070 ;
      RECT 220.050 -5.635 220.210 -5.070 ;
      RECT 230.430 -5.635 230.590 -5.070 ;
      RECT 240.810 -5.635 240.970 -5.070 ;
      RECT 251.190 -5.635 251.350 -5.070 ;
      RECT 261.570 -5.635 261.730 -5.070 ;
      RECT 271.950 -5.635 272.110 -5.070 ;
      RECT 282.330 -5.635 282.490 -5.070 ;
      RECT 292.710 -5.635 292.870 -5.070 ;
      RECT 303.090 -5.635 303.250 -5.070 ;
      RECT 313.470 -5.635 313.630 -5.070 ;
      RECT 323.850 -5.635 324.010 -5.070 ;
      RECT 334.230 -5.635 334.390 -5.070 ;
      RECT 344.610 -5.635 344.770 -5.070 ;
      RECT 354.990 -5.635 355.150 -5.070 ;
      RECT 365.370 -5.330 365.530 -4.400 ;
      RECT 2.410 -4.980 12.270 -4.620 ;
      RECT 12.790 -4.980 22.650 -4.620 ;
      RECT 23.170 -4.980 33.030 -4.620 ;
      RECT 33.550 -4.980 43.410 -4.620 ;
      RECT 43.930 -4.980 53.790 -4.620 ;
      RECT 54.310 -4.980 64.170 -4.620 ;
      RECT 64.690 -4.980 74.550 -4.620 ;
      RECT 75.070 -4.980 84.930 -4.620 ;
      RECT 85.450 -4.980 95.310 -4.620 ;
      RECT 95.830 -4.980 105.690 -4.620 ;
      RECT 106.210 -4.980 116.070 -4.620 ;
      RECT 116.590 -4.980 126.450 -4.620 ;
      RECT 126.970 -4.980 136.830 -4.620 ;
      RECT 137.350 -4.980 147.210 -4.620 ;
      RECT 147.730 -4.980 157.590 -4.620 ;
      RECT 158.110 -4.980 167.970 -4.620 ;
      RECT 168.490 -4.980 178.350 -4.620 ;
      RECT 178.870 -4.980 188.730 -4.620 ;
      RECT 189.250 -4.980 199.110 -4.620 ;
      RECT 199.630 -4.980 209.490 -4.620 ;
      RECT 210.010 -4.980 219.870 -4.620 ;
      RECT 220.390 -4.980 230.250 -4.620 ;
      RECT 230.770 -4.980 240.630 -4.620 ;
      RECT 241.150 -4.980 251.010 -4.620 ;
      RECT 251.530 -4.980 261.390 -4.620 ;
      RECT 261.910 -4.980 271.770 -4.620 ;
      RECT 272.290 -4.980 282.150 -4.620 ;
      RECT 282.670 -4.980 292.530 -4.620 ;
      RECT 293.050 -4.980 302.910 -4.620 ;
      RECT 303.430 -4.980 313.290 -4.620 ;
      RECT 313.810 -4.980 323.670 -4.620 ;
      RECT 324.190 -4.980 334.050 -4.620 ;
      RECT 334.570 -4.980 344.430 -4.620 ;
      RECT 344.950 -4.980 354.810 -4.620 ;
      RECT 355.330 -4.980 365.190 -4.620 ;
      RECT 2.000 -4.400 365.600 -4.000 ;
      RECT 1.855 -1.945 2.145 -1.800 ;
      RECT 20.765 -1.945 21.055 -1.800 ;
      RECT 39.675 -1.945 39.965 -1.800 ;
      RECT 129.115 -1.945 129.405 -1.800 ;
      RECT 148.025 -1.945 148.315 -1.800 ;
      RECT 166.935 -1.945 167.225 -1.800 ;
      RECT 171.535 -1.945 171.825 -1.800 ;
      RECT 190.445 -1.945 190.735 -1.800 ;
      RECT 209.355 -1.945 209.645 -1.800 ;
      RECT 213.955 -1.945 214.245 -1.800 ;
      RECT 232.865 -1.945 233.155 -1.800 ;
      RECT 251.775 -1.945 252.065 -1.800 ;
      RECT 341.215 -1.945 341.505 -1.800 ;
      RECT 360.125 -1.945 360.415 -1.800 ;
      RECT 379.035 -1.945 379.325 -1.800 ;
      RECT 1.800 -1.800 2.200 -0.600 ;
      RECT 20.710 -1.800 21.110 -0.600 ;
      RECT 39.620 -1.800 40.020 -0.600 ;
      RECT 129.060 -1.800 129.460 -0.600 ;
      RECT 147.970 -1.800 148.370 -0.600 ;
      RECT 166.880 -1.800 167.280 -0.600 ;
      RECT 171.480 -1.800 171.880 -0.600 ;
      RECT 190.390 -1.800 190.790 -0.600 ;
      RECT 209.300 -1.800 209.700 -0.600 ;
      RECT 213.900 -1.800 214.300 -0.600 ;
      RECT 232.810 -1.800 233.210 -0.600 ;
      RECT 251.720 -1.800 252.120 -0.600 ;
      RECT 341.160 -1.800 341.560 -0.600 ;
      RECT 360.070 -1.800 360.470 -0.600 ;
      RECT 378.980 -1.800 379.380 -0.600 ;
      RECT 0.000 -0.600 41.820 -0.200 ;
      RECT 42.420 -0.600 84.240 -0.200 ;
      RECT 84.840 -0.600 126.660 -0.200 ;
      RECT 127.260 -0.600 169.080 -0.200 ;
      RECT 169.680 -0.600 211.500 -0.200 ;
      RECT 212.100 -0.600 253.920 -0.200 ;
      RECT 254.520 -0.600 296.340 -0.200 ;
      RECT 296.940 -0.600 338.760 -0.200 ;
      RECT 339.360 -0.600 381.180 -0.200 ;
      RECT 0.070 -0.200 0.230 10.070 ;
      RECT 10.450 -0.200 10.610 10.070 ;
      RECT 20.830 -0.200 20.990 10.070 ;
      RECT 31.210 -0.200 31.370 10.070 ;
      RECT 41.590 -0.200 41.750 10.070 ;
      RECT 42.490 -0.200 42.650 9.980 ;
      RECT 84.010 -0.200 84.170 9.980 ;
      RECT 84.910 -0.200 85.070 9.980 ;
      RECT 126.430 -0.200 126.590 9.980 ;
      RECT 127.330 -0.200 127.490 9.980 ;
      RECT 168.850 -0.200 169.010 9.980 ;
      RECT 169.750 -0.200 169.910 9.980 ;
      RECT 211.270 -0.200 211.430 9.980 ;
      RECT 212.170 -0.200 212.330 9.980 ;
      RECT 253.690 -0.200 253.850 9.980 ;
      RECT 254.590 -0.200 254.750 9.980 ;
      RECT 296.110 -0.200 296.270 9.980 ;
      RECT 297.010 -0.200 297.170 9.980 ;
      RECT 338.530 -0.200 338.690 9.980 ;
      RECT 339.430 -0.200 339.590 10.070 ;
      RECT 349.810 -0.200 349.970 10.070 ;
      RECT 360.190 -0.200 360.350 10.070 ;
      RECT 370.570 -0.200 370.730 10.070 ;
      RECT 380.950 -0.200 381.110 10.070 ;
      RECT 52.870 0.020 53.030 4.825 ;
      RECT 63.250 0.020 63.410 10.650 ;
      RECT 73.630 0.020 73.790 4.825 ;
      RECT 95.290 0.020 95.450 4.825 ;
      RECT 105.670 0.020 105.830 10.650 ;
      RECT 116.050 0.020 116.210 4.825 ;
      RECT 137.710 0.020 137.870 4.825 ;
      RECT 148.090 0.020 148.250 10.650 ;
      RECT 158.470 0.020 158.630 4.825 ;
      RECT 180.130 0.020 180.290 4.825 ;
      RECT 190.510 0.020 190.670 10.650 ;
      RECT 200.890 0.020 201.050 4.825 ;
      RECT 222.550 0.020 222.710 4.825 ;
      RECT 232.930 0.020 233.090 10.650 ;
      RECT 243.310 0.020 243.470 4.825 ;
      RECT 264.970 0.020 265.130 4.825 ;
      RECT 275.350 0.020 275.510 10.650 ;
      RECT 285.730 0.020 285.890 4.825 ;
      RECT 307.390 0.020 307.550 4.825 ;
      RECT 317.770 0.020 317.930 10.650 ;
      RECT 328.150 0.020 328.310 4.825 ;
      RECT 400.910 0.705 410.770 1.065 ;
      RECT 411.290 0.705 421.150 1.065 ;
      RECT 400.500 1.285 422.560 1.685 ;
      RECT 52.845 4.825 53.055 5.115 ;
      RECT 73.605 4.825 73.815 5.115 ;
      RECT 95.265 4.825 95.475 5.115 ;
      RECT 116.025 4.825 116.235 5.115 ;
      RECT 137.685 4.825 137.895 5.115 ;
      RECT 158.445 4.825 158.655 5.115 ;
      RECT 180.105 4.825 180.315 5.115 ;
      RECT 200.865 4.825 201.075 5.115 ;
      RECT 222.525 4.825 222.735 5.115 ;
      RECT 243.285 4.825 243.495 5.115 ;
      RECT 264.945 4.825 265.155 5.115 ;
      RECT 285.705 4.825 285.915 5.115 ;
      RECT 307.365 4.825 307.575 5.115 ;
      RECT 328.125 4.825 328.335 5.115 ;
      RECT 52.870 5.115 53.030 9.980 ;
      RECT 73.630 5.115 73.790 9.980 ;
      RECT 95.290 5.115 95.450 9.980 ;
      RECT 116.050 5.115 116.210 9.980 ;
      RECT 137.710 5.115 137.870 9.980 ;
      RECT 158.470 5.115 158.630 9.980 ;
      RECT 180.130 5.115 180.290 9.980 ;
      RECT 200.890 5.115 201.050 9.980 ;
      RECT 222.550 5.115 222.710 9.980 ;
      RECT 243.310 5.115 243.470 9.980 ;
      RECT 264.970 5.115 265.130 9.980 ;
      RECT 285.730 5.115 285.890 9.980 ;
      RECT 307.390 5.115 307.550 9.980 ;
      RECT 328.150 5.115 328.310 9.980 ;
      RECT 385.970 9.705 386.470 10.005 ;
      RECT 387.290 9.705 389.110 10.005 ;
      RECT 389.930 9.705 391.750 10.005 ;
      RECT 392.570 9.705 394.390 10.005 ;
      RECT 395.210 9.705 397.030 10.005 ;
      RECT 0.000 10.070 41.820 10.430 ;
      RECT 42.830 10.070 52.690 10.430 ;
      RECT 53.210 10.070 63.070 10.430 ;
      RECT 63.590 10.070 73.450 10.430 ;
      RECT 73.970 10.070 83.830 10.430 ;
      RECT 85.250 10.070 95.110 10.430 ;
      RECT 95.630 10.070 105.490 10.430 ;
      RECT 106.010 10.070 115.870 10.430 ;
      RECT 116.390 10.070 126.250 10.430 ;
      RECT 127.670 10.070 137.530 10.430 ;
      RECT 138.050 10.070 147.910 10.430 ;
      RECT 148.430 10.070 158.290 10.430 ;
      RECT 158.810 10.070 168.670 10.430 ;
      RECT 170.090 10.070 179.950 10.430 ;
      RECT 180.470 10.070 190.330 10.430 ;
      RECT 190.850 10.070 200.710 10.430 ;
      RECT 201.230 10.070 211.090 10.430 ;
      RECT 212.510 10.070 222.370 10.430 ;
      RECT 222.890 10.070 232.750 10.430 ;
      RECT 233.270 10.070 243.130 10.430 ;
      RECT 243.650 10.070 253.510 10.430 ;
      RECT 254.930 10.070 264.790 10.430 ;
      RECT 265.310 10.070 275.170 10.430 ;
      RECT 275.690 10.070 285.550 10.430 ;
      RECT 286.070 10.070 295.930 10.430 ;
      RECT 297.350 10.070 307.210 10.430 ;
      RECT 307.730 10.070 317.590 10.430 ;
      RECT 318.110 10.070 327.970 10.430 ;
      RECT 328.490 10.070 338.350 10.430 ;
      RECT 339.360 10.070 381.180 10.430 ;
      RECT 0.070 10.430 0.230 10.650 ;
      RECT 10.450 10.430 10.610 10.650 ;
      RECT 20.830 10.430 20.990 10.650 ;
      RECT 31.210 10.430 31.370 10.650 ;
      RECT 41.590 10.430 41.750 10.650 ;
      RECT 339.430 10.430 339.590 10.650 ;
      RECT 349.810 10.430 349.970 10.650 ;
      RECT 360.190 10.430 360.350 10.650 ;
      RECT 370.570 10.430 370.730 10.650 ;
      RECT 380.950 10.430 381.110 10.650 ;
      RECT 0.000 10.650 41.820 11.050 ;
      RECT 42.420 10.650 84.240 11.050 ;
      RECT 84.840 10.650 126.660 11.050 ;
      RECT 127.260 10.650 169.080 11.050 ;
      RECT 169.680 10.650 211.500 11.050 ;
      RECT 212.100 10.650 253.920 11.050 ;
      RECT 254.520 10.650 296.340 11.050 ;
      RECT 296.940 10.650 338.760 11.050 ;
      RECT 339.360 10.650 381.180 11.050 ;
      RECT -1.570 12.050 429.860 12.350 ;
      RECT 17.810 25.250 296.410 25.550 ;
      RECT 17.810 25.550 18.110 39.220 ;
      RECT 296.110 25.550 296.410 39.220 ;
      RECT 19.730 26.550 61.550 26.950 ;
      RECT 62.150 26.550 103.970 26.950 ;
      RECT 104.570 26.550 146.390 26.950 ;
      RECT 146.990 26.550 188.810 26.950 ;
      RECT 189.410 26.550 231.230 26.950 ;
      RECT 231.830 26.550 273.650 26.950 ;
      RECT 277.890 26.550 288.570 26.950 ;
      RECT 19.800 26.950 19.960 27.170 ;
      RECT 30.180 26.950 30.340 27.170 ;
      RECT 40.560 26.950 40.720 27.170 ;
      RECT 50.940 26.950 51.100 27.170 ;
      RECT 61.320 26.950 61.480 27.170 ;
      RECT 82.980 26.950 83.140 37.580 ;
      RECT 125.400 26.950 125.560 37.580 ;
      RECT 167.820 26.950 167.980 37.580 ;
      RECT 210.240 26.950 210.400 37.580 ;
      RECT 231.900 26.950 232.060 27.170 ;
      RECT 242.280 26.950 242.440 27.170 ;
      RECT 252.660 26.950 252.820 27.170 ;
      RECT 263.040 26.950 263.200 27.170 ;
      RECT 273.420 26.950 273.580 27.170 ;
      RECT 288.340 26.950 288.500 37.580 ;
      RECT 19.730 27.170 61.550 27.530 ;
      RECT 62.560 27.170 72.420 27.530 ;
      RECT 72.940 27.170 82.800 27.530 ;
      RECT 83.320 27.170 93.180 27.530 ;
      RECT 93.700 27.170 103.560 27.530 ;
      RECT 104.980 27.170 114.840 27.530 ;
      RECT 115.360 27.170 125.220 27.530 ;
      RECT 125.740 27.170 135.600 27.530 ;
      RECT 136.120 27.170 145.980 27.530 ;
      RECT 147.400 27.170 157.260 27.530 ;
      RECT 157.780 27.170 167.640 27.530 ;
      RECT 168.160 27.170 178.020 27.530 ;
      RECT 178.540 27.170 188.400 27.530 ;
      RECT 189.820 27.170 199.680 27.530 ;
      RECT 200.200 27.170 210.060 27.530 ;
      RECT 210.580 27.170 220.440 27.530 ;
      RECT 220.960 27.170 230.820 27.530 ;
      RECT 231.830 27.170 273.650 27.530 ;
      RECT 278.300 27.170 288.160 27.530 ;
      RECT 19.800 27.530 19.960 37.800 ;
      RECT 30.180 27.530 30.340 37.800 ;
      RECT 40.560 27.530 40.720 37.800 ;
      RECT 50.940 27.530 51.100 37.800 ;
      RECT 61.320 27.530 61.480 37.800 ;
      RECT 231.900 27.530 232.060 37.800 ;
      RECT 242.280 27.530 242.440 37.800 ;
      RECT 252.660 27.530 252.820 37.800 ;
      RECT 263.040 27.530 263.200 37.800 ;
      RECT 273.420 27.530 273.580 37.800 ;
      RECT 62.220 27.620 62.380 37.800 ;
      RECT 72.600 27.620 72.760 32.485 ;
      RECT 93.360 27.620 93.520 32.485 ;
      RECT 103.740 27.620 103.900 37.800 ;
      RECT 104.640 27.620 104.800 37.800 ;
      RECT 115.020 27.620 115.180 32.485 ;
      RECT 135.780 27.620 135.940 32.485 ;
      RECT 146.160 27.620 146.320 37.800 ;
      RECT 147.060 27.620 147.220 37.800 ;
      RECT 157.440 27.620 157.600 32.485 ;
      RECT 178.200 27.620 178.360 32.485 ;
      RECT 188.580 27.620 188.740 37.800 ;
      RECT 189.480 27.620 189.640 37.800 ;
      RECT 199.860 27.620 200.020 32.485 ;
      RECT 220.620 27.620 220.780 32.485 ;
      RECT 231.000 27.620 231.160 37.800 ;
      RECT 277.960 27.620 278.120 37.800 ;
      RECT 72.575 32.485 72.785 32.775 ;
      RECT 93.335 32.485 93.545 32.775 ;
      RECT 114.995 32.485 115.205 32.775 ;
      RECT 135.755 32.485 135.965 32.775 ;
      RECT 157.415 32.485 157.625 32.775 ;
      RECT 178.175 32.485 178.385 32.775 ;
      RECT 199.835 32.485 200.045 32.775 ;
      RECT 220.595 32.485 220.805 32.775 ;
      RECT 292.810 32.550 294.490 32.950 ;
      RECT 72.600 32.775 72.760 37.580 ;
      RECT 93.360 32.775 93.520 37.580 ;
      RECT 115.020 32.775 115.180 37.580 ;
      RECT 135.780 32.775 135.940 37.580 ;
      RECT 157.440 32.775 157.600 37.580 ;
      RECT 178.200 32.775 178.360 37.580 ;
      RECT 199.860 32.775 200.020 37.580 ;
      RECT 220.620 32.775 220.780 37.580 ;
      RECT 294.260 32.950 294.420 37.580 ;
      RECT 293.220 33.170 294.080 33.530 ;
      RECT 292.880 33.620 293.040 37.800 ;
      RECT 19.730 37.800 61.550 39.220 ;
      RECT 62.150 37.800 103.970 39.220 ;
      RECT 104.570 37.800 146.390 39.220 ;
      RECT 146.990 37.800 188.810 39.220 ;
      RECT 189.410 37.800 231.230 39.220 ;
      RECT 231.830 37.800 273.650 39.220 ;
      RECT 277.890 37.800 288.570 39.220 ;
      RECT 292.810 37.800 294.490 39.220 ;
    LAYER Metal2 ;
      RECT 349.730 -8.660 426.710 -8.360 ;
      RECT 426.410 -8.360 426.710 -6.805 ;
      RECT 360.110 -6.805 426.710 -6.505 ;
      RECT 426.410 -6.505 426.710 -4.950 ;
      RECT 360.110 -4.950 426.710 -4.650 ;
      RECT 426.410 -4.650 426.710 19.500 ;
      RECT 364.450 -4.350 424.710 -4.050 ;
      RECT 424.410 -4.050 424.710 0.735 ;
      RECT -1.620 -2.000 381.380 -1.600 ;
      RECT 43.270 -0.550 386.370 -0.250 ;
      RECT 386.070 -0.250 386.370 10.005 ;
      RECT 416.070 0.735 424.710 1.035 ;
      RECT 424.410 1.035 424.710 18.500 ;
      RECT 52.805 4.820 73.855 5.120 ;
      RECT 95.225 4.820 116.275 5.120 ;
      RECT 137.645 4.820 158.695 5.120 ;
      RECT 180.065 4.820 201.115 5.120 ;
      RECT 222.485 4.820 243.535 5.120 ;
      RECT 264.905 4.820 285.955 5.120 ;
      RECT 307.325 4.820 328.375 5.120 ;
      RECT 0.080 10.100 381.100 10.400 ;
      RECT 172.530 10.400 172.830 16.500 ;
      RECT 45.270 10.700 45.570 17.500 ;
      RECT 87.690 10.700 87.990 17.500 ;
      RECT 130.110 10.700 130.410 14.500 ;
      RECT 214.950 10.700 215.250 15.500 ;
      RECT 257.370 10.700 257.670 17.500 ;
      RECT 299.790 10.700 300.090 17.500 ;
      RECT 185.660 16.200 185.960 26.900 ;
      RECT 293.060 16.200 293.360 32.900 ;
      RECT 143.240 17.200 143.540 27.200 ;
      RECT 287.420 18.200 287.720 26.900 ;
      RECT 293.630 18.200 293.930 33.500 ;
      RECT 19.660 19.200 19.960 25.550 ;
      RECT 100.820 20.200 101.120 26.900 ;
      RECT 228.080 21.200 228.380 26.900 ;
      RECT 19.460 27.200 288.010 27.500 ;
      RECT 72.535 32.480 93.585 32.780 ;
      RECT 114.955 32.480 136.005 32.780 ;
      RECT 157.375 32.480 178.425 32.780 ;
      RECT 199.795 32.480 220.845 32.780 ;
    LAYER Metal3 ;
      RECT 17.610 14.150 17.660 14.550 ;
      RECT 18.810 14.150 130.460 14.550 ;
      RECT 17.610 15.150 17.660 15.550 ;
      RECT 18.810 15.150 215.300 15.550 ;
      RECT 172.480 16.150 293.410 16.550 ;
      RECT 45.220 17.150 300.140 17.550 ;
      RECT 287.370 18.150 424.760 18.550 ;
      RECT 17.610 19.150 17.660 19.550 ;
      RECT 18.810 19.150 426.760 19.550 ;
      RECT 17.610 20.150 17.660 20.550 ;
      RECT 18.810 20.150 101.170 20.550 ;
      RECT 17.610 21.150 17.660 21.550 ;
      RECT 18.810 21.150 228.430 21.550 ;
  END
END iref

END LIBRARY
