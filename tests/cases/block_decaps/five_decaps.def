VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN five_decaps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 7560 ) ;
COMPONENTS 6 ;
    - decap_a av_decap_6 + PLACED ( 0 0 ) N ;
    - decap_b av_decap_6 + PLACED ( 2880 0 ) N ;
    - decap_c av_decap_6 + PLACED ( 0 3780 ) FS ;
    - decap_d sg13g2_decap_4 + PLACED ( 5760 0 ) N ;
    - decap_e sg13g2_decap_4 + PLACED ( 2880 3780 ) FS ;
    - inverter sg13g2_inv_1 + PLACED ( 7680 0 ) N ;
END COMPONENTS
END DESIGN
