# ------------------------------------------------------------------------------
# WALLED.lef    One pin walled in on met1, a met2 bar above its via1 spot
# ------------------------------------------------------------------------------
# Pin A is met1 on track 3 over the met2 track at x = 0.72 um, walled in on met1
# both sides, so its one way out is a via1 there. The test fills in the met2
# bar's bottom and top edges.

VERSION 5.8 ;
MACRO WALLED
  CLASS CORE ;
  SIZE 1.44 BY 3.33 ;
  SITE ignis_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.58 1.225 0.86 1.365 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.28 0.3 0.42 3.0 ;
      RECT 1.02 0.3 1.16 3.0 ;
    LAYER met2 ;
      RECT 0.4 {bottom} 1.0 {top} ;
  END
END WALLED

END LIBRARY
