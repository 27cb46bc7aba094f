VERSION 5.8 ;
MACRO hvxor2
    CLASS CORE ;
    FOREIGN hvxor2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.24 BY 6.3 ;
    SYMMETRY X Y ;
    SITE onrow_hv33 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 2 ;
        PORT
            LAYER Metal1 ;
                RECT 3.675 2.86 3.935 3.02 ;
                RECT 3.725 2.86 4.3 3.02 ;
                RECT 4.065 2.44 5.62 2.6 ;
                RECT 4.14 2.44 4.3 3.02 ;
                RECT 4.14 2.44 4.715 2.6 ;
                RECT 4.555 2.44 5.13 2.6 ;
                RECT 4.97 2.44 5.545 2.6 ;
                RECT 5.335 2.44 5.595 2.6 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 2 ;
        PORT
            LAYER Metal1 ;
                RECT 0.515 2.44 3.885 2.6 ;
                RECT 0.54 2.86 0.8 3.02 ;
                RECT 0.59 2.86 1.165 3.02 ;
                RECT 1.005 2.86 1.58 3.02 ;
                RECT 1.37 2.86 1.63 3.02 ;
                RECT 1.42 2.86 1.995 3.02 ;
                RECT 1.835 2.86 2.41 3.02 ;
                RECT 2.25 2.44 2.41 3.02 ;
                RECT 2.25 2.44 3.44 2.6 ;
                RECT 3.28 2.44 3.885 2.6 ;
                RECT 3.725 2.02 3.885 2.6 ;
                RECT 3.725 2.02 4.3 2.18 ;
                RECT 4.14 2.02 4.715 2.18 ;
                RECT 4.505 2.02 4.765 2.18 ;
        END
    END B
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 3.175 ;
        PORT
            LAYER Metal1 ;
                RECT 2.64 2.02 3.545 2.18 ;
                RECT 3.09 1.995 3.545 2.205 ;
                RECT 3.175 1.13 3.55 1.39 ;
                RECT 3.195 3.7 3.525 4 ;
                RECT 3.215 1.155 3.505 1.365 ;
                RECT 3.215 3.675 3.505 3.885 ;
            LAYER Metal2 ;
                RECT 3.26 1.115 3.46 1.405 ;
                RECT 3.26 1.115 3.46 3.925 ;
                RECT 3.26 1.955 3.46 2.245 ;
                RECT 3.26 3.635 3.46 3.925 ;
            LAYER Via1 ;
                RECT 3.265 1.165 3.455 1.355 ;
                RECT 3.265 2.005 3.455 2.195 ;
                RECT 3.265 3.685 3.455 3.875 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 6.08 6.24 6.52 ;
                RECT 1.005 5.44 1.165 6.3 ;
                RECT 4.97 5.44 5.13 6.3 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 6.24 0.22 ;
                RECT 1.005 0 1.165 0.86 ;
                RECT 4.97 0 5.13 0.86 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.175 0.9 0.335 1.76 ;
            RECT 0.175 1.6 0.335 2.18 ;
            RECT 0.175 1.6 0.75 1.76 ;
            RECT 0.175 2.02 0.335 2.6 ;
            RECT 0.175 2.44 0.335 3.02 ;
            RECT 0.175 2.86 0.335 3.44 ;
            RECT 0.175 3.28 0.335 4.8 ;
            RECT 0.175 3.28 0.75 3.44 ;
            RECT 0.59 1.6 1.165 1.76 ;
            RECT 0.59 3.28 1.165 3.44 ;
            RECT 1.005 1.6 1.58 1.76 ;
            RECT 1.005 3.28 1.58 3.44 ;
            RECT 1.37 2.02 1.63 2.18 ;
            RECT 1.42 1.6 1.58 2.18 ;
            RECT 1.42 3.28 1.995 3.44 ;
            RECT 1.74 0.71 2.09 0.97 ;
            RECT 1.74 4.07 2.09 4.33 ;
            RECT 1.835 3.28 2.41 3.44 ;
            RECT 2.2 2.02 2.46 2.18 ;
            RECT 2.25 1.6 2.41 2.18 ;
            RECT 2.25 1.6 3.44 1.76 ;
            RECT 2.25 3.28 3.44 3.44 ;
            RECT 3.28 1.6 3.885 1.76 ;
            RECT 3.28 3.28 3.885 3.44 ;
            RECT 3.725 1.6 4.3 1.76 ;
            RECT 3.725 3.28 4.3 3.44 ;
            RECT 4.045 0.71 4.395 0.97 ;
            RECT 4.045 4.07 4.395 4.33 ;
            RECT 4.14 1.6 4.715 1.76 ;
            RECT 4.14 3.28 4.715 3.44 ;
            RECT 4.505 2.86 4.765 3.02 ;
            RECT 4.555 1.6 5.13 1.76 ;
            RECT 4.555 2.86 4.715 3.44 ;
            RECT 4.97 1.6 5.545 1.76 ;
            RECT 5.385 1.6 5.96 1.76 ;
            RECT 5.8 0.9 5.96 1.76 ;
            RECT 5.8 1.6 5.96 2.18 ;
            RECT 5.8 2.02 5.96 2.6 ;
            RECT 5.8 2.44 5.96 3.02 ;
            RECT 5.8 2.86 5.96 3.44 ;
            RECT 5.8 3.28 5.96 4.8 ;
    END
END hvxor2
END LIBRARY

