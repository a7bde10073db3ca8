VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lc_dfxtp_ms_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lc_dfxtp_ms_1 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END lc_dfxtp_ms_1

END LIBRARY
