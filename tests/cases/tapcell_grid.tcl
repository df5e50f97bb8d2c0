# Former tap rule of the platform, kept to show the rows it leaves: an exl_tap_1 every 19.2 um in
# the inner rows and every 9.6 um in the rows at the core's edge.
tapcell -tapcell_master exl_tap_1 -tap_prefix TAP_ -distance 9.6
