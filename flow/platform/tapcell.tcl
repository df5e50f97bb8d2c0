# Every row gets an exl_tap_1 at least every 38.4 um (see README), so no Activ is more than
# 19.2 um from a tap, inside the 20 um of the kit's latch-up rules LU.a and LU.b.
tapcell -tapcell_master exl_tap_1 -tap_prefix TAP_ -distance 19.2
