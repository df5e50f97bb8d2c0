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
  SIZE 16.320 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ExlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 3.255 6.385 3.465 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 3.675 8.305 3.885 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.935 3.675 11.185 3.885 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 16.320 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.505 1.065 0.950 ;
      RECT 1.815 0.505 2.025 0.950 ;
      RECT 2.775 0.220 2.985 0.950 ;
      RECT 3.735 0.505 3.945 0.950 ;
      RECT 4.695 0.505 4.905 0.950 ;
      RECT 11.415 0.505 11.625 0.950 ;
      RECT 12.375 0.505 12.585 0.950 ;
      RECT 13.335 0.220 13.545 0.950 ;
      RECT 14.295 0.505 14.505 0.950 ;
      RECT 15.255 0.505 15.465 0.950 ;
      RECT 5.655 0.605 5.865 1.050 ;
      RECT 6.615 0.220 6.825 1.050 ;
      RECT 7.575 0.605 7.785 1.050 ;
      RECT 9.495 0.220 9.705 1.170 ;
      RECT 8.535 0.570 8.745 1.185 ;
      RECT 10.455 0.570 10.665 1.185 ;
      RECT 2.255 1.155 3.985 1.365 ;
      RECT 12.815 1.155 14.545 1.365 ;
      RECT 3.215 1.575 12.625 1.785 ;
      RECT 1.775 1.995 14.065 2.205 ;
      RECT 1.295 2.415 15.025 2.625 ;
      RECT 0.815 2.835 11.665 3.045 ;
      RECT 4.655 3.255 5.135 3.465 ;
      RECT 6.385 3.255 15.505 3.465 ;
      RECT 1.775 3.675 3.505 3.885 ;
      RECT 1.295 4.095 15.025 4.305 ;
      RECT 3.695 4.515 13.105 4.725 ;
      RECT 2.255 4.935 14.545 5.145 ;
      RECT 12.335 5.355 14.065 5.565 ;
      RECT 8.535 5.955 8.745 6.910 ;
      RECT 10.455 5.955 10.665 6.910 ;
      RECT 5.655 6.310 5.865 6.925 ;
      RECT 7.575 6.310 7.785 6.925 ;
      RECT 0.855 6.550 1.065 6.995 ;
      RECT 1.815 6.550 2.025 6.995 ;
      RECT 3.735 6.550 3.945 6.995 ;
      RECT 4.695 6.550 4.905 6.995 ;
      RECT 11.415 6.550 11.625 6.995 ;
      RECT 12.375 6.550 12.585 6.995 ;
      RECT 14.295 6.550 14.505 6.995 ;
      RECT 15.255 6.550 15.465 6.995 ;
      RECT 2.775 6.550 2.985 7.340 ;
      RECT 6.615 6.325 6.825 7.340 ;
      RECT 9.495 5.970 9.705 7.340 ;
      RECT 13.335 6.550 13.545 7.340 ;
    LAYER Metal2 ;
      RECT 8.540 0.895 8.740 6.245 ;
      RECT 10.460 0.895 10.660 6.245 ;
      RECT 5.660 0.605 5.860 6.600 ;
      RECT 7.580 0.605 7.780 6.600 ;
      RECT 0.860 0.505 1.060 6.995 ;
      RECT 1.820 0.505 2.020 6.995 ;
      RECT 3.740 0.505 3.940 6.995 ;
      RECT 4.700 0.505 4.900 6.995 ;
      RECT 11.420 0.505 11.620 6.995 ;
      RECT 12.380 0.505 12.580 6.995 ;
      RECT 14.300 0.505 14.500 6.995 ;
      RECT 15.260 0.505 15.460 6.995 ;
  END
END exl_dicelat_1

END LIBRARY
