VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 6 ;
    - TAP_0 tiny__tap_1 + SOURCE DIST + FIXED ( 1000 1000 ) N ;
    - _1_ tiny__inv_1 + PLACED ( 2000 1000 ) N ;
    - q\[0\]$_DFF_P_ tiny__dff_1 + PLACED ( 4000 1000 ) N ;
    - _2_ tiny__inv_1
      + PLACED ( 9000 1000 ) N ;
    - DECAP_0 tiny__decap_3 + SOURCE DIST + PLACED ( 11000 1000 ) N ;
    - FILLER_0_0 tiny__fill_1 + SOURCE DIST + PLACED ( 12000 1000 ) N ;
END COMPONENTS
END DESIGN
