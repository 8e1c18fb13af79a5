# Written by huetap.views.lef from the sg13g2 layout of sampler
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sampler
  CLASS BLOCK ;
  FOREIGN sampler ;
  ORIGIN 7.720 16.840 ;
  SIZE 106.900 BY 83.020 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -7.720 5.035 -7.220 5.535 ;
    END
  END IN
  PIN HOLD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 40.060 -1.020 54.500 13.420 ;
    END
  END HOLD
  PIN TRACK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.000 65.680 50.500 66.180 ;
    END
  END TRACK
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.260 65.680 17.760 66.180 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 29.710 65.680 30.210 66.180 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -7.720 2.250 -7.220 2.750 ;
    END
  END VSS
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -7.040 -16.840 -6.540 -16.360 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT -7.720 -16.840 -7.040 -16.360 ;
      RECT -6.540 -16.840 99.180 -16.360 ;
      RECT -7.720 -16.360 99.180 66.180 ;
    LAYER Metal2 ;
      RECT -7.720 -16.840 99.180 2.250 ;
      RECT -7.220 2.250 99.180 2.750 ;
      RECT -7.720 2.750 99.180 5.035 ;
      RECT -7.220 5.035 99.180 5.535 ;
      RECT -7.720 5.535 99.180 65.680 ;
      RECT -7.720 65.680 17.260 66.180 ;
      RECT 17.760 65.680 50.000 66.180 ;
      RECT 50.500 65.680 99.180 66.180 ;
    LAYER Metal3 ;
      RECT -7.720 -16.840 99.180 66.180 ;
    LAYER Metal4 ;
      RECT -7.720 -16.840 99.180 66.180 ;
    LAYER Metal5 ;
      RECT -7.720 -16.840 99.180 65.680 ;
      RECT -7.720 65.680 29.710 66.180 ;
      RECT 30.210 65.680 99.180 66.180 ;
    LAYER TopMetal1 ;
      RECT -7.720 -16.840 99.180 -1.020 ;
      RECT -7.720 -1.020 40.060 13.420 ;
      RECT 54.500 -1.020 99.180 13.420 ;
      RECT -7.720 13.420 99.180 66.180 ;
  END
END sampler

END LIBRARY
