# lef fixture: pin A on met3 inside the macro, met1 and met2 below it, nothing above
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe
  CLASS BLOCK ;
  FOREIGN probe ;
  ORIGIN 2.000 1.000 ;
  SIZE 10.000 BY 10.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.000 3.000 3.000 4.000 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT -2.000 -1.000 8.000 9.000 ;
    LAYER met2 ;
      RECT -2.000 -1.000 8.000 9.000 ;
    LAYER met3 ;
      RECT -2.000 -1.000 8.000 3.000 ;
      RECT -2.000 3.000 2.000 4.000 ;
      RECT 3.000 3.000 8.000 4.000 ;
      RECT -2.000 4.000 8.000 9.000 ;
  END
END probe

END LIBRARY
