VERSION 5.7 ;
MACRO evt_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.360 ;
  SITE EvtSite ;
END evt_nand2_1
END LIBRARY
