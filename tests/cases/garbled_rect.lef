VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.000 BY 180.000 ;
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 1.000 9l.500 ;
    END
  END iovdd
END sg13g2_Filler200
