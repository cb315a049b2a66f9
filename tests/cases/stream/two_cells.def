VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 10080 ) ;
COMPONENTS 2 ;
- tap0 tap + PLACED ( 0 0 ) N ;
- inv0 inv_x1 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
