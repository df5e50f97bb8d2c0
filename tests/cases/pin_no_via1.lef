# Via2 only
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.005 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
END Metal1

Via Via2_XX DEFAULT
  RESISTANCE 20.00 ;
  LAYER Metal2 ;
    RECT -0.145 -0.1 0.145 0.1 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via2_XX

END LIBRARY
