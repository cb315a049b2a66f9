VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mux4_sleep_x2
    CLASS CORE  ;
    FOREIGN mux4_sleep_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.24 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 3.425 2.835 4.735 3.045 ;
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
                RECT 7.76 2.415 8.305 2.625 ;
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
                RECT 0.365 2.415 6.265 2.625 ;
        END
    END S0
    PIN S1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 9.035 2.415 11.365 2.625 ;
        END
    END S1
    PIN SLEEP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 14.135 2.415 14.68 2.625 ;
            LAYER Metal2 ;
                RECT 13.895 2.42 14.665 2.62 ;
            LAYER Via1 ;
                RECT 14.185 2.425 14.375 2.615 ;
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
                RECT 15.41 1.155 17.74 1.365 ;
                RECT 15.475 0.4 15.635 0.965 ;
                RECT 15.475 0.4 15.635 1.26 ;
                RECT 15.475 4.075 15.635 4.64 ;
                RECT 15.45 4.105 15.66 4.395 ;
                RECT 17.515 0.4 17.675 0.965 ;
                RECT 17.515 0.4 17.675 1.26 ;
                RECT 17.515 4.075 17.675 4.64 ;
                RECT 17.49 4.105 17.7 4.395 ;
            LAYER Metal2 ;
                RECT 15.455 1.115 15.655 4.395 ;
                RECT 17.495 1.115 17.695 4.395 ;
            LAYER Via1 ;
                RECT 15.46 4.155 15.65 4.345 ;
                RECT 15.46 1.165 15.65 1.355 ;
                RECT 17.5 4.155 17.69 4.345 ;
                RECT 17.5 1.165 17.69 1.355 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 18.24 5.26 ;
                RECT 1.195 4.12 1.355 4.82 ;
                RECT 3.235 4.12 3.395 4.82 ;
                RECT 6.805 4.12 6.965 4.82 ;
                RECT 9.865 4.12 10.025 4.82 ;
                RECT 11.905 4.12 12.065 4.82 ;
                RECT 13.945 4.12 14.105 4.82 ;
                RECT 16.495 4.12 16.655 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 18.24 0.22 ;
                RECT 1.195 0.22 1.355 0.915 ;
                RECT 3.235 0.22 3.395 0.915 ;
                RECT 6.805 0.22 6.965 0.915 ;
                RECT 9.865 0.22 10.025 0.915 ;
                RECT 11.905 0.22 12.065 0.915 ;
                RECT 13.945 0.22 14.105 0.915 ;
                RECT 16.495 0.22 16.655 0.915 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 2.585 ;
            RECT 11.395 0.4 11.555 0.965 ;
            RECT 11.37 0.64 11.58 0.93 ;
            RECT 12.415 0.4 12.575 0.965 ;
            RECT 12.39 0.64 12.6 0.93 ;
            RECT 2.725 0.4 2.885 0.965 ;
            RECT 2.7 0.64 2.91 0.93 ;
            RECT 3.745 0.4 3.905 0.965 ;
            RECT 3.72 0.64 3.93 0.93 ;
            RECT 6.295 0.4 6.455 0.965 ;
            RECT 6.27 0.64 6.48 0.93 ;
            RECT 7.315 0.4 7.475 0.965 ;
            RECT 7.29 0.64 7.5 0.93 ;
            RECT 15.985 0.4 16.145 0.965 ;
            RECT 15.96 0.64 16.17 0.93 ;
            RECT 17.005 0.4 17.165 0.965 ;
            RECT 16.98 0.64 17.19 0.93 ;
            RECT 15.985 4.075 16.145 4.64 ;
            RECT 15.96 4.105 16.17 4.395 ;
            RECT 17.005 4.075 17.165 4.64 ;
            RECT 16.98 4.105 17.19 4.395 ;
            RECT 10.31 1.155 14.935 1.365 ;
            RECT 10.375 0.4 10.535 0.965 ;
            RECT 10.375 0.4 10.535 1.26 ;
            RECT 10.375 4.075 10.535 4.64 ;
            RECT 10.35 4.105 10.56 4.395 ;
            RECT 11.395 4.075 11.555 4.64 ;
            RECT 11.37 4.105 11.58 4.395 ;
            RECT 13.435 0.4 13.595 0.965 ;
            RECT 13.435 0.4 13.595 1.26 ;
            RECT 14.645 1.575 14.935 1.785 ;
            RECT 14.685 1.155 14.895 1.785 ;
            RECT 12.35 3.255 13.66 3.465 ;
            RECT 12.415 4.075 12.575 4.64 ;
            RECT 12.39 4.105 12.6 4.395 ;
            RECT 13.435 4.075 13.595 4.64 ;
            RECT 13.435 3.36 13.595 4.64 ;
            RECT 10.82 3.675 13.15 3.885 ;
            RECT 10.885 4.075 11.045 4.64 ;
            RECT 10.885 3.78 11.045 4.64 ;
            RECT 12.925 4.075 13.085 4.64 ;
            RECT 12.925 3.78 13.085 4.64 ;
            RECT 1.64 1.995 13.405 2.205 ;
            RECT 1.705 0.4 1.865 0.965 ;
            RECT 1.68 0.64 1.89 0.93 ;
            RECT 1.705 4.075 1.865 4.64 ;
            RECT 1.68 4.105 1.89 4.395 ;
            RECT 2.725 4.075 2.885 4.64 ;
            RECT 2.7 4.105 2.91 4.395 ;
            RECT 4.765 0.4 4.925 0.965 ;
            RECT 4.74 0.64 4.95 0.93 ;
            RECT 3.68 3.675 4.99 3.885 ;
            RECT 3.745 4.075 3.905 4.64 ;
            RECT 3.745 3.78 3.905 4.64 ;
            RECT 4.765 4.075 4.925 4.64 ;
            RECT 4.765 3.78 4.925 4.64 ;
            RECT 2.15 3.255 4.48 3.465 ;
            RECT 2.215 4.075 2.375 4.64 ;
            RECT 2.215 3.36 2.375 4.64 ;
            RECT 4.255 4.075 4.415 4.64 ;
            RECT 4.23 4.105 4.44 4.395 ;
            RECT 5.21 2.835 10.855 3.045 ;
            RECT 5.275 0.4 5.435 0.965 ;
            RECT 5.25 0.64 5.46 0.93 ;
            RECT 5.275 4.075 5.435 4.64 ;
            RECT 5.275 2.94 5.435 4.64 ;
            RECT 6.295 4.075 6.455 4.64 ;
            RECT 6.27 4.105 6.48 4.395 ;
            RECT 8.335 0.4 8.495 0.965 ;
            RECT 8.31 0.64 8.52 0.93 ;
            RECT 7.25 3.675 8.56 3.885 ;
            RECT 7.315 4.075 7.475 4.64 ;
            RECT 7.315 3.78 7.475 4.64 ;
            RECT 8.335 4.075 8.495 4.64 ;
            RECT 8.335 3.78 8.495 4.64 ;
            RECT 5.72 3.255 8.05 3.465 ;
            RECT 5.785 4.075 5.945 4.64 ;
            RECT 5.785 3.36 5.945 4.64 ;
            RECT 7.825 4.075 7.985 4.64 ;
            RECT 7.8 4.105 8.01 4.395 ;
            RECT 0.11 1.155 7.795 1.365 ;
            RECT 0.175 0.4 0.335 0.965 ;
            RECT 0.175 0.4 0.335 1.26 ;
            RECT 0.175 4.075 0.335 4.64 ;
            RECT 0.15 4.105 0.36 4.395 ;
            RECT 3.935 1.575 4.225 1.785 ;
            RECT 3.975 1.155 4.185 1.785 ;
            RECT 7.505 1.575 7.795 1.785 ;
            RECT 7.545 1.155 7.755 1.785 ;
            RECT 8.78 1.575 12.895 1.785 ;
            RECT 8.845 0.4 9.005 0.965 ;
            RECT 8.845 0.4 9.005 1.68 ;
            RECT 8.845 4.075 9.005 4.64 ;
            RECT 8.82 4.105 9.03 4.395 ;
            RECT 14.9 1.995 17.485 2.205 ;
            RECT 14.965 0.4 15.125 0.965 ;
            RECT 14.94 0.64 15.15 0.93 ;
            RECT 14.965 4.075 15.125 4.64 ;
            RECT 14.965 2.1 15.125 4.64 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 11.33 0.685 12.64 0.885 ;
            RECT 2.66 0.685 3.97 0.885 ;
            RECT 6.23 0.685 7.54 0.885 ;
            RECT 15.92 0.685 17.23 0.885 ;
            RECT 15.92 4.15 17.23 4.35 ;
            RECT 10.355 1.115 10.555 4.395 ;
            RECT 11.375 1.115 11.575 4.395 ;
            RECT 12.395 3.215 12.595 4.395 ;
            RECT 1.685 0.64 1.885 2.245 ;
            RECT 1.685 1.955 1.885 4.395 ;
            RECT 2.705 1.955 2.905 4.395 ;
            RECT 4.745 0.64 4.945 2.245 ;
            RECT 4.235 3.215 4.435 4.395 ;
            RECT 5.255 0.64 5.455 3.085 ;
            RECT 6.275 2.795 6.475 4.395 ;
            RECT 8.315 0.64 8.515 3.085 ;
            RECT 7.805 3.215 8.005 4.395 ;
            RECT 0.155 1.115 0.355 4.395 ;
            RECT 8.825 1.535 9.025 4.395 ;
            RECT 14.945 0.64 15.145 2.245 ;
        LAYER Via1 ;
            RECT 11.38 0.69 11.57 0.88 ;
            RECT 12.4 0.69 12.59 0.88 ;
            RECT 2.71 0.69 2.9 0.88 ;
            RECT 3.73 0.69 3.92 0.88 ;
            RECT 6.28 0.69 6.47 0.88 ;
            RECT 7.3 0.69 7.49 0.88 ;
            RECT 15.97 0.69 16.16 0.88 ;
            RECT 16.99 0.69 17.18 0.88 ;
            RECT 15.97 4.155 16.16 4.345 ;
            RECT 16.99 4.155 17.18 4.345 ;
            RECT 10.36 4.155 10.55 4.345 ;
            RECT 10.36 1.165 10.55 1.355 ;
            RECT 11.38 4.155 11.57 4.345 ;
            RECT 11.38 1.165 11.57 1.355 ;
            RECT 12.4 4.155 12.59 4.345 ;
            RECT 12.4 3.265 12.59 3.455 ;
            RECT 1.69 0.69 1.88 0.88 ;
            RECT 1.69 2.005 1.88 2.195 ;
            RECT 1.69 4.155 1.88 4.345 ;
            RECT 1.69 2.005 1.88 2.195 ;
            RECT 2.71 4.155 2.9 4.345 ;
            RECT 2.71 2.005 2.9 2.195 ;
            RECT 4.75 0.69 4.94 0.88 ;
            RECT 4.75 2.005 4.94 2.195 ;
            RECT 4.24 4.155 4.43 4.345 ;
            RECT 4.24 3.265 4.43 3.455 ;
            RECT 5.26 0.69 5.45 0.88 ;
            RECT 5.26 2.845 5.45 3.035 ;
            RECT 6.28 4.155 6.47 4.345 ;
            RECT 6.28 2.845 6.47 3.035 ;
            RECT 8.32 0.69 8.51 0.88 ;
            RECT 8.32 2.845 8.51 3.035 ;
            RECT 7.81 4.155 8 4.345 ;
            RECT 7.81 3.265 8 3.455 ;
            RECT 0.16 4.155 0.35 4.345 ;
            RECT 0.16 1.165 0.35 1.355 ;
            RECT 8.83 4.155 9.02 4.345 ;
            RECT 8.83 1.585 9.02 1.775 ;
            RECT 14.95 0.69 15.14 0.88 ;
            RECT 14.95 2.005 15.14 2.195 ;
    END
END mux4_sleep_x2
END LIBRARY

