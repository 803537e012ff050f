# A routing layer without a spacing
VERSION 5.7 ;
LAYER Metal4
  TYPE ROUTING ;
  WIDTH 0.20 ;
END Metal4

END LIBRARY
