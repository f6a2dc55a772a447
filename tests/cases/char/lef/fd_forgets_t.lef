VERSION 5.7 ;
MACRO fd_forgets_t
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
END fd_forgets_t
END LIBRARY
