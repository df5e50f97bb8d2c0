import math
import sys

import schematic
from exlatch import template
from exlatch.assemble import EDGE_MARGIN, Assembly, nanometres

DICE = schematic.DICE
PITCH = 0.51                   # least contacted pitch around a 0.13 um gate
STUB_PITCH = 0.82              # a gate this far from both its diffusion columns takes a Metal2 stub
GAP = 0.51                     # end column to end column of two separate diffusions
JOG_GAP = 0.82                 # room for a Metal2 jog between two columns

# METAL3 TRACKS
# The even nodes cross every group side by side. They hold one level and are written together, so their
# coupling loads neither a write nor a strike on neighbouring even nodes. The odd nodes n5, n9 and n13 run to
# the output stage above them, the shortest beside the even nodes, because a line of the opposite level
# doubles its coupling in a write. D feeds the six input inverters from the bottom track, with an empty
# track above it, so that a change of D in the hold phase couples little into the storage nets. Tracks 1 and
# 17 are left to the supply vias of the block's grid on the rails.
BUSES = {"D": 2, **{f"n{2 * index}": 4 + index for index in range(10)}, "n5": 14, "n9": 15, "n13": 16}

# METAL1 TRACKS
# GATE runs the whole cell on Metal1 near the top of the channel, with an empty track between it and the
# storage nets and none of the local clocks beside it, so that a GATE edge couples little into ck_n or ck_p.
# Each end of a group holds a split gate of b and d in the opposite order, so b and d change track at their
# own output columns, and b jogs once more on Metal2 after the first output of d.
TRACKS = {"b_left": 5, "d_right": 5, "ck_p": 6, "d_left": 7, "b_end": 7, "ck_n": 8, "a": 9, "c": 9,
          "b_middle": 9, "D_pad": 10, "GATE": 11, "d_n": 12}
PAD_LOW, PAD_HIGH = 4, 13      # gate pads of the C-element inputs, alternating so that shared rails stay clear
PAD_DICE = 3                   # gate pads of the far inputs of the odd-node DICE devices


def width(sizes):
    return sizes[0]


def length(sizes):
    return sizes[1]


class Latch:
    """Placement of exl_qnulat_1: the output stage at the left edge and one group a DICE, side by side."""

    def __init__(self):
        self.columns = {}      # name -> x
        self.groups = []       # (site of the left guard stripe, DICE)
        self.steps = []        # placement calls, replayed once the frame width is known

    # PLACEMENT
    def put(self, name, x):
        self.columns[name] = round(x, 3)
        return round(x, 3)

    def output_stage(self, x):
        """Output inverter, the two clocked inverters around q_n, q_n's gate, and the sixth input and clock pair."""
        sizes = schematic.OUTPUT_INVERTER
        self.steps.append(("stack", x, {"n": (width(sizes["n"]), ["Q", "q_n", "VSS"]),
                                        "p": (width(sizes["p"]), ["Q", "q_n", "VDD"])}, None))
        self.put("Q", x)
        self.put("q_n_gate", x + PITCH / 2)
        x += PITCH + GAP

        # CLOCKED INVERTERS, sharing q_n
        # The second is mirrored, so its clock gate and its data gates run from q_n outwards.
        clocked = schematic.CLOCKED
        widths = (width(clocked["n"]), width(clocked["p"]))
        for number, (outer, inner), mirrored in ((1, ("n1", "n9"), False), (2, ("n5", "n13"), True)):
            stem = f"ci{number}"
            nets = [[rail, outer, f"{stem}_{kind}1", inner, f"{stem}_{kind}2", clock, "q_n"]
                    for rail, kind, clock in (("VSS", "n", "ck_n6"), ("VDD", "p", "ck_p6"))]
            if mirrored:
                nets = [side[::-1] for side in nets]
            self.steps.append(("clocked", x, widths, tuple(nets)))
            offsets = (0.5, 1.5, 2.5) if not mirrored else (2.5, 1.5, 0.5)
            for name, offset in zip((f"{outer}_gate", f"{inner}_gate", f"{stem}_clock"), offsets):
                self.put(name, x + offset * PITCH)
            if not mirrored:
                self.put("q_n_clocked", x + 3 * PITCH)
            x += 3 * PITCH
        x += GAP

        # OUTPUT GATE
        gate = schematic.OUTPUT_GATE
        self.steps.append(("gate", x, (width(gate["n"]), width(gate["p"])),
                           (["q_n", "ck_p6", "d_n6"], ["q_n", "ck_n6", "d_n6"])))
        self.put("q_n_gate_col", x)
        self.put("tgq_gate", x + PITCH / 2)
        self.put("d_n6_gate", x + PITCH)
        x += PITCH + GAP
        return self.write_path(x, 6)

    def write_path(self, x, number):
        """Input inverter and clock pair of one DICE, or of the output stage (number 6)."""
        inverter = schematic.INPUT_INVERTER
        self.steps.append(("stack", x, {"n": (width(inverter["n"]), [f"d_n{number}", "D", "VSS"]),
                                        "p": (width(inverter["p"]), [f"d_n{number}", "D", "VDD"])}, [STUB_PITCH]))
        self.put(f"d_n{number}_out", x)
        self.put(f"D_{number}", x + STUB_PITCH / 2)
        x += STUB_PITCH + GAP
        # Both clock inverters are folded in two fingers around their rail, so the wide PMOS keeps track 12 free.
        first = schematic.CLOCK_FIRST
        out = f"ck_n{number}"
        self.steps.append(("stack", x, {"n": (width(first["n"]) / 2, [out, "GATE", "VSS", "GATE", out]),
                                        "p": (width(first["p"]) / 2, [out, "GATE", "VDD", "GATE", out])}, None))
        self.put(f"ck_n{number}_out", x)
        self.put(f"GATE_{number}", x + PITCH / 2)
        self.put(f"GATE_{number}_second", x + 1.5 * PITCH)
        self.put(f"ck_n{number}_out_second", x + 2 * PITCH)
        x += 2 * PITCH + GAP
        second = schematic.CLOCK_SECOND
        out = f"ck_p{number}"
        self.steps.append(("stack", x, {"n": (width(second["n"]) / 2, [out, f"ck_n{number}", "VSS", f"ck_n{number}", out]),
                                        "p": (width(second["p"]) / 2, [out, f"ck_n{number}", "VDD", f"ck_n{number}", out])},
                           None))
        self.put(f"ck_p{number}_out", x)
        self.put(f"ck_n{number}_in", x + PITCH / 2)
        self.put(f"ck_n{number}_in_second", x + 1.5 * PITCH)
        self.put(f"ck_p{number}_out_second", x + 2 * PITCH)
        return x + 2 * PITCH

    def stacks(self, x, dice, mirrored):
        """An even node's DICE device and series device in both rows; mirrored puts the node at the right."""
        offset = 0 if mirrored else 2
        even = schematic.node(4 * dice + offset)
        up, down = schematic.node(4 * dice + (offset - 1) % 4), schematic.node(4 * dice + (offset + 1) % 4)
        clock = dice + 1
        long_pitch = 0.64
        key = "a" if mirrored else "c"
        if mirrored:
            # VSS, ck_n, h_n | h_n, down, node on NMOS; VDD, ck_p, h_p, up, node on PMOS
            self.steps.append(("stack", x, {"n": (width(schematic.HOLD_N), ["VSS", f"ck_n{clock}", f"{even}_h_n"])},
                               None))
            self.steps.append(("stack", x + PITCH, {"p": (width(schematic.HOLD_P),
                               ["VDD", f"ck_p{clock}", f"{even}_h_p", up, even])}, [PITCH, long_pitch]))
            self.steps.append(("stack", x + 2 * PITCH, {"n": (width(schematic.EVEN_N), [f"{even}_h_n", down, even],
                                                              str(length(schematic.EVEN_N)))}, None))
            self.put(f"{key}{dice}_ck_n", x + PITCH / 2)
            self.put(f"{key}{dice}_h_far", x + PITCH)
            self.put(f"{key}{dice}_ck_p", x + 1.5 * PITCH)
            self.put(f"{key}{dice}_h_near", x + 2 * PITCH)
            self.put(f"{key}{dice}_split", x + 2 * PITCH + long_pitch / 2)
            self.put(f"{key}{dice}_node", x + 2 * PITCH + long_pitch)
            return x + 2 * PITCH + long_pitch
        self.steps.append(("stack", x, {"n": (width(schematic.EVEN_N), [even, down, f"{even}_h_n"],
                                              str(length(schematic.EVEN_N)))}, None))
        self.steps.append(("stack", x, {"p": (width(schematic.HOLD_P),
                           [even, up, f"{even}_h_p", f"ck_p{clock}", "VDD"])}, [long_pitch, PITCH]))
        self.steps.append(("stack", x + long_pitch + PITCH, {"n": (width(schematic.HOLD_N),
                           [f"{even}_h_n", f"ck_n{clock}", "VSS"])}, None))
        self.put(f"{key}{dice}_node", x)
        self.put(f"{key}{dice}_split", x + long_pitch / 2)
        self.put(f"{key}{dice}_h_near", x + long_pitch)
        self.put(f"{key}{dice}_ck_p", x + long_pitch + PITCH / 2)
        self.put(f"{key}{dice}_h_far", x + long_pitch + PITCH)
        self.put(f"{key}{dice}_ck_n", x + long_pitch + 1.5 * PITCH)
        return x + long_pitch + 2 * PITCH

    def odd_devices(self, x, dice, offset, node_left):
        """The DICE devices of an odd node: rail, split gate and node column, pitched for the L 0.50 NMOS."""
        node = schematic.node(4 * dice + offset)
        up, down = schematic.node(4 * dice + (offset - 1) % 4), schematic.node(4 * dice + (offset + 1) % 4)
        pitch = 0.88
        rails_n, rails_p = ["VSS", down, node], ["VDD", up, node]
        if node_left:
            rails_n, rails_p = rails_n[::-1], rails_p[::-1]
        self.steps.append(("stack", x, {"n": (width(schematic.ODD_N), rails_n, str(length(schematic.ODD_N))),
                                        "p": (width(schematic.ODD_P), rails_p)}, [pitch]))
        self.put(f"{node}_dice", x if node_left else x + pitch)
        self.put(f"{node}_split", x + pitch / 2)
        return x + pitch

    def write_gate(self, x, dice, node, node_left):
        sizes = schematic.WRITE_GATE
        clock = dice + 1
        nets_n, nets_p = [node, f"ck_p{clock}", f"d_n{clock}"], [node, f"ck_n{clock}", f"d_n{clock}"]
        if not node_left:
            nets_n, nets_p = nets_n[::-1], nets_p[::-1]
        self.steps.append(("gate", x, (width(sizes["n"]), width(sizes["p"])), (nets_n, nets_p)))
        self.put(f"{node}_write", x if node_left else x + PITCH)
        self.put(f"{node}_write_gate", x + PITCH / 2)
        self.put(f"d_n{clock}_{node}", x + PITCH if node_left else x)
        return x + PITCH

    def celements(self, x, dice, offset):
        """The four C-elements of one odd node, in two pairs that share their output column."""
        node = schematic.node(4 * dice + offset)
        rows = [row for row in schematic.celements() if row[0] == node]
        pitches = (PITCH, STUB_PITCH)
        span = sum(pitches)
        for pair in range(2):
            for side, (_, first, second) in enumerate(rows[2 * pair:2 * pair + 2]):
                number = 2 * pair + side
                stem = f"{node}_c{number}"
                if side == 0:
                    nets_n = ["VSS", first, f"{stem}_n", second, node]
                    nets_p = ["VDD", first, f"{stem}_p", second, node]
                    self.steps.append(("celement", x, pitches, (nets_n, nets_p)))
                    self.put(f"{stem}_first", x + PITCH / 2)
                    self.put(f"{stem}_second", x + PITCH + STUB_PITCH / 2)
                    self.put(f"{node}_out{pair}", x + span)
                else:
                    nets_n = [node, second, f"{stem}_n", first, "VSS"]
                    nets_p = [node, second, f"{stem}_p", first, "VDD"]
                    self.steps.append(("celement", x + span, pitches[::-1], (nets_n, nets_p)))
                    self.put(f"{stem}_second", x + span + STUB_PITCH / 2)
                    self.put(f"{stem}_first", x + span + STUB_PITCH + PITCH / 2)
            x += 2 * span
        return x

    def group(self, left_stripe, dice):
        """One DICE: a and b at the left end, c and d at the right, the write path in the middle."""
        x = left_stripe + EDGE_MARGIN
        x = self.stacks(x, dice, mirrored=True) + GAP
        x = self.write_gate(x, dice, schematic.node(4 * dice), node_left=True) + GAP
        x = self.odd_devices(x, dice, 1, node_left=False) + GAP
        x = self.celements(x, dice, 1)
        x = self.write_path(x + GAP, dice + 1) + GAP
        x = self.celements(x, dice, 3)
        self.put(f"jog{dice}", x + JOG_GAP / 2)
        x = self.odd_devices(x + JOG_GAP, dice, 3, node_left=True) + GAP
        x = self.write_gate(x, dice, schematic.node(4 * dice + 2), node_left=False) + GAP
        x = self.stacks(x, dice, mirrored=False)
        return x

    def plan(self):
        self.put("D_lift", 0.72)
        x = self.output_stage(EDGE_MARGIN + 4.0)
        for dice in range(DICE):
            stripe = math.ceil(round((x + EDGE_MARGIN) / template.SITE_WIDTH, 6))
            left = stripe * template.SITE_WIDTH
            self.put(f"stripe{dice}", left)
            x = self.group(left, dice)
            self.groups.append((stripe, dice))
        return math.ceil(round((x + EDGE_MARGIN) / template.SITE_WIDTH, 6))

    def build(self):
        sites = self.plan()
        cell = Assembly("exl_qnulat_1", sites=sites, inner_stripes=[stripe for stripe, _ in self.groups])
        for kind, x, first, second in self.steps:
            if kind == "stack":
                cell.stack(x, pitches=second, **first)
            elif kind == "clocked":
                cell.clocked_inverter(x, 2, *first, *second)
            elif kind == "gate":
                cell.gate(x, *first, *second)
            elif kind == "celement":
                sizes = schematic.CELEMENT_N, schematic.CELEMENT_P
                cell.celement(x, width(sizes[0]), width(sizes[1]), *second, pitches=first)
        return cell


latch = Latch()
cell = latch.build()
index = {nanometres(x): number for number, x, _, _ in cell.columns()}


def at(name):
    return index[nanometres(latch.columns[name])]


def route(net, track, names, reach=(), to=()):
    cell.route(net, track, [at(name) for name in names], reach=[at(name) for name in reach],
               to=[latch.columns[name] for name in to])


# OUTPUT STAGE
# q_n's gate puts ck_p6 below ck_n6 and the clocked inverters put it above, so each clock takes two tracks,
# joined on its own output column.
route("Q", 12, ["Q"])
route("q_n", 7, ["q_n_gate", "q_n_clocked", "q_n_gate_col"])
route("ck_n6", 4, ["ci1_clock", "ci2_clock", "ck_n6_out"])
route("ck_p6", 9, ["ci1_clock", "ci2_clock", "ck_p6_out", "ck_p6_out_second"])
route("ck_p6", 6, ["tgq_gate", "ck_p6_out"])
route("ck_n6", 8, ["tgq_gate", "ck_n6_out", "ck_n6_out_second", "ck_n6_in", "ck_n6_in_second"])
route("d_n6", 12, ["d_n6_gate", "d_n6_out"])
cell.drop("n9", at("n9_gate"), BUSES["n9"], track=3)
cell.drop("n13", at("n13_gate"), BUSES["n13"], track=3)
cell.drop("n5", at("n5_gate"), BUSES["n5"], track=13)

# INPUTS
for number in range(1, DICE + 2):
    cell.drop("D", at(f"D_{number}"), BUSES["D"], track=TRACKS["D_pad"])
route("GATE", TRACKS["GATE"], [f"GATE_{number}{finger}" for number in range(1, DICE + 2) for finger in ("", "_second")])

# GROUPS
for stripe, dice in latch.groups:
    a, b, c, d = (schematic.node(4 * dice + offset) for offset in range(4))
    clock = dice + 1

    # even nodes, each on its bus and on Metal1 at its own end
    route(a, TRACKS["a"], [f"a{dice}_node", f"{a}_write", f"{b}_split"])
    route(c, TRACKS["c"], [f"{d}_split", f"{c}_write", f"c{dice}_node"])
    cell.drop(a, at(f"a{dice}_node"), BUSES[a])
    cell.drop(c, at(f"c{dice}_node"), BUSES[c])
    cell.drop(c, at(f"{b}_split"), BUSES[c], track=PAD_DICE)
    cell.drop(a, at(f"{d}_split"), BUSES[a], track=PAD_DICE)
    cell.bridge(f"{a}_h_n", at(f"a{dice}_h_far"), at(f"a{dice}_h_near"))
    cell.bridge(f"{c}_h_n", at(f"c{dice}_h_near"), at(f"c{dice}_h_far"))

    # odd nodes
    route(b, TRACKS["b_left"], [f"a{dice}_split", f"{b}_dice", f"{b}_out0", f"{b}_out1"],
          to=[f"a{dice}_h_near"] if dice == 0 else [])
    route(b, TRACKS["b_middle"], [f"{b}_out1"], to=[f"jog{dice}"])
    route(b, TRACKS["b_end"], [f"c{dice}_split"], to=[f"jog{dice}"])
    cell.jog(b, latch.columns[f"jog{dice}"], TRACKS["b_middle"], TRACKS["b_end"])
    route(d, TRACKS["d_left"], [f"a{dice}_split", f"{d}_out0"])
    route(d, TRACKS["d_right"], [f"{d}_out0", f"{d}_out1", f"{d}_dice", f"c{dice}_split"])
    if b in BUSES:
        cell.drop(b, at(f"{b}_dice"), BUSES[b])

    # clocks and write data
    route(f"ck_p{clock}", TRACKS["ck_p"], [f"a{dice}_ck_p", f"{a}_write_gate", f"ck_p{clock}_out",
                                          f"ck_p{clock}_out_second", f"{c}_write_gate", f"c{dice}_ck_p"])
    route(f"ck_n{clock}", TRACKS["ck_n"], [f"a{dice}_ck_n", f"{a}_write_gate", f"ck_n{clock}_out",
                                          f"ck_n{clock}_out_second", f"ck_n{clock}_in", f"ck_n{clock}_in_second",
                                          f"{c}_write_gate", f"c{dice}_ck_n"])
    route(f"d_n{clock}", TRACKS["d_n"], [f"d_n{clock}_{a}", f"d_n{clock}_out", f"d_n{clock}_{c}"])

    # C-element inputs
    for offset in (1, 3):
        node = schematic.node(4 * dice + offset)
        rows = [row for row in schematic.celements() if row[0] == node]
        for number, (_, first, second) in enumerate(rows):
            pad = PAD_LOW if number % 2 == 0 else PAD_HIGH
            cell.drop(first, at(f"{node}_c{number}_first"), BUSES[first], track=pad)
            cell.drop(second, at(f"{node}_c{number}_second"), BUSES[second], track=pad)

    # names
    for net, track in ((a, TRACKS["a"]), (c, TRACKS["c"]), (b, TRACKS["b_left"]), (d, TRACKS["d_right"]),
                       (f"ck_p{clock}", TRACKS["ck_p"]), (f"ck_n{clock}", TRACKS["ck_n"]),
                       (f"d_n{clock}", TRACKS["d_n"])):
        cell.label(net, track)

# n1 reaches its clocked inverter on Metal1, stepping over the wide NMOS at the end of the first group
route("n1", TRACKS["b_left"], ["n1_gate"], to=["stripe0"])
route("n1", TRACKS["a"], [], to=["stripe0", "a0_h_near"])
cell.jog("n1", latch.columns["stripe0"], TRACKS["b_left"], TRACKS["a"])
cell.jog("n1", latch.columns["a0_h_near"], TRACKS["a"], TRACKS["b_left"])

# PINS AND NAMES
# D reaches its pin from its bus at the left edge, clear of the output stage's clocks.
route("D", TRACKS["D_pad"], [], to=["D_lift"])
cell.lift("D", TRACKS["D_pad"], latch.columns["D_lift"], BUSES["D"])
cell.pin("Q", 12)
cell.pin("D", TRACKS["D_pad"])
cell.pin("GATE", TRACKS["GATE"])
for net, track in (("q_n", 7), ("ck_n6", 8), ("ck_p6", 6), ("d_n6", 12)):
    cell.label(net, track)

if __name__ == "__main__":
    cell.finish(sys.argv[1])
