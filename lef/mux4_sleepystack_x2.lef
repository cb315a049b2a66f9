VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mux4_sleepystack_x2
    CLASS CORE  ;
    FOREIGN mux4_sleepystack_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 34.56 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 4.7 2.835 5.755 3.045 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 6.485 2.835 7.795 3.045 ;
        END
    END A1
    PIN A2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 13.115 2.835 13.915 3.045 ;
        END
    END A2
    PIN A3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 14.645 2.835 15.955 3.045 ;
        END
    END A3
    PIN S0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 1.995 17.485 2.205 ;
        END
    END S0
    PIN S1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 18.725 2.835 27.685 3.045 ;
        END
    END S1
    PIN SLEEP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 30.965 2.415 31.51 2.625 ;
            LAYER Metal2 ;
                RECT 30.725 2.42 31.495 2.62 ;
            LAYER Via1 ;
                RECT 31.015 2.425 31.205 2.615 ;
        END
    END SLEEP
    PIN SLEEP_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 33.515 2.835 34.06 3.045 ;
            LAYER Metal2 ;
                RECT 33.275 2.84 34.045 3.04 ;
            LAYER Via1 ;
                RECT 33.565 2.845 33.755 3.035 ;
        END
    END SLEEP_B
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 32.24 1.995 32.785 2.205 ;
                RECT 32.305 0.4 32.465 0.965 ;
                RECT 32.28 0.62 32.49 0.91 ;
                RECT 32.305 4.075 32.465 4.64 ;
                RECT 32.28 4.105 32.49 4.395 ;
            LAYER Metal2 ;
                RECT 32.285 0.62 32.485 2.245 ;
                RECT 32.285 1.955 32.485 4.395 ;
            LAYER Via1 ;
                RECT 32.29 0.67 32.48 0.86 ;
                RECT 32.29 2.005 32.48 2.195 ;
                RECT 32.29 4.155 32.48 4.345 ;
                RECT 32.29 2.005 32.48 2.195 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 34.56 5.26 ;
                RECT 1.195 4.12 1.355 4.82 ;
                RECT 3.235 4.12 3.395 4.82 ;
                RECT 4.765 4.12 4.925 4.82 ;
                RECT 11.395 4.12 11.555 4.82 ;
                RECT 12.925 4.12 13.085 4.82 ;
                RECT 19.555 4.12 19.715 4.82 ;
                RECT 21.595 4.12 21.755 4.82 ;
                RECT 23.125 4.12 23.285 4.82 ;
                RECT 29.755 4.12 29.915 4.82 ;
                RECT 31.285 4.12 31.445 4.82 ;
                RECT 33.325 4.12 33.485 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 34.56 0.22 ;
                RECT 1.195 0.22 1.355 0.86 ;
                RECT 2.725 0.22 2.885 0.87 ;
                RECT 9.355 0.22 9.515 0.87 ;
                RECT 10.885 0.22 11.045 0.87 ;
                RECT 17.515 0.22 17.675 0.87 ;
                RECT 19.555 0.22 19.715 0.86 ;
                RECT 21.085 0.22 21.245 0.87 ;
                RECT 27.715 0.22 27.875 0.87 ;
                RECT 29.755 0.22 29.915 0.86 ;
                RECT 31.285 0.22 31.445 0.895 ;
                RECT 33.325 0.22 33.485 0.895 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 1.385 ;
            RECT 22.615 0.4 22.775 0.965 ;
            RECT 22.59 0.595 22.8 0.885 ;
            RECT 23.635 0.4 23.795 0.965 ;
            RECT 23.61 0.595 23.82 0.885 ;
            RECT 20.575 0.4 20.735 0.965 ;
            RECT 20.55 0.595 20.76 0.885 ;
            RECT 21.595 0.4 21.755 0.965 ;
            RECT 21.57 0.595 21.78 0.885 ;
            RECT 25.165 0.4 25.325 0.965 ;
            RECT 25.14 0.595 25.35 0.885 ;
            RECT 26.185 0.4 26.345 0.965 ;
            RECT 26.16 0.595 26.37 0.885 ;
            RECT 27.205 0.4 27.365 0.965 ;
            RECT 27.18 0.595 27.39 0.885 ;
            RECT 28.225 0.4 28.385 0.965 ;
            RECT 28.2 0.595 28.41 0.885 ;
            RECT 22.615 4.075 22.775 4.64 ;
            RECT 22.59 4.105 22.8 4.395 ;
            RECT 23.635 4.075 23.795 4.64 ;
            RECT 23.61 4.105 23.82 4.395 ;
            RECT 21.085 4.075 21.245 4.64 ;
            RECT 21.06 4.105 21.27 4.395 ;
            RECT 22.105 4.075 22.265 4.64 ;
            RECT 22.08 4.105 22.29 4.395 ;
            RECT 24.655 4.075 24.815 4.64 ;
            RECT 24.63 4.105 24.84 4.395 ;
            RECT 25.675 4.075 25.835 4.64 ;
            RECT 25.65 4.105 25.86 4.395 ;
            RECT 27.205 4.075 27.365 4.64 ;
            RECT 27.18 4.105 27.39 4.395 ;
            RECT 28.225 4.075 28.385 4.64 ;
            RECT 28.2 4.105 28.41 4.395 ;
            RECT 4.255 0.4 4.415 0.965 ;
            RECT 4.23 0.595 4.44 0.885 ;
            RECT 5.275 0.4 5.435 0.965 ;
            RECT 5.25 0.595 5.46 0.885 ;
            RECT 2.215 0.4 2.375 0.965 ;
            RECT 2.19 0.595 2.4 0.885 ;
            RECT 3.235 0.4 3.395 0.965 ;
            RECT 3.21 0.595 3.42 0.885 ;
            RECT 6.805 0.4 6.965 0.965 ;
            RECT 6.78 0.595 6.99 0.885 ;
            RECT 7.825 0.4 7.985 0.965 ;
            RECT 7.8 0.595 8.01 0.885 ;
            RECT 8.845 0.4 9.005 0.965 ;
            RECT 8.82 0.595 9.03 0.885 ;
            RECT 9.865 0.4 10.025 0.965 ;
            RECT 9.84 0.595 10.05 0.885 ;
            RECT 4.255 4.075 4.415 4.64 ;
            RECT 4.23 4.105 4.44 4.395 ;
            RECT 5.275 4.075 5.435 4.64 ;
            RECT 5.25 4.105 5.46 4.395 ;
            RECT 2.725 4.075 2.885 4.64 ;
            RECT 2.7 4.105 2.91 4.395 ;
            RECT 3.745 4.075 3.905 4.64 ;
            RECT 3.72 4.105 3.93 4.395 ;
            RECT 6.295 4.075 6.455 4.64 ;
            RECT 6.27 4.105 6.48 4.395 ;
            RECT 7.315 4.075 7.475 4.64 ;
            RECT 7.29 4.105 7.5 4.395 ;
            RECT 8.845 4.075 9.005 4.64 ;
            RECT 8.82 4.105 9.03 4.395 ;
            RECT 9.865 4.075 10.025 4.64 ;
            RECT 9.84 4.105 10.05 4.395 ;
            RECT 12.415 0.4 12.575 0.965 ;
            RECT 12.39 0.595 12.6 0.885 ;
            RECT 13.435 0.4 13.595 0.965 ;
            RECT 13.41 0.595 13.62 0.885 ;
            RECT 10.375 0.4 10.535 0.965 ;
            RECT 10.35 0.595 10.56 0.885 ;
            RECT 11.395 0.4 11.555 0.965 ;
            RECT 11.37 0.595 11.58 0.885 ;
            RECT 14.965 0.4 15.125 0.965 ;
            RECT 14.94 0.595 15.15 0.885 ;
            RECT 15.985 0.4 16.145 0.965 ;
            RECT 15.96 0.595 16.17 0.885 ;
            RECT 17.005 0.4 17.165 0.965 ;
            RECT 16.98 0.595 17.19 0.885 ;
            RECT 18.025 0.4 18.185 0.965 ;
            RECT 18 0.595 18.21 0.885 ;
            RECT 12.415 4.075 12.575 4.64 ;
            RECT 12.39 4.105 12.6 4.395 ;
            RECT 13.435 4.075 13.595 4.64 ;
            RECT 13.41 4.105 13.62 4.395 ;
            RECT 10.885 4.075 11.045 4.64 ;
            RECT 10.86 4.105 11.07 4.395 ;
            RECT 11.905 4.075 12.065 4.64 ;
            RECT 11.88 4.105 12.09 4.395 ;
            RECT 14.455 4.075 14.615 4.64 ;
            RECT 14.43 4.105 14.64 4.395 ;
            RECT 15.475 4.075 15.635 4.64 ;
            RECT 15.45 4.105 15.66 4.395 ;
            RECT 17.005 4.075 17.165 4.64 ;
            RECT 16.98 4.105 17.19 4.395 ;
            RECT 18.025 4.075 18.185 4.64 ;
            RECT 18 4.105 18.21 4.395 ;
            RECT 0.685 0.4 0.845 0.965 ;
            RECT 0.66 0.585 0.87 0.875 ;
            RECT 1.705 0.4 1.865 0.965 ;
            RECT 1.68 0.585 1.89 0.875 ;
            RECT 0.685 4.075 0.845 4.64 ;
            RECT 0.66 4.105 0.87 4.395 ;
            RECT 1.705 4.075 1.865 4.64 ;
            RECT 1.68 4.105 1.89 4.395 ;
            RECT 19.045 0.4 19.205 0.965 ;
            RECT 19.02 0.585 19.23 0.875 ;
            RECT 20.065 0.4 20.225 0.965 ;
            RECT 20.04 0.585 20.25 0.875 ;
            RECT 19.045 4.075 19.205 4.64 ;
            RECT 19.02 4.105 19.23 4.395 ;
            RECT 20.065 4.075 20.225 4.64 ;
            RECT 20.04 4.105 20.25 4.395 ;
            RECT 29.245 0.4 29.405 0.965 ;
            RECT 29.22 0.585 29.43 0.875 ;
            RECT 30.265 0.4 30.425 0.965 ;
            RECT 30.24 0.585 30.45 0.875 ;
            RECT 29.245 4.075 29.405 4.64 ;
            RECT 29.22 4.105 29.43 4.395 ;
            RECT 30.265 4.075 30.425 4.64 ;
            RECT 30.24 4.105 30.45 4.395 ;
            RECT 24.08 1.995 29.725 2.205 ;
            RECT 24.145 0.4 24.305 0.965 ;
            RECT 24.12 0.595 24.33 0.885 ;
            RECT 26.185 4.075 26.345 4.64 ;
            RECT 26.16 4.105 26.37 4.395 ;
            RECT 22.04 1.155 23.35 1.365 ;
            RECT 22.105 0.4 22.265 0.965 ;
            RECT 22.105 0.4 22.265 1.26 ;
            RECT 23.125 0.4 23.285 0.965 ;
            RECT 23.125 0.4 23.285 1.26 ;
            RECT 25.61 1.155 26.92 1.365 ;
            RECT 25.675 0.4 25.835 0.965 ;
            RECT 25.675 0.4 25.835 1.26 ;
            RECT 26.695 0.4 26.855 0.965 ;
            RECT 26.695 0.4 26.855 1.26 ;
            RECT 20.51 3.255 27.94 3.465 ;
            RECT 20.575 4.075 20.735 4.64 ;
            RECT 20.575 3.36 20.735 4.64 ;
            RECT 24.145 4.075 24.305 4.64 ;
            RECT 24.145 3.36 24.305 4.64 ;
            RECT 25.165 4.075 25.325 4.64 ;
            RECT 25.165 3.36 25.325 4.64 ;
            RECT 27.715 4.075 27.875 4.64 ;
            RECT 27.715 3.36 27.875 4.64 ;
            RECT 5.72 2.415 24.115 2.625 ;
            RECT 5.785 0.4 5.945 0.965 ;
            RECT 5.76 0.595 5.97 0.885 ;
            RECT 7.825 4.075 7.985 4.64 ;
            RECT 7.8 4.105 8.01 4.395 ;
            RECT 3.68 1.155 4.99 1.365 ;
            RECT 3.745 0.4 3.905 0.965 ;
            RECT 3.745 0.4 3.905 1.26 ;
            RECT 4.765 0.4 4.925 0.965 ;
            RECT 4.765 0.4 4.925 1.26 ;
            RECT 7.25 1.155 8.56 1.365 ;
            RECT 7.315 0.4 7.475 0.965 ;
            RECT 7.315 0.4 7.475 1.26 ;
            RECT 8.335 0.4 8.495 0.965 ;
            RECT 8.335 0.4 8.495 1.26 ;
            RECT 2.15 3.255 9.58 3.465 ;
            RECT 2.215 4.075 2.375 4.64 ;
            RECT 2.215 3.36 2.375 4.64 ;
            RECT 5.785 4.075 5.945 4.64 ;
            RECT 5.785 3.36 5.945 4.64 ;
            RECT 6.805 4.075 6.965 4.64 ;
            RECT 6.805 3.36 6.965 4.64 ;
            RECT 9.355 4.075 9.515 4.64 ;
            RECT 9.355 3.36 9.515 4.64 ;
            RECT 13.88 1.575 26.155 1.785 ;
            RECT 13.945 0.4 14.105 0.965 ;
            RECT 13.945 0.4 14.105 1.68 ;
            RECT 15.985 4.075 16.145 4.64 ;
            RECT 15.96 4.105 16.17 4.395 ;
            RECT 11.84 1.155 13.15 1.365 ;
            RECT 11.905 0.4 12.065 0.965 ;
            RECT 11.905 0.4 12.065 1.26 ;
            RECT 12.925 0.4 13.085 0.965 ;
            RECT 12.925 0.4 13.085 1.26 ;
            RECT 15.41 1.155 16.72 1.365 ;
            RECT 15.475 0.4 15.635 0.965 ;
            RECT 15.475 0.4 15.635 1.26 ;
            RECT 16.495 0.4 16.655 0.965 ;
            RECT 16.495 0.4 16.655 1.26 ;
            RECT 10.31 3.255 17.74 3.465 ;
            RECT 10.375 4.075 10.535 4.64 ;
            RECT 10.375 3.36 10.535 4.64 ;
            RECT 13.945 4.075 14.105 4.64 ;
            RECT 13.945 3.36 14.105 4.64 ;
            RECT 14.965 4.075 15.125 4.64 ;
            RECT 14.965 3.36 15.125 4.64 ;
            RECT 17.515 4.075 17.675 4.64 ;
            RECT 17.515 3.36 17.675 4.64 ;
            RECT 0.11 1.575 11.875 1.785 ;
            RECT 0.175 0.4 0.335 0.965 ;
            RECT 0.175 0.4 0.335 1.68 ;
            RECT 0.175 4.075 0.335 4.64 ;
            RECT 0.15 4.105 0.36 4.395 ;
            RECT 18.47 1.995 22.075 2.205 ;
            RECT 18.535 0.4 18.695 0.965 ;
            RECT 18.51 0.585 18.72 0.875 ;
            RECT 18.535 4.075 18.695 4.64 ;
            RECT 18.51 4.105 18.72 4.395 ;
            RECT 28.67 1.575 33.295 1.785 ;
            RECT 28.735 0.4 28.895 0.965 ;
            RECT 28.735 0.4 28.895 1.68 ;
            RECT 28.735 4.075 28.895 4.64 ;
            RECT 28.71 4.105 28.92 4.395 ;
            RECT 30.71 1.155 34.06 1.365 ;
            RECT 30.775 0.4 30.935 0.965 ;
            RECT 30.775 0.4 30.935 1.26 ;
            RECT 31.795 0.4 31.955 0.965 ;
            RECT 31.795 0.4 31.955 1.26 ;
            RECT 32.815 0.4 32.975 0.965 ;
            RECT 32.815 0.4 32.975 1.26 ;
            RECT 33.835 0.4 33.995 0.965 ;
            RECT 33.835 0.4 33.995 1.26 ;
            RECT 30.71 3.255 34.06 3.465 ;
            RECT 30.775 4.075 30.935 4.64 ;
            RECT 30.775 3.36 30.935 4.64 ;
            RECT 31.795 4.075 31.955 4.64 ;
            RECT 31.795 3.36 31.955 4.64 ;
            RECT 32.815 4.075 32.975 4.64 ;
            RECT 32.815 3.36 32.975 4.64 ;
            RECT 33.835 4.075 33.995 4.64 ;
            RECT 33.835 3.36 33.995 4.64 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 22.55 0.64 23.86 0.84 ;
            RECT 20.51 0.64 21.82 0.84 ;
            RECT 25.1 0.64 26.41 0.84 ;
            RECT 27.14 0.64 28.45 0.84 ;
            RECT 22.55 4.15 23.86 4.35 ;
            RECT 21.02 4.15 22.33 4.35 ;
            RECT 24.59 4.15 25.9 4.35 ;
            RECT 27.14 4.15 28.45 4.35 ;
            RECT 4.19 0.64 5.5 0.84 ;
            RECT 2.15 0.64 3.46 0.84 ;
            RECT 6.74 0.64 8.05 0.84 ;
            RECT 8.78 0.64 10.09 0.84 ;
            RECT 4.19 4.15 5.5 4.35 ;
            RECT 2.66 4.15 3.97 4.35 ;
            RECT 6.23 4.15 7.54 4.35 ;
            RECT 8.78 4.15 10.09 4.35 ;
            RECT 12.35 0.64 13.66 0.84 ;
            RECT 10.31 0.64 11.62 0.84 ;
            RECT 14.9 0.64 16.21 0.84 ;
            RECT 16.94 0.64 18.25 0.84 ;
            RECT 12.35 4.15 13.66 4.35 ;
            RECT 10.82 4.15 12.13 4.35 ;
            RECT 14.39 4.15 15.7 4.35 ;
            RECT 16.94 4.15 18.25 4.35 ;
            RECT 0.62 0.63 1.93 0.83 ;
            RECT 0.62 4.15 1.93 4.35 ;
            RECT 18.98 0.63 20.29 0.83 ;
            RECT 18.98 4.15 20.29 4.35 ;
            RECT 29.18 0.63 30.49 0.83 ;
            RECT 29.18 4.15 30.49 4.35 ;
            RECT 24.125 0.595 24.325 2.245 ;
            RECT 26.165 1.955 26.365 4.395 ;
            RECT 5.765 0.595 5.965 2.665 ;
            RECT 7.805 2.375 8.005 4.395 ;
            RECT 15.965 1.535 16.165 4.395 ;
            RECT 0.155 1.535 0.355 4.395 ;
            RECT 18.515 0.585 18.715 2.245 ;
            RECT 18.515 1.955 18.715 4.395 ;
            RECT 28.715 1.535 28.915 4.395 ;
        LAYER Via1 ;
            RECT 22.6 0.645 22.79 0.835 ;
            RECT 23.62 0.645 23.81 0.835 ;
            RECT 20.56 0.645 20.75 0.835 ;
            RECT 21.58 0.645 21.77 0.835 ;
            RECT 25.15 0.645 25.34 0.835 ;
            RECT 26.17 0.645 26.36 0.835 ;
            RECT 27.19 0.645 27.38 0.835 ;
            RECT 28.21 0.645 28.4 0.835 ;
            RECT 22.6 4.155 22.79 4.345 ;
            RECT 23.62 4.155 23.81 4.345 ;
            RECT 21.07 4.155 21.26 4.345 ;
            RECT 22.09 4.155 22.28 4.345 ;
            RECT 24.64 4.155 24.83 4.345 ;
            RECT 25.66 4.155 25.85 4.345 ;
            RECT 27.19 4.155 27.38 4.345 ;
            RECT 28.21 4.155 28.4 4.345 ;
            RECT 4.24 0.645 4.43 0.835 ;
            RECT 5.26 0.645 5.45 0.835 ;
            RECT 2.2 0.645 2.39 0.835 ;
            RECT 3.22 0.645 3.41 0.835 ;
            RECT 6.79 0.645 6.98 0.835 ;
            RECT 7.81 0.645 8 0.835 ;
            RECT 8.83 0.645 9.02 0.835 ;
            RECT 9.85 0.645 10.04 0.835 ;
            RECT 4.24 4.155 4.43 4.345 ;
            RECT 5.26 4.155 5.45 4.345 ;
            RECT 2.71 4.155 2.9 4.345 ;
            RECT 3.73 4.155 3.92 4.345 ;
            RECT 6.28 4.155 6.47 4.345 ;
            RECT 7.3 4.155 7.49 4.345 ;
            RECT 8.83 4.155 9.02 4.345 ;
            RECT 9.85 4.155 10.04 4.345 ;
            RECT 12.4 0.645 12.59 0.835 ;
            RECT 13.42 0.645 13.61 0.835 ;
            RECT 10.36 0.645 10.55 0.835 ;
            RECT 11.38 0.645 11.57 0.835 ;
            RECT 14.95 0.645 15.14 0.835 ;
            RECT 15.97 0.645 16.16 0.835 ;
            RECT 16.99 0.645 17.18 0.835 ;
            RECT 18.01 0.645 18.2 0.835 ;
            RECT 12.4 4.155 12.59 4.345 ;
            RECT 13.42 4.155 13.61 4.345 ;
            RECT 10.87 4.155 11.06 4.345 ;
            RECT 11.89 4.155 12.08 4.345 ;
            RECT 14.44 4.155 14.63 4.345 ;
            RECT 15.46 4.155 15.65 4.345 ;
            RECT 16.99 4.155 17.18 4.345 ;
            RECT 18.01 4.155 18.2 4.345 ;
            RECT 0.67 0.635 0.86 0.825 ;
            RECT 1.69 0.635 1.88 0.825 ;
            RECT 0.67 4.155 0.86 4.345 ;
            RECT 1.69 4.155 1.88 4.345 ;
            RECT 19.03 0.635 19.22 0.825 ;
            RECT 20.05 0.635 20.24 0.825 ;
            RECT 19.03 4.155 19.22 4.345 ;
            RECT 20.05 4.155 20.24 4.345 ;
            RECT 29.23 0.635 29.42 0.825 ;
            RECT 30.25 0.635 30.44 0.825 ;
            RECT 29.23 4.155 29.42 4.345 ;
            RECT 30.25 4.155 30.44 4.345 ;
            RECT 24.13 0.645 24.32 0.835 ;
            RECT 24.13 2.005 24.32 2.195 ;
            RECT 26.17 4.155 26.36 4.345 ;
            RECT 26.17 2.005 26.36 2.195 ;
            RECT 5.77 0.645 5.96 0.835 ;
            RECT 5.77 2.425 5.96 2.615 ;
            RECT 7.81 4.155 8 4.345 ;
            RECT 7.81 2.425 8 2.615 ;
            RECT 15.97 4.155 16.16 4.345 ;
            RECT 15.97 1.585 16.16 1.775 ;
            RECT 0.16 4.155 0.35 4.345 ;
            RECT 0.16 1.585 0.35 1.775 ;
            RECT 18.52 0.635 18.71 0.825 ;
            RECT 18.52 2.005 18.71 2.195 ;
            RECT 18.52 4.155 18.71 4.345 ;
            RECT 18.52 2.005 18.71 2.195 ;
            RECT 28.72 4.155 28.91 4.345 ;
            RECT 28.72 1.585 28.91 1.775 ;
    END
END mux4_sleepystack_x2
END LIBRARY

