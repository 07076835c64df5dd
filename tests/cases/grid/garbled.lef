VERSION 5.7 ;
MACRO ns_case_1
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  OBS
      LAYER Metal2 ;
        RECT 0.000 0.350 0.720 ;
  END
END ns_case_1
END LIBRARY
