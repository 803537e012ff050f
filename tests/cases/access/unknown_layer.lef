# An obstruction on a layer the technology does not hold
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO box
  CLASS BLOCK ;
  FOREIGN box ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.850 4.500 5.150 5.500 ;
    END
  END A
  PIN B
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.000 0.000 3.000 0.300 ;
    END
  END B
  OBS
      LAYER Metal5 ;
        RECT 0.000 0.000 4.640 4.685 ;
        RECT 0.000 5.315 4.640 10.000 ;
        RECT 5.360 0.000 10.000 10.000 ;
        RECT 4.640 0.000 5.360 4.290 ;
        RECT 4.640 5.710 5.360 10.000 ;
      LAYER Metal9 ;
        RECT 0.000 0.510 10.000 10.000 ;
        RECT 0.000 0.000 1.790 0.510 ;
        RECT 3.210 0.000 10.000 0.510 ;
  END
END box
END LIBRARY
