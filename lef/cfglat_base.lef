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
                RECT 1.385 1.915 1.93 2.125 ;
        END
    END D
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 1.525 4.225 1.735 ;
        END
    END EN
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.19 1.915 4.99 2.125 ;
                RECT 4.255 0.49 4.415 1.105 ;
                RECT 4.23 0.815 4.44 1.105 ;
                RECT 4.765 3.535 4.925 4.49 ;
                RECT 4.74 3.535 4.95 3.825 ;
            LAYER Metal2 ;
                RECT 4.235 0.815 4.435 2.165 ;
                RECT 4.745 1.875 4.945 3.825 ;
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
                RECT 0.685 0.22 0.845 0.85 ;
                RECT 2.725 0.22 2.885 0.85 ;
                RECT 4.765 0.22 4.925 1.09 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 1.64 2.695 4.735 2.905 ;
            RECT 1.705 0.44 1.865 1.005 ;
            RECT 1.68 0.575 1.89 0.865 ;
            RECT 1.705 3.815 1.865 4.43 ;
            RECT 1.705 2.8 1.865 4.43 ;
            RECT 3.235 3.815 3.395 4.43 ;
            RECT 3.235 2.8 3.395 4.43 ;
            RECT 3.745 0.44 3.905 1.005 ;
            RECT 3.72 0.575 3.93 0.865 ;
            RECT 0.11 2.305 3.205 2.515 ;
            RECT 0.175 0.44 0.335 1.005 ;
            RECT 0.15 0.575 0.36 0.865 ;
            RECT 0.175 3.815 0.335 4.43 ;
            RECT 0.175 2.41 0.335 4.43 ;
            RECT 2.15 1.915 3.715 2.125 ;
            RECT 2.215 0.44 2.375 1.005 ;
            RECT 2.19 0.575 2.4 0.865 ;
            RECT 2.215 3.815 2.375 4.43 ;
            RECT 2.19 3.815 2.4 4.105 ;
        LAYER Metal2 ;
            RECT 1.685 0.575 1.885 2.945 ;
            RECT 3.725 0.575 3.925 2.945 ;
            RECT 0.155 0.575 0.355 2.555 ;
            RECT 2.195 0.575 2.395 2.165 ;
            RECT 2.195 1.875 2.395 4.105 ;
    END
END cfglat_base
END LIBRARY

