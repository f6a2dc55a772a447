MACRO study_inv
  CLASS CORE ;
  SIZE 1.50 BY 3.78 ;
  SITE CoreSite ;
END study_inv
