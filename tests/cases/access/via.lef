# Pin A walled in on Metal5 over a channel of 0.63 um on Metal4 to the left edge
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
  OBS
      LAYER Metal5 ;
        RECT 0.000 0.000 4.640 10.000 ;
        RECT 5.360 0.000 10.000 10.000 ;
        RECT 4.640 0.000 5.360 4.290 ;
        RECT 4.640 5.710 5.360 10.000 ;
      LAYER Metal4 ;
        RECT 0.000 0.000 10.000 4.685 ;
        RECT 0.000 5.315 10.000 10.000 ;
        RECT 5.500 4.685 10.000 5.315 ;
  END
END box
END LIBRARY
