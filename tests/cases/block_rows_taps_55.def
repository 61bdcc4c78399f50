VERSION 5.8 ;
DESIGN rows_taps_55 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11520 13440 ) ;
ROW ROW_0 EvtSite 3360 3360 N DO 55 BY 1 STEP 480 0 ;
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
COMPONENTS 16 ;
    - END_0_L evt_tap + SOURCE DIST + FIXED ( 3360 3360 ) N ;
    - FILL_0 evt_fill_4 + SOURCE DIST + PLACED ( 4320 3360 ) N ;
    - FILL_1 evt_fill_4 + SOURCE DIST + PLACED ( 6240 3360 ) N ;
    - FILL_2 evt_fill_4 + SOURCE DIST + PLACED ( 8160 3360 ) N ;
    - FILL_3 evt_fill_4 + SOURCE DIST + PLACED ( 10080 3360 ) N ;
    - FILL_4 evt_fill_4 + SOURCE DIST + PLACED ( 12000 3360 ) N ;
    - FILL_5 evt_fill_4 + SOURCE DIST + PLACED ( 13920 3360 ) N ;
    - FILL_6 evt_fill_4 + SOURCE DIST + PLACED ( 15840 3360 ) N ;
    - FILL_7 evt_fill_4 + SOURCE DIST + PLACED ( 17760 3360 ) N ;
    - FILL_8 evt_fill_4 + SOURCE DIST + PLACED ( 19680 3360 ) N ;
    - FILL_9 evt_fill_4 + SOURCE DIST + PLACED ( 21600 3360 ) N ;
    - FILL_10 evt_fill_4 + SOURCE DIST + PLACED ( 23520 3360 ) N ;
    - FILL_11 evt_fill_4 + SOURCE DIST + PLACED ( 25440 3360 ) N ;
    - FILL_12 evt_fill_2 + SOURCE DIST + PLACED ( 27360 3360 ) N ;
    - FILL_13 evt_fill_1 + SOURCE DIST + PLACED ( 28320 3360 ) N ;
    - END_0_R evt_tap + SOURCE DIST + FIXED ( 28800 3360 ) FN ;
END COMPONENTS
END DESIGN
