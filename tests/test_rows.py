import pytest

from stave import template as tp
from stave.corners import BUILD

ROW = ["slice_end", "slice_clkstrap", "boost_buf", "boost_pp", "slice_tap", "slice_end"]
LAYERS = {"metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0)}


def assemble(mirror_clock_in_b):
    """Phase-A row at y = 0 and phase-B row above it, both rows ending in slice_end (the right one mirrored),
    with the Metal4 joins across the row boundary that the place step draws."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rows")
    cells = {}
    for name in set(ROW):
        source = db.Layout()
        source.read(str(BUILD / "gds" / f"{name}.gds"))
        target = layout.create_cell(name)
        target.copy_tree(source.cell(name))
        cells[name] = target
    scale = 1 / layout.dbu
    places = {}
    for row, phase in enumerate(("A", "B")):
        x = 0
        for index, name in enumerate(ROW):
            width = cells[name].bbox_per_layer(layout.layer(189, 0)).width()
            mirrored = index == len(ROW) - 1 or (name == "slice_clkstrap" and phase == "B" and mirror_clock_in_b)
            y = round(row * tp.HEIGHT * scale)
            trans = db.Trans(db.Trans.M90, db.Vector(x + width, y)) if mirrored else db.Trans(db.Vector(x, y))
            top.insert(db.CellInstArray(cells[name].cell_index(), trans))
            places[(phase, index)] = (x, width, mirrored)
            x += width
    metal4 = layout.layer(*LAYERS["metal4"])
    for net, x in tp.CLOCK_STRAP_X.items():
        left = places[("A", 1)][0] / scale + x - tp.CLOCK_STRAP_WIDTH / 2
        join = db.DBox(left, tp.HEIGHT - tp.STRAP_END, left + tp.CLOCK_STRAP_WIDTH, tp.HEIGHT + tp.STRAP_END)
        top.shapes(metal4).insert(join.to_itype(layout.dbu))
    for net, (x, width) in tp.SUPPLY_STRAPS.items():
        join = db.DBox(x - width / 2, tp.HEIGHT - tp.STRAP_END, x + width / 2, tp.HEIGHT + tp.STRAP_END)
        top.shapes(metal4).insert(join.to_itype(layout.dbu))
    top.flatten(True)
    return layout, top, places


def nets(layout, top):
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    for layer in layers.values():
        l2n.connect(layer)
    l2n.connect(layers["metal3"], layers["via3"])
    l2n.connect(layers["via3"], layers["metal4"])
    l2n.extract_netlist()

    def probe(layer, x, y):
        net = l2n.probe_net(layers[layer], db.DPoint(x, y))
        assert net is not None, f"no {layer} at ({x}, {y})"
        return net.cluster_id

    return probe


def rail(row, name):
    return row * tp.HEIGHT + tp.track_y(tp.RAIL_TRACKS[name])


@pytest.fixture(scope="module")
def built():
    layout, top, places = assemble(mirror_clock_in_b=True)
    return nets(layout, top), places


def test_mirrored_clock_strap_puts_phi_on_phi_b_of_a_phase_b_row(built):
    probe, places = built
    gate = places[("A", 2)][0] / 1000 + 1.0
    phi = probe("metal4", places[("A", 1)][0] / 1000 + tp.CLOCK_STRAP_X["PHI"], tp.HEIGHT / 2)
    phi_b = probe("metal4", places[("A", 1)][0] / 1000 + tp.CLOCK_STRAP_X["PHI_B"], tp.HEIGHT / 2)
    assert phi != phi_b
    assert probe("metal3", gate, rail(0, "PHI")) == phi
    assert probe("metal3", gate, rail(0, "PHI_B")) == phi_b
    assert probe("metal3", gate, rail(1, "PHI_B")) == phi
    assert probe("metal3", gate, rail(1, "PHI")) == phi_b


def test_unmirrored_clock_strap_would_repeat_the_phase():
    layout, top, places = assemble(mirror_clock_in_b=False)
    probe = nets(layout, top)
    gate = places[("A", 2)][0] / 1000 + 1.0
    assert probe("metal3", gate, rail(1, "PHI")) == probe("metal3", gate, rail(0, "PHI"))


def test_end_straps_join_each_supply_across_rows_and_ends(built):
    probe, places = built
    right = places[("A", len(ROW) - 1)]
    for net in ("VDDP", "VSSP", "VDD"):
        x, _ = tp.SUPPLY_STRAPS[net]
        strap = probe("metal4", x, tp.HEIGHT / 2)
        assert probe("metal3", 6.0, rail(0, net)) == strap
        assert probe("metal3", 6.0, rail(1, net)) == strap
        mirrored_x = (right[0] + right[1]) / 1000 - x
        assert probe("metal4", mirrored_x, tp.HEIGHT / 2) == strap
