VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO exl_dicelat_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN exl_dicelat_1 0.000 0.000 ;
  SIZE 11.040 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ExlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.105 3.465 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 3.675 5.905 3.885 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.935 3.675 10.705 3.885 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 11.040 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.040 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.885 0.505 2.095 0.950 ;
      RECT 2.395 0.505 2.605 0.950 ;
      RECT 3.035 0.220 3.245 0.950 ;
      RECT 3.545 0.505 3.755 0.950 ;
      RECT 4.055 0.505 4.265 0.950 ;
      RECT 6.855 0.505 7.065 0.950 ;
      RECT 7.365 0.505 7.575 0.950 ;
      RECT 8.005 0.220 8.215 0.950 ;
      RECT 8.515 0.505 8.725 0.950 ;
      RECT 9.025 0.505 9.235 0.950 ;
      RECT 0.865 0.220 1.075 1.050 ;
      RECT 1.375 0.605 1.585 1.050 ;
      RECT 5.835 0.220 6.045 1.050 ;
      RECT 6.345 0.605 6.555 1.050 ;
      RECT 5.075 0.220 5.285 1.170 ;
      RECT 10.045 0.220 10.255 1.170 ;
      RECT 4.565 0.570 4.775 1.185 ;
      RECT 9.535 0.570 9.745 1.185 ;
      RECT 2.675 1.155 3.795 1.365 ;
      RECT 7.645 1.155 8.765 1.365 ;
      RECT 3.250 1.575 7.615 1.785 ;
      RECT 2.355 1.995 10.040 2.205 ;
      RECT 2.100 2.415 9.020 2.625 ;
      RECT 1.335 2.835 7.105 3.045 ;
      RECT 1.105 3.255 9.275 3.465 ;
      RECT 2.355 3.675 3.540 3.885 ;
      RECT 5.905 3.675 6.340 3.885 ;
      RECT 9.495 3.675 9.935 3.885 ;
      RECT 2.100 4.095 9.020 4.305 ;
      RECT 3.505 4.515 7.935 4.725 ;
      RECT 2.675 4.935 8.765 5.145 ;
      RECT 7.325 5.355 8.510 5.565 ;
      RECT 4.565 5.955 4.775 6.910 ;
      RECT 9.535 5.955 9.745 6.910 ;
      RECT 1.375 6.310 1.585 6.925 ;
      RECT 6.345 6.310 6.555 6.925 ;
      RECT 1.885 6.550 2.095 6.995 ;
      RECT 2.395 6.550 2.605 6.995 ;
      RECT 3.545 6.550 3.755 6.995 ;
      RECT 4.055 6.550 4.265 6.995 ;
      RECT 6.855 6.550 7.065 6.995 ;
      RECT 7.365 6.550 7.575 6.995 ;
      RECT 8.515 6.550 8.725 6.995 ;
      RECT 9.025 6.550 9.235 6.995 ;
      RECT 0.865 6.325 1.075 7.340 ;
      RECT 3.035 6.550 3.245 7.340 ;
      RECT 5.075 5.970 5.285 7.340 ;
      RECT 5.835 6.325 6.045 7.340 ;
      RECT 8.005 6.550 8.215 7.340 ;
      RECT 10.045 5.970 10.255 7.340 ;
    LAYER Metal2 ;
      RECT 4.570 0.895 4.770 6.245 ;
      RECT 9.540 0.895 9.740 6.245 ;
      RECT 1.380 0.605 1.580 6.600 ;
      RECT 6.350 0.605 6.550 6.600 ;
      RECT 1.890 0.505 2.090 6.995 ;
      RECT 2.400 0.505 2.600 6.995 ;
      RECT 3.550 0.505 3.750 6.995 ;
      RECT 4.060 0.505 4.260 6.995 ;
      RECT 6.860 0.505 7.060 6.995 ;
      RECT 7.370 0.505 7.570 6.995 ;
      RECT 8.520 0.505 8.720 6.995 ;
      RECT 9.030 0.505 9.230 6.995 ;
  END
END exl_dicelat_1

END LIBRARY
