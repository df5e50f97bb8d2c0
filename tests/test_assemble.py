import klayout.db as db
import pytest

from exlatch import layers
from exlatch.assemble import Assembly, LayoutError
from exlatch.pcells import draw


def inverter_pair(width_n=0.5, width_p=0.75, sites=10):
    cell = Assembly("pair", sites=sites)
    cell.stack(0.97, n=(width_n, ["Y", "A", "VSS", "B", "Z"]), p=(width_p, ["Y", "A", "VDD", "B", "Z"]))
    return cell


def written(cell, path):
    """Finish the cell into path and return a function giving the merged shapes of a layer."""
    cell.finish(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def test_pair_draws_and_routes(tmp_path):
    cell = inverter_pair()
    cell.route("A", 5, [1])
    cell.route("Y", 7, [0], reach=[2])
    cell.pin("A", 5)
    region = written(cell, tmp_path / "pair.gds")

    assert (region(layers.GATPOLY) & region(layers.ACTIV)).count() == 4
    assert region(layers.METAL2).count() == 2
    signal = [polygon.bbox() for polygon in region(layers.METAL1_PIN).each() if polygon.bbox().height() == 210]
    assert len(signal) == 1 and signal[0].width() >= 770


def test_pitches_follow_the_longest_gate():
    cell = Assembly("lengths", sites=10)
    columns = cell.stack(0.97, n=(0.3, ["X", "G", "Y", "H", "Z"], "0.26,0.13"), p=(0.3, ["X", "G", "Y", "H", "Z"]))
    assert columns == [0.97, 1.61, 2.12]


def test_pitches_follow_the_longest_gate_on_either_side():
    cell = Assembly("lengths", sites=10)
    columns = cell.stack(0.97, n=(0.3, ["X", "G", "Y", "H", "Z"]), p=(0.3, ["X", "G", "Y", "H", "Z"], "0.13,0.26"))
    assert columns == [0.97, 1.48, 2.12]


def test_columns_need_a_quarter_micron():
    apart = Assembly("apart", sites=10)
    apart.stack(0.97, n=(0.3, ["VSS", "A", "Y"]))
    apart.stack(1.73, n=(0.3, ["Z", "B", "VSS"]))
    assert apart.column(3)["x"] == 1.73
    close = Assembly("close", sites=10)
    close.stack(0.97, n=(0.3, ["VSS", "A", "Y"]))
    close.stack(1.725, n=(0.3, ["Z", "B", "VSS"]))
    with pytest.raises(LayoutError, match="overlap"):
        close.column(0)


@pytest.mark.parametrize("gap, clean", [(0.18, True), (0.175, False)])
def test_segment_space_on_both_sides(gap, clean):
    for order in ("left", "right"):
        cell = inverter_pair()
        cell._segment("A", 5, 2.0, 3.0)
        left, right = (3.0 + gap, 4.0) if order == "right" else (1.0, 2.0 - gap)
        if clean:
            cell._segment("B", 5, left, right)
        else:
            with pytest.raises(LayoutError, match="overlap"):
                cell._segment("B", 5, left, right)


def test_segments_need_metal1_space():
    cell = inverter_pair()
    cell.route("A", 5, [1])
    cell.route("B", 5, [3])
    with pytest.raises(LayoutError, match="overlap"):
        cell.route("Z", 5, [4])


def test_split_gate_pads_need_two_tracks():
    cell = Assembly("split", sites=6)
    cell.gate(0.97, 0.3, 0.3, ["X", "N", "Y"], ["X", "P", "Y"])
    cell.route("N", 4, [1])
    with pytest.raises(LayoutError, match="too close"):
        cell.route("P", 5, [1])
    cell.route("P", 6, [1])


@pytest.mark.parametrize("kind, width, track, clean", [
    ("n", 0.54, 3, True), ("n", 0.55, 3, False),
    ("p", 0.48, 15, True), ("p", 0.49, 15, False),
])
def test_gate_contact_keeps_off_activ(kind, width, track, clean):
    # Cnt.e: the gate contact on a track is 0.14 um from the device's Activ at the clean widths, 0.13 um
    # one width step (0.01 um) past them
    cell = Assembly("gate", sites=6)
    cell.stack(0.97, **{kind: (width, ["VSS" if kind == "n" else "VDD", "A", "Y"])})
    if clean:
        cell.route("A", track, [1])
    else:
        with pytest.raises(LayoutError, match="too close"):
            cell.route("A", track, [1])


@pytest.mark.parametrize("kind, width, track, clean", [
    ("n", 0.35, 3, True), ("n", 0.36, 3, False),
    ("p", 0.97, 14, True), ("p", 1.32, 13, False),
])
def test_track_keeps_metal1_space_from_straps(tmp_path, kind, width, track, clean):
    # The NMOS pair sits at 0.18 um and 0.175 um from track 3. Contact rows step the PMOS strap,
    # so its nearest cases are 0.215 um and 0.12 um from their tracks.
    cell = Assembly("strap", sites=6)
    cell.stack(0.97, **{kind: (width, ["Y", "A", "VSS" if kind == "n" else "VDD"])})
    cell.route("Y", track, [0])
    if clean:
        cell.finish(tmp_path / "strap.gds")
    else:
        with pytest.raises(LayoutError, match="crosses the strap"):
            cell.finish(tmp_path / "strap.gds")


def test_one_column_takes_one_metal2_net(tmp_path):
    split = Assembly("split", sites=6)
    split.stack(0.97, n=(0.3, ["X", "A", "VSS"]), p=(0.3, ["Z", "A", "VDD"]))
    split.route("X", 5, [0])
    with pytest.raises(LayoutError, match="only one may take Metal2"):
        split.finish(tmp_path / "split.gds")
    untapped = Assembly("untapped", sites=6)
    untapped.stack(0.97, n=(0.3, ["X", "A", "VSS"]), p=(0.3, ["Z", "A", "VDD"]))
    untapped.route("A", 5, [1])
    untapped.finish(tmp_path / "untapped.gds")


def test_track_must_clear_straps(tmp_path):
    wide = inverter_pair(width_n=0.5)
    wide.route("Y", 3, [0])
    with pytest.raises(LayoutError, match="strap"):
        wide.finish(tmp_path / "wide.gds")
    narrow = inverter_pair(width_n=0.3)
    narrow.route("Y", 3, [0])
    narrow.finish(tmp_path / "narrow.gds")


def test_pin_needs_two_free_metal2_tracks(tmp_path):
    # Metal2 at 0.97 and 1.99 um leaves 0.48, 1.44 and 2.40 um free, no two of them neighbours
    crowded = inverter_pair(sites=6)
    crowded.route("Y", 7, [0])
    crowded.route("Z", 7, [4])
    crowded.route("A", 9, [1])
    crowded.pin("A", 9)
    with pytest.raises(LayoutError, match="no two free"):
        crowded.finish(tmp_path / "crowded.gds")
    roomy = Assembly("roomy", sites=6)
    roomy.stack(1.45, n=(0.5, ["VSS", "A", "Y"]), p=(0.75, ["VDD", "A", "Y"]))
    roomy.route("A", 9, [1])
    roomy.pin("A", 9)
    roomy.finish(tmp_path / "roomy.gds")


def test_taps_need_the_net():
    cell = inverter_pair()
    with pytest.raises(LayoutError, match="carries no"):
        cell.route("B", 6, [1])
    with pytest.raises(LayoutError, match="no column"):
        cell.route("B", 6, [9])
    with pytest.raises(LayoutError, match="no segment"):
        cell.pin("Q", 6)


def test_devices_keep_off_the_side_edges():
    cell = Assembly("edge", sites=4)
    with pytest.raises(LayoutError, match="side edge"):
        cell.stack(0.485, n=(0.3, ["VSS", "A", "Y"]))
    with pytest.raises(LayoutError, match="side edge"):
        cell.stack(0.97, n=(0.3, ["VSS", "A", "Y"]))
    Assembly("edge", sites=5).stack(0.97, n=(0.3, ["VSS", "A", "Y"]))


def test_row_rules():
    with pytest.raises(ValueError):
        draw.parse_lengths("0.12", 1)
    with pytest.raises(ValueError):
        draw.parse_lengths("0.13,0.13", 3)
    with pytest.raises(ValueError):
        draw.contact_rows(0.5, 0.79)
    assert draw.contact_rows(0.5, 0.8) == [0.65]
    assert draw.contact_rows(5.88, 7.0) == [6.1, 6.44, 6.78]
    assert draw.min_pitch(0.13) == 0.51
    assert draw.min_pitch(0.26) == 0.64


def pin_bars(cell, path):
    # the layout must outlive the region drawn from it
    shapes = written(cell, path)
    region = shapes(layers.METAL1_PIN)
    return [(box.left / 1000, box.right / 1000) for box in (polygon.bbox() for polygon in region.each())
            if box.height() == 210]


@pytest.mark.parametrize("output, order, expected", [
    # Metal2 on Y exactly 0.41 um from the nearer pair leaves it free; 0.405 um takes it away
    (1.37, "left", (0.335, 1.105)), (1.365, "left", (1.775, 2.545)),
    (1.51, "right", (1.775, 2.545)), (1.515, "right", (0.335, 1.105)),
])
def test_pin_takes_the_nearest_clear_pair(tmp_path, output, order, expected):
    cell = Assembly("near", sites=6)
    if order == "left":
        cell.stack(output - 0.51, n=(0.3, ["VSS", "A", "Y"]), p=(0.3, ["VDD", "A", "Y"]))
    else:
        cell.stack(output, n=(0.3, ["Y", "A", "VSS"]), p=(0.3, ["Y", "A", "VDD"]))
    cell.route("A", 9, [1])
    cell.pin("A", 9)
    assert pin_bars(cell, tmp_path / "near.gds") == [expected]


def test_pin_passes_over_a_pair_whose_join_meets_another_net(tmp_path):
    cell = Assembly("join", sites=8)
    cell.stack(1.31, n=(0.3, ["VSS", "B", "W", "A", "Y"]), p=(0.3, ["VDD", "B", "VDD", "A", "Y"]))
    cell.route("A", 9, [3])
    cell.route("B", 9, [1])
    cell.pin("A", 9)
    assert pin_bars(cell, tmp_path / "join.gds") == [(2.735, 3.505)]


def test_pin_passes_over_a_pair_on_a_strap(tmp_path):
    cell = Assembly("strap", sites=8)
    cell.stack(0.80, n=(0.5, ["VSS", "G", "VSS"]))
    cell.stack(1.82, n=(0.3, ["VSS", "A", "Y"]), p=(0.3, ["VDD", "A", "Y"]))
    cell.route("A", 3, [4])
    cell.pin("A", 3)
    assert pin_bars(cell, tmp_path / "strap.gds") == [(2.735, 3.505)]


# C-ELEMENTS AND CLOCKED INVERTERS
def series_cell():
    cell = Assembly("series", sites=10)
    cell.celement(0.97, 0.3, 0.6, ["VSS", "A", "MN", "B", "Y"], ["VDD", "A", "MP", "B", "Y"])
    cell.clocked_inverter(2.50, 2, 0.5, 0.75, ["VSS", "C", "KN1", "D", "KN2", "CLK", "Z"],
                          ["VDD", "C", "KP1", "D", "KP2", "CLKB", "Z"])
    return cell


def test_celement_and_clocked_inverter_draw_and_route(tmp_path):
    cell = series_cell()
    for net, track, column in (("A", 5, 1), ("B", 6, 3), ("C", 5, 6), ("D", 6, 8), ("CLK", 4, 10), ("CLKB", 13, 10),
                               ("Y", 8, 4), ("Z", 8, 11)):
        cell.route(net, track, [column])
    region = written(cell, tmp_path / "series.gds")

    assert (region(layers.GATPOLY) & region(layers.ACTIV)).count() == 10
    assert sorted(polygon.bbox().center().x for polygon in region(layers.METAL2).each()) == [1990, 4030]
    contacts = region(layers.CONT)
    for x in (1480, 3010, 3520):
        assert contacts.interacting(db.Region(db.Box(x - 1, 400, x + 1, 7100))).is_empty()


def test_uncontacted_columns_take_no_tap(tmp_path):
    cell = series_cell()
    assert [item[2] for item in cell.columns()][:5] == ["diffusion", "gate", "diffusion", "gate", "diffusion"]
    with pytest.raises(LayoutError, match="no contact on its n side"):
        cell.route("MN", 5, [2])
    with pytest.raises(LayoutError, match="no contact on its p side"):
        cell.route("KP2", 7, [9])

    rail = Assembly("rail", sites=10)
    with pytest.raises(LayoutError, match="uncontacted column at 1.48 um cannot reach VSS"):
        rail.celement(0.97, 0.3, 0.6, ["VSS", "A", "VSS", "B", "Y"], ["VDD", "A", "MP", "B", "Y"])

    shared = Assembly("shared", sites=10)
    shared.celement(0.97, 0.3, 0.6, ["VSS", "A", "M", "B", "Y"], ["VDD", "A", "M", "B", "Y"])
    with pytest.raises(LayoutError, match="holds M on both sides"):
        shared.finish(tmp_path / "shared.gds")


def test_clock_gate_sits_beside_the_output():
    cell = Assembly("clock", sites=10)
    with pytest.raises(LayoutError, match="A on both gates beside its output"):
        cell.clocked_inverter(0.97, 1, 0.3, 0.6, ["VSS", "CLK", "K", "A", "Y"], ["VDD", "CLKB", "K", "A", "Y"])
    columns = cell.clocked_inverter(0.97, 1, 0.3, 0.6, ["VSS", "A", "KN", "CLK", "Y"], ["VDD", "A", "KP", "CLKB", "Y"])
    assert columns == [0.97, 1.48, 1.99]


# STRAPS, STUBS AND BUSES

def hold_stacks(pitch=0.51):
    """Two NMOS stacks of one net meeting across a gap, as the series devices of exl_qnulat_1 do."""
    cell = Assembly("hold", sites=10)
    cell.stack(0.97, n=(1.6, ["VSS", "C", "H"]))
    cell.stack(0.97 + 0.51 + pitch, n=(1.0, ["H", "G", "Y"], "0.26"))
    return cell


@pytest.mark.parametrize("pitch", [0.51, 1.02])
def test_bridge_joins_two_straps(tmp_path, pitch):
    cell = hold_stacks(pitch)
    cell.bridge("H", 2, 3)
    shapes = written(cell, tmp_path / "bridge.gds")
    metal1 = shapes(layers.METAL1).merged()
    middle = db.Point(1480 + round(pitch * 500), 700)
    joined = [polygon.bbox() for polygon in metal1.each() if polygon.inside(middle)]
    assert len(joined) == 1 and joined[0].left <= 1480 - 105 and joined[0].right >= 1480 + pitch * 1000 + 105
    bridge = metal1 & db.Region(db.Box(1480 + 106, 300, 1480 + round(pitch * 1000) - 106, 2500))
    assert bridge.bbox().height() == 210


def test_bridge_refuses(tmp_path):
    cell = hold_stacks()
    with pytest.raises(LayoutError, match="no contacted NMOS K"):
        cell.bridge("K", 2, 3)
    with pytest.raises(LayoutError, match="no contacted NMOS H"):
        cell.bridge("H", 2, 5)
    crowded = Assembly("crowded", sites=10)
    crowded.stack(0.97, n=(1.6, ["H", "C", "VSS", "D", "H"]))
    with pytest.raises(LayoutError, match="device lies between"):
        crowded.bridge("H", 0, 4)


def gate_column(pitch):
    """A C-element whose second input sits pitch / 2 from its output column."""
    cell = Assembly("stub", sites=10)
    cell.celement(0.97, 0.3, 0.6, ["VSS", "A", "I", "B", "Y"], ["VDD", "A", "J", "B", "Y"], pitches=(0.51, pitch))
    cell.route("Y", 7, [4])
    return cell


@pytest.mark.parametrize("pitch, clean", [(0.82, True), (0.81, False)])
def test_stub_keeps_metal2_space_from_an_output_column(tmp_path, pitch, clean):
    cell = gate_column(pitch)
    cell.drop("B", 3, 12, track=4)
    cell.route("B", 10, [], to=[4.2])
    cell.lift("B", 10, 4.2, 12)
    if clean:
        shapes = written(cell, tmp_path / "stub.gds")
        assert shapes(layers.METAL2).space_check(210).is_empty()
    else:
        with pytest.raises(LayoutError, match="Metal2 of .* too close"):
            cell.finish(tmp_path / "stub.gds")


def two_buses(bus_y):
    """A's gate and Y's output column each dropped to a bus and lifted again at the right."""
    cell = gate_column(0.82)
    cell.drop("A", 1, 12, track=4)
    cell.route("A", 10, [], to=[4.2])
    cell.lift("A", 10, 4.2, 12)
    cell.drop("Y", 4, bus_y)
    cell.route("Y", 7, [], to=[3.6])
    cell.lift("Y", 7, 3.6, bus_y)
    return cell


def test_drops_reach_their_bus(tmp_path):
    shapes = written(two_buses(14), tmp_path / "drops.gds")
    metal3 = [polygon.bbox() for polygon in shapes(layers.METAL3).each()]
    assert sorted((box.bottom, box.top, box.left, box.right) for box in metal3) == [
        (4940, 5140, 1225 - 145, 4200 + 145), (5780, 5980, 2300 - 145, 3600 + 145)]
    assert shapes(layers.VIA2).count() == 4


def test_bus_takes_one_net_a_track(tmp_path):
    with pytest.raises(LayoutError, match="overlap on Metal3 track 12"):
        two_buses(12).finish(tmp_path / "bus.gds")


def test_short_bus_fails_the_area_rule(tmp_path):
    cell = gate_column(0.82)
    cell.drop("B", 3, 12, track=4)
    with pytest.raises(LayoutError, match="too short for M3.d"):
        cell.finish(tmp_path / "short.gds")


def test_lift_and_jog_need_the_net_on_their_tracks():
    cell = gate_column(0.82)
    with pytest.raises(LayoutError, match="no Metal1 on track 7 at 3.0 um for a via"):
        cell.lift("Y", 7, 3.0, 12)
    cell.route("Y", 9, [4], to=[3.0])
    with pytest.raises(LayoutError, match="no Metal1 on track 8"):
        cell.jog("Y", 2.3, 7, 8)
    cell.jog("Y", 2.3, 7, 9)
    with pytest.raises(LayoutError, match="not inside the row"):
        cell.lift("Y", 7, 2.3, 18)


def test_gate_drop_needs_a_pad_track():
    cell = gate_column(0.82)
    with pytest.raises(LayoutError, match="needs a pad track"):
        cell.drop("A", 1, 12)
    with pytest.raises(LayoutError, match="carries no Z"):
        cell.drop("Z", 1, 12, track=4)


# GUARD STRIPES INSIDE A CELL

def test_psd_stops_at_inner_stripes(tmp_path):
    cell = Assembly("stripes", sites=12, inner_stripes=[6])
    cell.stack(0.97, p=(0.5, ["VDD", "A", "Y"]))
    cell.stack(2.88 + 0.49, p=(0.5, ["Y", "B", "VDD"]))
    shapes = written(cell, tmp_path / "stripes.gds")
    psd = shapes(layers.PSD)
    stripe_n = db.Box(2880 - 130, 4020, 2880 + 130, 7560)
    assert (psd & db.Region(stripe_n)).is_empty()
    assert psd.merged().count() >= 2


@pytest.mark.parametrize("x, clean", [(2.88 + 0.49, True), (2.88 + 0.485, False), (2.88 - 0.49 - 0.51, True),
                                      (2.88 - 0.485 - 0.51, False)])
def test_devices_keep_off_inner_stripes(x, clean):
    cell = Assembly("stripes", sites=12, inner_stripes=[6])
    if clean:
        cell.stack(x, n=(0.3, ["VSS", "A", "Y"]))
    else:
        with pytest.raises(LayoutError, match="guard stripe"):
            cell.stack(x, n=(0.3, ["VSS", "A", "Y"]))


# PLACEMENT OPTIONS

def test_given_pitches_place_the_columns():
    cell = Assembly("pitches", sites=14)
    assert cell.stack(0.97, p=(0.3, ["A", "B", "C", "D", "E"]), pitches=[0.64, 0.51]) == [0.97, 1.61, 2.12]
    with pytest.raises(LayoutError, match="1 pitches for the 2 gates"):
        cell.stack(3.5, p=(0.3, ["A", "B", "C", "D", "E"]), pitches=[0.64])
    assert cell.celement(4.5, 0.3, 0.6, ["VSS", "A", "I", "B", "Y"], ["VDD", "A", "J", "B", "Y"],
                         pitches=(0.51, 0.82)) == [4.5, 5.01, 5.83]


@pytest.mark.parametrize("mirrored", [False, True])
def test_clocked_inverter_clock_beside_its_output(mirrored):
    nets_n = ["VSS", "A", "I", "K", "Y"]
    nets_p = ["VDD", "A", "J", "K", "Y"]
    if mirrored:
        nets_n, nets_p = nets_n[::-1], nets_p[::-1]
    cell = Assembly("clocked", sites=10)
    with pytest.raises(LayoutError, match="K on both gates beside its output"):
        cell.clocked_inverter(0.97, 1, 0.3, 0.3, nets_n, nets_p)
    good_n, good_p = list(nets_n), list(nets_p)
    index = 1 if mirrored else 3
    good_p[index] = "KB"
    Assembly("clocked", sites=10).clocked_inverter(0.97, 1, 0.3, 0.3, good_n, good_p)


def test_narrow_device_takes_contact_pads(tmp_path):
    cell = Assembly("narrow", sites=8)
    cell.stack(0.97, n=(0.3, ["VSS", "A", "Y"], "0.5"), p=(0.2, ["VDD", "A", "Y"]), pitches=[0.88])
    cell.route("A", 8, [1])
    shapes = written(cell, tmp_path / "narrow.gds")
    upper = shapes(layers.ACTIV) & db.Region(db.Box(700, 4000, 2200, 7100))
    # a 0.20 um strip at the top of the band, widened to 0.30 um under each contacted column only
    assert (upper & db.Region(db.Box(1120, 6700, 1700, 6800))).is_empty()
    for column in (970, 1850):
        assert (upper & db.Region(db.Box(column - 150, 6700, column + 150, 7000))).area() == 300 * 300
    assert (upper & db.Region(db.Box(1120, 6800, 1700, 7000))).area() == 580 * 200


@pytest.mark.parametrize("other, clean", [
    (("B", 1.41, 0.0, 1.0), True), (("B", 1.405, 0.0, 1.0), False),
    (("B", 1.3, 1.21, 2.0), True), (("B", 1.3, 1.205, 2.0), False),
    (("A", 1.0, 1.0, 2.0), True), (("A", 1.0, 1.1, 2.0), False), (("B", 1.0, 1.21, 2.0), True),
    (("B", 1.0, 1.0, 2.0), False),
])
def test_metal2_columns_keep_their_space(other, clean):
    for first in (True, False):
        cell = Assembly("metal2", sites=6)
        shapes = [("A", 1.0, 0.0, 1.0), other]
        cell.metal2 = shapes if first else shapes[::-1]
        if clean:
            cell._check_metal2()
        else:
            with pytest.raises(LayoutError, match="too close"):
                cell._check_metal2()
