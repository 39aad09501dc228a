VERSION 5.7 ;
MACRO ell_across
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.150 ;
        RECT 0.800 1.150 1.200 1.350 ;
    END
  END Y
END ell_across
MACRO ell_narrow
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.005 1.150 ;
        RECT 0.800 1.150 1.200 1.350 ;
    END
  END Y
END ell_narrow
END LIBRARY
