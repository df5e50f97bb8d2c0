import sys

from exlatch.assemble import Assembly

latch = Assembly("exl_dicelat_1", sites=23)

# INPUT INVERTER
latch.stack(0.97, n=(0.50, ["VSS", "D", "d_n"]), p=(0.75, ["VDD", "D", "d_n"]))

# DICE HALF A: n0 AND n1
latch.gate(1.99, 0.30, 0.30, ["d_n", "clk_p", "n0"], ["d_n", "clk_n", "n0"])
latch.stack(2.50, n=(0.30, ["n0", "n1", "VSS", "n2", "n1"], "0.26,0.13"), p=(0.30, ["n0", "n3", "VDD", "n0", "n1"]))
latch.gate(3.65, 0.30, 0.30, ["n1", "clk_p", "D"], ["n1", "clk_n", "D"])

# LOCAL CLOCK PAIR
# The two inverters keep separate rails so that the GATE pin gets two Metal2 tracks between them.
latch.stack(4.67, n=(0.74, ["clk_p", "clk_n", "VSS"]), p=(1.12, ["clk_p", "clk_n", "VDD"]))
latch.stack(5.94, n=(0.50, ["VSS", "GATE", "clk_n"]), p=(0.75, ["VDD", "GATE", "clk_n"]))

# DICE HALF B: n2 AND n3
latch.gate(6.96, 0.30, 0.30, ["d_n", "clk_p", "n2"], ["d_n", "clk_n", "n2"])
latch.stack(7.47, n=(0.30, ["n2", "n3", "VSS", "n0", "n3"], "0.26,0.13"), p=(0.30, ["n2", "n1", "VDD", "n2", "n3"]))
latch.gate(8.62, 0.30, 0.30, ["n3", "clk_p", "D"], ["n3", "clk_n", "D"])

# OUTPUT INVERTER
latch.stack(9.64, n=(0.74, ["Q", "n0", "VSS"]), p=(1.12, ["Q", "n0", "VDD"]))

# CHANNEL
# Split gates need their NMOS net two tracks below their PMOS net, so the
# storage nets dogleg through their own diffusion columns.
latch.route("n1", 3, [6, 9])
latch.route("n3", 3, [21, 24])
latch.route("n2", 4, [8, 20])
latch.route("n0", 5, [5, 23, 28])
latch.route("clk_p", 6, [4, 10, 12, 19, 25])
latch.route("d_n", 7, [2, 3, 18])
latch.route("D", 8, [1, 11, 26])
latch.route("n0", 9, [5, 8])
latch.route("GATE", 9, [16])
latch.route("Q", 9, [27])
latch.route("clk_n", 10, [4, 10, 13, 17, 19, 25])
latch.route("n1", 11, [9, 21])
latch.route("n3", 12, [6, 24])
latch.route("n2", 13, [20, 23])

# PINS AND NAMES
for net in ("D", "GATE", "Q"):
    latch.pin(net, 8 if net == "D" else 9)
for net, track in (("n0", 5), ("n1", 11), ("n2", 4), ("n3", 12), ("d_n", 7), ("clk_p", 6), ("clk_n", 10)):
    latch.label(net, track)

if __name__ == "__main__":
    latch.finish(sys.argv[1])
