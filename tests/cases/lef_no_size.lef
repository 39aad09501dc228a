VERSION 5.7 ;
MACRO no_size
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
END no_size
END LIBRARY
