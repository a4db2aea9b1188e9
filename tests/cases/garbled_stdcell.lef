VERSION 5.7 ;
SITE CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY ;
END CoreSite
MACRO sg13g2_x
  SIZE 0.96 BY 3.78
