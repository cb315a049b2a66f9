VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cfglat_sleepystack
    CLASS CORE  ;
    FOREIGN cfglat_sleepystack 0 0 ;
    ORIGIN 0 0 ;
    SIZE 16.32 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.7 1.995 5.755 2.205 ;
        END
    END D
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 2.415 13.405 2.625 ;
        END
    END EN
    PIN SLEEP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 13.625 2.415 14.17 2.625 ;
            LAYER Metal2 ;
                RECT 13.385 2.42 14.155 2.62 ;
            LAYER Via1 ;
                RECT 13.675 2.425 13.865 2.615 ;
        END
    END SLEEP
    PIN SLEEP_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.385 2.835 1.93 3.045 ;
            LAYER Metal2 ;
                RECT 1.145 2.84 1.915 3.04 ;
            LAYER Via1 ;
                RECT 1.435 2.845 1.625 3.035 ;
        END
    END SLEEP_B
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 14.39 1.155 16.21 1.365 ;
                RECT 14.455 0.4 14.615 0.965 ;
                RECT 14.455 0.4 14.615 1.26 ;
                RECT 15.985 4.075 16.145 4.64 ;
                RECT 15.96 4.105 16.17 4.395 ;
            LAYER Metal2 ;
                RECT 15.965 1.115 16.165 4.395 ;
            LAYER Via1 ;
                RECT 15.97 4.155 16.16 4.345 ;
                RECT 15.97 1.165 16.16 1.355 ;
        END
    END Q
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 16.32 5.26 ;
                RECT 1.195 4.12 1.355 4.82 ;
                RECT 2.725 4.12 2.885 4.82 ;
                RECT 7.315 4.12 7.475 4.82 ;
                RECT 13.435 4.12 13.595 4.82 ;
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
                RECT 1.195 0.22 1.355 0.86 ;
                RECT 2.725 0.22 2.885 0.86 ;
                RECT 7.315 0.22 7.475 0.86 ;
                RECT 8.845 0.22 9.005 0.86 ;
                RECT 15.475 0.22 15.635 0.895 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 1.385 ;
            RECT 4.255 0.4 4.415 0.965 ;
            RECT 4.23 0.585 4.44 0.875 ;
            RECT 5.275 0.4 5.435 0.965 ;
            RECT 5.25 0.585 5.46 0.875 ;
            RECT 2.215 0.4 2.375 0.965 ;
            RECT 2.19 0.585 2.4 0.875 ;
            RECT 3.235 0.4 3.395 0.965 ;
            RECT 3.21 0.585 3.42 0.875 ;
            RECT 4.255 4.075 4.415 4.64 ;
            RECT 4.23 4.105 4.44 4.395 ;
            RECT 5.275 4.075 5.435 4.64 ;
            RECT 5.25 4.105 5.46 4.395 ;
            RECT 2.215 4.075 2.375 4.64 ;
            RECT 2.19 4.105 2.4 4.395 ;
            RECT 3.235 4.075 3.395 4.64 ;
            RECT 3.21 4.105 3.42 4.395 ;
            RECT 0.685 0.4 0.845 0.965 ;
            RECT 0.66 0.585 0.87 0.875 ;
            RECT 1.705 0.4 1.865 0.965 ;
            RECT 1.68 0.585 1.89 0.875 ;
            RECT 0.685 4.075 0.845 4.64 ;
            RECT 0.66 4.105 0.87 4.395 ;
            RECT 1.705 4.075 1.865 4.64 ;
            RECT 1.68 4.105 1.89 4.395 ;
            RECT 10.375 0.4 10.535 0.965 ;
            RECT 10.35 0.585 10.56 0.875 ;
            RECT 11.395 0.4 11.555 0.965 ;
            RECT 11.37 0.585 11.58 0.875 ;
            RECT 8.335 0.4 8.495 0.965 ;
            RECT 8.31 0.585 8.52 0.875 ;
            RECT 9.355 0.4 9.515 0.965 ;
            RECT 9.33 0.585 9.54 0.875 ;
            RECT 10.885 4.075 11.045 4.64 ;
            RECT 10.86 4.105 11.07 4.395 ;
            RECT 11.905 4.075 12.065 4.64 ;
            RECT 11.88 4.105 12.09 4.395 ;
            RECT 12.925 4.075 13.085 4.64 ;
            RECT 12.9 4.105 13.11 4.395 ;
            RECT 13.945 4.075 14.105 4.64 ;
            RECT 13.92 4.105 14.13 4.395 ;
            RECT 6.805 0.4 6.965 0.965 ;
            RECT 6.78 0.585 6.99 0.875 ;
            RECT 7.825 0.4 7.985 0.965 ;
            RECT 7.8 0.585 8.01 0.875 ;
            RECT 6.805 4.075 6.965 4.64 ;
            RECT 6.78 4.105 6.99 4.395 ;
            RECT 7.825 4.075 7.985 4.64 ;
            RECT 7.8 4.105 8.01 4.395 ;
            RECT 14.965 0.4 15.125 0.965 ;
            RECT 14.94 0.62 15.15 0.91 ;
            RECT 15.985 0.4 16.145 0.965 ;
            RECT 15.96 0.62 16.17 0.91 ;
            RECT 14.455 4.075 14.615 4.64 ;
            RECT 14.43 4.105 14.64 4.395 ;
            RECT 15.475 4.075 15.635 4.64 ;
            RECT 15.45 4.105 15.66 4.395 ;
            RECT 5.72 1.575 15.955 1.785 ;
            RECT 5.785 0.4 5.945 0.965 ;
            RECT 5.785 0.4 5.945 1.68 ;
            RECT 5.785 4.075 5.945 4.64 ;
            RECT 5.76 4.105 5.97 4.395 ;
            RECT 10.375 4.075 10.535 4.64 ;
            RECT 10.35 4.105 10.56 4.395 ;
            RECT 11.905 0.4 12.065 0.965 ;
            RECT 11.905 0.4 12.065 1.68 ;
            RECT 3.68 1.155 4.99 1.365 ;
            RECT 3.745 0.4 3.905 0.965 ;
            RECT 3.745 0.4 3.905 1.26 ;
            RECT 4.765 0.4 4.925 0.965 ;
            RECT 4.765 0.4 4.925 1.26 ;
            RECT 3.68 3.675 4.99 3.885 ;
            RECT 3.745 4.075 3.905 4.64 ;
            RECT 3.745 3.78 3.905 4.64 ;
            RECT 4.765 4.075 4.925 4.64 ;
            RECT 4.765 3.78 4.925 4.64 ;
            RECT 0.11 3.255 9.835 3.465 ;
            RECT 0.175 0.4 0.335 0.965 ;
            RECT 0.15 0.585 0.36 0.875 ;
            RECT 0.175 4.075 0.335 4.64 ;
            RECT 0.175 3.36 0.335 4.64 ;
            RECT 9.8 1.155 11.11 1.365 ;
            RECT 9.865 0.4 10.025 0.965 ;
            RECT 9.865 0.4 10.025 1.26 ;
            RECT 10.885 0.4 11.045 0.965 ;
            RECT 10.885 0.4 11.045 1.26 ;
            RECT 11.33 3.675 12.64 3.885 ;
            RECT 11.395 4.075 11.555 4.64 ;
            RECT 11.395 3.78 11.555 4.64 ;
            RECT 12.415 4.075 12.575 4.64 ;
            RECT 12.415 3.78 12.575 4.64 ;
            RECT 6.23 1.995 11.875 2.205 ;
            RECT 6.295 0.4 6.455 0.965 ;
            RECT 6.27 0.585 6.48 0.875 ;
            RECT 6.295 4.075 6.455 4.64 ;
            RECT 6.27 4.105 6.48 4.395 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 4.19 0.63 5.5 0.83 ;
            RECT 2.15 0.63 3.46 0.83 ;
            RECT 4.19 4.15 5.5 4.35 ;
            RECT 2.15 4.15 3.46 4.35 ;
            RECT 0.62 0.63 1.93 0.83 ;
            RECT 0.62 4.15 1.93 4.35 ;
            RECT 10.31 0.63 11.62 0.83 ;
            RECT 8.27 0.63 9.58 0.83 ;
            RECT 10.82 4.15 12.13 4.35 ;
            RECT 12.86 4.15 14.17 4.35 ;
            RECT 6.74 0.63 8.05 0.83 ;
            RECT 6.74 4.15 8.05 4.35 ;
            RECT 14.9 0.665 16.21 0.865 ;
            RECT 14.39 4.15 15.7 4.35 ;
            RECT 5.765 1.535 5.965 4.395 ;
            RECT 10.355 1.535 10.555 4.395 ;
            RECT 0.155 0.585 0.355 3.505 ;
            RECT 6.275 0.585 6.475 2.245 ;
            RECT 6.275 1.955 6.475 4.395 ;
        LAYER Via1 ;
            RECT 4.24 0.635 4.43 0.825 ;
            RECT 5.26 0.635 5.45 0.825 ;
            RECT 2.2 0.635 2.39 0.825 ;
            RECT 3.22 0.635 3.41 0.825 ;
            RECT 4.24 4.155 4.43 4.345 ;
            RECT 5.26 4.155 5.45 4.345 ;
            RECT 2.2 4.155 2.39 4.345 ;
            RECT 3.22 4.155 3.41 4.345 ;
            RECT 0.67 0.635 0.86 0.825 ;
            RECT 1.69 0.635 1.88 0.825 ;
            RECT 0.67 4.155 0.86 4.345 ;
            RECT 1.69 4.155 1.88 4.345 ;
            RECT 10.36 0.635 10.55 0.825 ;
            RECT 11.38 0.635 11.57 0.825 ;
            RECT 8.32 0.635 8.51 0.825 ;
            RECT 9.34 0.635 9.53 0.825 ;
            RECT 10.87 4.155 11.06 4.345 ;
            RECT 11.89 4.155 12.08 4.345 ;
            RECT 12.91 4.155 13.1 4.345 ;
            RECT 13.93 4.155 14.12 4.345 ;
            RECT 6.79 0.635 6.98 0.825 ;
            RECT 7.81 0.635 8 0.825 ;
            RECT 6.79 4.155 6.98 4.345 ;
            RECT 7.81 4.155 8 4.345 ;
            RECT 14.95 0.67 15.14 0.86 ;
            RECT 15.97 0.67 16.16 0.86 ;
            RECT 14.44 4.155 14.63 4.345 ;
            RECT 15.46 4.155 15.65 4.345 ;
            RECT 5.77 4.155 5.96 4.345 ;
            RECT 5.77 1.585 5.96 1.775 ;
            RECT 10.36 4.155 10.55 4.345 ;
            RECT 10.36 1.585 10.55 1.775 ;
            RECT 0.16 0.635 0.35 0.825 ;
            RECT 0.16 3.265 0.35 3.455 ;
            RECT 6.28 0.635 6.47 0.825 ;
            RECT 6.28 2.005 6.47 2.195 ;
            RECT 6.28 4.155 6.47 4.345 ;
            RECT 6.28 2.005 6.47 2.195 ;
    END
END cfglat_sleepystack
END LIBRARY

