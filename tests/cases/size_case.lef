VERSION 5.8 ;
MACRO size_good
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
END size_good
MACRO size_missing
  CLASS CORE ;
END size_missing
MACRO size_no_by
  SIZE 1.92 7.56 ;
END size_no_by
MACRO size_text
  SIZE wide BY 7.56 ;
END size_text
MACRO size_zero
  SIZE 0 BY 7.56 ;
END size_zero
END LIBRARY
