# Written by huetap.views.lef from the sky130 layout of sampler
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sampler
  CLASS BLOCK ;
  FOREIGN sampler ;
  ORIGIN 6.740 13.005 ;
  SIZE 93.275 BY 74.300 ;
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
        RECT 53.175 -0.685 65.105 11.245 ;
    END
  END HOLD
  PIN TRACK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.685 60.795 53.185 61.295 ;
    END
  END TRACK
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.180 60.795 19.680 61.295 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 34.685 60.795 35.185 61.295 ;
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
      RECT -6.740 -13.005 86.535 61.295 ;
    LAYER met1 ;
      RECT -6.740 -13.005 -6.115 -12.470 ;
      RECT -5.615 -13.005 86.535 -12.470 ;
      RECT -6.740 -12.470 86.535 61.295 ;
    LAYER met2 ;
      RECT -6.740 -13.005 86.535 2.250 ;
      RECT -6.240 2.250 86.535 2.750 ;
      RECT -6.740 2.750 86.535 5.115 ;
      RECT -6.240 5.115 86.535 5.615 ;
      RECT -6.740 5.615 86.535 60.795 ;
      RECT -6.740 60.795 19.180 61.295 ;
      RECT 19.680 60.795 52.685 61.295 ;
      RECT 53.185 60.795 86.535 61.295 ;
    LAYER met3 ;
      RECT -6.740 -13.005 86.535 60.795 ;
      RECT -6.740 60.795 34.685 61.295 ;
      RECT 35.185 60.795 86.535 61.295 ;
    LAYER met4 ;
      RECT -6.740 -13.005 86.535 -0.685 ;
      RECT -6.740 -0.685 53.175 11.245 ;
      RECT 65.105 -0.685 86.535 11.245 ;
      RECT -6.740 11.245 86.535 61.295 ;
  END
END sampler

END LIBRARY
