# the routed wire of antenna_under.def beside a second gate whose input is the only terminal of its net
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 110000 ) ;
COMPONENTS 2 ;
  - gate0 thx_testgate + PLACED ( 0 0 ) N ;
  - gate1 thx_testgate + PLACED ( 4800 0 ) N ;
END COMPONENTS
NETS 2 ;
  - wire0 ( gate0 A )
    + ROUTED Metal1 ( 480 2100 ) Via1_YX
    NEW Metal2 ( 480 2100 ) ( 480 101600 ) ;
  - spare ( gate1 A ) ;
END NETS
END DESIGN
