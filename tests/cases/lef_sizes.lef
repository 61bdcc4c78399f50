VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 0.960 BY 3.360 ;
END cell_a
MACRO cell_b
  CLASS CORE ;
  SIZE 1.920 BY 3.360 ;
END cell_b
MACRO cell_garbled
  CLASS CORE ;
  SIZE 1.920 3.360 ;
END cell_garbled
MACRO cell_unsized
  CLASS CORE ;
END cell_unsized
END LIBRARY
