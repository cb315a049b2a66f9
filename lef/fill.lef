VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fill
    CLASS CORE SPACER ;
    FOREIGN fill 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 0.48 5.26 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.48 0.22 ;
        END
    END VSS
END fill
END LIBRARY

