VERSION 5.7 ;
MACRO ns_case_1
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 0.360 0.355 0.600 3.780 ;
    END
  END VDD
END ns_case_1
END LIBRARY
