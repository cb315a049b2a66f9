VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mux4_zigzag_x2
    CLASS CORE  ;
    FOREIGN mux4_zigzag_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 16.32 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.19 2.835 4.735 3.045 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.875 1.575 2.185 1.785 ;
        END
    END A1
    PIN A2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.015 3.255 8.56 3.465 ;
                RECT 8.015 2.835 8.305 3.045 ;
                RECT 8.055 2.835 8.265 3.465 ;
        END
    END A2
    PIN A3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 5.465 1.575 6.265 1.785 ;
        END
    END A3
    PIN S0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 3.255 6.265 3.465 ;
                RECT 0.365 2.835 0.655 3.045 ;
                RECT 0.405 2.835 0.615 3.465 ;
                RECT 2.405 2.835 2.695 3.045 ;
                RECT 2.445 2.835 2.655 3.465 ;
                RECT 5.975 2.835 6.265 3.045 ;
                RECT 6.015 2.835 6.225 3.465 ;
        END
    END S0
    PIN S1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 9.035 1.575 10.345 1.785 ;
        END
    END S1
    PIN SLEEP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 14.645 2.415 15.19 2.625 ;
            LAYER Metal2 ;
                RECT 14.405 2.42 15.175 2.62 ;
            LAYER Via1 ;
                RECT 14.695 2.425 14.885 2.615 ;
        END
    END SLEEP
    PIN SLEEP_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.875 2.835 1.42 3.045 ;
            LAYER Metal2 ;
                RECT 0.635 2.84 1.405 3.04 ;
            LAYER Via1 ;
                RECT 0.925 2.845 1.115 3.035 ;
        END
    END SLEEP_B
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 13.88 1.155 16.21 1.365 ;
                RECT 13.945 4.075 14.105 4.64 ;
                RECT 13.92 4.105 14.13 4.395 ;
                RECT 14.455 0.4 14.615 0.965 ;
                RECT 14.455 0.4 14.615 1.26 ;
                RECT 15.985 4.075 16.145 4.64 ;
                RECT 15.96 4.105 16.17 4.395 ;
            LAYER Metal2 ;
                RECT 13.925 1.115 14.125 4.395 ;
                RECT 15.965 1.115 16.165 4.395 ;
            LAYER Via1 ;
                RECT 13.93 4.155 14.12 4.345 ;
                RECT 13.93 1.165 14.12 1.355 ;
                RECT 15.97 4.155 16.16 4.345 ;
                RECT 15.97 1.165 16.16 1.355 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 16.32 5.26 ;
                RECT 0.685 4.12 0.845 4.82 ;
                RECT 3.745 4.12 3.905 4.82 ;
                RECT 4.765 4.12 4.925 4.82 ;
                RECT 7.315 4.12 7.475 4.82 ;
                RECT 8.335 4.12 8.495 4.82 ;
                RECT 9.355 4.12 9.515 4.82 ;
                RECT 12.925 4.12 13.085 4.82 ;
                RECT 14.965 4.12 15.125 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 16.32 0.22 ;
                RECT 1.195 0.22 1.355 0.915 ;
                RECT 3.235 0.22 3.395 0.915 ;
                RECT 6.805 0.22 6.965 0.915 ;
                RECT 9.865 0.22 10.025 0.915 ;
                RECT 12.415 0.22 12.575 0.915 ;
                RECT 13.945 0.22 14.105 0.915 ;
                RECT 15.985 0.22 16.145 0.915 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 1.805 ;
            RECT 2.725 0.4 2.885 0.965 ;
            RECT 2.7 0.64 2.91 0.93 ;
            RECT 3.745 0.4 3.905 0.965 ;
            RECT 3.72 0.64 3.93 0.93 ;
            RECT 6.295 0.4 6.455 0.965 ;
            RECT 6.27 0.64 6.48 0.93 ;
            RECT 7.315 0.4 7.475 0.965 ;
            RECT 7.29 0.64 7.5 0.93 ;
            RECT 14.455 4.075 14.615 4.64 ;
            RECT 14.43 4.105 14.64 4.395 ;
            RECT 15.475 4.075 15.635 4.64 ;
            RECT 15.45 4.105 15.66 4.395 ;
            RECT 9.8 3.675 13.405 3.885 ;
            RECT 9.865 4.075 10.025 4.64 ;
            RECT 9.865 3.78 10.025 4.64 ;
            RECT 10.885 0.4 11.045 0.965 ;
            RECT 10.86 0.64 11.07 0.93 ;
            RECT 10.885 4.075 11.045 4.64 ;
            RECT 10.885 3.78 11.045 4.64 ;
            RECT 13.115 2.835 13.405 3.045 ;
            RECT 13.155 2.835 13.365 3.885 ;
            RECT 11.33 2.835 12.64 3.045 ;
            RECT 11.395 4.075 11.555 4.64 ;
            RECT 11.37 4.105 11.58 4.395 ;
            RECT 12.415 4.075 12.575 4.64 ;
            RECT 12.39 4.105 12.6 4.395 ;
            RECT 10.31 3.255 12.13 3.465 ;
            RECT 10.375 4.075 10.535 4.64 ;
            RECT 10.35 4.105 10.56 4.395 ;
            RECT 11.905 4.075 12.065 4.64 ;
            RECT 11.88 4.105 12.09 4.395 ;
            RECT 1.64 1.995 11.875 2.205 ;
            RECT 1.705 0.4 1.865 0.965 ;
            RECT 1.68 0.64 1.89 0.93 ;
            RECT 1.705 4.075 1.865 4.64 ;
            RECT 1.68 4.105 1.89 4.395 ;
            RECT 2.725 4.075 2.885 4.64 ;
            RECT 2.7 4.105 2.91 4.395 ;
            RECT 4.765 0.4 4.925 0.965 ;
            RECT 4.74 0.64 4.95 0.93 ;
            RECT 2.15 3.675 4.48 3.885 ;
            RECT 2.215 4.075 2.375 4.64 ;
            RECT 2.215 3.78 2.375 4.64 ;
            RECT 4.255 4.075 4.415 4.64 ;
            RECT 4.255 3.78 4.415 4.64 ;
            RECT 5.21 2.415 10.855 2.625 ;
            RECT 5.275 0.4 5.435 0.965 ;
            RECT 5.25 0.64 5.46 0.93 ;
            RECT 5.275 4.075 5.435 4.64 ;
            RECT 5.25 4.105 5.46 4.395 ;
            RECT 6.295 4.075 6.455 4.64 ;
            RECT 6.27 4.105 6.48 4.395 ;
            RECT 8.335 0.4 8.495 0.965 ;
            RECT 8.31 0.64 8.52 0.93 ;
            RECT 5.72 3.675 8.05 3.885 ;
            RECT 5.785 4.075 5.945 4.64 ;
            RECT 5.785 3.78 5.945 4.64 ;
            RECT 7.825 4.075 7.985 4.64 ;
            RECT 7.825 3.78 7.985 4.64 ;
            RECT 0.11 1.155 7.795 1.365 ;
            RECT 0.175 0.4 0.335 0.965 ;
            RECT 0.175 0.4 0.335 1.26 ;
            RECT 0.175 4.075 0.335 4.64 ;
            RECT 0.15 4.105 0.36 4.395 ;
            RECT 3.935 1.575 4.225 1.785 ;
            RECT 3.975 1.155 4.185 1.785 ;
            RECT 7.505 1.575 7.795 1.785 ;
            RECT 7.545 1.155 7.755 1.785 ;
            RECT 8.78 1.155 12.385 1.365 ;
            RECT 8.845 0.4 9.005 0.965 ;
            RECT 8.845 0.4 9.005 1.26 ;
            RECT 8.845 4.075 9.005 4.64 ;
            RECT 8.82 4.105 9.03 4.395 ;
            RECT 12.095 1.575 12.385 1.785 ;
            RECT 12.135 1.155 12.345 1.785 ;
            RECT 12.86 1.575 15.955 1.785 ;
            RECT 12.925 0.4 13.085 0.965 ;
            RECT 12.925 0.4 13.085 1.68 ;
            RECT 13.435 4.075 13.595 4.64 ;
            RECT 13.41 4.105 13.62 4.395 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 2.66 0.685 3.97 0.885 ;
            RECT 6.23 0.685 7.54 0.885 ;
            RECT 14.39 4.15 15.7 4.35 ;
            RECT 10.865 0.64 11.065 3.925 ;
            RECT 11.375 2.795 11.575 4.395 ;
            RECT 12.395 2.795 12.595 4.395 ;
            RECT 10.355 3.215 10.555 4.395 ;
            RECT 11.885 3.215 12.085 4.395 ;
            RECT 1.685 0.64 1.885 2.245 ;
            RECT 1.685 1.955 1.885 4.395 ;
            RECT 2.705 1.955 2.905 4.395 ;
            RECT 4.745 0.64 4.945 2.245 ;
            RECT 5.255 0.64 5.455 2.665 ;
            RECT 5.255 2.375 5.455 4.395 ;
            RECT 6.275 2.375 6.475 4.395 ;
            RECT 8.315 0.64 8.515 2.665 ;
            RECT 0.155 1.115 0.355 4.395 ;
            RECT 8.825 1.115 9.025 4.395 ;
            RECT 13.415 1.535 13.615 4.395 ;
        LAYER Via1 ;
            RECT 2.71 0.69 2.9 0.88 ;
            RECT 3.73 0.69 3.92 0.88 ;
            RECT 6.28 0.69 6.47 0.88 ;
            RECT 7.3 0.69 7.49 0.88 ;
            RECT 14.44 4.155 14.63 4.345 ;
            RECT 15.46 4.155 15.65 4.345 ;
            RECT 10.87 0.69 11.06 0.88 ;
            RECT 10.87 3.685 11.06 3.875 ;
            RECT 11.38 4.155 11.57 4.345 ;
            RECT 11.38 2.845 11.57 3.035 ;
            RECT 12.4 4.155 12.59 4.345 ;
            RECT 12.4 2.845 12.59 3.035 ;
            RECT 10.36 4.155 10.55 4.345 ;
            RECT 10.36 3.265 10.55 3.455 ;
            RECT 11.89 4.155 12.08 4.345 ;
            RECT 11.89 3.265 12.08 3.455 ;
            RECT 1.69 0.69 1.88 0.88 ;
            RECT 1.69 2.005 1.88 2.195 ;
            RECT 1.69 4.155 1.88 4.345 ;
            RECT 1.69 2.005 1.88 2.195 ;
            RECT 2.71 4.155 2.9 4.345 ;
            RECT 2.71 2.005 2.9 2.195 ;
            RECT 4.75 0.69 4.94 0.88 ;
            RECT 4.75 2.005 4.94 2.195 ;
            RECT 5.26 0.69 5.45 0.88 ;
            RECT 5.26 2.425 5.45 2.615 ;
            RECT 5.26 4.155 5.45 4.345 ;
            RECT 5.26 2.425 5.45 2.615 ;
            RECT 6.28 4.155 6.47 4.345 ;
            RECT 6.28 2.425 6.47 2.615 ;
            RECT 8.32 0.69 8.51 0.88 ;
            RECT 8.32 2.425 8.51 2.615 ;
            RECT 0.16 4.155 0.35 4.345 ;
            RECT 0.16 1.165 0.35 1.355 ;
            RECT 8.83 4.155 9.02 4.345 ;
            RECT 8.83 1.165 9.02 1.355 ;
            RECT 13.42 4.155 13.61 4.345 ;
            RECT 13.42 1.585 13.61 1.775 ;
    END
END mux4_zigzag_x2
END LIBRARY

