import pytest

from exlatch import layers, template


def test_site_grid():
    assert template.sites(0.96) == 2
    assert template.sites(16.32) == 34
    for width in (0.5, 0.47, 0.0):
        with pytest.raises(ValueError):
            template.sites(width)


def test_height_is_whole_metal1_pitches():
    assert round(template.ROW_HEIGHT / template.M1_PITCH, 9) == 18


def test_bands_keep_the_kit_rules():
    # pSD.j: NFET gate from the tap's pSD
    assert template.NMOS_BOTTOM - template.TAP_PSD_HALF >= layers.PSD_SPACE_NGATE - 1e-9
    # pSD.i and pSD.d1: PFET pSD stays clear of the n+ tap
    assert template.ROW_HEIGHT - template.TAP_HALF - (template.PMOS_TOP + layers.PSD_ENCLOSE_PGATE) >= layers.PSD_SPACE_NACTIV_NWELL - 1e-9
    # NW.e, NW.f: stripes and the NWell edge
    assert template.N_STRIPE_BOTTOM - template.NWELL_BOTTOM >= layers.NW_ENCLOSE_NTIE - 1e-9
    assert template.NWELL_BOTTOM - template.P_STRIPE_TOP >= layers.NW_SPACE_PTIE - 1e-9
    assert template.NWELL_TOP - (template.ROW_HEIGHT + template.TAP_HALF) >= layers.NW_ENCLOSE_NTIE - 1e-9
    # pSD.a on the stripe
    assert 2 * template.STRIPE_PSD_HALF >= layers.PSD_WIDTH - 1e-9


def test_first_track_clears_the_rail():
    # M1.e: 0.22 um from the 0.44 um rail
    assert template.track_y(template.FIRST_TRACK) - 0.105 - template.RAIL_HALF >= layers.M1_WIDE_SPACE
    assert template.ROW_HEIGHT - template.RAIL_HALF - (template.track_y(template.LAST_TRACK) + 0.105) >= layers.M1_WIDE_SPACE


def test_site_lef_and_tracks():
    text = template.site_lef()
    assert "SITE ExlSite" in text and "SIZE 0.48 BY 7.56" in text
    tracks = template.make_tracks().splitlines()
    assert tracks[0] == "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    assert tracks[1] == "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    assert len(tracks) == 5


def changed(layer, pitch=None, offset=None):
    return [(name, direction, pitch if name == layer and pitch else old_pitch,
             offset if name == layer and offset is not None else old_offset)
            for name, direction, old_pitch, old_offset in template.TRACKS]


def test_each_layer_keeps_its_own_pitch_and_offset():
    lines = dict(line.split(" ", 2)[1:] for line in template.make_tracks(changed("Metal3", pitch=0.84)).splitlines())
    assert lines["Metal3"] == "-x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.84"
    assert lines["Metal4"] == "-x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.84"
    assert lines["Metal1"] == "-x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    assert lines["Metal5"] == "-x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"

    lines = dict(line.split(" ", 2)[1:] for line in template.make_tracks(changed("Metal2", pitch=0.96, offset=0.24)).splitlines())
    assert lines["Metal2"] == "-x_offset 0.24 -x_pitch 0.96 -y_offset 0.0 -y_pitch 0.42"
    assert lines["Metal1"] == "-x_offset 0.24 -x_pitch 0.96 -y_offset 0.0 -y_pitch 0.42"
    assert lines["Metal3"] == "-x_offset 0.24 -x_pitch 0.96 -y_offset 0.0 -y_pitch 0.42"
    assert lines["Metal4"] == "-x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"


def test_bad_track_tables_fail():
    with pytest.raises(ValueError, match="no layer crosses"):
        template.make_tracks([("Metal1", "horizontal", 0.42, 0.0), ("Metal3", "horizontal", 0.42, 0.0)])
    with pytest.raises(ValueError, match="diagonal"):
        template.make_tracks([("Metal1", "horizontal", 0.42, 0.0), ("Metal2", "diagonal", 0.48, 0.0)])
    with pytest.raises(ValueError, match="pitch of 0"):
        template.make_tracks([("Metal1", "horizontal", 0.42, 0.0), ("Metal2", "vertical", 0, 0.0)])


def test_kit_name():
    assert layers.check_kit("ihp-sg13g2") == "ihp-sg13g2"
    with pytest.raises(ValueError, match="nokit"):
        layers.check_kit("nokit")
