VERSION 5.7 ;
MACRO ns_case_1
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 0.600 0.400 1.000 ;
      LAYER Metal2 ;
        RECT 0.100 0.700 0.820 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 1.500 2.840 2.220 3.040 ;
    END
  END Z
END ns_case_1
END LIBRARY
