VERSION 5.7 ;
MACRO emq_case_cuts
  CLASS CORE ;
  FOREIGN emq_case_cuts ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.000 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.500 0.500 0.670 0.670 ;
      LAYER met1 ;
        RECT 1.800 0.900 2.000 1.250 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.000 0.900 2.200 1.250 ;
    END
  END B
  OBS
      LAYER met1 ;
        RECT 0.900 0.900 1.250 1.250 ;
  END
END emq_case_cuts
END LIBRARY
