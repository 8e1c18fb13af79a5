# lef fixture: pin A on met2 touching the left edge, a letter O in its rectangle
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe
  CLASS BLOCK ;
  FOREIGN probe ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.0O0 0.500 4.500 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 10.000 10.000 ;
    LAYER met2 ;
      RECT 0.000 0.000 10.000 4.000 ;
      RECT 0.500 4.000 10.000 4.500 ;
      RECT 0.000 4.500 10.000 10.000 ;
    LAYER met3 ;
      RECT 0.000 0.000 10.000 10.000 ;
  END
END probe

END LIBRARY
