VERSION 5.7 ;
MACRO pin_175
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.185 0.700 1.600 1.600 ;
    END
  END Z
END pin_175
MACRO pin_180
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.190 0.700 1.600 1.600 ;
    END
  END Z
END pin_180
END LIBRARY
