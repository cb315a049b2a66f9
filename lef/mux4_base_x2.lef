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
                RECT 1.64 2.695 2.185 2.905 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.405 2.695 2.95 2.905 ;
        END
    END A1
    PIN A2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.19 2.695 4.735 2.905 ;
        END
    END A2
    PIN A3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.955 2.695 5.5 2.905 ;
        END
    END A3
    PIN S0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 1.915 5.755 2.125 ;
        END
    END S0
    PIN S1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 6.485 2.695 9.325 2.905 ;
        END
    END S1
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 10.82 1.915 11.365 2.125 ;
                RECT 10.885 0.49 11.045 1.105 ;
                RECT 10.86 0.815 11.07 1.105 ;
                RECT 10.885 3.535 11.045 4.49 ;
                RECT 10.885 2.02 11.045 4.49 ;
            LAYER Metal2 ;
                RECT 10.865 0.815 11.065 2.165 ;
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
                RECT 1.705 3.61 1.865 4.82 ;
                RECT 4.255 3.61 4.415 4.82 ;
                RECT 6.805 3.83 6.965 4.82 ;
                RECT 7.825 3.61 7.985 4.82 ;
                RECT 10.375 3.83 10.535 4.82 ;
                RECT 11.395 3.55 11.555 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 12 0.22 ;
                RECT 0.685 0.22 0.845 0.85 ;
                RECT 1.195 0.22 1.355 1.04 ;
                RECT 3.235 0.22 3.395 1.04 ;
                RECT 3.745 0.22 3.905 1.04 ;
                RECT 5.785 0.22 5.945 1.04 ;
                RECT 6.805 0.22 6.965 0.85 ;
                RECT 7.315 0.22 7.475 1.04 ;
                RECT 9.355 0.22 9.515 1.04 ;
                RECT 10.375 0.22 10.535 0.85 ;
                RECT 11.395 0.22 11.555 1.09 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 8.27 1.915 10.345 2.125 ;
            RECT 8.335 0.44 8.495 1.055 ;
            RECT 8.31 0.765 8.52 1.055 ;
            RECT 8.845 3.595 9.005 4.55 ;
            RECT 8.82 3.595 9.03 3.885 ;
            RECT 7.25 3.085 9.58 3.295 ;
            RECT 7.315 3.595 7.475 4.55 ;
            RECT 7.315 3.19 7.475 4.55 ;
            RECT 8.335 3.595 8.495 4.55 ;
            RECT 8.335 3.19 8.495 4.55 ;
            RECT 9.355 3.595 9.515 4.55 ;
            RECT 9.355 3.19 9.515 4.55 ;
            RECT 2.15 2.305 8.305 2.515 ;
            RECT 2.215 0.44 2.375 1.055 ;
            RECT 2.19 0.765 2.4 1.055 ;
            RECT 2.725 3.595 2.885 4.55 ;
            RECT 2.7 3.595 2.91 3.885 ;
            RECT 1.13 3.085 3.46 3.295 ;
            RECT 1.195 3.595 1.355 4.55 ;
            RECT 1.195 3.19 1.355 4.55 ;
            RECT 2.215 3.595 2.375 4.55 ;
            RECT 2.215 3.19 2.375 4.55 ;
            RECT 3.235 3.595 3.395 4.55 ;
            RECT 3.235 3.19 3.395 4.55 ;
            RECT 4.7 1.525 8.815 1.735 ;
            RECT 4.765 0.44 4.925 1.055 ;
            RECT 4.765 0.44 4.925 1.63 ;
            RECT 5.275 3.595 5.435 4.55 ;
            RECT 5.25 3.595 5.46 3.885 ;
            RECT 3.68 3.085 6.01 3.295 ;
            RECT 3.745 3.595 3.905 4.55 ;
            RECT 3.745 3.19 3.905 4.55 ;
            RECT 4.765 3.595 4.925 4.55 ;
            RECT 4.765 3.19 4.925 4.55 ;
            RECT 5.785 3.595 5.945 4.55 ;
            RECT 5.785 3.19 5.945 4.55 ;
            RECT 0.11 1.525 4.225 1.735 ;
            RECT 0.175 0.44 0.335 1.005 ;
            RECT 0.175 0.44 0.335 1.63 ;
            RECT 0.175 3.815 0.335 4.43 ;
            RECT 0.15 3.815 0.36 4.105 ;
            RECT 6.23 1.915 7.795 2.125 ;
            RECT 6.295 0.44 6.455 1.005 ;
            RECT 6.27 0.575 6.48 0.865 ;
            RECT 6.295 3.815 6.455 4.43 ;
            RECT 6.27 3.815 6.48 4.105 ;
            RECT 9.8 1.525 11.365 1.735 ;
            RECT 9.865 0.44 10.025 1.005 ;
            RECT 9.865 0.44 10.025 1.63 ;
            RECT 9.865 3.815 10.025 4.43 ;
            RECT 9.84 3.815 10.05 4.105 ;
        LAYER Metal2 ;
            RECT 8.315 0.765 8.515 2.165 ;
            RECT 8.825 1.875 9.025 3.885 ;
            RECT 2.195 0.765 2.395 2.555 ;
            RECT 2.705 2.265 2.905 3.885 ;
            RECT 5.255 1.485 5.455 3.885 ;
            RECT 0.155 1.485 0.355 4.105 ;
            RECT 6.275 0.575 6.475 2.165 ;
            RECT 6.275 1.875 6.475 4.105 ;
            RECT 9.845 1.485 10.045 4.105 ;
    END
END mux4_base_x2
END LIBRARY

