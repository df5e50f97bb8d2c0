import sys

from exlatch.assemble import Assembly

tie = Assembly("exl_tiehi", sites=5)

# The diode-connected NMOS holds bias low, so the PMOS that drives L_HI has its gate on bias and not on VSS.
tie.stack(0.49, n=(0.30, ["bias", "bias", "VSS"]), p=(1.12, ["VDD", "bias", "L_HI"]))

# CHANNEL
tie.route("bias", 8, [0, 1])
tie.route("L_HI", 10, [2])

# PINS AND NAMES
tie.pin("L_HI", 10)
tie.label("bias", 8)

if __name__ == "__main__":
    tie.finish(sys.argv[1])
