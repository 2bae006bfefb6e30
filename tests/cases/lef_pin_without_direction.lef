VERSION 5.7 ;
MACRO front_end
  CLASS BLOCK ;
  SIZE 10.0 BY 10.0 ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 1.0 0.0 1.5 1.0 ;
    END
  END OUT
  PIN VDDL
    PORT
      LAYER Metal4 ;
        RECT 4.0 9.0 5.0 10.0 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 6.0 9.0 7.0 10.0 ;
    END
  END VSS
END front_end
END LIBRARY
