VERSION 5.8 ;
MACRO av_tiehi
    CLASS CORE TIEHIGH ;
    ORIGIN 0 0 ;
    PIN L_HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
    END L_HI
END av_tiehi
END LIBRARY
