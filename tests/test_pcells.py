import klayout.db as db
import pytest

from exlatch import layers, template
from exlatch.assemble import Assembly, LayoutError
from exlatch.pcells import LIBRARY_NAME, register, validate

register()

REFUSED = [
    ("Stack", {"w": 0.29}, "too narrow"),
    ("Stack", {"w": 0.14, "pitch": 0.57}, "below the 0.15 um Activ width"),
    ("Stack", {"w": 0.20, "pitch": 0.56}, "pitch of at least 0.57"),
    ("Stack", {"devices": 2, "w": 0.20, "l": "0.13,0.5", "pitches": "0.57,0.93"}, "pitch of at least"),
    ("Stack", {"w": 1.81}, "above the 1.80"),
    ("Stack", {"kind": "p", "w": 2.31}, "above the 2.30"),
    ("Stack", {"w": 0.305}, "multiple of 0.01"),
    ("Stack", {"kind": "x"}, "neither n nor p"),
    ("Stack", {"devices": 0}, "at least one device"),
    ("Stack", {"l": "0.12"}, "below 0.13"),
    ("Stack", {"l": "0.135"}, "multiple of 0.01"),
    ("Stack", {"devices": 2, "l": "0.13,0.13,0.13"}, "3 lengths"),
    ("Stack", {"l": "short"}, "not a number"),
    ("Stack", {"pitch": 0.50}, "below the least contacted pitch of 0.51"),
    ("Stack", {"l": "0.5", "pitch": 0.87}, "below the least contacted pitch of 0.88"),
    ("Stack", {"pitch": -1.0}, "below the least"),
    ("Stack", {"pitch": 0.515}, "multiple of 0.01"),
    ("Stack", {"devices": 2, "l": "0.13,0.5", "pitches": "0.88,0.51"}, "below the least contacted pitch of 0.88"),
    ("Stack", {"devices": 2, "pitches": "0.51"}, "1 pitches"),
    ("Stack", {"devices": 2, "contacts": "0,1,1"}, "end columns"),
    ("Stack", {"devices": 2, "contacts": "1,1,0"}, "end columns"),
    ("Stack", {"devices": 2, "contacts": "1,2,1"}, "only 1 and 0"),
    ("Stack", {"devices": 2, "contacts": "11"}, "2 contact flags"),
    ("TransmissionGate", {"w_p": 0.2}, "too narrow"),
    ("TransmissionGate", {"w_n": 1.9}, "above the 1.80"),
    ("TransmissionGate", {"pitch": 0.5}, "below the least"),
    ("CElement", {"w_n": 0.29}, "too narrow"),
    ("CElement", {"w_p": 0.29}, "too narrow"),
    ("CElement", {"w_n": 1.81}, "above the 1.80"),
    ("CElement", {"w_p": 2.31}, "above the 2.30"),
    ("CElement", {"pitch": 0.50}, "below the least contacted pitch of 0.51"),
    ("CElement", {"l": 0.26, "pitch": 0.63}, "below the least contacted pitch of 0.64"),
    ("CElement", {"l": 0.12}, "below 0.13"),
    ("CElement", {"l": 0.135}, "multiple of 0.01"),
    ("CElement", {"pitches": "0.51,0.50"}, "below the least contacted pitch of 0.51"),
    ("CElement", {"pitches": "0.82"}, "1 pitches given for 2 gates"),
    ("ClockedInverter", {"inputs": 2, "pitches": "0.51,0.82"}, "2 pitches given for 3 gates"),
    ("ClockedInverter", {"inputs": 0}, "1 or 2 data inputs, not 0"),
    ("ClockedInverter", {"inputs": 3}, "1 or 2 data inputs, not 3"),
    ("ClockedInverter", {"w_n": 0.29}, "too narrow"),
    ("ClockedInverter", {"inputs": 2, "w_p": 0.29}, "too narrow"),
    ("ClockedInverter", {"inputs": 2, "w_n": 1.81}, "above the 1.80"),
    ("ClockedInverter", {"w_p": 2.31}, "above the 2.30"),
    ("ClockedInverter", {"inputs": 2, "pitch": 0.50}, "below the least contacted pitch of 0.51"),
    ("ClockedInverter", {"l": 0.26, "pitch": 0.63}, "below the least contacted pitch of 0.64"),
    ("ClockedInverter", {"inputs": 2, "l": 0.265}, "multiple of 0.01"),
    ("GuardRingFrame", {"columns": 0}, "at least one site"),
    ("GuardRingFrame", {"contact_pitch": 0.0}, "below 0.34"),
    ("GuardRingFrame", {"contact_pitch": 0.33}, "below 0.34"),
    ("GuardRingFrame", {"contact_pitch": 0.49}, "wider than the 0.48"),
    ("GuardRingFrame", {"columns": 4, "contact_pitch": 1.93}, "wider than the 1.92"),
    ("GuardRingFrame", {"columns": 4, "contact_pitch": 0.345}, "multiple of 0.01"),
    ("GuardRingFrame", {"closed": True, "left": False, "right": False}, "two stripes"),
    ("GuardRingFrame", {"columns": 4, "closed": True, "right": False}, "two stripes"),
    ("GuardRingFrame", {"columns": 4, "closed": True, "left": False, "right": False, "inner": "2"}, "two stripes"),
    ("GuardRingFrame", {"columns": 4, "inner": "4"}, "not inside 1 to 3"),
    ("GuardRingFrame", {"columns": 4, "inner": "0"}, "not inside"),
    ("GuardRingFrame", {"columns": 4, "inner": "2,2"}, "repeat"),
    ("GuardRingFrame", {"columns": 4, "inner": "two"}, "whole numbers"),
]

# the next step inside each limit above
ACCEPTED = [
    ("Stack", {"w": 0.30}),
    ("Stack", {"w": 0.15, "pitch": 0.57}),
    ("Stack", {"kind": "p", "devices": 2, "w": 0.20, "l": "0.13,0.5", "pitches": "0.57,0.94"}),
    ("Stack", {"w": 1.80}),
    ("Stack", {"kind": "p", "w": 2.30}),
    ("Stack", {"pitch": 0.51}),
    ("Stack", {"l": "0.5", "pitch": 0.88}),
    ("Stack", {"devices": 2, "l": "0.13,0.5", "pitches": "0.51,0.88"}),
    ("Stack", {"devices": 2, "contacts": "1,0,1"}),
    ("TransmissionGate", {"w_n": 1.8, "w_p": 2.3, "pitch": 0.51}),
    ("CElement", {"w_n": 0.30, "w_p": 0.30}),
    ("CElement", {"w_n": 1.80, "w_p": 2.30}),
    ("CElement", {"pitch": 0.51}),
    ("CElement", {"l": 0.26, "pitch": 0.64}),
    ("CElement", {"l": 0.13}),
    ("CElement", {"pitches": "0.51,0.82"}),
    ("ClockedInverter", {"inputs": 2, "pitches": "0.51,0.51,0.82"}),
    ("CElement", {"l": 0.14}),
    ("ClockedInverter", {"inputs": 1}),
    ("ClockedInverter", {"inputs": 2}),
    ("ClockedInverter", {"inputs": 2, "w_n": 0.30, "w_p": 0.30}),
    ("ClockedInverter", {"inputs": 2, "w_n": 1.80, "w_p": 2.30}),
    ("ClockedInverter", {"inputs": 2, "pitch": 0.51}),
    ("ClockedInverter", {"l": 0.26, "pitch": 0.64}),
    ("ClockedInverter", {"inputs": 2, "l": 0.27}),
    ("GuardRingFrame", {"contact_pitch": 0.34}),
    ("GuardRingFrame", {"contact_pitch": 0.48}),
    ("GuardRingFrame", {"columns": 4, "contact_pitch": 1.92}),
    ("GuardRingFrame", {"closed": True}),
    ("GuardRingFrame", {"columns": 4, "closed": True, "left": False, "right": False, "inner": "1,3"}),
    ("GuardRingFrame", {"columns": 4, "inner": "1,3"}),
]


def produce(pcell, parameters):
    layout = db.Layout()
    layout.dbu = layers.DBU
    cell = layout.create_cell(pcell, LIBRARY_NAME, parameters)
    return layout, cell


def shapes(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def um(value):
    return int(round(value * 1000))


# REFUSED PARAMETERS
@pytest.mark.parametrize("pcell, parameters, message", REFUSED)
def test_refused_parameters_raise(pcell, parameters, message):
    with pytest.raises(ValueError, match=message):
        validate(pcell, parameters)


@pytest.mark.parametrize("pcell, parameters, message", REFUSED)
def test_refused_parameters_draw_nothing(pcell, parameters, message):
    # KLayout keeps its own error marker on a layer of its own, which layer_indexes leaves out
    layout, cell = produce(pcell, parameters)
    assert shapes(layout, cell) == 0


@pytest.mark.parametrize("pcell", ["Stack", "TransmissionGate"])
def test_gate_contact_is_gone(pcell):
    # create_cell drops names it does not know, so only validate can refuse them
    with pytest.raises(ValueError, match="no parameter gate_contact"):
        validate(pcell, {"gate_contact": "channel"})


@pytest.mark.parametrize("pcell, parameters", ACCEPTED)
def test_next_step_inside_each_limit_draws(pcell, parameters):
    validate(pcell, parameters)
    layout, cell = produce(pcell, parameters)
    assert shapes(layout, cell) > 0


def test_assembly_raises_before_the_cell_is_made():
    cell = Assembly("refused", sites=6)
    before = cell.layout.cells()
    with pytest.raises(LayoutError, match="refused: Stack .*too narrow"):
        cell.place("Stack", 0.97, w=0.2)
    with pytest.raises(LayoutError, match="no parameter gate_contact"):
        cell.place("TransmissionGate", 0.97, gate_contact="channel")
    assert cell.layout.cells() == before


# STACKS
STACKS = [
    {"kind": kind, "devices": devices, "w": width, "l": length}
    for kind in ("n", "p") for devices in (1, 2, 3, 4) for width in (0.30, 0.75) for length in ("0.13", "0.5")
] + [
    {"kind": "n", "devices": 3, "w": 0.5, "contacts": "1,0,0,1"},
    {"kind": "p", "devices": 4, "w": 1.12, "contacts": "1,0,1,0,1"},
    {"kind": "n", "devices": 3, "w": 0.4, "l": "0.5,0.13,0.26", "pitches": "0.88,0.51,0.64"},
    {"kind": "p", "devices": 2, "w": 0.3, "pitch": 0.64},
]


@pytest.mark.parametrize("parameters", STACKS)
def test_stack_draws_its_devices_and_separate_straps(parameters):
    plan = validate("Stack", parameters)
    layout, cell = produce("Stack", parameters)
    activ = region(layout, cell, layers.ACTIV)
    gates = (region(layout, cell, layers.GATPOLY) & activ).merged()
    metal = region(layout, cell, layers.METAL1)
    contacts = region(layout, cell, layers.CONT)

    # one gate per device, each as long and as wide as asked
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda item: item.left)
    assert [item.width() for item in boxes] == [um(length) for length in plan.lengths]
    assert all(item.height() == um(parameters["w"]) for item in boxes)

    # one strap for each contacted column and none elsewhere, so no two terminals share Metal1
    contacted = [um(x) for x, flag in zip(plan.columns, plan.contacts) if flag]
    assert sorted(polygon.bbox().center().x for polygon in metal.each()) == contacted
    assert metal.space_check(um(layers.M1_SPACE)).is_empty()
    assert sorted({polygon.bbox().center().x for polygon in contacts.each()}) == contacted
    assert (contacts - activ).is_empty()
    assert contacts.separation_check(region(layout, cell, layers.GATPOLY), um(layers.CNT_SPACE_GATE)).is_empty()


def test_transmission_gate_shares_its_columns():
    layout, cell = produce("TransmissionGate", {"w_n": 0.5, "w_p": 0.75, "l": 0.26})
    gates = (region(layout, cell, layers.GATPOLY) & region(layout, cell, layers.ACTIV)).merged()
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda item: item.bottom)
    assert [(item.left, item.right, item.height()) for item in boxes] == [(190, 450, 500), (190, 450, 750)]
    assert region(layout, cell, layers.METAL1).count() == 4


def assert_on_grid(layout, cell):
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


@pytest.mark.parametrize("parameters", [{"w": 0.75}, {"w": 0.4, "devices": 2, "l": "0.26,0.5"},
                                        {"kind": "p", "w": 1.12, "pitch": 0.73}])
def test_stack_stays_on_the_grid(parameters):
    assert_on_grid(*produce("Stack", parameters))


# C-ELEMENTS AND CLOCKED INVERTERS
# Gates per row are counted here from the PCell and its inputs, not from the plan.
SERIES = [
    ("CElement", {"w_n": 0.30, "w_p": 0.60}, 2),
    ("CElement", {"w_n": 0.50, "w_p": 0.75, "l": 0.26}, 2),
    ("CElement", {"w_n": 0.74, "w_p": 1.12, "pitch": 0.64}, 2),
    ("CElement", {"w_n": 1.80, "w_p": 2.30, "l": 0.5}, 2),
    ("ClockedInverter", {"inputs": 1, "w_n": 0.30, "w_p": 0.45}, 2),
    ("ClockedInverter", {"inputs": 1, "w_n": 0.64, "w_p": 1.00, "l": 0.26}, 2),
    ("ClockedInverter", {"inputs": 2, "w_n": 0.40, "w_p": 0.60}, 3),
    ("ClockedInverter", {"inputs": 2, "w_n": 0.75, "w_p": 1.13, "l": 0.27, "pitch": 0.73}, 3),
]


@pytest.mark.parametrize("pcell, parameters, gates", SERIES)
def test_series_rows_share_their_gates_and_contact_only_the_ends(pcell, parameters, gates):
    layout, cell = produce(pcell, parameters)
    activ = region(layout, cell, layers.ACTIV)
    poly = region(layout, cell, layers.GATPOLY)
    channels = (poly & activ).merged()
    split = um(template.NWELL_BOTTOM)
    length = um(parameters.get("l", 0.13))

    # one gate of the asked size per device in each row, NMOS over PMOS
    rows = {}
    for kind, width in (("n", parameters["w_n"]), ("p", parameters["w_p"])):
        boxes = sorted((polygon.bbox() for polygon in channels.each()
                        if (polygon.bbox().center().y < split) == (kind == "n")), key=lambda item: item.left)
        assert len(boxes) == gates
        assert all(item.width() == length and item.height() == um(width) for item in boxes)
        rows[kind] = boxes
    assert [(item.left, item.right) for item in rows["n"]] == [(item.left, item.right) for item in rows["p"]]

    # a strap on each end column and no contact between the outer gates
    first, last = rows["n"][0].left, rows["n"][-1].right
    straps = sorted(polygon.bbox().center().x for polygon in region(layout, cell, layers.METAL1).each())
    assert len(straps) == 4
    assert straps[0] == straps[1] < first and last < straps[2] == straps[3]
    contacts = region(layout, cell, layers.CONT)
    assert contacts.interacting(db.Region(db.Box(first, 0, last, um(template.ROW_HEIGHT)))).is_empty()
    assert (contacts - activ).is_empty()
    assert contacts.separation_check(poly, um(layers.CNT_SPACE_GATE)).is_empty()
    assert_on_grid(layout, cell)


@pytest.mark.parametrize("pcell, parameters, gates", SERIES)
def test_series_plan_agrees_with_the_drawing(pcell, parameters, gates):
    for plan, kind in zip(validate(pcell, parameters), ("n", "p")):
        assert plan.kind == kind
        assert len(plan.lengths) == gates
        assert plan.contacts == [True] + [False] * (gates - 1) + [True]


def test_device_bands_keep_clear_of_the_well_and_a_closed_ring():
    # NW.d and NW.c against the NWell edge
    assert template.NWELL_BOTTOM - template.NMOS_TOP >= layers.NW_SPACE_NACTIV - 1e-9
    assert template.PMOS_BOTTOM - template.NWELL_BOTTOM >= layers.NW_ENCLOSE_PACTIV - 1e-9
    # Act.b and pSD.j against the closed ring's p+ bar
    p_bar = template.P_STRIPE_TOP - 2 * template.STRIPE_HALF
    assert p_bar - template.NMOS_TOP >= layers.ACT_SPACE - 1e-9
    assert p_bar - 0.03 - template.NMOS_TOP >= layers.PSD_SPACE_NGATE - 1e-9
    # pSD.d1 between the PMOS pSD and the closed ring's n+ bar
    n_bar = template.N_STRIPE_BOTTOM + 2 * template.STRIPE_HALF
    assert template.PMOS_BOTTOM - layers.PSD_ENCLOSE_PGATE - n_bar >= layers.PSD_SPACE_NACTIV_NWELL - 1e-9


# FRAMES
FRAMES = [
    {"columns": columns, "closed": closed, "contact_pitch": pitch}
    for columns in (1, 4, 12) for closed in (False, True)
    for pitch in (0.34, 0.48, round(columns * template.SITE_WIDTH, 2))
] + [
    {"columns": 12, "inner": "5,6"},
    {"columns": 12, "closed": True, "left": False, "inner": "6"},
    {"columns": 12, "left": False, "right": False},
]


@pytest.mark.parametrize("parameters", FRAMES)
def test_frame_ties_both_rails(parameters):
    layout, cell = produce("GuardRingFrame", parameters)
    width = um(parameters["columns"] * template.SITE_WIDTH)
    contacts = region(layout, cell, layers.CONT)
    rails = region(layout, cell, layers.METAL1)
    count = int(width / um(parameters["contact_pitch"] if "contact_pitch" in parameters else 0.48))
    assert count >= 1
    for y in (0, um(template.ROW_HEIGHT)):
        row = [polygon.bbox() for polygon in contacts.each() if polygon.bbox().center().y == y]
        assert len(row) == count
        # half of Cnt.b from each side edge, so abutted frames keep it too
        assert min(item.left for item in row) >= um(layers.CNT_SPACE) / 2
        assert max(item.right for item in row) <= width - um(layers.CNT_SPACE) / 2
    assert (contacts - rails).is_empty()
    assert contacts.space_check(um(layers.CNT_SPACE)).is_empty()


@pytest.mark.parametrize("parameters", [item for item in FRAMES if item.get("closed")])
def test_closed_frame_bars_reach_the_taps(parameters):
    layout, cell = produce("GuardRingFrame", parameters)
    stripes = validate("GuardRingFrame", parameters).stripes
    contacts = region(layout, cell, layers.CONT)
    activ = region(layout, cell, layers.ACTIV)

    # a p+ and an n+ piece, each holding tap contacts, and no third piece that floats
    assert activ.count() == 2
    assert all(not (db.Region(polygon) & contacts).is_empty() for polygon in activ.each())

    # both bars span the stripes
    x = um((stripes[0] + stripes[-1]) / 2 * template.SITE_WIDTH)
    for y in (template.P_STRIPE_TOP - template.STRIPE_HALF, template.N_STRIPE_BOTTOM + template.STRIPE_HALF):
        assert activ.interacting(db.Region(db.Box(x, um(y), x + 1, um(y) + 1))).count() == 1


@pytest.mark.parametrize("width", [0.15, 0.20, 0.29])
def test_psd_encloses_the_contact_pads_of_a_narrow_pmos(width):
    layout, cell = produce("Stack", {"kind": "p", "devices": 1, "w": width, "pitch": 0.57})
    activ = region(layout, cell, layers.ACTIV)
    psd = region(layout, cell, layers.PSD)
    pads = activ & db.Region(db.Box(um(-0.15), um(template.PMOS_TOP - 0.30), um(0.15), um(template.PMOS_TOP)))
    assert pads.area() == um(0.30) * um(0.30)
    assert (activ.sized(um(layers.PSD_ENCLOSE_PACTIV_NWELL)) - psd).is_empty()
