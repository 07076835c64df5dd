VERSION 5.7 ;
MACRO ns_case_1
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN A1
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.350 0.720 0.550 ;
    END
  END A1
END ns_case_1
END LIBRARY
