from pathlib import Path

import pytest

from stave import corners, rails
from stave.corners import CORNERS, StaveError

CASES = Path(__file__).parent / "cases"
TYP, SLOW = CORNERS["typ"], CORNERS["slow"]


def reading(corner, vth):
    return rails.Rails(corner, vth, vth, vth - 0.094, vth + 0.039)


# (1.2 + 0.5476) / 2 and (1.2 - 0.5476) / 2; (1.08 + 0.5359) / 2 and (1.08 - 0.5359) / 2
@pytest.mark.parametrize("corner, vth, vddp, vssp", [(TYP, 0.547607, 0.8738, 0.3262), (SLOW, 0.535882, 0.80795, 0.27205)])
def test_rails_by_hand(corner, vth, vddp, vssp):
    measured = reading(corner, vth)
    assert measured.vddp == pytest.approx(vddp, abs=1e-9)
    assert measured.vssp == pytest.approx(vssp, abs=1e-9)


@pytest.mark.parametrize("check", [0.5476 + 0.00299, 0.5476 - 0.00299, 0.5476])
def test_cross_check_inside(check):
    rails.cross_check(0.5476, check)


@pytest.mark.parametrize("check", [0.5476 + 0.00301, 0.5476 - 0.00301, 0.5476 * 2, 0.4532])
def test_cross_check_one_step_past(check):
    with pytest.raises(StaveError):
        rails.cross_check(0.5476, check)


def test_log_is_read():
    measured = rails.read(TYP, (CASES / "rails_typ.log").read_text())
    assert measured.vth == 0.547607
    assert measured.vth_check == 0.54759
    assert measured.vth_current == 0.453178
    assert measured.vth_body == 0.586174


@pytest.mark.parametrize("name", rails.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in (CASES / "rails_typ.log").read_text().splitlines()
                     if not line.startswith(f"{name} ="))
    with pytest.raises(StaveError):
        rails.read(TYP, text)


@pytest.mark.parametrize("garbled", ["vth = 0.45.3", "vth = nan", "vth = ", "vth = inf"])
def test_garbled_figure_fails(garbled):
    text = (CASES / "rails_typ.log").read_text().replace("vth = 0.547607", garbled)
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


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_bench_against_a_second_simulation(corner, tmp_path):
    measured = rails.measure(corner, tmp_path)
    assert abs(measured.vth_check - measured.vth) <= 0.003
    assert 0.50 < measured.vth < 0.60
    assert measured.vth_current < measured.vth < measured.vth_body


def test_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rails, "simulate", lambda *arguments, **options: "Note: no output\n")
    with pytest.raises(StaveError):
        rails.measure(TYP, tmp_path)
