VERSION 5.7 ;
MACRO cost_ba
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SITE CoreSite ;
END cost_ba

END LIBRARY
