VERSION 5.7 ;
MACRO fd_ff_t
  CLASS CORE ;
  SIZE 13.440 BY 3.780 ;
END fd_ff_t
END LIBRARY
