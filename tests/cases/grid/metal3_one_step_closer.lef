VERSION 5.7 ;
MACRO ns_case_1
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN S
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.380 0.305 0.580 3.470 ;
    END
  END S
END ns_case_1
END LIBRARY
