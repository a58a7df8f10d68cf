import pytest

from stave import benches, build
from stave.corners import CORNERS, StaveError


def test_swing_needs_every_bench_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "boost_buf.spice").write_text("* only one cell\n")
    with pytest.raises(StaveError, match="boost_pp"):
        build.swing("boost_buf", CORNERS["typ"])


def test_swing_without_a_row_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    for cell in benches.CELLS:
        (tmp_path / "extracted" / f"{cell}.spice").write_text("* stand-in\n")
    monkeypatch.setattr(benches, "run", lambda *arguments, **keywords: ({"buf_high": [0.95]}, []))
    with pytest.raises(StaveError, match="buf_low"):
        build.swing("boost_buf", CORNERS["typ"])


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setattr(build.shutil, "which", lambda name: None)
    with pytest.raises(StaveError, match="signoff"):
        build.extract("boost_buf")
