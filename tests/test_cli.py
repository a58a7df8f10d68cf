import os
import signal
import subprocess
import sys
import time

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


# interrupt

STAND_IN = """#!/bin/sh
trap '' INT
echo $$ >> "$STARTS"
exec sleep 30
"""

POOL = """import sys
from pathlib import Path
from stave import char, cli, spice

folder = Path(sys.argv[1])
jobs = {("typ", index): (f"stand-in run {index}", folder / str(index),
                         lambda index=index: spice.run(folder / str(index), "deck.sp", "* stand-in\\n", "run.log", 1))
        for index in range(6)}
sys.exit(cli.exit_status(char.execute, "boost_buf", jobs, 2))
"""


def started(path):
    return [int(line) for line in path.read_text().split()] if path.is_file() else []


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def test_interrupt_cancels_the_queue_and_ends_the_runs(tmp_path):
    # the stand-in ignores SIGINT, so only stave can end it
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "pool.py").write_text(POOL)
    starts, runs = tmp_path / "starts", tmp_path / "runs"
    environment = {**os.environ, "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "PYTHONPATH": str(ROOT),
                   "STARTS": str(starts)}
    # a job started in the background of a shell inherits SIGINT ignored, and Python then keeps it ignored, so
    # the child gets the default disposition back, as a command started from a terminal has it
    child = subprocess.Popen([sys.executable, str(tmp_path / "pool.py"), str(runs)], env=environment,
                             start_new_session=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        deadline = time.monotonic() + 5
        while len(started(starts)) < 2 and child.poll() is None and time.monotonic() < deadline:
            time.sleep(0.05)
        assert len(started(starts)) == 2, child.poll()
        time.sleep(0.5)

        os.killpg(child.pid, signal.SIGINT)
        sent = time.monotonic()
        _, errors = child.communicate(timeout=5)
        assert time.monotonic() - sent < 3
        assert child.returncode == 130
        assert errors == "stave: interrupted\n"
        assert len(started(starts)) == 2
        assert sorted(path.name for path in runs.iterdir()) == ["0", "1"]
        assert not [pid for pid in started(starts) if alive(pid)]
    finally:
        child.kill()
        child.communicate()
        for pid in started(starts):
            if alive(pid):
                os.kill(pid, signal.SIGKILL)
