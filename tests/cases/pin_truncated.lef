VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pin_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_case 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ExlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.105 3.465 ;
    END
  END A
