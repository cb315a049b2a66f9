VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mux4_stack_x2
    CLASS CORE  ;
    FOREIGN mux4_stack_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 20.64 BY 5.04 ;
    SYMMETRY X Y ;
    SITE usher_site ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.915 2.415 3.715 2.625 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 3.935 2.415 4.735 2.625 ;
        END
    END A1
    PIN A2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 7.505 2.415 8.305 2.625 ;
        END
    END A2
    PIN A3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.525 2.415 9.325 2.625 ;
        END
    END A3
    PIN S0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.365 1.995 10.345 2.205 ;
        END
    END S0
    PIN S1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 11.075 2.415 16.465 2.625 ;
        END
    END S1
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 18.98 1.995 19.525 2.205 ;
                RECT 19.045 0.4 19.205 0.965 ;
                RECT 19.02 0.42 19.23 0.71 ;
                RECT 19.045 4.075 19.205 4.64 ;
                RECT 19.02 4.165 19.23 4.455 ;
            LAYER Metal2 ;
                RECT 19.025 0.42 19.225 2.245 ;
                RECT 19.025 1.955 19.225 4.455 ;
            LAYER Via1 ;
                RECT 19.03 0.47 19.22 0.66 ;
                RECT 19.03 2.005 19.22 2.195 ;
                RECT 19.03 4.215 19.22 4.405 ;
                RECT 19.03 2.005 19.22 2.195 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 4.82 20.64 5.26 ;
                RECT 1.195 4.225 1.355 4.82 ;
                RECT 2.725 4.2 2.885 4.82 ;
                RECT 7.315 4.2 7.475 4.82 ;
                RECT 11.905 4.225 12.065 4.82 ;
                RECT 13.435 4.2 13.595 4.82 ;
                RECT 18.025 4.225 18.185 4.82 ;
                RECT 20.065 4.18 20.225 4.82 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 20.64 0.22 ;
                RECT 1.195 0.22 1.355 0.66 ;
                RECT 1.705 0.22 1.865 0.67 ;
                RECT 5.785 0.22 5.945 0.67 ;
                RECT 6.295 0.22 6.455 0.67 ;
                RECT 10.375 0.22 10.535 0.67 ;
                RECT 11.905 0.22 12.065 0.66 ;
                RECT 12.415 0.22 12.575 0.67 ;
                RECT 16.495 0.22 16.655 0.67 ;
                RECT 18.025 0.22 18.185 0.66 ;
                RECT 20.065 0.22 20.225 0.695 ;
        END
    END VSS
    OBS
        LAYER Metal1 DESIGNRULEWIDTH 0.965 ;
            RECT 14.39 1.995 17.995 2.205 ;
            RECT 14.455 0.4 14.615 0.965 ;
            RECT 14.43 0.4 14.64 0.69 ;
            RECT 15.475 4.075 15.635 4.64 ;
            RECT 15.45 4.185 15.66 4.475 ;
            RECT 12.35 3.675 16.72 3.885 ;
            RECT 12.415 4.075 12.575 4.64 ;
            RECT 12.415 3.78 12.575 4.64 ;
            RECT 14.455 4.075 14.615 4.64 ;
            RECT 14.455 3.78 14.615 4.64 ;
            RECT 16.495 4.075 16.655 4.64 ;
            RECT 16.495 3.78 16.655 4.64 ;
            RECT 3.68 1.575 14.425 1.785 ;
            RECT 3.745 0.4 3.905 0.965 ;
            RECT 3.72 0.4 3.93 0.69 ;
            RECT 4.765 4.075 4.925 4.64 ;
            RECT 4.74 4.185 4.95 4.475 ;
            RECT 1.64 3.675 6.01 3.885 ;
            RECT 1.705 4.075 1.865 4.64 ;
            RECT 1.705 3.78 1.865 4.64 ;
            RECT 3.745 4.075 3.905 4.64 ;
            RECT 3.745 3.78 3.905 4.64 ;
            RECT 5.785 4.075 5.945 4.64 ;
            RECT 5.785 3.78 5.945 4.64 ;
            RECT 8.27 1.155 15.445 1.365 ;
            RECT 8.335 0.4 8.495 0.965 ;
            RECT 8.335 0.4 8.495 1.26 ;
            RECT 9.355 4.075 9.515 4.64 ;
            RECT 9.33 4.185 9.54 4.475 ;
            RECT 6.23 3.675 10.6 3.885 ;
            RECT 6.295 4.075 6.455 4.64 ;
            RECT 6.295 3.78 6.455 4.64 ;
            RECT 8.335 4.075 8.495 4.64 ;
            RECT 8.335 3.78 8.495 4.64 ;
            RECT 10.375 4.075 10.535 4.64 ;
            RECT 10.375 3.78 10.535 4.64 ;
            RECT 0.11 1.155 7.285 1.365 ;
            RECT 0.175 0.4 0.335 0.965 ;
            RECT 0.175 0.4 0.335 1.26 ;
            RECT 0.175 4.075 0.335 4.64 ;
            RECT 0.15 4.21 0.36 4.5 ;
            RECT 10.82 1.995 13.405 2.205 ;
            RECT 10.885 0.4 11.045 0.965 ;
            RECT 10.86 0.4 11.07 0.69 ;
            RECT 10.885 4.075 11.045 4.64 ;
            RECT 10.86 4.21 11.07 4.5 ;
            RECT 16.94 1.155 20.035 1.365 ;
            RECT 17.005 0.4 17.165 0.965 ;
            RECT 17.005 0.4 17.165 1.26 ;
            RECT 17.005 4.075 17.165 4.64 ;
            RECT 16.98 4.21 17.19 4.5 ;
            RECT 18.47 1.575 19.78 1.785 ;
            RECT 18.535 0.4 18.695 0.965 ;
            RECT 18.51 0.42 18.72 0.71 ;
            RECT 19.555 0.4 19.715 0.965 ;
            RECT 19.53 0.42 19.74 0.71 ;
            RECT 18.47 3.675 19.78 3.885 ;
            RECT 18.535 4.075 18.695 4.64 ;
            RECT 18.535 3.78 18.695 4.64 ;
            RECT 19.555 4.075 19.715 4.64 ;
            RECT 19.555 3.78 19.715 4.64 ;
        LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
            RECT 14.435 0.4 14.635 2.245 ;
            RECT 15.455 1.955 15.655 4.475 ;
            RECT 3.725 0.4 3.925 1.825 ;
            RECT 4.745 1.535 4.945 4.475 ;
            RECT 9.335 1.115 9.535 4.475 ;
            RECT 0.155 1.115 0.355 4.5 ;
            RECT 10.865 0.4 11.065 2.245 ;
            RECT 10.865 1.955 11.065 4.5 ;
            RECT 16.985 1.115 17.185 4.5 ;
            RECT 18.515 0.42 18.715 1.825 ;
            RECT 19.535 0.42 19.735 1.825 ;
        LAYER Via1 ;
            RECT 14.44 0.45 14.63 0.64 ;
            RECT 14.44 2.005 14.63 2.195 ;
            RECT 15.46 4.235 15.65 4.425 ;
            RECT 15.46 2.005 15.65 2.195 ;
            RECT 3.73 0.45 3.92 0.64 ;
            RECT 3.73 1.585 3.92 1.775 ;
            RECT 4.75 4.235 4.94 4.425 ;
            RECT 4.75 1.585 4.94 1.775 ;
            RECT 9.34 4.235 9.53 4.425 ;
            RECT 9.34 1.165 9.53 1.355 ;
            RECT 0.16 4.26 0.35 4.45 ;
            RECT 0.16 1.165 0.35 1.355 ;
            RECT 10.87 0.45 11.06 0.64 ;
            RECT 10.87 2.005 11.06 2.195 ;
            RECT 10.87 4.26 11.06 4.45 ;
            RECT 10.87 2.005 11.06 2.195 ;
            RECT 16.99 4.26 17.18 4.45 ;
            RECT 16.99 1.165 17.18 1.355 ;
            RECT 18.52 0.47 18.71 0.66 ;
            RECT 18.52 1.585 18.71 1.775 ;
            RECT 19.54 0.47 19.73 0.66 ;
            RECT 19.54 1.585 19.73 1.775 ;
    END
END mux4_stack_x2
END LIBRARY

