# two gates on one net without a route
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 7560 ) ;
COMPONENTS 2 ;
  - gate0 thx_testgate + PLACED ( 0 0 ) N ;
  - gate1 thx_testgate + PLACED ( 4800 0 ) N ;
END COMPONENTS
NETS 1 ;
  - wire0 ( gate0 A ) ( gate1 A ) ;
END NETS
END DESIGN
