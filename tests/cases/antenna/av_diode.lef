VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO av_diode
    CLASS CORE ANTENNACELL ;
    FOREIGN av_diode 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.81 LAYER Metal1 ;
        PORT
            LAYER Metal1 ;
                RECT 0.18 0.46 0.78 1.4 ;
        END
    END A
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 0.96 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.96 0.22 ;
        END
    END VSS
END av_diode
END LIBRARY
