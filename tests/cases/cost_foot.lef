VERSION 5.7 ;
MACRO cost_foot
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SITE CoreSite ;
END cost_foot

END LIBRARY
