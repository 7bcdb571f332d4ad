# Test abstract with a garbled size
VERSION 5.8 ;
MACRO scl_buf_1
  CLASS CORE ;
  SIZE 9.6.1 BY 5.04 ;
END scl_buf_1
END LIBRARY
