VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_empty ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 2380 ) ;
ROW ROW_0 inlat7t 0 0 N DO 6 BY 1 STEP 460 0 ;
END DESIGN
