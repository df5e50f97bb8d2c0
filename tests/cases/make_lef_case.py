"""Draws the small cell that the LEF generator tests read."""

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


if __name__ == "__main__":
    draw(sys.argv[1])
