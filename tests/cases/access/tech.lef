# Two routing layers and their cut for the access tests
VERSION 5.7 ;
LAYER Metal4
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.30 0.30
  WIDTH 0.39 0.30 0.40 ;
END Metal4

LAYER Via4
  TYPE CUT ;
  WIDTH 0.19 ;
  SPACING 0.22 ;
END Via4

LAYER Metal5
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.20 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.30 0.30
  WIDTH 0.39 0.30 0.40 ;
  SPACING 0.21 ;
END Metal5

END LIBRARY
