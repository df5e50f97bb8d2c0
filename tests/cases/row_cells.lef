VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exl_inv_1
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
END exl_inv_1

MACRO exl_buf_1
  CLASS CORE ;
  SIZE 2.88 BY 7.56 ;
END exl_buf_1

MACRO exl_tiehi
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
END exl_tiehi

MACRO exl_tielo
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
END exl_tielo

MACRO exl_nand2_1
  CLASS CORE ;
  SIZE 2.40 BY 7.56 ;
END exl_nand2_1

END LIBRARY
