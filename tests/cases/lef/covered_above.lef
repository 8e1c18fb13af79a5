# lef fixture: pin A on met2 inside the macro under a met4 obstruction, met3 unused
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
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.000 4.000 5.000 5.000 ;
    END
  END A
  OBS
    LAYER met2 ;
      RECT 0.000 0.000 10.000 4.000 ;
      RECT 0.000 4.000 4.000 5.000 ;
      RECT 5.000 4.000 10.000 5.000 ;
      RECT 0.000 5.000 10.000 10.000 ;
    LAYER met4 ;
      RECT 3.000 3.000 6.000 6.000 ;
  END
END probe

END LIBRARY
