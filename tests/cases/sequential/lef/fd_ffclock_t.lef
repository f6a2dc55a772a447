VERSION 5.7 ;
MACRO fd_ffclock_t
  CLASS CORE ;
  SIZE 13.440 BY 3.780 ;
END fd_ffclock_t
END LIBRARY
