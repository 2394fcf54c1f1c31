VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE inlat7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END inlat7t

END LIBRARY
