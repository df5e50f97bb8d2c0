import sys
from pathlib import Path

from exlatch import xschem

DICE = 5
NODES = 4 * DICE

# C-ELEMENT TABLE
# Inputs of the four C-elements on each odd node of DICE 0, first input at the rails. The other DICE take
# the same rows with every index moved by 4.
TABLE = {
    1: [(4, 8), (12, 18), (14, 16), (6, 10)],
    3: [(4, 12), (8, 18), (10, 16), (6, 14)],
}

# SIZES (W, L in um)
# From the storage study on the schematic with 6 fF of wiring on each even node and 2 fF on each odd node,
# starting at sizes D of the plan's probes. A weak odd-node PMOS keeps the odd nodes of a DICE whose two even
# nodes are struck from turning on the even NMOS devices that fight recovery, and no device is wider than the
# 2.0 um that one row of the template holds.
EVEN_P = (2.00, 0.13)
EVEN_N = (1.00, 0.26)
ODD_P = (0.20, 0.13)
ODD_N = (0.30, 0.50)
CELEMENT_P = (0.60, 0.13)
CELEMENT_N = (0.30, 0.13)
CORE = {"even_p": EVEN_P, "even_n": EVEN_N, "odd_p": ODD_P, "odd_n": ODD_N,
        "celement_p": CELEMENT_P, "celement_n": CELEMENT_N}

# The even-node devices hold their nodes against any transmission gate of a sensible size. At the slow
# corner, gates of 4.0 um from 6.0/4.0 um inverters left four nets unwritten at sizes D, and writing the odd
# nodes as well lost to the four C-elements on each. So every even-node device has a series device at the
# rail that the DICE's own clock pair turns off while GATE is high, and the transmission gates meet no keeper.
# The series devices slow recovery, so they are as wide as the row allows on the PMOS side.
HOLD_P = (2.00, 0.13)
HOLD_N = (1.60, 0.13)

# WRITE PATH
# Each input inverter drives the two transmission gates of its DICE. These sizes write every storage net to
# within 10 % of its rail in 0.81 ns at the slow corner with D from sg13g2_inv_1.
WRITE_GATE = {"n": (0.80, 0.13), "p": (0.80, 0.13)}
INPUT_INVERTER = {"n": (0.80, 0.13), "p": (1.60, 0.13)}
# Each local clock pair drives 12 to 13 fF of wiring across its group in the layout. At 0.50/0.75 and
# 0.74/1.12 um, ck_p reached half VDD 0.34 ns after GATE at the slow corner on the extracted cell, so a change
# of D 0.1 ns after GATE still moved the even nodes by 0.2 V. These sizes take 0.17 ns, and the layout draws
# each device as two fingers.
CLOCK_FIRST = {"n": (1.00, 0.13), "p": (2.00, 0.13)}
CLOCK_SECOND = {"n": (1.50, 0.13), "p": (2.00, 0.13)}

# Output stage: q_n is written through its own gate and held by the two clocked inverters.
OUTPUT_GATE = {"n": (0.50, 0.13), "p": (0.50, 0.13)}
CLOCKED = {"n": (0.50, 0.13), "p": (0.75, 0.13)}
OUTPUT_INVERTER = {"n": (0.74, 0.13), "p": (1.12, 0.13)}


def node(index):
    return f"n{index % NODES}"


def celements(table=TABLE):
    """(odd node, first input, second input) for every C-element, in DICE order."""
    rows = []
    for dice in range(DICE):
        shift = 4 * dice
        for odd, pairs in table.items():
            for first, second in pairs:
                rows.append((node(odd + shift), node(first + shift), node(second + shift)))
    return rows


def inverter(name, sizes, input_net, output_net):
    return [(f"MP_{name}", "p", *sizes["p"], output_net, input_net, "VDD"),
            (f"MN_{name}", "n", *sizes["n"], output_net, input_net, "VSS")]


def devices(table=TABLE, core=CORE):
    """Groups of (name, kind, w, l, drain, gate, source), each with its title."""
    groups = []

    # DICE CELLS
    for dice in range(DICE):
        group = []
        for offset in range(4):
            index = 4 * dice + offset
            up = node(4 * dice + (offset - 1) % 4)
            down = node(4 * dice + (offset + 1) % 4)
            if offset % 2:
                group.append((f"MP_N{index}", "p", *core["odd_p"], node(index), up, "VDD"))
                group.append((f"MN_N{index}", "n", *core["odd_n"], node(index), down, "VSS"))
                continue
            clock = dice + 1
            group.append((f"MP_N{index}", "p", *core["even_p"], node(index), up, f"{node(index)}_h_p"))
            group.append((f"MP_H{index}", "p", *HOLD_P, f"{node(index)}_h_p", f"ck_p{clock}", "VDD"))
            group.append((f"MN_N{index}", "n", *core["even_n"], node(index), down, f"{node(index)}_h_n"))
            group.append((f"MN_H{index}", "n", *HOLD_N, f"{node(index)}_h_n", f"ck_n{clock}", "VSS"))
        groups.append((f"DICE {dice + 1}", group))

    # C-ELEMENTS
    # The second input sits next to the output in both stacks.
    count = {}
    for output, first, second in celements(table):
        number = count.get(output, 0)
        count[output] = number + 1
        stem = f"{output}_c{number}"
        group = [
            (f"MP_{stem.upper()}A", "p", *core["celement_p"], f"{stem}_p", first, "VDD"),
            (f"MP_{stem.upper()}B", "p", *core["celement_p"], output, second, f"{stem}_p"),
            (f"MN_{stem.upper()}A", "n", *core["celement_n"], f"{stem}_n", first, "VSS"),
            (f"MN_{stem.upper()}B", "n", *core["celement_n"], output, second, f"{stem}_n"),
        ]
        groups.append((f"C-element {stem}: {first}, {second}", group))

    # WRITE PATH
    for dice in range(1, DICE + 1):
        group = inverter(f"CKN{dice}", CLOCK_FIRST, "GATE", f"ck_n{dice}")
        group += inverter(f"CKP{dice}", CLOCK_SECOND, f"ck_n{dice}", f"ck_p{dice}")
        group += inverter(f"DN{dice}", INPUT_INVERTER, "D", f"d_n{dice}")
        for even in (4 * dice - 4, 4 * dice - 2):
            group.append((f"MP_TG{even}", "p", *WRITE_GATE["p"], node(even), f"ck_n{dice}", f"d_n{dice}"))
            group.append((f"MN_TG{even}", "n", *WRITE_GATE["n"], node(even), f"ck_p{dice}", f"d_n{dice}"))
        groups.append((f"write path of DICE {dice}", group))

    # OUTPUT STAGE
    group = inverter("CKN6", CLOCK_FIRST, "GATE", "ck_n6")
    group += inverter("CKP6", CLOCK_SECOND, "ck_n6", "ck_p6")
    group += inverter("DN6", INPUT_INVERTER, "D", "d_n6")
    group.append(("MP_TGQ", "p", *OUTPUT_GATE["p"], "q_n", "ck_n6", "d_n6"))
    group.append(("MN_TGQ", "n", *OUTPUT_GATE["n"], "q_n", "ck_p6", "d_n6"))
    for number, (first, second) in enumerate(((1, 9), (5, 13)), start=1):
        stem = f"ci{number}"
        group += [
            (f"MP_CI{number}A", "p", *CLOCKED["p"], f"{stem}_p1", node(first), "VDD"),
            (f"MP_CI{number}B", "p", *CLOCKED["p"], f"{stem}_p2", node(second), f"{stem}_p1"),
            (f"MP_CI{number}C", "p", *CLOCKED["p"], "q_n", "ck_p6", f"{stem}_p2"),
            (f"MN_CI{number}A", "n", *CLOCKED["n"], f"{stem}_n1", node(first), "VSS"),
            (f"MN_CI{number}B", "n", *CLOCKED["n"], f"{stem}_n2", node(second), f"{stem}_n1"),
            (f"MN_CI{number}C", "n", *CLOCKED["n"], "q_n", "ck_n6", f"{stem}_n2"),
        ]
    group += inverter("OUT", OUTPUT_INVERTER, "q_n", "Q")
    groups.append(("output stage", group))
    return groups


# XSCHEM
HEADER = [
    "v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
    "T {Generated by cells/exl_qnulat_1/schematic.py from its C-element table and sizes; do not edit.} "
    "-300 -800 0 0 0.3 0.3 {}",
    "T {The core has the sizes of the storage study. Each even-node device has a series device at the rail (MP_H, MN_H) "
    "that the DICE's clock pair turns off while GATE is high, because no transmission gate of a sensible size "
    "writes the even nodes against their keepers at the slow corner.} -300 -760 0 0 0.3 0.3 {}",
    "C {ipin.sym} -300 -480 0 0 {name=p1 lab=D}",
    "C {ipin.sym} -300 -440 0 0 {name=p2 lab=GATE}",
    "C {opin.sym} -300 -400 0 0 {name=p3 lab=Q}",
    "C {iopin.sym} -300 -360 0 0 {name=p4 lab=VDD}",
    "C {iopin.sym} -300 -320 0 0 {name=p5 lab=VSS}",
]
COLUMNS = 12


def schematic(groups):
    lines = list(HEADER)
    label = 0
    row = 0
    for title, group in groups:
        lines.append(f"T {{{title}}} -60 {row * 200 - 640} 0 0 0.3 0.3 {{}}")
        for position, (name, kind, width, length, drain, gate, source) in enumerate(group):
            if position and position % COLUMNS == 0:
                row += 1
            x, y = (position % COLUMNS) * 200, row * 200 - 560
            lines.append(xschem.mos(x, y, name, kind, f"{width:.2f}", f"{length:.2f}"))
            for pin_x, pin_y, flip, net in xschem.pins(x, y, kind, drain, gate, source):
                label += 1
                lines.append(xschem.label(pin_x, pin_y, flip, label, net))
        row += 1
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(schematic(devices()))
