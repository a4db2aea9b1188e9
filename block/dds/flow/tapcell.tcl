# Tap cells of the DDS block, sourced by the flow's tapcell step (TAPCELL_TCL).
#
# av_tap goes into every row in OpenROAD's checkerboard at a distance of 20 um, the reach of the
# kit's latch-up rules LU.a and LU.b (20 um from diffusion to a well or substrate tie). The
# kit's cells carry their own ties, so the block meets those rules without av_tap; the taps are
# here so that the block uses the cell as a library user would. tapcell also cuts the rows.
tapcell -tapcell_master av_tap -distance 20
