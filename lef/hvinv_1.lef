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
                RECT 0.09 2.02 0.875 2.18 ;
                RECT 0.59 2.02 0.85 2.18 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 1.07 ;
        PORT
            LAYER Metal1 ;
                RECT 0.09 2.44 1.35 2.6 ;
                RECT 1.055 0.43 1.215 1.37 ;
                RECT 1.055 1.18 1.215 1.76 ;
                RECT 1.055 1.6 1.215 2.18 ;
                RECT 1.055 2.02 1.215 2.6 ;
                RECT 1.055 2.44 1.215 3.02 ;
                RECT 1.055 2.86 1.215 3.44 ;
                RECT 1.055 3.28 1.215 3.86 ;
                RECT 1.055 3.7 1.215 4.28 ;
                RECT 1.055 3.765 1.215 5.725 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 6.08 1.44 6.52 ;
                RECT 0.225 3.765 0.385 6.3 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ;
                RECT 0.225 0 0.385 1.37 ;
        END
    END VSS
END hvinv_1
END LIBRARY

