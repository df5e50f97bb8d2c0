import sys

import klayout.db as db

CELL = "lef_case"
WIDTH = 1.92
HEIGHT = 7.56

A_BAR = (0.58, 2.415, 1.35, 2.625)   # 0.77 x 0.21, on track 6
A_STUB = (0.90, 1.00, 1.06, 2.415)   # plain Metal1 from the bar down to the gates
N0_WIRE = (0.30, 3.20, 0.46, 4.40)
M2_WIRE = [(1.44, 3.00, 1.64, 4.50), (1.44, 4.30, 1.84, 4.50)]
VIA = (1.445, 3.005, 1.635, 3.195)
INNER_M1 = (0.0, 0.0, 0.16, 0.60)    # drawn in a subcell, placed at (1.50, 5.00)
M2_DIAGONAL = [(0.20, 5.00), (0.20, 5.60), (0.40, 5.60), (0.80, 5.20), (0.80, 5.00)]

# NET CASE: pin A reaches Metal1 away from its bar through poly, Metal2 and diffusion
NET_CELL = "lef_nets"
A_STUB_LOW = (0.90, 0.75, 1.06, 2.415)
A_BAR_CONT = (0.70, 2.44, 0.86, 2.60)
A_POLY = (0.62, 2.37, 0.88, 4.95)
A_POLY_CONT = (0.70, 4.70, 0.86, 4.86)
A_POLY_M1 = (0.60, 4.65, 0.96, 4.91)
A_BAR_VIA = (1.13, 2.425, 1.32, 2.615)
A_M2 = (1.125, 2.42, 1.325, 3.65)
A_M2_VIA = (1.13, 3.42, 1.32, 3.61)
A_VIA_M1 = (1.10, 3.37, 1.60, 3.66)
ACTIV = (0.20, 0.60, 1.85, 1.10)
GATE_POLY = (1.25, 0.40, 1.38, 1.30)   # cuts ACTIV into A's side and B's side
A_STUB_CONT = (0.90, 0.77, 1.06, 0.93)
A_DIFF_CONT = (0.30, 0.77, 0.46, 0.93)
A_DIFF_M1 = (0.25, 0.72, 0.51, 1.40)
B_CONT = (1.55, 0.77, 1.71, 0.93)
B_M1 = (1.50, 0.72, 1.76, 1.40)
RAIL_STUB = (1.50, 0.22, 1.76, 0.50)
N0_NET_WIRE = (0.25, 5.50, 0.41, 6.50)
RAIL_SHORT = (0.25, 0.22, 0.51, 0.72)  # joins A_DIFF_M1 to VSS

DBU = 0.001


def box(coordinates):
    left, bottom, right, top = (round(value / DBU) for value in coordinates)
    return db.Box(left, bottom, right, top)


def label(shapes, name, x, y):
    shapes.insert(db.Text(name, db.Trans(db.Point(round(x / DBU), round(y / DBU)))))


def draw(path, width=WIDTH, height=HEIGHT, boundary=True, a_pin=True, a_label=True, diagonal=False):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(CELL)
    metal1 = layout.layer(8, 0)
    metal1_pin = layout.layer(8, 2)
    metal1_text = layout.layer(8, 25)
    metal2 = layout.layer(10, 0)
    via1 = layout.layer(19, 0)

    if boundary:
        top.shapes(layout.layer(189, 4)).insert(box((0, 0, width, height)))

    # rails
    for name, bottom in (("VSS", -0.22), ("VDD", height - 0.22)):
        rail = box((0, bottom, width, bottom + 0.44))
        top.shapes(metal1).insert(rail)
        top.shapes(metal1_pin).insert(rail)
        label(top.shapes(metal1_text), name, width / 2, bottom + 0.22)

    # signal pin A
    top.shapes(metal1).insert(box(A_BAR))
    top.shapes(metal1).insert(box(A_STUB))
    if a_pin:
        top.shapes(metal1_pin).insert(box(A_BAR))
    if a_label:
        label(top.shapes(metal1_text), "A", (A_BAR[0] + A_BAR[2]) / 2, (A_BAR[1] + A_BAR[3]) / 2)

    # storage node n0, labelled but not a pin
    top.shapes(metal1).insert(box(N0_WIRE))
    label(top.shapes(metal1_text), "n0", (N0_WIRE[0] + N0_WIRE[2]) / 2, (N0_WIRE[1] + N0_WIRE[3]) / 2)

    # inner wiring
    for wire in M2_WIRE:
        top.shapes(metal2).insert(box(wire))
    top.shapes(via1).insert(box(VIA))
    if diagonal:
        points = [db.Point(round(x / DBU), round(y / DBU)) for x, y in M2_DIAGONAL]
        top.shapes(metal2).insert(db.Polygon(points))
    inner = layout.create_cell("lef_case_inner")
    inner.shapes(metal1).insert(box(INNER_M1))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Point(1500, 5000))))

    layout.write(path)
    return path


def draw_nets(path, b_pin=False, to_rail=False):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(NET_CELL)
    metal1 = top.shapes(layout.layer(8, 0))
    metal1_pin = top.shapes(layout.layer(8, 2))
    metal1_text = top.shapes(layout.layer(8, 25))
    top.shapes(layout.layer(189, 4)).insert(box((0, 0, WIDTH, HEIGHT)))

    # rails and a stub on VSS
    for name, bottom in (("VSS", -0.22), ("VDD", HEIGHT - 0.22)):
        rail = box((0, bottom, WIDTH, bottom + 0.44))
        metal1.insert(rail)
        metal1_pin.insert(rail)
        label(metal1_text, name, WIDTH / 2, bottom + 0.22)
    metal1.insert(box(RAIL_STUB))

    # pin A and its net
    metal1_pin.insert(box(A_BAR))
    label(metal1_text, "A", (A_BAR[0] + A_BAR[2]) / 2, (A_BAR[1] + A_BAR[3]) / 2)
    for shape in (A_BAR, A_STUB_LOW, A_POLY_M1, A_VIA_M1, A_DIFF_M1, B_M1, N0_NET_WIRE):
        metal1.insert(box(shape))
    for shape in (A_BAR_CONT, A_POLY_CONT, A_STUB_CONT, A_DIFF_CONT, B_CONT):
        top.shapes(layout.layer(6, 0)).insert(box(shape))
    for shape in (A_POLY, GATE_POLY):
        top.shapes(layout.layer(5, 0)).insert(box(shape))
    for shape in (A_BAR_VIA, A_M2_VIA):
        top.shapes(layout.layer(19, 0)).insert(box(shape))
    top.shapes(layout.layer(10, 0)).insert(box(A_M2))
    top.shapes(layout.layer(1, 0)).insert(box(ACTIV))

    label(metal1_text, "n0", (N0_NET_WIRE[0] + N0_NET_WIRE[2]) / 2, (N0_NET_WIRE[1] + N0_NET_WIRE[3]) / 2)
    if to_rail:
        metal1.insert(box(RAIL_SHORT))
    if b_pin:
        metal1_pin.insert(box(A_DIFF_M1))
        label(metal1_text, "B", (A_DIFF_M1[0] + A_DIFF_M1[2]) / 2, (A_DIFF_M1[1] + A_DIFF_M1[3]) / 2)

    layout.write(path)
    return path


if __name__ == "__main__":
    draw(sys.argv[1])
