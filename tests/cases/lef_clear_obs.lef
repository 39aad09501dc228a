VERSION 5.7 ;
MACRO obs_175
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 1.185 1.000 1.345 1.290 ;
  END
END obs_175
MACRO obs_180
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 1.190 1.000 1.350 1.290 ;
  END
END obs_180
MACRO obs_corner_178
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 1.120 1.430 1.280 1.590 ;
  END
END obs_corner_178
MACRO obs_corner_182
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 1.000 1.010 1.290 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 1.120 1.435 1.280 1.595 ;
  END
END obs_corner_182
END LIBRARY
