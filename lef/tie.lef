VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tie
    CLASS CORE  ;
    FOREIGN tie 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.13 1.79 0.545 3.65 ;
        END
    END HI
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.895 1.01 1.31 2.53 ;
        END
    END LO
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 1.44 5.26 ;
                RECT 0.895 2.71 1.055 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ;
                RECT 0.385 0.22 0.545 1.61 ;
        END
    END VSS
END tie
END LIBRARY

