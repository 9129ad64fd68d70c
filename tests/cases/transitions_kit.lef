# Stand-in LEF of two kit cell names, with sizes that are not the kit's, for tests/transitions.test
VERSION 5.7 ;
MACRO sg13g2_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SITE CoreSite ;
END sg13g2_nand2_1

MACRO sg13g2_o21ai_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
END sg13g2_o21ai_1

END LIBRARY
