import math
import sys

import klayout.db as db

from exlatch import layers, template
from exlatch.pcells import LIBRARY_NAME, draw, register, validate

EDGE = 0.49                    # end column to a side edge or stripe, as in the assembler
GAP = 1.0                      # end column to end column, so that two PMOS pSD stay pSD.b apart
PAD_METAL = 0.31               # square, for the Metal1 area rule
VIA_END = layers.VIA1_SIZE / 2 + layers.M1_ENDCAP_VIA1
M2_END = layers.VIA1_SIZE / 2 + layers.M2_ENDCAP_VIA1


def snap(value, up):
    steps = value / draw.GRID
    return round((math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * draw.GRID, 3)


class Gallery:
    """Guard frames abutted in one row, holding stacks and NMOS and PMOS pairs, every contact and gate on a labelled net."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = layers.DBU
        register()
        self.top = self.layout.create_cell(name)
        self.width = 0.0
        self.waiting = []          # stacks and pairs not placed yet
        self.devices = []          # (name, kind, w, l, drain, gate, source)

    # PLACEMENT
    def place(self, pcell, x, **parameters):
        plan = validate(pcell, parameters)
        variant = self.layout.create_cell(pcell, LIBRARY_NAME, parameters)
        self.top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, 0)))
        return plan

    def stack(self, name, **parameters):
        plan = validate("Stack", parameters)
        self.waiting.append((name, "Stack", parameters, [plan.kind], plan.columns[-1]))

    def gate(self, name, **parameters):
        self.pair(name, "TransmissionGate", parameters)

    def celement(self, name, **parameters):
        self.pair(name, "CElement", parameters)

    def clocked_inverter(self, name, **parameters):
        self.pair(name, "ClockedInverter", parameters)

    def pair(self, name, pcell, parameters):
        plans = validate(pcell, parameters)
        self.waiting.append((name, pcell, parameters, ["n", "p"], plans[0].columns[-1]))

    def frame(self, columns, **options):
        """A frame at the right end, filled with every waiting stack or pair that fits, in order; returns how many."""
        left = self.width
        plan = self.place("GuardRingFrame", left, columns=columns, **options)
        self.width = round(left + columns * template.SITE_WIDTH, 3)
        stripes = [left + column * template.SITE_WIDTH for column in plan.stripes]
        cursors = {"n": round(left + EDGE, 3), "p": round(left + EDGE, 3)}
        placed = 0
        for item in list(self.waiting):
            name, pcell, parameters, kinds, span = item
            x = self.fit(max(cursors[kind] for kind in kinds), span, stripes)
            if x + span > self.width - EDGE + 1e-9:
                continue
            self.waiting.remove(item)
            plans = self.place(pcell, x, **parameters)
            if pcell == "Stack":
                self.wire_stack(name, x, plans, parameters)
            elif pcell == "TransmissionGate":
                self.wire_gate(name, x, plans, parameters)
            elif pcell == "CElement":
                self.wire_series(name, x, plans, parameters, ["a", "b"])
            else:
                self.wire_series(name, x, plans, parameters, ["a", "b"][:parameters["inputs"]] + ["ck"])
            for kind in kinds:
                cursors[kind] = round(x + span + GAP, 3)
            placed += 1
        return placed

    @staticmethod
    def fit(x, span, stripes):
        moved = True
        while moved:
            moved = False
            for stripe in stripes:
                if x - EDGE < stripe - 1e-9 and stripe < x + span + EDGE - 1e-9:
                    x, moved = round(stripe + EDGE, 3), True
        return x

    # WIRING
    def wire_stack(self, name, x, plan, parameters):
        nets = self.straps(plan, x, [f"{name}_d{index}" for index in range(len(plan.columns))])
        gates = self.pads(plan, x, [f"{name}_g{index}" for index in range(len(plan.lengths))])
        for index, length in enumerate(plan.lengths):
            self.devices.append((f"{name}_{index}", plan.kind, parameters["w"], length,
                                 nets[index], gates[index], nets[index + 1]))

    def wire_gate(self, name, x, plans, parameters):
        for plan in plans:
            self.straps(plan, x, [f"{name}_a", f"{name}_b"])
            self.pads(plan, x, [f"{name}_g{plan.kind}"], via=True)
        for column in plans[0].columns:
            self.join(x + column, plans)
        for plan in plans:
            self.devices.append((f"{name}_{plan.kind}", plan.kind, parameters[f"w_{plan.kind}"], plan.lengths[0],
                                 f"{name}_a", f"{name}_g{plan.kind}", f"{name}_b"))

    def wire_series(self, name, x, plans, parameters, inputs):
        """C-element or clocked inverter: each row's rail column on a net of its own, the output column joined."""
        for plan in plans:
            kind = plan.kind
            inner = [f"{name}_m{kind}{index}" for index in range(1, len(plan.columns) - 1)]
            nets = self.straps(plan, x, [f"{name}_r{kind}"] + inner + [f"{name}_y"])
            gates = self.pads(plan, x, [f"{name}_{item}{kind}" for item in inputs], via=True)
            for index, length in enumerate(plan.lengths):
                self.devices.append((f"{name}_{kind}{index}", kind, parameters[f"w_{kind}"], length,
                                     nets[index], gates[index], nets[index + 1]))
        self.join(x + plans[0].columns[-1], plans)

    def join(self, x, plans):
        """Metal2 between the NMOS and PMOS sides of a diffusion column, as the assembler draws it."""
        points = [plans[0].rows[-1], plans[1].rows[0]]
        for y in points:
            draw.box(self.top, layers.METAL1, x - draw.STRAP_WIDTH / 2, y - VIA_END, x + draw.STRAP_WIDTH / 2, y + VIA_END)
            draw.square(self.top, layers.VIA1, x, y, layers.VIA1_SIZE)
        draw.box(self.top, layers.METAL2, x - layers.M2_WIDTH / 2, points[0] - M2_END,
                 x + layers.M2_WIDTH / 2, points[1] + M2_END)

    def straps(self, plan, x, names):
        """Label every contacted column; returns the net of every column."""
        bottom, top = draw.strap_extent(plan.kind, plan.rows)
        for column, flag, net in zip(plan.columns, plan.contacts, names):
            if flag:
                self.text(net, x + column, round((bottom + top) / 2, 3))
        return names

    def pads(self, plan, x, names, via=False):
        """A contact on every gate, clear of the Activ and of the straps, with a labelled Metal1 pad."""
        bottom, top = draw.strap_extent(plan.kind, plan.rows)
        half = layers.CNT_SIZE / 2
        clear = layers.M1_SPACE + PAD_METAL / 2
        if plan.kind == "n":
            metal = max(top, plan.rows[-1] + VIA_END) if via else top
            y = snap(max(plan.top + layers.CNT_POLY_SPACE_ACTIV + half, metal + clear), up=True)
            edge = plan.top
        else:
            metal = min(bottom, plan.rows[0] - VIA_END) if via else bottom
            y = snap(min(plan.bottom - layers.CNT_POLY_SPACE_ACTIV - half, metal - clear), up=False)
            edge = plan.bottom
        for centre, length, net in zip(plan.centres, plan.lengths, names):
            draw.box(self.top, layers.GATPOLY, x + centre - length / 2, edge, x + centre + length / 2, y)
            draw.gate_pad(self.top, x + centre, y)
            draw.square(self.top, layers.METAL1, x + centre, y, PAD_METAL)
            self.text(net, x + centre, y)
        return names

    def text(self, net, x, y):
        index = self.layout.layer(*layers.METAL1_TEXT)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(round(x, 3), round(y, 3))))

    # FINISHING
    def finish(self, path):
        if self.waiting:
            raise ValueError(f"no frame had room for {[item[0] for item in self.waiting]}")
        for net, y in (("VSS", 0.0), ("VDD", template.ROW_HEIGHT)):
            draw.box(self.top, layers.METAL1_PIN, 0, y - template.RAIL_HALF, self.width, y + template.RAIL_HALF)
            self.text(net, self.width / 2, y)
        self.top.flatten(True)
        self.layout.cleanup()
        self.layout.write(str(path))


gallery = Gallery("exl_pcells")

# WIDEST DEVICES
# The widest PMOS leaves no room for a gate contact between its Activ and a closed frame's n+ bar, so these come
# first and land in the first open frame wide enough.
gallery.stack("n2_widest", kind="n", devices=2, w=round(template.NMOS_TOP - template.NMOS_BOTTOM, 2))
gallery.stack("p2_widest", kind="p", devices=2, w=round(template.PMOS_TOP - template.PMOS_BOTTOM, 2))

# STACKS AT THE LEAST PITCH
for kind, width in (("n", 0.30), ("p", 0.30)):
    for devices in range(1, 5):
        gallery.stack(f"{kind}{devices}", kind=kind, devices=devices, w=width)
for kind, width in (("n", 0.64), ("p", 1.00)):
    for devices in range(1, 5):
        gallery.stack(f"{kind}{devices}_long", kind=kind, devices=devices, w=width, l="0.5")

# INNER COLUMNS WITHOUT CONTACTS
for kind, width in (("n", 0.50), ("p", 0.75)):
    for devices in range(2, 5):
        for length in ("0.13", "0.5"):
            label = "" if length == "0.13" else "_long"
            gallery.stack(f"{kind}{devices}_series{label}", kind=kind, devices=devices, w=width, l=length,
                          contacts="1" + "0" * (devices - 1) + "1")
gallery.stack("n4_alternate", kind="n", devices=4, w=0.74, contacts="1,0,1,0,1")
gallery.stack("p4_alternate", kind="p", devices=4, w=1.12, contacts="1,1,0,1,1")

# PITCHES
for kind in ("n", "p"):
    gallery.stack(f"{kind}3_pitch", kind=kind, devices=3, w=0.50, pitch=0.64)
    gallery.stack(f"{kind}3_mixed", kind=kind, devices=3, w=0.40, l="0.5,0.13,0.26", pitches="0.88,0.51,0.64")
    gallery.stack(f"{kind}3_wide_pitches", kind=kind, devices=3, w=0.30, l="0.5,0.13,0.26",
                  pitches="1.0,0.6,0.8", contacts="1,0,1,1")

# NARROW DEVICES
# Below a contact's width each contacted column gets a contact pad, which needs the wider pitch.
for kind in ("n", "p"):
    gallery.stack(f"{kind}1_narrow", kind=kind, devices=1, w=0.15, pitch=0.57)
    gallery.stack(f"{kind}2_narrow", kind=kind, devices=2, w=0.20, l="0.13,0.5", pitches="0.57,0.94", contacts="1,0,1")

# TRANSMISSION GATES
gallery.gate("t1", w_n=0.30, w_p=0.30)
gallery.gate("t2", w_n=0.50, w_p=0.75, l=0.5)
gallery.gate("t3", w_n=0.74, w_p=1.12, pitch=0.64)
gallery.gate("t4", w_n=0.30, w_p=0.50, l=0.26, pitch=0.80)

# C-ELEMENTS
gallery.celement("ce1", w_n=0.30, w_p=0.60)
gallery.celement("ce2", w_n=0.50, w_p=0.75, l=0.26)
gallery.celement("ce3", w_n=0.74, w_p=1.12)
gallery.celement("ce4", w_n=0.40, w_p=0.60, pitch=0.64)
gallery.celement("ce5", w_n=0.30, w_p=0.60, pitches="0.51,0.82")

# CLOCKED INVERTERS
gallery.clocked_inverter("ci1", inputs=1, w_n=0.30, w_p=0.45)
gallery.clocked_inverter("ci2", inputs=1, w_n=0.64, w_p=1.00, l=0.26)
gallery.clocked_inverter("ci3", inputs=2, w_n=0.40, w_p=0.60)
gallery.clocked_inverter("ci4", inputs=2, w_n=0.74, w_p=1.12)
gallery.clocked_inverter("ci5", inputs=2, w_n=0.50, w_p=0.75, pitches="0.51,0.51,0.82")

# FRAMES
# Small frames come first, so that they take the single devices and gates.
for closed in (False, True):
    for pitch in (0.48, 0.34, 1.92):
        gallery.frame(4, closed=closed, contact_pitch=pitch)
for closed in (False, True):
    for pitch in (0.48, 0.34):
        gallery.frame(1, closed=closed, contact_pitch=pitch)
gallery.frame(12, inner="5,6")
gallery.frame(12, closed=True, inner="5,6")
gallery.frame(12, closed=True, right=False, inner="6")
gallery.frame(12, closed=True, left=False, inner="6")
gallery.frame(12, right=False, inner="1,2,11")
gallery.frame(12, left=False, right=False)
gallery.frame(12, left=False)
for pitch in (0.48, 0.34, 5.76):
    gallery.frame(12, contact_pitch=pitch)
for pitch in (0.48, 0.34, 5.76):
    gallery.frame(12, closed=True, contact_pitch=pitch)
while gallery.waiting:
    if not gallery.frame(12, closed=True):
        raise ValueError(f"{gallery.waiting[0][0]} is wider than a 12-site frame")

if __name__ == "__main__":
    gallery.finish(sys.argv[1])
