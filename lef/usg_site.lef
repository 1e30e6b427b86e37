VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE usg_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END usg_site

END LIBRARY
