VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO exl_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN exl_fill_8 0.000 0.000 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ExlSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 3.840 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
END exl_fill_8

END LIBRARY
