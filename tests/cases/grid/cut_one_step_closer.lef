VERSION 5.7 ;
MACRO ns_case_1
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Via1 ;
        RECT 0.865 0.310 1.055 0.500 ;
    END
  END VSS
END ns_case_1
END LIBRARY
