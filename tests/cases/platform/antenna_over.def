# Metal2 wire of 100 um on 0.1 um2 of gate, just over the cumulative ratio of 200
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 110000 ) ;
COMPONENTS 1 ;
  - gate0 thx_testgate + PLACED ( 0 0 ) N ;
END COMPONENTS
NETS 1 ;
  - wire0 ( gate0 A )
    + ROUTED Metal1 ( 480 2100 ) Via1_YX
    NEW Metal2 ( 480 2100 ) ( 480 102100 ) ;
END NETS
END DESIGN
