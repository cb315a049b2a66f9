VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cfglat_base
    CLASS CORE  ;
    FOREIGN cfglat_base 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.28 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.875 1.155 1.675 1.365 ;
        END
    END D
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 1.995 4.225 2.205 ;
        END
    END EN
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.19 2.415 4.99 2.625 ;
                RECT 4.255 0.4 4.415 0.965 ;
                RECT 4.23 0.54 4.44 0.83 ;
                RECT 4.765 3.785 4.925 4.4 ;
                RECT 4.765 2.52 4.925 4.4 ;
            LAYER Metal2 ;
                RECT 4.235 0.54 4.435 2.665 ;
            LAYER Via1 ;
                RECT 4.24 0.59 4.43 0.78 ;
                RECT 4.24 2.425 4.43 2.615 ;
        END
    END Q
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 5.28 5.26 ;
                RECT 0.685 3.83 0.845 4.82 ;
                RECT 2.725 3.83 2.885 4.82 ;
                RECT 4.255 3.83 4.415 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 5.28 0.22 ;
                RECT 0.685 0.22 0.845 0.81 ;
                RECT 2.725 0.22 2.885 0.81 ;
                RECT 4.765 0.22 4.925 0.815 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 1.595 ;
            RECT 1.64 1.575 4.735 1.785 ;
            RECT 1.705 0.4 1.865 0.965 ;
            RECT 1.68 0.535 1.89 0.825 ;
            RECT 1.705 3.815 1.865 4.43 ;
            RECT 1.68 3.815 1.89 4.105 ;
            RECT 3.235 3.815 3.395 4.43 ;
            RECT 3.21 3.815 3.42 4.105 ;
            RECT 3.745 0.4 3.905 0.965 ;
            RECT 3.72 0.535 3.93 0.825 ;
            RECT 0.11 2.835 3.205 3.045 ;
            RECT 0.175 0.4 0.335 0.965 ;
            RECT 0.15 0.535 0.36 0.825 ;
            RECT 0.175 3.815 0.335 4.43 ;
            RECT 0.175 2.94 0.335 4.43 ;
            RECT 2.15 1.155 3.715 1.365 ;
            RECT 2.215 0.4 2.375 0.965 ;
            RECT 2.215 0.4 2.375 1.26 ;
            RECT 2.215 3.815 2.375 4.43 ;
            RECT 2.19 3.815 2.4 4.105 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 1.685 0.535 1.885 1.825 ;
            RECT 1.685 1.535 1.885 4.105 ;
            RECT 3.215 1.535 3.415 4.105 ;
            RECT 3.725 0.535 3.925 1.825 ;
            RECT 0.155 0.535 0.355 3.085 ;
            RECT 2.195 1.115 2.395 4.105 ;
        LAYER Via1 ;
            RECT 1.69 0.585 1.88 0.775 ;
            RECT 1.69 1.585 1.88 1.775 ;
            RECT 1.69 3.865 1.88 4.055 ;
            RECT 1.69 1.585 1.88 1.775 ;
            RECT 3.22 3.865 3.41 4.055 ;
            RECT 3.22 1.585 3.41 1.775 ;
            RECT 3.73 0.585 3.92 0.775 ;
            RECT 3.73 1.585 3.92 1.775 ;
            RECT 0.16 0.585 0.35 0.775 ;
            RECT 0.16 2.845 0.35 3.035 ;
            RECT 2.2 3.865 2.39 4.055 ;
            RECT 2.2 1.165 2.39 1.355 ;
    END
END cfglat_base
END LIBRARY

