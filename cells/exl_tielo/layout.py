import sys

from exlatch.assemble import Assembly

tie = Assembly("exl_tielo", sites=5)

# The diode-connected PMOS holds bias high, so the NMOS that drives L_LO has its gate on bias and not on VDD.
tie.stack(0.49, n=(0.74, ["VSS", "bias", "L_LO"]), p=(0.30, ["bias", "bias", "VDD"]))

# CHANNEL
tie.route("bias", 10, [0, 1])
tie.route("L_LO", 8, [2])

# PINS AND NAMES
tie.pin("L_LO", 8)
tie.label("bias", 10)

if __name__ == "__main__":
    tie.finish(sys.argv[1])
