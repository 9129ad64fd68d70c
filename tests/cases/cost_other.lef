VERSION 5.7 ;
MACRO cost_foot
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
END cost_foot

END LIBRARY
