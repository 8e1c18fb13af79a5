# Written by huetap.views.lef from the sky130 layout of sampler
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sampler
  CLASS BLOCK ;
  FOREIGN sampler ;
  ORIGIN 6.740 13.005 ;
  SIZE 102.985 BY 74.300 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -6.740 5.115 -6.240 5.615 ;
    END
  END IN
  PIN HOLD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 62.885 -0.685 74.815 11.245 ;
    END
  END HOLD
  PIN TRACK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.395 60.795 62.895 61.295 ;
    END
  END TRACK
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.390 60.795 25.890 61.295 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 44.395 60.795 44.895 61.295 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT -6.740 2.250 -6.240 2.750 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -6.115 -13.005 -5.615 -12.470 ;
    END
  END SUB
  OBS
    LAYER li1 ;
      RECT -6.740 -13.005 96.245 61.295 ;
    LAYER met1 ;
      RECT -6.740 -13.005 -6.115 -12.470 ;
      RECT -5.615 -13.005 96.245 -12.470 ;
      RECT -6.740 -12.470 96.245 61.295 ;
    LAYER met2 ;
      RECT -6.740 -13.005 96.245 2.250 ;
      RECT -6.240 2.250 96.245 2.750 ;
      RECT -6.740 2.750 96.245 5.115 ;
      RECT -6.240 5.115 96.245 5.615 ;
      RECT -6.740 5.615 96.245 60.795 ;
      RECT -6.740 60.795 25.390 61.295 ;
      RECT 25.890 60.795 62.395 61.295 ;
      RECT 62.895 60.795 96.245 61.295 ;
    LAYER met3 ;
      RECT -6.740 -13.005 96.245 60.795 ;
      RECT -6.740 60.795 44.395 61.295 ;
      RECT 44.895 60.795 96.245 61.295 ;
    LAYER met4 ;
      RECT -6.740 -13.005 96.245 -0.685 ;
      RECT -6.740 -0.685 62.885 11.245 ;
      RECT 74.815 -0.685 96.245 11.245 ;
      RECT -6.740 11.245 96.245 61.295 ;
  END
END sampler

END LIBRARY
