# written by dikeep.build from the drawn layout
VERSION 5.8 ;
SITE dikeep_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END dikeep_hv_site
END LIBRARY
