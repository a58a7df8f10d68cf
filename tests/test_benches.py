from pathlib import Path

import pytest

from stave import benches
from stave.corners import CORNERS, StaveError

CASES = Path(__file__).parent / "cases"
HIGH = {"buf_high": (0.9, None, "boost_buf")}
EVAL = {"buf_eval": (None, 1.0, "boost_buf")}


def test_limits_are_read():
    rows = benches.limits(CASES / "limits_window.toml")
    assert rows == {"window": EVAL, "swing": HIGH}


def test_unreadable_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(StaveError):
        benches.limits(path)
    with pytest.raises(StaveError):
        benches.limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("value, holds", [(0.9001, True), (0.8999, False)])
def test_min_one_step_past(value, holds):
    assert benches.verdicts({"buf_high": [value]}, [], HIGH)["boost_buf"][0] is holds


@pytest.mark.parametrize("value, holds", [(0.9999, True), (1.0001, False)])
def test_max_one_step_past(value, holds):
    assert benches.verdicts({"buf_eval": [value]}, [], EVAL)["boost_buf"][0] is holds


@pytest.mark.parametrize("values", [[0.5, 1.2], [1.2, 0.5]])
def test_worst_value_counts_in_either_order(values):
    holds, worst = benches.verdicts({"buf_eval": values}, [], EVAL)["boost_buf"]
    assert not holds
    assert worst == pytest.approx(-0.2)


def test_missing_figure_never_holds():
    holds, worst = benches.verdicts({"pp_eval": [0.5]}, [], EVAL)["boost_buf"]
    assert not holds
    assert worst == float("-inf")


def test_failed_measure_never_holds():
    assert not benches.verdicts({"buf_eval": [0.5]}, ["bufdone"], EVAL)["boost_buf"][0]


def test_failed_measure_of_another_cell_is_ignored():
    assert benches.verdicts({"buf_eval": [0.5]}, ["ppdone"], EVAL)["boost_buf"][0]


@pytest.mark.parametrize("text", ["buf_eval = 0.5.1\n", "buf_eval = nan\n", "buf_eval = \n", "other = 1\n"])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(StaveError):
        benches.series(text, ["buf_eval"])


def test_repeated_values_are_kept():
    assert benches.series("a = 1\nb = 2\na = 3e-1\n", ["a"]) == {"a": [1.0, 0.3]}


def test_deck_has_models_cells_and_corner():
    text = benches.deck("window", CORNERS["slow"], fclk=4e8, vth=0.4475)
    assert text.splitlines()[0].startswith("evaluation time")
    assert "cornerMOSlv.lib mos_ss" in text
    assert ".subckt boost_buf " in text and ".subckt boost_pp " in text
    assert f".include {benches.BENCHES / 'fanout.cir'}" in text
    assert text.rstrip().endswith(".param vdd=1.08 vth=0.4475\n.param fclk=4e+08\n.end")


def test_unknown_bench_fails():
    with pytest.raises(StaveError):
        benches.deck("nobench", CORNERS["typ"], vth=0.45)


def test_broken_deck_fails(tmp_path):
    with pytest.raises(StaveError):
        benches.simulate("broken\nx1 a b nosubckt\n.tran 1n 10n\n.end\n", tmp_path)


def test_fixed_step_search_stops_at_first_miss(monkeypatch):
    rows = {"buf_high": (0.9, None, "boost_buf"), "pp_high": (0.9, None, "boost_pp")}
    monkeypatch.setattr(benches, "limits", lambda: {"swing": rows})
    passing = {"buf_high": {1e8, 2e8, 3e8, 5e8}, "pp_high": {1e8, 4e8}}

    def run(name, corner, fclk, gates=None, **options):
        return {figure: [0.95 if fclk in chosen else 0.5] for figure, chosen in passing.items()}, []

    monkeypatch.setattr(benches, "run", run)
    found = benches.fmax("swing", CORNERS["typ"], 1e8, 1e8, 6e8)
    assert found == {"boost_buf": 3e8, "boost_pp": 1e8}


def test_search_without_rows_fails(monkeypatch):
    monkeypatch.setattr(benches, "limits", lambda: {})
    with pytest.raises(StaveError):
        benches.fmax("swing", CORNERS["typ"], 1e8, 1e8, 2e8)


def test_failed_common_measure_breaks_every_cell():
    assert not benches.verdicts({"buf_eval": [0.5]}, ["opened"], EVAL)["boost_buf"][0]


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StaveError):
        benches.deck("swing", CORNERS["typ"], vth=0.45, extracted=tmp_path)


def test_deck_keeps_its_own_fclk_when_none_is_given():
    text = benches.deck("swing", CORNERS["typ"])
    assert ".param fclk=" not in text
    assert ".param vdd=1.2 " in text
