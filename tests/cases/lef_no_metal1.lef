VERSION 5.7 ;
MACRO no_metal1
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
END no_metal1
END LIBRARY
