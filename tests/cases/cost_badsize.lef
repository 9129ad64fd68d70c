VERSION 5.7 ;
MACRO cost_badsize
  CLASS CORE ;
  SIZE 1.440 3.780 ;
END cost_badsize

END LIBRARY
