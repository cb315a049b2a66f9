VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE usher_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 5.04 ;
END usher_site
END LIBRARY

