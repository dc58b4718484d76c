VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
ROW ROW_0 cistack_12t 5040 5040 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 cistack_12t 5040 10080 FS DO 20 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - tap_0 TAP + SOURCE DIST + FIXED ( 5040 5040 ) N ;
    - u1 INV_X1 + PLACED ( 6000 5040 ) N ;
    - u2 NOR2_X2 + PLACED ( 7440 5040 ) N ;
    - u3 INV_X1 + PLACED ( 6000 10080 ) FS ;
    - fill_0 FILL_X4 + SOURCE DIST + PLACED ( 10320 5040 ) N ;
END DESIGN
