VERSION 5.8 ;
DESIGN every_cell ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 12 ;
    - TAP_0 TAP + SOURCE DIST + FIXED ( 0 0 ) N ;
    - FILLER_0_1 FILL1 + SOURCE DIST + PLACED ( 960 0 ) N ;
    - FILLER_0_2 FILL2 + SOURCE DIST + PLACED ( 1440 0 ) N ;
    - tie1 TIE_X1 + PLACED ( 2400 0 ) N ;
    - tie2 TIE_X1 + PLACED ( 3840 0 ) N ;
    - input1 BUF_X4 + SOURCE TIMING + PLACED ( 5280 0 ) N ;
    - _1_ INV_X1 + PLACED ( 8160 0 ) N ;
    - _2_ INV_X4 + PLACED ( 9600 0 ) N ;
    - \mirror[0].adder FAM_X1 + PLACED ( 12000 0 ) N ;
    - hbit0 FAH_X1 + PLACED ( 0 3330 ) FS ;
    - hbit1 FAHN_X1 + PLACED ( 7200 3330 ) FS ;
    - q$_DFF_PN0_ DFFR_X1 + PLACED ( 14880 3330 ) FS ;
END COMPONENTS
END DESIGN
