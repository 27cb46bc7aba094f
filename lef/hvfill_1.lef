VERSION 5.8 ;
MACRO hvfill_1
    CLASS CORE SPACER ;
    FOREIGN hvfill_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 6.3 ;
    SYMMETRY X Y ;
    SITE onrow_hv33 ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 6.08 0.48 6.52 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.48 0.22 ;
        END
    END VSS
END hvfill_1
END LIBRARY

