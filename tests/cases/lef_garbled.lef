VERSION 5.7 ;
MACRO garbled
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 ;
    END
  END Y
END garbled
END LIBRARY
