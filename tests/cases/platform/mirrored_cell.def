# the same cell mirrored, still on its own rails
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN parity ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 7560 ) ;
ROW row_0 thx_core 0 0 N DO 20 BY 1 STEP 480 0 ;
ROW row_1 thx_core 0 3780 FS DO 20 BY 1 STEP 480 0 ;
ROW row_d thx_core_double 0 0 N DO 20 BY 1 STEP 480 0 ;
COMPONENTS 1 ;
  - dff0 thx_testdff + PLACED ( 960 0 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
  - VDD ( * VDD ) + USE POWER
    + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 9600 * )
  ;
  - VSS ( * VSS ) + USE GROUND
    + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 9600 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 7560 ) ( 9600 * )
  ;
END SPECIALNETS
END DESIGN
