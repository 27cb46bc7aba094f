VERSION 5.8 ;
MACRO hvtap
    CLASS CORE WELLTAP ;
    FOREIGN hvtap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 6.3 ;
    SYMMETRY X Y ;
    SITE onrow_hv33 ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 6.08 1.44 6.52 ;
                RECT 0.405 4.97 0.565 6.3 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ;
                RECT 0.405 0 0.565 1.33 ;
        END
    END VSS
END hvtap
END LIBRARY

