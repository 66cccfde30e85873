# made by python3 -m floorbias.lef build/gds/iref.gds build/lef/iref.lef
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO iref
  CLASS BLOCK ;
  FOREIGN iref -7.600 -7.585 ;
  ORIGIN 7.600 7.585 ;
  SIZE 235.040 BY 42.345 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -7.330 34.220 176.850 34.520 ;
      LAYER Metal3 ;
        RECT -4.470 34.170 -4.070 34.760 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -7.570 -7.555 195.910 -7.255 ;
    END
  END VSS
  PIN IOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 67.780 -7.585 68.180 -6.435 ;
    END
  END IOUT
  PIN IBN1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 111.100 -7.585 111.500 -6.435 ;
    END
  END IBN1
  PIN IBP0
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 34.110 33.610 34.510 34.760 ;
    END
  END IBP0
  PIN IBP1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 99.090 33.610 99.490 34.760 ;
    END
  END IBP1
  OBS
    LAYER Metal1 ;
      RECT 196.910 -7.555 227.410 -7.255 ;
      RECT -7.570 -7.255 -7.270 12.050 ;
      RECT 2.000 -7.255 168.380 -5.855 ;
      RECT 195.610 -7.255 195.910 -6.255 ;
      RECT 196.910 -7.255 197.210 -6.255 ;
      RECT 198.410 -7.255 198.910 22.380 ;
      RECT 210.290 -7.255 210.790 22.380 ;
      RECT 211.670 -7.255 212.170 32.325 ;
      RECT 225.430 -7.255 225.930 32.025 ;
      RECT 227.110 -7.255 227.410 33.505 ;
      RECT 195.610 -6.255 197.210 -5.855 ;
      RECT 212.530 -6.075 213.030 -5.775 ;
      RECT 213.390 -6.075 214.750 -5.775 ;
      RECT 215.110 -6.075 216.470 -5.775 ;
      RECT 216.830 -6.075 218.190 -5.775 ;
      RECT 218.550 -6.075 219.910 -5.775 ;
      RECT 220.270 -6.075 221.630 -5.775 ;
      RECT 221.990 -6.075 223.350 -5.775 ;
      RECT 223.710 -6.075 225.070 -5.775 ;
      RECT 2.070 -5.855 2.230 -5.070 ;
      RECT 195.610 -5.855 195.910 12.050 ;
      RECT 196.910 -5.855 197.210 33.505 ;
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
      RECT 168.150 -5.330 168.310 -4.400 ;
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
      RECT 2.000 -4.400 168.380 -4.000 ;
      RECT 1.845 -1.955 2.155 -1.800 ;
      RECT 10.375 -1.955 10.685 -1.800 ;
      RECT 18.905 -1.955 19.215 -1.800 ;
      RECT 66.825 -1.955 67.135 -1.800 ;
      RECT 75.355 -1.955 75.665 -1.800 ;
      RECT 83.885 -1.955 84.195 -1.800 ;
      RECT 88.485 -1.955 88.795 -1.800 ;
      RECT 97.015 -1.955 97.325 -1.800 ;
      RECT 105.545 -1.955 105.855 -1.800 ;
      RECT 110.145 -1.955 110.455 -1.800 ;
      RECT 118.675 -1.955 118.985 -1.800 ;
      RECT 127.205 -1.955 127.515 -1.800 ;
      RECT 175.125 -1.955 175.435 -1.800 ;
      RECT 183.655 -1.955 183.965 -1.800 ;
      RECT 192.185 -1.955 192.495 -1.800 ;
      RECT 1.800 -1.800 2.200 -0.600 ;
      RECT 10.330 -1.800 10.730 -0.600 ;
      RECT 18.860 -1.800 19.260 -0.600 ;
      RECT 66.780 -1.800 67.180 -0.600 ;
      RECT 75.310 -1.800 75.710 -0.600 ;
      RECT 83.840 -1.800 84.240 -0.600 ;
      RECT 88.440 -1.800 88.840 -0.600 ;
      RECT 96.970 -1.800 97.370 -0.600 ;
      RECT 105.500 -1.800 105.900 -0.600 ;
      RECT 110.100 -1.800 110.500 -0.600 ;
      RECT 118.630 -1.800 119.030 -0.600 ;
      RECT 127.160 -1.800 127.560 -0.600 ;
      RECT 175.080 -1.800 175.480 -0.600 ;
      RECT 183.610 -1.800 184.010 -0.600 ;
      RECT 192.140 -1.800 192.540 -0.600 ;
      RECT 0.000 -0.600 21.060 -0.200 ;
      RECT 21.660 -0.600 42.720 -0.200 ;
      RECT 43.320 -0.600 64.380 -0.200 ;
      RECT 64.980 -0.600 86.040 -0.200 ;
      RECT 86.640 -0.600 107.700 -0.200 ;
      RECT 108.300 -0.600 129.360 -0.200 ;
      RECT 129.960 -0.600 151.020 -0.200 ;
      RECT 151.620 -0.600 172.680 -0.200 ;
      RECT 173.280 -0.600 194.340 -0.200 ;
      RECT 199.730 -0.550 200.230 -0.250 ;
      RECT 201.050 -0.550 202.870 -0.250 ;
      RECT 203.690 -0.550 205.510 -0.250 ;
      RECT 206.330 -0.550 208.150 -0.250 ;
      RECT 208.970 -0.550 209.470 -0.250 ;
      RECT 0.070 -0.200 0.230 10.070 ;
      RECT 10.450 -0.200 10.610 10.070 ;
      RECT 20.830 -0.200 20.990 10.070 ;
      RECT 21.730 -0.200 21.890 9.980 ;
      RECT 43.390 -0.200 43.550 9.980 ;
      RECT 65.050 -0.200 65.210 9.980 ;
      RECT 86.710 -0.200 86.870 9.980 ;
      RECT 108.370 -0.200 108.530 9.980 ;
      RECT 130.030 -0.200 130.190 9.980 ;
      RECT 151.690 -0.200 151.850 9.980 ;
      RECT 173.350 -0.200 173.510 10.070 ;
      RECT 183.730 -0.200 183.890 10.070 ;
      RECT 194.110 -0.200 194.270 10.070 ;
      RECT 32.110 0.020 32.270 9.980 ;
      RECT 42.490 0.020 42.650 10.650 ;
      RECT 53.770 0.020 53.930 9.980 ;
      RECT 64.150 0.020 64.310 10.650 ;
      RECT 75.430 0.020 75.590 9.980 ;
      RECT 85.810 0.020 85.970 10.650 ;
      RECT 97.090 0.020 97.250 9.980 ;
      RECT 107.470 0.020 107.630 10.650 ;
      RECT 118.750 0.020 118.910 9.980 ;
      RECT 129.130 0.020 129.290 10.650 ;
      RECT 140.410 0.020 140.570 9.980 ;
      RECT 150.790 0.020 150.950 10.650 ;
      RECT 162.070 0.020 162.230 9.980 ;
      RECT 172.450 0.020 172.610 10.650 ;
      RECT 0.000 10.070 21.060 10.430 ;
      RECT 22.070 10.070 31.930 10.430 ;
      RECT 32.450 10.070 42.310 10.430 ;
      RECT 43.730 10.070 53.590 10.430 ;
      RECT 54.110 10.070 63.970 10.430 ;
      RECT 65.390 10.070 75.250 10.430 ;
      RECT 75.770 10.070 85.630 10.430 ;
      RECT 87.050 10.070 96.910 10.430 ;
      RECT 97.430 10.070 107.290 10.430 ;
      RECT 108.710 10.070 118.570 10.430 ;
      RECT 119.090 10.070 128.950 10.430 ;
      RECT 130.370 10.070 140.230 10.430 ;
      RECT 140.750 10.070 150.610 10.430 ;
      RECT 152.030 10.070 161.890 10.430 ;
      RECT 162.410 10.070 172.270 10.430 ;
      RECT 173.280 10.070 194.340 10.430 ;
      RECT 0.070 10.430 0.230 10.650 ;
      RECT 10.450 10.430 10.610 10.650 ;
      RECT 20.830 10.430 20.990 10.650 ;
      RECT 173.350 10.430 173.510 10.650 ;
      RECT 183.730 10.430 183.890 10.650 ;
      RECT 194.110 10.430 194.270 10.650 ;
      RECT 0.000 10.650 21.060 11.050 ;
      RECT 21.660 10.650 42.720 11.050 ;
      RECT 43.320 10.650 64.380 11.050 ;
      RECT 64.980 10.650 86.040 11.050 ;
      RECT 86.640 10.650 107.700 11.050 ;
      RECT 108.300 10.650 129.360 11.050 ;
      RECT 129.960 10.650 151.020 11.050 ;
      RECT 151.620 10.650 172.680 11.050 ;
      RECT 173.280 10.650 194.340 11.050 ;
      RECT -7.570 12.050 195.910 12.350 ;
      RECT 180.090 12.350 180.490 20.250 ;
      RECT -7.330 20.250 176.850 20.550 ;
      RECT 179.090 20.250 193.640 20.550 ;
      RECT -7.330 20.550 -7.030 34.220 ;
      RECT 176.550 20.550 176.850 34.220 ;
      RECT 179.090 20.550 179.390 34.200 ;
      RECT 180.660 20.550 191.340 21.550 ;
      RECT 193.340 20.550 193.640 34.200 ;
      RECT -5.410 21.550 15.650 21.950 ;
      RECT 16.250 21.550 37.310 21.950 ;
      RECT 37.910 21.550 58.970 21.950 ;
      RECT 59.570 21.550 80.630 21.950 ;
      RECT 81.230 21.550 102.290 21.950 ;
      RECT 102.890 21.550 123.950 21.950 ;
      RECT 163.870 21.550 174.930 21.950 ;
      RECT 180.660 21.550 192.340 21.950 ;
      RECT -5.340 21.950 -5.180 22.170 ;
      RECT 5.040 21.950 5.200 22.170 ;
      RECT 15.420 21.950 15.580 22.170 ;
      RECT 37.080 21.950 37.240 32.580 ;
      RECT 58.740 21.950 58.900 32.580 ;
      RECT 80.400 21.950 80.560 32.580 ;
      RECT 102.060 21.950 102.220 32.580 ;
      RECT 102.960 21.950 103.120 22.170 ;
      RECT 113.340 21.950 113.500 22.170 ;
      RECT 123.720 21.950 123.880 22.170 ;
      RECT 169.320 21.950 169.480 32.580 ;
      RECT 191.110 21.950 191.270 32.580 ;
      RECT 191.740 21.950 192.340 32.800 ;
      RECT 199.730 22.080 201.550 22.380 ;
      RECT 202.370 22.080 204.190 22.380 ;
      RECT 205.010 22.080 206.830 22.380 ;
      RECT 207.650 22.080 209.470 22.380 ;
      RECT -5.410 22.170 15.650 22.530 ;
      RECT 16.660 22.170 26.520 22.530 ;
      RECT 27.040 22.170 36.900 22.530 ;
      RECT 38.320 22.170 48.180 22.530 ;
      RECT 48.700 22.170 58.560 22.530 ;
      RECT 59.980 22.170 69.840 22.530 ;
      RECT 70.360 22.170 80.220 22.530 ;
      RECT 81.640 22.170 91.500 22.530 ;
      RECT 92.020 22.170 101.880 22.530 ;
      RECT 102.890 22.170 123.950 22.530 ;
      RECT 164.280 22.170 169.140 22.530 ;
      RECT 169.660 22.170 174.520 22.530 ;
      RECT 181.070 22.170 190.930 22.530 ;
      RECT -5.340 22.530 -5.180 32.800 ;
      RECT 5.040 22.530 5.200 32.800 ;
      RECT 15.420 22.530 15.580 32.800 ;
      RECT 102.960 22.530 103.120 32.800 ;
      RECT 113.340 22.530 113.500 32.800 ;
      RECT 123.720 22.530 123.880 32.800 ;
      RECT 16.320 22.620 16.480 32.800 ;
      RECT 26.700 22.620 26.860 32.580 ;
      RECT 37.980 22.620 38.140 32.800 ;
      RECT 48.360 22.620 48.520 32.580 ;
      RECT 59.640 22.620 59.800 32.800 ;
      RECT 70.020 22.620 70.180 32.580 ;
      RECT 81.300 22.620 81.460 32.800 ;
      RECT 91.680 22.620 91.840 32.580 ;
      RECT 163.940 22.620 164.100 32.800 ;
      RECT 174.700 22.620 174.860 32.800 ;
      RECT 180.730 22.620 180.890 32.800 ;
      RECT 128.190 30.965 159.630 31.365 ;
      RECT 159.400 31.365 159.560 32.295 ;
      RECT 128.600 31.585 138.460 31.945 ;
      RECT 138.980 31.585 148.840 31.945 ;
      RECT 149.360 31.585 159.220 31.945 ;
      RECT 212.530 32.025 213.890 32.325 ;
      RECT 214.250 32.025 215.610 32.325 ;
      RECT 215.970 32.025 217.330 32.325 ;
      RECT 217.690 32.025 219.050 32.325 ;
      RECT 219.410 32.025 220.770 32.325 ;
      RECT 221.130 32.025 222.490 32.325 ;
      RECT 222.850 32.025 224.210 32.325 ;
      RECT 224.570 32.025 225.930 32.325 ;
      RECT 128.260 32.035 128.420 32.820 ;
      RECT 138.640 32.035 138.800 32.600 ;
      RECT 149.020 32.035 149.180 32.600 ;
      RECT -5.410 32.800 15.650 34.220 ;
      RECT 16.250 32.800 37.310 34.220 ;
      RECT 37.910 32.800 58.970 34.220 ;
      RECT 59.570 32.800 80.630 34.220 ;
      RECT 81.230 32.800 102.290 34.220 ;
      RECT 102.890 32.800 123.950 34.220 ;
      RECT 163.870 32.800 174.930 34.220 ;
      RECT 180.660 32.800 192.340 33.200 ;
      RECT 128.190 32.820 159.630 34.220 ;
      RECT 196.910 33.505 227.410 33.805 ;
      RECT 179.090 34.200 193.640 34.500 ;
    LAYER Metal2 ;
      RECT 212.590 -6.115 212.970 -6.075 ;
      RECT 211.090 -6.075 212.970 -5.775 ;
      RECT 211.090 -5.775 211.390 -0.550 ;
      RECT 212.590 -5.775 212.970 -5.735 ;
      RECT 7.150 -4.990 7.530 -4.950 ;
      RECT -4.420 -4.950 7.530 -4.650 ;
      RECT -4.420 -4.650 -4.120 20.210 ;
      RECT 7.150 -4.650 7.530 -4.610 ;
      RECT 2.810 -4.390 3.190 -4.350 ;
      RECT -2.420 -4.350 3.190 -4.050 ;
      RECT -2.420 -4.050 -2.120 16.160 ;
      RECT 2.810 -4.050 3.190 -4.010 ;
      RECT -0.200 -2.000 195.960 -1.600 ;
      RECT 22.470 -0.590 22.850 -0.550 ;
      RECT 30.470 -0.590 30.850 -0.550 ;
      RECT 38.470 -0.590 38.850 -0.550 ;
      RECT 44.130 -0.590 44.510 -0.550 ;
      RECT 52.130 -0.590 52.510 -0.550 ;
      RECT 60.130 -0.590 60.510 -0.550 ;
      RECT 130.770 -0.590 131.150 -0.550 ;
      RECT 138.770 -0.590 139.150 -0.550 ;
      RECT 146.770 -0.590 147.150 -0.550 ;
      RECT 152.430 -0.590 152.810 -0.550 ;
      RECT 160.430 -0.590 160.810 -0.550 ;
      RECT 168.430 -0.590 168.810 -0.550 ;
      RECT 199.790 -0.590 200.170 -0.550 ;
      RECT 209.030 -0.590 209.410 -0.550 ;
      RECT 22.470 -0.550 200.170 -0.250 ;
      RECT 209.030 -0.550 211.390 -0.250 ;
      RECT 22.470 -0.250 22.850 -0.210 ;
      RECT 30.470 -0.250 30.850 -0.210 ;
      RECT 38.470 -0.250 38.850 -0.210 ;
      RECT 44.130 -0.250 44.510 -0.210 ;
      RECT 52.130 -0.250 52.510 -0.210 ;
      RECT 60.130 -0.250 60.510 -0.210 ;
      RECT 130.770 -0.250 131.150 -0.210 ;
      RECT 138.770 -0.250 139.150 -0.210 ;
      RECT 146.770 -0.250 147.150 -0.210 ;
      RECT 152.430 -0.250 152.810 -0.210 ;
      RECT 160.430 -0.250 160.810 -0.210 ;
      RECT 168.430 -0.250 168.810 -0.210 ;
      RECT 199.790 -0.250 200.170 -0.210 ;
      RECT 209.030 -0.250 209.410 -0.210 ;
      RECT 26.810 10.060 27.190 10.100 ;
      RECT 37.190 10.060 37.570 10.100 ;
      RECT 48.470 10.060 48.850 10.100 ;
      RECT 58.850 10.060 59.230 10.100 ;
      RECT 70.130 10.060 70.510 10.100 ;
      RECT 80.510 10.060 80.890 10.100 ;
      RECT 91.790 10.060 92.170 10.100 ;
      RECT 102.170 10.060 102.550 10.100 ;
      RECT 113.450 10.060 113.830 10.100 ;
      RECT 123.830 10.060 124.210 10.100 ;
      RECT 135.110 10.060 135.490 10.100 ;
      RECT 145.490 10.060 145.870 10.100 ;
      RECT 156.770 10.060 157.150 10.100 ;
      RECT 167.150 10.060 167.530 10.100 ;
      RECT 0.080 10.100 194.260 10.400 ;
      RECT 26.810 10.400 27.190 10.440 ;
      RECT 37.190 10.400 37.570 10.440 ;
      RECT 48.470 10.400 48.850 10.440 ;
      RECT 58.850 10.400 59.230 10.440 ;
      RECT 70.130 10.400 70.510 10.440 ;
      RECT 80.510 10.400 80.890 10.440 ;
      RECT 89.490 10.400 89.790 10.660 ;
      RECT 91.790 10.400 92.170 10.440 ;
      RECT 102.170 10.400 102.550 10.440 ;
      RECT 113.450 10.400 113.830 10.440 ;
      RECT 123.830 10.400 124.210 10.440 ;
      RECT 135.110 10.400 135.490 10.440 ;
      RECT 145.490 10.400 145.870 10.440 ;
      RECT 156.770 10.400 157.150 10.440 ;
      RECT 167.150 10.400 167.530 10.440 ;
      RECT 24.470 10.660 24.850 11.040 ;
      RECT 46.130 10.660 46.510 11.040 ;
      RECT 67.790 10.660 68.170 11.040 ;
      RECT 89.450 10.660 89.830 11.040 ;
      RECT 111.110 10.660 111.490 11.040 ;
      RECT 132.770 10.660 133.150 11.040 ;
      RECT 154.430 10.660 154.810 11.040 ;
      RECT 24.510 11.040 24.810 15.160 ;
      RECT 46.170 11.040 46.470 15.160 ;
      RECT 89.490 11.040 89.790 14.160 ;
      RECT 132.810 11.040 133.110 15.160 ;
      RECT 154.470 11.040 154.770 15.160 ;
      RECT 77.440 14.160 77.820 14.540 ;
      RECT 89.450 14.160 89.830 14.540 ;
      RECT 128.400 14.160 128.780 14.540 ;
      RECT 77.480 14.540 77.780 21.560 ;
      RECT 128.440 14.540 128.740 30.975 ;
      RECT 24.470 15.160 24.850 15.540 ;
      RECT 46.130 15.160 46.510 15.540 ;
      RECT 55.780 15.160 56.160 15.540 ;
      RECT 132.770 15.160 133.150 15.540 ;
      RECT 154.430 15.160 154.810 15.540 ;
      RECT 166.520 15.160 166.900 15.540 ;
      RECT 55.820 15.540 56.120 21.560 ;
      RECT 166.560 15.540 166.860 22.160 ;
      RECT -2.460 16.160 -2.080 16.540 ;
      RECT 137.970 16.160 138.350 16.540 ;
      RECT 173.740 16.160 174.120 16.540 ;
      RECT 185.810 16.160 186.190 16.540 ;
      RECT 138.010 16.540 138.310 31.575 ;
      RECT 173.780 16.540 174.080 21.560 ;
      RECT 185.850 16.540 186.150 22.160 ;
      RECT -4.460 20.210 -4.080 20.590 ;
      RECT 34.120 21.560 34.500 21.940 ;
      RECT 55.780 21.560 56.160 21.940 ;
      RECT 77.440 21.560 77.820 21.940 ;
      RECT 99.100 21.560 99.480 21.940 ;
      RECT 173.740 21.560 174.120 21.940 ;
      RECT 55.820 21.940 56.120 22.200 ;
      RECT 21.400 22.160 21.780 22.200 ;
      RECT 31.780 22.160 32.160 22.200 ;
      RECT 43.060 22.160 43.440 22.200 ;
      RECT 53.440 22.160 53.820 22.200 ;
      RECT 64.720 22.160 65.100 22.200 ;
      RECT 75.100 22.160 75.480 22.200 ;
      RECT 86.380 22.160 86.760 22.200 ;
      RECT 96.760 22.160 97.140 22.200 ;
      RECT 166.520 22.160 166.900 22.540 ;
      RECT 185.810 22.160 186.190 22.540 ;
      RECT -5.680 22.200 101.730 22.500 ;
      RECT 21.400 22.500 21.780 22.540 ;
      RECT 31.780 22.500 32.160 22.540 ;
      RECT 43.060 22.500 43.440 22.540 ;
      RECT 53.440 22.500 53.820 22.540 ;
      RECT 64.720 22.500 65.100 22.540 ;
      RECT 75.100 22.500 75.480 22.540 ;
      RECT 86.380 22.500 86.760 22.540 ;
      RECT 96.760 22.500 97.140 22.540 ;
      RECT 128.400 30.975 128.780 31.355 ;
      RECT 137.970 31.575 138.350 31.955 ;
      RECT -4.460 34.180 -4.080 34.560 ;
    LAYER Metal3 ;
      RECT 67.780 -6.435 68.180 11.050 ;
      RECT 111.100 -6.435 111.500 11.050 ;
      RECT -4.470 14.150 128.790 14.550 ;
      RECT 3.530 15.150 166.910 15.550 ;
      RECT -2.470 16.150 186.200 16.550 ;
      RECT 34.110 21.550 34.510 33.610 ;
      RECT 99.090 21.550 99.490 33.610 ;
  END
END iref

END LIBRARY
