# Test abstract with the size of a 2-site tap
VERSION 5.8 ;
MACRO scl_tap
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 5.04 ;
END scl_tap
END LIBRARY
