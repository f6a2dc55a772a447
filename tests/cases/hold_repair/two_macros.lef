VERSION 5.7 ;
MACRO fd_small
  CLASS CORE ;
  SIZE 2.880 BY 3.780 ;
END fd_small
MACRO fd_large
  CLASS CORE ;
  SIZE 9.120 BY 3.780 ;
END fd_large
END LIBRARY
