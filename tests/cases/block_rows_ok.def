VERSION 5.8 ;
DESIGN rows_ok ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11520 13440 ) ;
ROW ROW_0 EvtSite 3360 3360 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 EvtSite 3360 6720 FS DO 10 BY 1 STEP 480 0 ;
TRACKS X 240 DO 24 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 31 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 24 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 31 STEP 420 LAYER Metal2 ;
TRACKS X 240 DO 24 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 31 STEP 420 LAYER Metal3 ;
TRACKS X 240 DO 24 STEP 480 LAYER Metal4 ;
TRACKS Y 420 DO 31 STEP 420 LAYER Metal4 ;
TRACKS X 240 DO 24 STEP 480 LAYER Metal5 ;
TRACKS Y 420 DO 31 STEP 420 LAYER Metal5 ;
COMPONENTS 9 ;
    - END_0_L evt_tap + SOURCE DIST + FIXED ( 3360 3360 ) N ;
    - u0 evt_inv_1 + PLACED ( 4320 3360 ) N ;
    - FILL_0_5 evt_fill_2 + SOURCE DIST + PLACED ( 5760 3360 ) N ;
    - FILL_0_7 evt_fill_1 + SOURCE DIST + PLACED ( 6720 3360 ) N ;
    - END_0_R evt_tap + SOURCE DIST + FIXED ( 7200 3360 ) FN ;
    - END_1_L evt_tap + SOURCE DIST + FIXED ( 3360 6720 ) FS ;
    - FILL_1_2 evt_fill_4 + SOURCE DIST + PLACED ( 4320 6720 ) FS ;
    - FILL_1_6 evt_fill_2 + SOURCE DIST + PLACED ( 6240 6720 ) FS ;
    - END_1_R evt_tap + SOURCE DIST + FIXED ( 7200 6720 ) S ;
END COMPONENTS
END DESIGN
