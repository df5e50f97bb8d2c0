import klayout.db as db
import pytest

from exlatch import layers as L
from exlatch.assemble import Assembly, LayoutError
from exlatch.pcells import draw


def inverter_pair(width_n=0.5, width_p=0.75, sites=10):
    cell = Assembly("pair", sites=sites)
    cell.stack(0.97, n=(width_n, ["Y", "A", "VSS", "B", "Z"]), p=(width_p, ["Y", "A", "VDD", "B", "Z"]))
    return cell


def test_pair_draws_and_routes(tmp_path):
    cell = inverter_pair()
    cell.route("A", 5, [1])
    cell.route("Y", 7, [0], reach=[2])
    cell.pin("A", 5)
    cell.finish(tmp_path / "pair.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    assert (region(L.GATPOLY) & region(L.ACTIV)).count() == 4
    assert region(L.METAL2).count() == 2
    signal = [polygon.bbox() for polygon in region(L.METAL1_PIN).each() if polygon.bbox().height() == 210]
    assert len(signal) == 1 and signal[0].width() >= 770


def test_pitches_follow_the_longest_gate():
    cell = Assembly("lengths", sites=10)
    columns = cell.stack(0.97, n=(0.3, ["X", "G", "Y", "H", "Z"], "0.26,0.13"), p=(0.3, ["X", "G", "Y", "H", "Z"]))
    assert columns == [0.97, 1.61, 2.12]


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
