VERSION 5.7 ;
MACRO ns_case_2
  CLASS CORE ;
  SIZE 4.320 BY 3.780 ;
  OBS
      LAYER Metal2 ;
        RECT 1.000 1.170 2.000 1.370 ;
  END
END ns_case_2
END LIBRARY
