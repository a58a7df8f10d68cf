import math

import pytest

from stave import template as tp


def on_grid(value):
    return math.isclose(round(value / tp.GRID) * tp.GRID, value, abs_tol=1e-9)


def test_height_is_whole_tracks():
    assert isinstance(tp.TRACKS, int)
    assert math.isclose(tp.HEIGHT, tp.TRACKS * tp.TRACK)


@pytest.mark.parametrize("net", list(tp.RAIL_TRACKS))
def test_rail_has_own_inner_track(net):
    track = tp.RAIL_TRACKS[net]
    assert 0 < track < tp.TRACKS
    assert track not in tp.RAIL_NEIGHBOURS
    assert list(tp.RAIL_TRACKS.values()).count(track) == 1


def test_pins_stay_off_the_rails():
    pin_tracks = set(range(tp.INPUT_TRACKS[0], tp.INPUT_TRACKS[1] + 1)) | set(range(tp.OUTPUT_TRACKS[0], tp.OUTPUT_TRACKS[1] + 1))
    assert not pin_tracks & set(tp.RAIL_TRACKS.values())


def test_inputs_above_outputs():
    assert tp.track_y(tp.INPUT_TRACKS[0]) > tp.HEIGHT / 2 > tp.track_y(tp.OUTPUT_TRACKS[1])


def test_wells_are_centred_and_narrow():
    bottom, top = tp.NWELL_OFFSET, tp.HEIGHT - tp.NWELL_OFFSET
    assert math.isclose((bottom + top) / 2, tp.PMOS_CENTRE)
    # the kit's deck derives nBuLay from NWell wider than 3 um in both directions
    assert top - bottom < 3.0
    assert tp.PMOS_CENTRE - tp.PMOS_MAX / 2 - bottom >= 0.31


def test_nmos_rows_clear_the_well():
    assert tp.NWELL_OFFSET - (tp.NMOS_OFFSET + tp.NMOS_MAX) >= 0.31


@pytest.mark.parametrize("name", ["TRACK", "SITE_WIDTH", "COLUMN", "EDGE", "VSS_RAIL_HALF", "NWELL_OFFSET",
                                  "PSD_OFFSET", "NMOS_OFFSET", "RAIL_WIDTH", "METAL4_WIDTH", "NTAP_WIDTH", "PTAP_WIDTH"])
def test_numbers_on_grid(name):
    assert on_grid(getattr(tp, name))


CLOCK_STRAPS = {net: (x, tp.CLOCK_STRAP_WIDTH) for net, x in tp.CLOCK_STRAP_X.items()}


@pytest.mark.parametrize("straps, sites", [(CLOCK_STRAPS, tp.CLOCK_STRAP_SITES), (tp.SUPPLY_STRAPS, tp.SUPPLY_STRAP_SITES)])
def test_metal4_straps_keep_their_spacing_in_any_flip(straps, sites):
    for x, width in straps.values():
        assert on_grid(x) and on_grid(width) and width >= tp.METAL4_WIDTH
    edges = sorted((x - width / 2, x + width / 2) for x, width in straps.values())
    for (_, right), (left, _) in zip(edges, edges[1:]):
        assert left - right >= tp.METAL4_SPACE - 1e-9
    assert edges[0][0] >= tp.METAL4_SPACE / 2 - 1e-9
    assert sites * tp.SITE_WIDTH - edges[-1][1] >= tp.METAL4_SPACE / 2 - 1e-9


def test_clock_pair_is_balanced_about_its_slice():
    middle = tp.CLOCK_STRAP_SITES * tp.SITE_WIDTH / 2
    assert math.isclose(middle - tp.CLOCK_STRAP_X["PHI"], tp.CLOCK_STRAP_X["PHI_B"] - middle)


@pytest.mark.parametrize("width, sites", [(0.48, 1), (0.49, 2), (0.01, 1), (4.32, 9), (4.33, 10)])
def test_sites_for(width, sites):
    assert tp.sites_for(width) == sites
