VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tap
    CLASS CORE WELLTAP ;
    FOREIGN tap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 0.96 5.26 ;
                RECT 0.18 4.655 0.78 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.96 0.22 ;
                RECT 0.35 0.22 0.61 0.47 ;
        END
    END VSS
END tap
END LIBRARY

