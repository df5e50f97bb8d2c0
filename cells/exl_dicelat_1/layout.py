import sys

from exlatch.assemble import Assembly

latch = Assembly("exl_dicelat_1", sites=25)

# INPUT INVERTERS
# d_p sits left of the shared rail, so the D pin keeps two Metal2 tracks at the edge.
latch.stack(1.37, n=(0.74, ["d_p", "d_n", "VSS", "D", "d_n"]), p=(1.12, ["d_p", "d_n", "VDD", "D", "d_n"]))

# DICE HALF A: n0 AND n1
latch.gate(2.90, 0.30, 0.30, ["d_n", "clk_p", "n0"], ["d_n", "clk_n", "n0"])
latch.stack(3.41, n=(0.30, ["n0", "n1", "VSS", "n2", "n1"], "0.26,0.13"), p=(0.30, ["n0", "n3", "VDD", "n0", "n1"]))
latch.gate(4.56, 0.30, 0.30, ["n1", "clk_p", "d_p"], ["n1", "clk_n", "d_p"])

# LOCAL CLOCK PAIR
# The two inverters keep separate rails so that the GATE pin gets two Metal2 tracks between them.
latch.stack(5.58, n=(0.74, ["clk_p", "clk_n", "VSS"]), p=(1.12, ["clk_p", "clk_n", "VDD"]))
latch.stack(6.85, n=(0.50, ["VSS", "GATE", "clk_n"]), p=(0.75, ["VDD", "GATE", "clk_n"]))

# DICE HALF B: n2 AND n3
latch.gate(7.87, 0.30, 0.30, ["d_n", "clk_p", "n2"], ["d_n", "clk_n", "n2"])
latch.stack(8.38, n=(0.30, ["n2", "n3", "VSS", "n0", "n3"], "0.26,0.13"), p=(0.30, ["n2", "n1", "VDD", "n2", "n3"]))
latch.gate(9.53, 0.30, 0.30, ["n3", "clk_p", "d_p"], ["n3", "clk_n", "d_p"])

# OUTPUT INVERTER
latch.stack(10.55, n=(0.74, ["Q", "n0", "VSS"]), p=(1.12, ["Q", "n0", "VDD"]))

# CHANNEL
# Split gates need their NMOS net two tracks below their PMOS net, so the
# storage nets dogleg through their own diffusion columns.
latch.route("n1", 3, [8, 11])
latch.route("n3", 3, [23, 26])
latch.route("n2", 4, [10, 22])
latch.route("n0", 5, [7, 25, 30])
latch.route("clk_p", 6, [6, 12, 14, 21, 27])
latch.route("d_n", 7, [1, 4, 5, 20])
latch.route("d_p", 8, [0, 13, 28])
latch.route("D", 9, [3])
latch.route("n0", 9, [7, 10])
latch.route("GATE", 9, [18])
latch.route("Q", 9, [29])
latch.route("clk_n", 10, [6, 12, 15, 19, 21, 27])
latch.route("n1", 11, [11, 23])
latch.route("n3", 12, [8, 26])
latch.route("n2", 13, [22, 25])

# PINS AND NAMES
for net in ("D", "GATE", "Q"):
    latch.pin(net, 9)
for net, track in (("n0", 5), ("n1", 11), ("n2", 4), ("n3", 12), ("d_n", 7), ("d_p", 8), ("clk_p", 6), ("clk_n", 10)):
    latch.label(net, track)

if __name__ == "__main__":
    latch.finish(sys.argv[1])
