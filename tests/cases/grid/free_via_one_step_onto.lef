VERSION 5.7 ;
MACRO ns_case_2
  CLASS CORE ;
  SIZE 4.320 BY 3.780 ;
  OBS
      LAYER Via1 ;
        RECT 1.000 1.395 2.000 1.585 ;
  END
END ns_case_2
END LIBRARY
