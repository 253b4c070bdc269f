# three rows of 150 sites (72 um), alternating in orientation, with nothing placed
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN columns ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 72000 11340 ) ;
ROW row_0 thx_core 0 0 N DO 150 BY 1 STEP 480 0 ;
ROW row_1 thx_core 0 3780 FS DO 150 BY 1 STEP 480 0 ;
ROW row_2 thx_core 0 7560 N DO 150 BY 1 STEP 480 0 ;
END DESIGN
