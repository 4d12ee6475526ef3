VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ed_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.5 BY 5.46 ;
END ed_hv_site

END LIBRARY
