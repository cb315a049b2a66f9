VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_x1
    CLASS CORE  ;
    FOREIGN inv_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.09 2.11 0.715 2.53 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.895 2.11 1.35 2.53 ;
                RECT 0.895 1.33 1.055 3.65 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 1.44 5.26 ;
                RECT 0.385 2.71 0.545 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ;
                RECT 0.385 0.22 0.545 1.93 ;
        END
    END VSS
END inv_x1
END LIBRARY

