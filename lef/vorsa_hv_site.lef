# vorsa_hv_site.lef  written by vorsa cell
VERSION 5.8 ;
SITE vorsa_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END vorsa_hv
END LIBRARY
