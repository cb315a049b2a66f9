VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO buf_x8
    CLASS CORE  ;
    FOREIGN buf_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.76 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 1.995 1.42 2.205 ;
        END
    END A
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.64 1.995 4.99 2.205 ;
                RECT 1.705 0.45 1.865 1.065 ;
                RECT 1.68 0.775 1.89 1.065 ;
                RECT 1.705 3.535 1.865 4.49 ;
                RECT 1.705 2.1 1.865 4.49 ;
                RECT 2.725 0.45 2.885 1.065 ;
                RECT 2.7 0.775 2.91 1.065 ;
                RECT 2.725 3.535 2.885 4.49 ;
                RECT 2.725 2.1 2.885 4.49 ;
                RECT 3.745 0.45 3.905 1.065 ;
                RECT 3.72 0.775 3.93 1.065 ;
                RECT 3.745 3.535 3.905 4.49 ;
                RECT 3.745 2.1 3.905 4.49 ;
                RECT 4.765 0.45 4.925 1.065 ;
                RECT 4.74 0.775 4.95 1.065 ;
                RECT 4.765 3.535 4.925 4.49 ;
                RECT 4.765 2.1 4.925 4.49 ;
            LAYER Metal2 ;
                RECT 1.685 0.775 1.885 2.245 ;
                RECT 2.705 0.775 2.905 2.245 ;
                RECT 3.725 0.775 3.925 2.245 ;
                RECT 4.745 0.775 4.945 2.245 ;
            LAYER Via1 ;
                RECT 1.69 0.825 1.88 1.015 ;
                RECT 1.69 2.005 1.88 2.195 ;
                RECT 2.71 0.825 2.9 1.015 ;
                RECT 2.71 2.005 2.9 2.195 ;
                RECT 3.73 0.825 3.92 1.015 ;
                RECT 3.73 2.005 3.92 2.195 ;
                RECT 4.75 0.825 4.94 1.015 ;
                RECT 4.75 2.005 4.94 2.195 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 5.76 5.26 ;
                RECT 0.175 3.55 0.335 4.82 ;
                RECT 1.195 3.55 1.355 4.82 ;
                RECT 2.215 3.55 2.375 4.82 ;
                RECT 3.235 3.55 3.395 4.82 ;
                RECT 4.255 3.55 4.415 4.82 ;
                RECT 5.275 3.55 5.435 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 5.76 0.22 ;
                RECT 0.175 0.22 0.335 1.05 ;
                RECT 1.195 0.22 1.355 1.05 ;
                RECT 2.215 0.22 2.375 1.05 ;
                RECT 3.235 0.22 3.395 1.05 ;
                RECT 4.255 0.22 4.415 1.05 ;
                RECT 5.275 0.22 5.435 1.05 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 1.335 ;
            RECT 0.62 1.575 5.245 1.785 ;
            RECT 0.685 0.45 0.845 1.065 ;
            RECT 0.685 0.45 0.845 1.68 ;
            RECT 0.685 3.535 0.845 4.49 ;
            RECT 0.66 3.535 0.87 3.825 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 0.665 1.535 0.865 3.825 ;
        LAYER Via1 ;
            RECT 0.67 3.585 0.86 3.775 ;
            RECT 0.67 1.585 0.86 1.775 ;
    END
END buf_x8
END LIBRARY

