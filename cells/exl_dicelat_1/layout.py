import sys

from exlatch.assemble import Assembly

latch = Assembly("exl_dicelat_1", sites=34)

# DICE HALF A: n0 AND n1
latch.gate(2, 0.30, 0.30, ["d_n", "clk_p", "n0"], ["d_n", "clk_n", "n0"])
latch.row("n", 4, 0.30, ["n0", "n1", "VSS", "n2", "n1"], lengths="0.26,0.13")
latch.row("p", 4, 0.30, ["n0", "n3", "VDD", "n0", "n1"])
latch.gate(8, 0.30, 0.30, ["n1", "clk_p", "D"], ["n1", "clk_n", "D"])

# INPUT AND CLOCK INVERTERS
latch.row("n", 12, 0.50, ["d_n", "D", "VSS", "GATE", "clk_n"])
latch.row("p", 12, 0.75, ["d_n", "D", "VDD", "GATE", "clk_n"])
latch.row("n", 18, 0.74, ["clk_p", "clk_n", "VSS", "n0", "Q"])
latch.row("p", 18, 1.12, ["clk_p", "clk_n", "VDD", "n0", "Q"])

# DICE HALF B: n2 AND n3
latch.gate(24, 0.30, 0.30, ["d_n", "clk_p", "n2"], ["d_n", "clk_n", "n2"])
latch.row("n", 26, 0.30, ["n2", "n3", "VSS", "n0", "n3"], lengths="0.26,0.13")
latch.row("p", 26, 0.30, ["n2", "n1", "VDD", "n2", "n3"])
latch.gate(30, 0.30, 0.30, ["n3", "clk_p", "D"], ["n3", "clk_n", "D"])

# CHANNEL
# Split gates need their NMOS net two tracks below their PMOS net, so the
# storage nets dogleg through their own diffusion columns.
latch.route("n1", 3, [5, 8])
latch.route("n3", 3, [27, 30])
latch.route("n2", 4, [7, 26])
latch.route("n0", 5, [4, 21, 29])
latch.route("clk_p", 6, [3, 9, 18, 25, 31])
latch.route("d_n", 7, [2, 12, 24])
latch.route("D", 8, [10, 13, 32])
latch.route("n0", 9, [4, 7])
latch.route("GATE", 9, [15], reach=[17])
latch.route("Q", 9, [22], reach=[21, 23])
latch.route("clk_n", 10, [3, 9, 16, 19, 25, 31])
latch.route("n1", 11, [8, 27])
latch.route("n3", 12, [5, 30])
latch.route("n2", 13, [26, 29])

# PINS AND NAMES
latch.pin("D", 8, 11, 13)
latch.pin("GATE", 9, 15, 17)
latch.pin("Q", 9, 21, 23)
for net, track in (("n0", 5), ("n1", 11), ("n2", 4), ("n3", 12), ("d_n", 7), ("clk_p", 6), ("clk_n", 10)):
    latch.label(net, track=track)

latch.finish(sys.argv[1])
