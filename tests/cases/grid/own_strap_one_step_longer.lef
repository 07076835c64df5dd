VERSION 5.7 ;
MACRO ns_case_1
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 0.840 0.350 1.080 3.425 ;
    END
  END VSS
END ns_case_1
END LIBRARY
