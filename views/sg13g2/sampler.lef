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
      LAYER Metal2 ;
        RECT 56.740 1.550 58.000 2.810 ;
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
        RECT -7.040 -16.660 -6.540 -16.360 ;
    END
  END SUB
  OBS
    LAYER Metal1 ;
      RECT -7.720 -16.840 99.180 -16.660 ;
      RECT -7.720 -16.660 -7.040 -16.360 ;
      RECT -6.540 -16.660 99.180 -16.360 ;
      RECT -7.720 -16.360 99.180 66.180 ;
    LAYER Metal2 ;
      RECT -7.720 -16.840 99.180 1.550 ;
      RECT -7.720 1.550 56.740 2.250 ;
      RECT 58.000 1.550 99.180 2.810 ;
      RECT -7.220 2.250 56.740 2.750 ;
      RECT -7.720 2.750 56.740 2.810 ;
      RECT -7.720 2.810 99.180 5.035 ;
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
      RECT -7.720 -16.840 99.180 66.180 ;
  END
END sampler

END LIBRARY
