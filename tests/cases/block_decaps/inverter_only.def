VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN inverter_only ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 7560 ) ;
COMPONENTS 1 ;
    - inverter sg13g2_inv_1 + PLACED ( 7680 0 ) N ;
END COMPONENTS
END DESIGN
