VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE thx_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.780 ;
END thx_core

SITE thx_core_double
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END thx_core_double

END LIBRARY
