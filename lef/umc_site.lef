VERSION 5.8 ;

SITE umc_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END umc_site

END LIBRARY
