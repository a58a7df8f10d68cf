from pathlib import Path

import pytest

from stave import corners, rails
from stave.corners import CORNERS, StaveError

CASES = Path(__file__).parent / "cases"
TYP, SLOW = CORNERS["typ"], CORNERS["slow"]


def reading(corner, vth):
    return rails.Rails(corner, vth, vth + 0.046, vth * 1.21, rails.CURRENT)


@pytest.mark.parametrize("corner, vth, vddp, vssp", [(TYP, 0.45317, 0.8266, 0.3734), (SLOW, 0.44751, 0.76375, 0.31625)])
def test_rails_by_hand(corner, vth, vddp, vssp):
    measured = reading(corner, vth)
    assert measured.vddp == pytest.approx(vddp, abs=1e-9)
    assert measured.vssp == pytest.approx(vssp, abs=1e-9)


@pytest.mark.parametrize("ratio", [1.0199, 0.9801, 1.0])
def test_cross_check_inside(ratio):
    rails.cross_check(rails.CURRENT * ratio)


@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_cross_check_one_step_past(ratio):
    with pytest.raises(StaveError):
        rails.cross_check(rails.CURRENT * ratio)


def test_log_is_read():
    measured = rails.read(TYP, (CASES / "rails_typ.log").read_text())
    assert measured.vth == 0.453178
    assert measured.vth_body == 0.498924
    assert measured.id_check == pytest.approx(7.69252e-7)


@pytest.mark.parametrize("name", rails.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in (CASES / "rails_typ.log").read_text().splitlines()
                     if not line.startswith(f"{name} ="))
    with pytest.raises(StaveError):
        rails.read(TYP, text)


@pytest.mark.parametrize("garbled", ["vth = 0.45.3", "vth = nan", "vth = ", "vth = inf"])
def test_garbled_figure_fails(garbled):
    text = (CASES / "rails_typ.log").read_text().replace("vth = 0.453178", garbled)
    with pytest.raises(StaveError):
        rails.read(TYP, text)


def test_repeated_figure_fails():
    text = (CASES / "rails_typ.log").read_text() + "vth = 0.46\n"
    with pytest.raises(StaveError):
        rails.read(TYP, text)


def test_empty_output_fails():
    with pytest.raises(StaveError):
        rails.read(TYP, "")


def test_corner_file_form(tmp_path):
    text = rails.corner_file([reading(TYP, 0.45317), reading(SLOW, 0.44751)])
    assert text == (CASES / "corners_typ_slow.toml").read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text)
    assert corners.thresholds(path) == {"typ": 0.4532, "slow": 0.4475}


def test_bench_runs_in_ngspice(tmp_path):
    measured = rails.measure(TYP, tmp_path)
    assert 0.40 < measured.vth < 0.50
    assert measured.vth < measured.vth_body < measured.vth_gm
