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
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.900 0.900 1.250 1.250 ;
  END
END emq_case_cuts
END LIBRARY
