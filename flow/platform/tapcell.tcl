# OpenROAD puts the taps of alternate rows 2 x 9.6 um apart, and the first tap at most 19.2 um
# from the row's start. No Activ is then more than 19.2 um from a tap in its own row, inside the
# 20 um of the kit's latch-up rules LU.a and LU.b.
tapcell -tapcell_master exl_tap_1 -tap_prefix TAP_ -distance 9.6
