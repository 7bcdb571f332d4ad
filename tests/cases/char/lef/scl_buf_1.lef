# Test abstract with the size of a 20-site cell
VERSION 5.8 ;
MACRO scl_buf_1
  CLASS CORE ;
  SIZE 9.6 BY 5.04 ;
  SITE scl_site ;
END scl_buf_1
END LIBRARY
