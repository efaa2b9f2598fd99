# a small LEF for the unit tests of src/liberty
VERSION 5.7 ;
MACRO small_dff
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  PIN CLK
    DIRECTION INPUT ;
  END CLK
END small_dff
MACRO small_nosize
  CLASS CORE ;
  # SIZE 1 BY 1 ;
END small_nosize
MACRO small_badsize
  SIZE 1.0 2.0 ;
END small_badsize
END LIBRARY
