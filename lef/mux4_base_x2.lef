VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mux4_base_x2
    CLASS CORE  ;
    FOREIGN mux4_base_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 12 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.895 1.995 2.44 2.205 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.895 2.835 2.695 3.045 ;
        END
    END A1
    PIN A2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.19 2.835 4.735 3.045 ;
        END
    END A2
    PIN A3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.955 2.835 7.285 3.045 ;
        END
    END A3
    PIN S0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 2.415 5.755 2.625 ;
        END
    END S0
    PIN S1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 6.485 2.415 9.325 2.625 ;
        END
    END S1
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 10.82 1.575 11.365 1.785 ;
                RECT 10.885 0.4 11.045 0.965 ;
                RECT 10.885 0.4 11.045 1.68 ;
                RECT 10.885 3.785 11.045 4.4 ;
                RECT 10.86 3.785 11.07 4.075 ;
            LAYER Metal2 ;
                RECT 10.865 1.535 11.065 4.075 ;
            LAYER Via1 ;
                RECT 10.87 3.835 11.06 4.025 ;
                RECT 10.87 1.585 11.06 1.775 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 12 5.26 ;
                RECT 0.685 3.83 0.845 4.82 ;
                RECT 1.705 3.8 1.865 4.82 ;
                RECT 4.255 3.8 4.415 4.82 ;
                RECT 6.805 3.83 6.965 4.82 ;
                RECT 7.825 3.8 7.985 4.82 ;
                RECT 10.375 3.83 10.535 4.82 ;
                RECT 11.395 3.8 11.555 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 12 0.22 ;
                RECT 0.685 0.22 0.845 0.81 ;
                RECT 1.195 0.22 1.355 0.815 ;
                RECT 3.235 0.22 3.395 0.815 ;
                RECT 3.745 0.22 3.905 0.815 ;
                RECT 5.785 0.22 5.945 0.815 ;
                RECT 6.805 0.22 6.965 0.81 ;
                RECT 7.315 0.22 7.475 0.815 ;
                RECT 9.355 0.22 9.515 0.815 ;
                RECT 10.375 0.22 10.535 0.81 ;
                RECT 11.395 0.22 11.555 0.815 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 1.565 ;
            RECT 8.27 1.575 10.345 1.785 ;
            RECT 8.335 0.4 8.495 0.965 ;
            RECT 8.31 0.54 8.52 0.83 ;
            RECT 8.845 3.785 9.005 4.4 ;
            RECT 8.82 3.785 9.03 4.075 ;
            RECT 7.25 3.255 9.58 3.465 ;
            RECT 7.315 3.785 7.475 4.4 ;
            RECT 7.315 3.36 7.475 4.4 ;
            RECT 8.335 3.785 8.495 4.4 ;
            RECT 8.335 3.36 8.495 4.4 ;
            RECT 9.355 3.785 9.515 4.4 ;
            RECT 9.355 3.36 9.515 4.4 ;
            RECT 2.15 1.155 8.305 1.365 ;
            RECT 2.215 0.4 2.375 0.965 ;
            RECT 2.215 0.4 2.375 1.26 ;
            RECT 2.725 3.785 2.885 4.4 ;
            RECT 2.7 3.785 2.91 4.075 ;
            RECT 1.13 3.255 3.46 3.465 ;
            RECT 1.195 3.785 1.355 4.4 ;
            RECT 1.195 3.36 1.355 4.4 ;
            RECT 2.215 3.785 2.375 4.4 ;
            RECT 2.215 3.36 2.375 4.4 ;
            RECT 3.235 3.785 3.395 4.4 ;
            RECT 3.235 3.36 3.395 4.4 ;
            RECT 4.7 1.995 8.815 2.205 ;
            RECT 4.765 0.4 4.925 0.965 ;
            RECT 4.74 0.54 4.95 0.83 ;
            RECT 5.275 3.785 5.435 4.4 ;
            RECT 5.25 3.785 5.46 4.075 ;
            RECT 3.68 3.255 6.01 3.465 ;
            RECT 3.745 3.785 3.905 4.4 ;
            RECT 3.745 3.36 3.905 4.4 ;
            RECT 4.765 3.785 4.925 4.4 ;
            RECT 4.765 3.36 4.925 4.4 ;
            RECT 5.785 3.785 5.945 4.4 ;
            RECT 5.785 3.36 5.945 4.4 ;
            RECT 0.11 1.575 4.225 1.785 ;
            RECT 0.175 0.4 0.335 0.965 ;
            RECT 0.175 0.4 0.335 1.68 ;
            RECT 0.175 3.815 0.335 4.43 ;
            RECT 0.15 3.815 0.36 4.105 ;
            RECT 6.23 1.575 7.795 1.785 ;
            RECT 6.295 0.4 6.455 0.965 ;
            RECT 6.27 0.535 6.48 0.825 ;
            RECT 6.295 3.815 6.455 4.43 ;
            RECT 6.27 3.815 6.48 4.105 ;
            RECT 9.8 1.995 11.365 2.205 ;
            RECT 9.865 0.4 10.025 0.965 ;
            RECT 9.84 0.535 10.05 0.825 ;
            RECT 9.865 3.815 10.025 4.43 ;
            RECT 9.865 2.1 10.025 4.43 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 8.315 0.54 8.515 1.825 ;
            RECT 8.825 1.535 9.025 4.075 ;
            RECT 2.705 1.115 2.905 4.075 ;
            RECT 4.745 0.54 4.945 2.245 ;
            RECT 5.255 1.955 5.455 4.075 ;
            RECT 0.155 1.535 0.355 4.105 ;
            RECT 6.275 0.535 6.475 1.825 ;
            RECT 6.275 1.535 6.475 4.105 ;
            RECT 9.845 0.535 10.045 2.245 ;
        LAYER Via1 ;
            RECT 8.32 0.59 8.51 0.78 ;
            RECT 8.32 1.585 8.51 1.775 ;
            RECT 8.83 3.835 9.02 4.025 ;
            RECT 8.83 1.585 9.02 1.775 ;
            RECT 2.71 3.835 2.9 4.025 ;
            RECT 2.71 1.165 2.9 1.355 ;
            RECT 4.75 0.59 4.94 0.78 ;
            RECT 4.75 2.005 4.94 2.195 ;
            RECT 5.26 3.835 5.45 4.025 ;
            RECT 5.26 2.005 5.45 2.195 ;
            RECT 0.16 3.865 0.35 4.055 ;
            RECT 0.16 1.585 0.35 1.775 ;
            RECT 6.28 0.585 6.47 0.775 ;
            RECT 6.28 1.585 6.47 1.775 ;
            RECT 6.28 3.865 6.47 4.055 ;
            RECT 6.28 1.585 6.47 1.775 ;
            RECT 9.85 0.585 10.04 0.775 ;
            RECT 9.85 2.005 10.04 2.195 ;
    END
END mux4_base_x2
END LIBRARY

