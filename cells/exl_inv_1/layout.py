import sys

from exlatch.assemble import Assembly

inverter = Assembly("exl_inv_1", sites=6)

# The output column sits on a routing track, so it blocks only that one and both pins keep two.
inverter.stack(0.93, n=(0.74, ["VSS", "A", "Y"]), p=(1.12, ["VDD", "A", "Y"]))

# CHANNEL
inverter.route("A", 8, [1])
inverter.route("Y", 10, [2])

# PINS
inverter.pin("A", 8)
inverter.pin("Y", 10)

if __name__ == "__main__":
    inverter.finish(sys.argv[1])
