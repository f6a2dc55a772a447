VERSION 5.7 ;
MACRO fd_ffbroken_t
  CLASS CORE ;
  SIZE 13.440 BY 3.780 ;
END fd_ffbroken_t
END LIBRARY
