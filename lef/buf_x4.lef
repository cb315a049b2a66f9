VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO buf_x4
    CLASS CORE  ;
    FOREIGN buf_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.36 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 1.995 0.91 2.205 ;
        END
    END A
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.13 1.995 2.44 2.205 ;
                RECT 1.195 0.45 1.355 1.065 ;
                RECT 1.17 0.775 1.38 1.065 ;
                RECT 1.195 3.535 1.355 4.49 ;
                RECT 1.195 2.1 1.355 4.49 ;
                RECT 2.215 0.45 2.375 1.065 ;
                RECT 2.19 0.775 2.4 1.065 ;
                RECT 2.215 3.535 2.375 4.49 ;
                RECT 2.215 2.1 2.375 4.49 ;
            LAYER Metal2 ;
                RECT 1.175 0.775 1.375 2.245 ;
                RECT 2.195 0.775 2.395 2.245 ;
            LAYER Via1 ;
                RECT 1.18 0.825 1.37 1.015 ;
                RECT 1.18 2.005 1.37 2.195 ;
                RECT 2.2 0.825 2.39 1.015 ;
                RECT 2.2 2.005 2.39 2.195 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 3.36 5.26 ;
                RECT 0.685 3.55 0.845 4.82 ;
                RECT 1.705 3.55 1.865 4.82 ;
                RECT 2.725 3.55 2.885 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 3.36 0.22 ;
                RECT 0.685 0.22 0.845 1.05 ;
                RECT 1.705 0.22 1.865 1.05 ;
                RECT 2.725 0.22 2.885 1.05 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 1.335 ;
            RECT 0.11 1.575 2.695 1.785 ;
            RECT 0.175 0.45 0.335 1.065 ;
            RECT 0.175 0.45 0.335 1.68 ;
            RECT 0.175 3.535 0.335 4.49 ;
            RECT 0.15 3.535 0.36 3.825 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 0.155 1.535 0.355 3.825 ;
        LAYER Via1 ;
            RECT 0.16 3.585 0.35 3.775 ;
            RECT 0.16 1.585 0.35 1.775 ;
    END
END buf_x4
END LIBRARY

