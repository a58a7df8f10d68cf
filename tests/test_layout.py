import dataclasses
import functools
import math

import pytest

from stave import circuits, layout, lef, template as tp
from stave.corners import StaveError

DRAWN = [*circuits.GATES, *circuits.ENTRIES, *circuits.PLAIN]


@functools.lru_cache(maxsize=None)
def drawn(name):
    return layout.draw(name)


def device(name, drain, gate, source):
    return (name, "nmos", drain, gate, source, "VSS", 1.0)


def test_series_walk_is_one_string():
    # the first sizing, whose tree and boost devices are not folded
    gate = dataclasses.replace(circuits.cell("boost_pp"), tree_width=1.0, footer_width=4.8, header_width=0.4,
                               boost_p_width=0.6, boost_n_width=0.5)
    walk = layout.row_walks(gate)[layout.UPPER]
    first = layout.segments(walk)[0]
    assert [step[0][3] for step in first[:4]] == ["Y", "A", "B", "PHI_B"]


def test_parallel_pair_returns_to_its_top():
    walk = layout.oriented(("parallel", ("A", "B")), "Y", "foot", iter([device("a", "Y", "A", "foot"), device("b", "Y", "B", "foot")]))
    assert [(start, end) for _, start, end in walk] == [("Y", "foot"), ("foot", "Y")]
    assert len(layout.segments(walk + [(device("f", "foot", "PHI_B", "VSSP"), "foot", "VSSP")])) == 2


def test_tree_gate_mismatch_fails():
    with pytest.raises(StaveError):
        layout.oriented("A", "Y", "foot", iter([device("a", "Y", "B", "foot")]))


@pytest.mark.parametrize("width, limit, count", [(1.6, 1.6, 1), (1.61, 1.6, 2), (3.2, 1.6, 2), (3.21, 1.6, 3)])
def test_fingers(width, limit, count):
    found = layout.fingers(width, limit)
    assert len(found) == count
    assert math.isclose(sum(found), width)
    assert max(found) <= limit + 1e-9


def test_narrowest_in_both_orders():
    wide, narrow = (layout.Slice("x", width, tp.HEIGHT, {}, {}, []) for width in (4.8, 4.32))
    assert layout.narrowest([wide, narrow]) is narrow
    assert layout.narrowest([narrow, wide]) is narrow


def test_equal_widths_keep_least_signal_metal_in_both_orders():
    def drawing(net, length):
        return layout.Slice("x", 4.32, tp.HEIGHT, {}, {}, [layout.Rect("Metal2", 0, 0, 0.2, length, net)])

    light, heavy = drawing("Y", 1.0), drawing("Y", 1.01)
    assert layout.narrowest([heavy, light]) is light
    assert layout.narrowest([light, heavy]) is light


def test_width_comes_before_signal_metal():
    wide = layout.Slice("x", 4.8, tp.HEIGHT, {}, {}, [])
    narrow = layout.Slice("x", 4.32, tp.HEIGHT, {}, {}, [layout.Rect("Metal1", 0, 0, 0.16, 3.0, "Y")])
    assert layout.narrowest([wide, narrow]) is narrow
    assert layout.narrowest([narrow, wide]) is narrow


def test_rail_metal_is_not_signal_metal():
    rail = layout.Slice("x", 4.32, tp.HEIGHT, {}, {}, [layout.Rect("Metal2", 0, 0, 0.2, 5.0, "VSSP")])
    signal = layout.Slice("x", 4.32, tp.HEIGHT, {}, {}, [layout.Rect("Metal2", 0, 0, 0.2, 1.0, "Y_N")])
    assert layout.narrowest([signal, rail]) is rail
    assert layout.narrowest([rail, signal]) is rail


def wired(*shapes, directions=None):
    return layout.Slice("x", 4.32, tp.HEIGHT, {}, directions or {"A": "INPUT", "Y": "OUTPUT"}, list(shapes))


def column_wire(net, column, layer="Metal2", bottom=5, top=8):
    x = tp.column_x(column)
    return layout.Rect(layer, x - 0.1, tp.track_y(bottom), x + 0.1, tp.track_y(top), net)


def test_equal_widths_keep_the_least_coupled_output_in_both_orders():
    apart = wired(column_wire("Y", 2), column_wire("VSSP", 5))
    beside = wired(column_wire("Y", 2), column_wire("VSSP", 3))
    assert layout.wiring_load(beside) > layout.wiring_load(apart)
    assert layout.narrowest([beside, apart]) is apart
    assert layout.narrowest([apart, beside]) is apart


def test_input_wiring_outweighs_output_wiring_in_both_orders():
    output = wired(column_wire("Y", 2, top=9))
    input_ = wired(column_wire("A", 2, top=8))
    assert layout.wiring_load(input_) > layout.wiring_load(output)
    assert layout.narrowest([input_, output]) is output
    assert layout.narrowest([output, input_]) is output


def test_coupling_counts_on_its_own_layer_only():
    same = wired(column_wire("Y", 2), column_wire("VSSP", 3))
    other = wired(column_wire("Y", 2), column_wire("VSSP", 3, layer="Metal1"))
    assert layout.wiring_load(same) > layout.wiring_load(other)


def test_rails_and_internal_nets_carry_no_wiring_load():
    assert layout.wiring_load(wired(column_wire("VSSP", 2), column_wire("foot_y", 3))) == 0


def test_router_charges_a_data_net_for_its_neighbours():
    grid = layout.Grid(6)
    grid.owner[layout.METAL2][(3, 8)] = "VSSP"
    router = layout.Router(grid, 0, {"Y": 1, "A": layout.FANOUT})
    lone, beside = router.price("Y", (layout.METAL2, 0, 8)), router.price("Y", (layout.METAL2, 2, 8))
    assert beside > lone
    assert router.price("A", (layout.METAL2, 2, 8)) > beside
    assert router.price("foot_y", (layout.METAL2, 2, 8)) == lone


def test_router_sees_the_ground_rail_next_to_the_outer_tracks():
    router = layout.Router(layout.Grid(6), 0, {"Y": 1})
    assert router.price("Y", (layout.METAL1, 2, 1)) > router.price("Y", (layout.METAL1, 2, 4))


def test_narrowest_of_nothing_fails():
    with pytest.raises(StaveError):
        layout.narrowest([])


def test_unknown_cell_fails():
    with pytest.raises(StaveError):
        layout.draw("nokit_inv")


def test_width_just_under_the_kit_minimum_fails(monkeypatch):
    import dataclasses
    narrow = dataclasses.replace(circuits.GATES["boost_buf"], header_width=round(tp.MIN_WIDTH - 0.01, 2))
    monkeypatch.setitem(circuits.CELLS, "boost_buf", narrow)
    with pytest.raises(StaveError):
        layout.draw("boost_buf")


@pytest.mark.parametrize("name", DRAWN)
def test_width_is_whole_sites(name):
    slices = drawn(name).width / tp.SITE_WIDTH
    assert math.isclose(slices, round(slices))


@pytest.mark.parametrize("name", DRAWN)
def test_every_rail_lies_on_its_track(name):
    pins = drawn(name).pins
    for net, track in tp.RAIL_TRACKS.items():
        (layer, left, bottom, right, top), = [pin for pin in pins[net] if pin[0] != "Metal4"]
        assert layer == "Metal3"
        assert math.isclose((bottom + top) / 2, tp.track_y(track))
        assert left == 0 and math.isclose(right, drawn(name).width)
    assert {round((bottom + top) / 2, 3) for layer, _, bottom, _, top in pins["VSS"] if layer == "Metal1"} == {0, tp.HEIGHT}


@pytest.mark.parametrize("name, straps", [("slice_end", tp.SUPPLY_STRAPS),
                                           ("slice_clkstrap", {net: (x, tp.CLOCK_STRAP_WIDTH) for net, x in tp.CLOCK_STRAP_X.items()})])
def test_straps_are_pins_at_their_reserved_places(name, straps):
    pins = drawn(name).pins
    for net, (x, width) in straps.items():
        (layer, left, bottom, right, top), = [pin for pin in pins[net] if pin[0] == "Metal4"]
        assert math.isclose(left, x - width / 2) and math.isclose(right, x + width / 2)
        assert math.isclose(bottom, tp.STRAP_END) and math.isclose(top, tp.HEIGHT - tp.STRAP_END)
    assert not [net for net, shapes in pins.items() if net not in straps and any(pin[0] == "Metal4" for pin in shapes)]


@pytest.mark.parametrize("name", [*circuits.GATES, *circuits.ENTRIES])
def test_data_pins_on_their_tracks(name):
    slice_ = drawn(name)
    for port in circuits.cell(name).ports:
        if port in circuits.RAILS:
            continue
        (layer, _, bottom, _, top), = slice_.pins[port]
        low, high = tp.OUTPUT_TRACKS if port in layout.DATA_OUTPUTS else tp.INPUT_TRACKS
        assert layer == "Metal2"
        assert math.isclose(bottom + tp.PIN_END, tp.track_y(low))
        assert math.isclose(top - tp.PIN_END, tp.track_y(high))


def test_gds_labels_every_port(tmp_path):
    import klayout.db as db

    path = layout.write_gds("boost_buf", tmp_path / "boost_buf.gds")
    read = db.Layout()
    read.read(str(path))
    cell = read.cell("boost_buf")
    labels = set()
    for index in read.layer_indexes():
        if read.get_info(index).datatype == 25:
            labels |= {text.string for text in db.Texts(cell.shapes(index)).each()}
    assert labels == set(circuits.cell("boost_buf").ports)


def test_lef_says_it_is_generated(tmp_path):
    site = lef.write_site(tmp_path / "site.lef").read_text()
    cell = lef.write_cell("slice_tap", tmp_path / "slice_tap.lef").read_text()
    for text in (site, cell):
        assert text.startswith("# generated by stave.lef")
    assert f"SIZE {tp.SITE_WIDTH:g} BY {tp.HEIGHT:g} ;" in site
    assert f"SITE {tp.SITE} ;" in cell


@pytest.mark.xfail(reason="listed miss: wiring_load passes over Metal1 or Metal2 that carries no net, so a drawing "
                          "with unnamed metal is priced as if it were lighter", strict=True)
def test_metal_without_a_net_is_refused():
    with pytest.raises(StaveError):
        layout.wiring_load(wired(column_wire("Y", 2), column_wire("", 3)))


# entry cells

def test_entry_pins_are_its_ports():
    slice_ = drawn("boost_s2d")
    assert set(slice_.pins) == set(circuits.cell("boost_s2d").ports)
    assert "D_N" in {shape.net for shape in slice_.shapes if shape.layer == "Metal3"}


def test_entry_well_island_keeps_its_gap_and_the_band_reaches_both_edges():
    slice_ = drawn("boost_s2d")
    wells = [shape for shape in slice_.shapes if shape.layer == "NWell"]
    island, = [shape for shape in wells if shape.net == "VDD"]
    band = [shape for shape in wells if shape.net is None]
    assert min(piece.left for piece in band) == 0
    assert math.isclose(max(piece.right for piece in band), slice_.width)
    for piece in band:
        assert max(island.left - piece.right, piece.left - island.right) >= tp.WELL_GAP - 1e-9


def test_entry_uses_no_metal_above_metal3():
    layers = {shape.layer for shape in drawn("boost_s2d").shapes}
    assert not {"Via3", "Metal4"} & layers


# recorded drawings

def test_every_gate_has_a_recorded_drawing_of_its_sizes():
    entries = layout.recorded()
    for name, gate in {**circuits.GATES, **circuits.ENTRIES}.items():
        assert entries[name][0] == repr(layout.boost_part(gate))


def test_recorded_drawing_is_drawn_without_a_search(monkeypatch):
    def refuse(name):
        raise AssertionError("searched")
    monkeypatch.setattr(layout, "search", refuse)
    assert layout.plan("boost_buf").width == layout.recorded()["boost_buf"][1].width


def test_changed_sizes_are_searched(monkeypatch):
    entries = layout.recorded()
    monkeypatch.setattr(layout, "recorded", lambda: {**entries, "boost_buf": ("another gate", entries["boost_buf"][1])})
    monkeypatch.setattr(layout, "search", lambda name: ("searched", None))
    assert layout.plan("boost_buf") == "searched"


def test_record_and_read_back(tmp_path):
    path = tmp_path / "drawings.toml"
    choice = layout.Choice(1.3, False, True, 12.48, 3, False)
    layout.record("boost_buf", path, choice)
    text = path.read_text()
    assert text.startswith("# generated by stave cell --search")
    assert layout.recorded(path) == {"boost_buf": (repr(circuits.GATES["boost_buf"]), choice)}


@pytest.mark.parametrize("text", ['[[drawing]]\ncell = "boost_buf"\ngate = "x"\n', "[[drawing]\n"])
def test_garbled_drawings_fail(tmp_path, text):
    path = tmp_path / "drawings.toml"
    path.write_text(text)
    with pytest.raises(StaveError):
        layout.recorded(path)


# a gate net that reaches nothing else

def test_lone_gate_net_is_bare_poly(monkeypatch):
    original = circuits.devices

    def cut(gate):
        return [(*device[:3], "cut_gate" if device[0] == "boost_p_y" else device[3], *device[4:]) for device in original(gate)]

    monkeypatch.setattr(circuits, "devices", cut)
    slice_ = layout.plan("boost_buf")
    layers = {shape.layer for shape in slice_.shapes if shape.net == "cut_gate"}
    assert layers == {"GatPoly"}
    assert "cut_gate" not in slice_.pins


def test_gate_nets_of_a_drawn_gate_are_contacted():
    slice_ = drawn("boost_buf")
    for net in ("Y", "Y_N", "A", "A_N", "PHI", "PHI_B"):
        assert "Metal1" in {shape.layer for shape in slice_.shapes if shape.net == net}, net
