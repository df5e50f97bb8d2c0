# Inner rows get an exl_tap_1 every 19.2 um (twice the distance given), the first at most 19.2 um
# from the row's start, and the rows at the core's edge one every 9.6 um. No Activ is then more
# than 19.2 um from a tap in its own row, inside the 20 um of the kit's latch-up rules LU.a and LU.b.
tapcell -tapcell_master exl_tap_1 -tap_prefix TAP_ -distance 9.6
