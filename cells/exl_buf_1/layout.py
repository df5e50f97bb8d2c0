import sys

from exlatch.assemble import Assembly

buffer = Assembly("exl_buf_1", sites=8)

# INPUT STAGE
buffer.stack(0.93, n=(0.50, ["VSS", "A", "a_n"]), p=(0.75, ["VDD", "A", "a_n"]))

# OUTPUT STAGE
buffer.stack(2.40, n=(0.74, ["X", "a_n", "VSS"]), p=(1.12, ["X", "a_n", "VDD"]))

# CHANNEL
buffer.route("A", 8, [1])
buffer.route("a_n", 9, [2, 4])
buffer.route("X", 10, [3])

# PINS AND NAMES
buffer.pin("A", 8)
buffer.pin("X", 10)
buffer.label("a_n", 9)

if __name__ == "__main__":
    buffer.finish(sys.argv[1])
