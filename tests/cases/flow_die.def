VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN golref_ctrl ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 580120 400000 ) ;
ROW ROW_0 CoreSite 35520 37800 FS DO 531 BY 1 STEP 960 0 ;
