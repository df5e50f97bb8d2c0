import klayout.db as db
import pytest

from exlatch import layers as L
from exlatch.assemble import Assembly, LayoutError
from exlatch.pcells import draw


def inverter_pair(width_n=0.5, width_p=0.75):
    cell = Assembly("pair", sites=10)
    cell.row("n", 2, width_n, ["Y", "A", "VSS", "B", "Z"])
    cell.row("p", 2, width_p, ["Y", "A", "VDD", "B", "Z"])
    return cell


def test_pair_draws_and_routes(tmp_path):
    cell = inverter_pair()
    cell.route("A", 5, [3], reach=[5])
    cell.route("Y", 7, [2], reach=[1])
    cell.pin("A", 5, 3, 5)
    cell.finish(tmp_path / "pair.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    assert (region(L.GATPOLY) & region(L.ACTIV)).count() == 4
    assert region(L.METAL2).count() == 2


def test_segments_may_touch_adjacent_columns_but_not_share_one():
    cell = inverter_pair()
    cell.route("A", 5, [3], reach=[2])
    cell.route("B", 5, [5], reach=[4])
    with pytest.raises(LayoutError, match="overlap"):
        cell.route("Z", 5, [6], reach=[5])


def test_split_gate_pads_need_two_tracks():
    cell = Assembly("split", sites=6)
    cell.gate(2, 0.3, 0.3, ["X", "N", "Y"], ["X", "P", "Y"])
    cell.route("N", 4, [3])
    with pytest.raises(LayoutError, match="too close"):
        cell.route("P", 5, [3])
    cell.route("P", 6, [3])


def test_track_must_clear_straps(tmp_path):
    wide = inverter_pair(width_n=0.5)
    wide.route("Y", 3, [2])
    with pytest.raises(LayoutError, match="strap"):
        wide.finish(tmp_path / "wide.gds")
    narrow = inverter_pair(width_n=0.3)
    narrow.route("Y", 3, [2])
    narrow.finish(tmp_path / "narrow.gds")


def test_pin_needs_its_own_segment_and_free_columns(tmp_path):
    cell = inverter_pair()
    cell.route("Y", 7, [2], reach=[4])
    with pytest.raises(LayoutError, match="not on a"):
        cell.pin("A", 7, 2, 4)
    cell.pin("Y", 7, 2, 4)
    with pytest.raises(LayoutError, match="pin column"):
        cell.finish(tmp_path / "pin.gds")


def test_taps_need_the_net():
    cell = inverter_pair()
    with pytest.raises(LayoutError, match="carries no"):
        cell.route("B", 6, [3])
    with pytest.raises(LayoutError, match="empty column"):
        cell.route("B", 6, [9])


def test_row_rules():
    with pytest.raises(ValueError):
        draw.parse_lengths("0.12", 1)
    with pytest.raises(ValueError):
        draw.parse_lengths("0.13,0.13", 3)
    with pytest.raises(ValueError):
        draw.contact_rows(0.5, 0.79)
    assert draw.contact_rows(0.5, 0.8) == [0.65]
    assert draw.contact_rows(5.88, 7.0) == [6.1, 6.44, 6.78]
