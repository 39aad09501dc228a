VERSION 5.7 ;
MACRO power_strips
  SIZE 1.920 BY 3.780 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 2.400 0.260 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.300 0.260 1.400 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 1.500 1.260 2.000 ;
    END
  END Y
END power_strips
END LIBRARY
