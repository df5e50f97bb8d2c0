# Every cell of the library carries its own tap bands under both rails, so the kit's latch-up
# rules LU.a and LU.b (20 um) hold inside each cell wherever it sits, and a tap grid would only
# cut the rows into gaps that no wide cell fits (a grid every 19.2 um barred any cell wider than
# 18.72 um). So no taps are placed inside a row. exl_tap_1 closes both ends of every row, so each
# row starts and ends on a tap cell whatever the placer and the filler put beside it.
tapcell -endcap_master exl_tap_1 -endcap_prefix ENDCAP_
