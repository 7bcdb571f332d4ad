# Test abstract without a size
VERSION 5.8 ;
MACRO scl_buf_1
  CLASS CORE ;
END scl_buf_1
END LIBRARY
