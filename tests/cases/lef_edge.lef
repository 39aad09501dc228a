VERSION 5.7 ;
MACRO edge_left
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.000 0.410 1.290 ;
    END
  END A
END edge_left
MACRO edge_site_left
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.000 0.585 1.290 ;
    END
  END A
END edge_site_left
MACRO edge_right
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.340 1.000 1.550 1.290 ;
    END
  END A
END edge_right
MACRO edge_site_right
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.000 1.545 1.290 ;
    END
  END A
END edge_site_right
MACRO edge_wide
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 0.700 1.290 ;
    END
  END A
END edge_wide
MACRO edge_output
  SIZE 1.920 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.000 0.410 1.290 ;
    END
  END Y
END edge_output
END LIBRARY
