VERSION 5.7 ;
MACRO demo_no_size
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END demo_no_size
MACRO demo_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.500 BY 2.000 ;
  SITE unithd ;
END demo_inv
MACRO demo_garbled_size
  CLASS CORE ;
  SIZE 1.500 2.000 ;
END demo_garbled_size
END LIBRARY
