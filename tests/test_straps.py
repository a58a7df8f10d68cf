import math
import subprocess

import pytest

from stave import straps, template as tp
from stave.corners import BUILD, StaveError

END_GDS = BUILD / "gds" / "slice_end.gds"
CLOCK_GDS = BUILD / "gds" / "slice_clkstrap.gds"


def test_ladder_of_one_row_is_two_halves_in_parallel():
    assert math.isclose(straps.ladder(1, 1.0, 0.0), 0.25)
    assert math.isclose(straps.ladder(1, 1.0, 2.0), 2.25)


def test_ladder_of_thirteen_rows_by_hand():
    # feeds at both ends: the middle row sees the sum of the currents beyond each segment,
    # 0.5 * 6.5 + 5.5 + 4.5 + 3.5 + 2.5 + 1.5 + 0.5 = 21.25 segment-amperes
    assert math.isclose(straps.ladder(13, 1.0, 0.0), 21.25)


@pytest.mark.parametrize("rows, segment, tap", [(0, 1.0, 0.0), (3, -1.0, 0.0), (3, 1.0, -0.5)])
def test_ladder_refuses_bad_sizes(rows, segment, tap):
    with pytest.raises(StaveError):
        straps.ladder(rows, segment, tap)


def test_strap_resistance_by_hand():
    resistances = straps.sheet()
    assert resistances["Metal4"] == 0.088 and resistances["Via3"] == 9
    # 7.56 um of a 1.2 um strap is 6.3 squares of 0.088 ohm
    assert math.isclose(straps.strap_resistance(1.2, resistances), 0.5544)
    assert math.isclose(straps.via_resistance(3, resistances), 3.0)
    with pytest.raises(StaveError):
        straps.via_resistance(0, resistances)


def test_garbled_or_missing_itf_fails(tmp_path):
    with pytest.raises(StaveError):
        straps.sheet(tmp_path / "none.itf")
    garbled = tmp_path / "garbled.itf"
    garbled.write_text("CONDUCTOR Metal4 { THICKNESS=0.49 }\nVIA Via3 { RPV=9 }\n")
    with pytest.raises(StaveError):
        straps.sheet(garbled)


@pytest.mark.parametrize("value, over", [(0.0101, True), (0.0099, False)])
def test_drop_just_past_the_limit(value, over):
    found = {"vddp_drop": 0.002, "vssp_drop": value, "vssp_strap_ohm": 5.0}
    assert straps.exceeded(found) == (["vssp_drop"] if over else [])


def test_no_drop_is_no_pass():
    with pytest.raises(StaveError):
        straps.exceeded({"vddp_strap_ohm": 0.5})


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_end_straps_hold_the_drop(corner):
    # the own check that stands in for the signoff rows end_*_drop (signoff/pending)
    found = straps.end_figures(corner, gds=END_GDS)
    assert set(found) >= {f"{net}_drop" for net in ("vddp", "vssp", "vdd", "vss")}
    assert straps.exceeded(found) == []


def test_narrow_strap_fails_the_drop(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(END_GDS))
    cell = layout.cell("slice_end")
    metal = layout.find_layer(50, 0)
    x, width = tp.SUPPLY_STRAPS["VSSP"]
    for shape in list(cell.shapes(metal).each()):
        box = shape.bbox()
        if abs(box.center().x * layout.dbu - x) < 1e-3:
            narrow = int(round(0.2 / layout.dbu))
            shape.box = db.Box(box.center().x - narrow, box.bottom, box.center().x + narrow, box.top)
    path = tmp_path / "slice_end.gds"
    layout.write(str(path))
    found = straps.end_figures("typ", gds=path)
    assert "vssp_drop" in straps.exceeded(found)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(StaveError):
        straps.end_figures("typ", gds=tmp_path / "slice_end.gds")


@pytest.mark.parametrize("phi, phi_b", [(1.0, 1.021), (1.021, 1.0)])
def test_balance_in_both_orders(phi, phi_b):
    capacitance = {("r0", "PHI"): phi, ("r0", "PHI_B"): phi_b, ("mirrored", "PHI"): 1.0, ("mirrored", "PHI_B"): 1.0}
    assert math.isclose(straps.balance(capacitance), 0.021)
    capacitance = {("r0", "PHI"): 1.0, ("r0", "PHI_B"): 1.0, ("mirrored", "PHI"): phi, ("mirrored", "PHI_B"): phi_b}
    assert math.isclose(straps.balance(capacitance), 0.021)


def test_balance_without_capacitance_fails():
    with pytest.raises(StaveError):
        straps.balance({})
    with pytest.raises(StaveError):
        straps.balance({("r0", "PHI"): 0.0, ("r0", "PHI_B"): 1.0})


def test_net_capacitance_sums_both_ends():
    totals = straps.net_capacitance("* x\nC1 a b 1e-15\nC2 a 0 2f\n")
    assert math.isclose(totals["a"], 3e-15) and math.isclose(totals["b"], 1e-15)
    for garbled in ("C1 a b\n", "C1 a b one\n", "* nothing\n"):
        with pytest.raises(StaveError):
            straps.net_capacitance(garbled)


def test_mirrored_variant_swaps_the_straps(tmp_path):
    import klayout.db as db

    path = straps.strap_variant(CLOCK_GDS, tmp_path / "flat.gds", mirrored=True)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("flat")
    labels = {shape.text.string: shape.text.x * layout.dbu for shape in cell.shapes(layout.find_layer(50, 25)).each()}
    width = tp.CLOCK_STRAP_SITES * tp.SITE_WIDTH
    assert math.isclose(labels["phi_strap"], width - tp.CLOCK_STRAP_X["PHI"], abs_tol=0.3)
    via = layout.find_layer(49, 0)
    assert via is None or cell.shapes(via).size() == 0


def test_strap_capacitance_against_an_ac_run(tmp_path):
    # every other node, the floating well included, is held at ac ground, as the row holds them
    netlist = straps.extract_alone(CLOCK_GDS, tmp_path / "r0")
    text = netlist.read_text()
    totals = straps.net_capacitance(text)
    body = [line for line in text.splitlines() if line and line[0] in "Cc"]
    nodes = sorted(totals)
    sources = [f"v{index} {node} 0 dc 0" + (" ac 1" if node == "phi_strap" else "") for index, node in enumerate(nodes)]
    deck = tmp_path / "ac.sp"
    deck.write_text("\n".join(["* strap capacitance by an ac run", *body, *sources, ".control", "ac lin 1 1e9 1e9",
                               f"print abs(i(v{nodes.index('phi_strap')}))", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    value = next(float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("abs(i("))
    assert math.isclose(value / (2 * math.pi * 1e9), totals["phi_strap"], rel_tol=0.001)
