import subprocess
import sys

import pytest

from stave import char, cli
from stave.corners import ROOT, StaveError, corner_list


@pytest.mark.parametrize("name", cli.PLANNED_CELLS)
def test_planned_cell_names_its_pending_row(name, capsys):
    assert cli.main(["cell", name]) == 1
    assert f"open/{name}:cell" in capsys.readouterr().err


@pytest.mark.parametrize("command, key", cli.PLANNED_COMMANDS.items())
def test_planned_command_names_its_pending_row(command, key, capsys):
    assert cli.main([command, "--bits", "4"]) == 1
    assert key in capsys.readouterr().err


def test_block_takes_the_request_options(capsys):
    assert cli.main(["block", "--bits", "4", "--fclk", "1e9", "--cycles", "200"]) == 1
    assert "open/block:report" in capsys.readouterr().err


def test_missing_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("open/other:cell  not built yet\n")
    with pytest.raises(StaveError, match="no row open/boost_maj3:cell"):
        cli.not_built("boost_maj3", "open/boost_maj3:cell", path)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(StaveError, match="cannot read"):
        cli.pending_reason("open/boost_maj3:cell", tmp_path / "absent")


def test_unknown_cell_fails(capsys):
    assert cli.main(["char", "nosuchcell"]) == 1
    assert "unknown cell" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["0", "-2", "abc", "1.5"])
def test_bad_job_count_fails(text):
    with pytest.raises(StaveError, match="STAVE_JOBS"):
        char.workers(text)


@pytest.mark.parametrize("text, count", [("1", 1), ("12", 12)])
def test_job_count_is_read(text, count):
    assert char.workers(text) == count


def test_job_count_follows_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.setattr(char.os, "sched_getaffinity", lambda pid: {6, 7})
    monkeypatch.setattr(char.os, "cpu_count", lambda: 8)
    assert char.workers("") == 2


@pytest.mark.parametrize("text", ["typ,typ", "typ,slow,typ", " slow , slow"])
def test_repeated_corner_is_refused(text):
    with pytest.raises(StaveError, match="given more than once"):
        corner_list(text)


def test_repeated_corner_is_refused_by_the_commands(capsys):
    assert cli.main(["char", "boost_buf", "--corners", "typ,typ"]) == 1
    assert cli.main(["rails", "--corners", "typ,typ"]) == 1
    assert capsys.readouterr().err.count("given more than once") == 2


def test_bad_job_count_is_an_error_not_a_traceback(monkeypatch, capsys):
    monkeypatch.setenv("STAVE_JOBS", "abc")
    assert cli.main(["char", "boost_buf", "--corners", "typ"]) == 1
    assert "STAVE_JOBS" in capsys.readouterr().err


def test_python_dash_m_reaches_the_command():
    done = subprocess.run([sys.executable, "-m", "stave", "sweep", "--bits", "4"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "open/sweep:fmax" in done.stderr
