VERSION 5.7 ;
MACRO order_pad_first
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 2.000 1.060 2.400 ;
        RECT 0.800 0.800 0.960 2.000 ;
    END
  END Y
END order_pad_first
MACRO order_strip_first
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 0.800 0.960 2.000 ;
        RECT 0.800 2.000 1.060 2.400 ;
    END
  END Y
END order_strip_first
END LIBRARY
