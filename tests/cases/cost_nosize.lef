VERSION 5.7 ;
MACRO cost_nosize
  CLASS CORE ;
  SITE CoreSite ;
END cost_nosize

END LIBRARY
