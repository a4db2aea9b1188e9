# 20 um is the reach of latch-up rules LU.a and LU.b; the kit's cells carry their own ties, so the
# block needs av_tap only as a user of the library would place it
tapcell -tapcell_master av_tap -distance 20
