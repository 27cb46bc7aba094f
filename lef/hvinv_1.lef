VERSION 5.8 ;
MACRO hvinv_1
    CLASS CORE ;
    FOREIGN hvinv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 6.3 ;
    SYMMETRY X Y ;
    SITE onrow_hv33 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 1.25 ;
        PORT
            LAYER Metal1 ;
                RECT 0.09 2.02 0.825 2.18 ;
                RECT 0.54 2.02 0.8 2.18 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 1.07 ;
        PORT
            LAYER Metal1 ;
                RECT 0.09 2.44 1.35 2.6 ;
                RECT 1.005 1.3 1.165 1.76 ;
                RECT 1.005 1.6 1.165 2.18 ;
                RECT 1.005 2.02 1.165 2.6 ;
                RECT 1.005 2.44 1.165 3.02 ;
                RECT 1.005 2.86 1.165 3.44 ;
                RECT 1.005 3.28 1.165 4 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 6.08 1.44 6.52 ;
                RECT 0.175 5.44 0.335 6.3 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ;
                RECT 0.175 0 0.335 0.86 ;
        END
    END VSS
END hvinv_1
END LIBRARY

