import os
import subprocess
import sys
import time

import pytest

from stave import benches, build
from stave.corners import CORNERS, ROOT, StaveError


def test_swing_needs_every_bench_cell_before_building(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "boost_buf_2.spice").write_text("* only one other cell\n")
    with pytest.raises(StaveError, match="boost_pp, .* are not built; .*nothing was built") as caught:
        build.swing_bench("boost_buf")
    assert "boost_buf_2" not in str(caught.value)


def test_swing_of_a_cell_being_built_is_not_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    for cell in benches.CELLS:
        if cell != "boost_xor2":
            (tmp_path / "extracted" / f"{cell}.spice").write_text("* stand-in\n")
    assert build.swing_bench("boost_xor2") == "swing_adder"
    (tmp_path / "extracted" / "boost_xor2.spice").write_text("* stand-in\n")
    assert build.swing_bench("boost_buf") == "swing"


def test_cell_without_swing_rows_is_refused_before_building(monkeypatch):
    monkeypatch.setattr(build, "preflight", lambda: None)
    monkeypatch.setattr(build.circuits, "write_netlist", lambda *arguments: pytest.fail("built before the check"))
    with pytest.raises(StaveError, match="slice_tap has no swing row"):
        build.cell("slice_tap", CORNERS["typ"])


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


def test_missing_kit_names_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StaveError, match="PDK_ROOT"):
        build.preflight()


def test_missing_tool_is_named(monkeypatch):
    monkeypatch.setattr(build.shutil, "which", lambda name: None if name == "magic" else "/usr/bin/" + name)
    with pytest.raises(StaveError, match="magic"):
        build.preflight()


def test_missing_kit_leaves_the_built_files(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(build, "BUILD", tmp_path)
    extracted = tmp_path / "extracted" / "boost_buf.spice"
    extracted.parent.mkdir()
    extracted.write_text("* the last good netlist\n")
    with pytest.raises(StaveError, match="PDK_ROOT"):
        build.cell("boost_buf")
    assert extracted.read_text() == "* the last good netlist\n"
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["boost_buf.spice", "extracted"]


@pytest.mark.parametrize("stop", [StaveError("magic stopped early"), KeyboardInterrupt()])
def test_failed_extraction_puts_every_file_back(stop, tmp_path, monkeypatch):
    from stave import circuits, layout, lef

    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "preflight", lambda: None)
    old = {"spice/boost_buf.spice": "old schematic", "gds/boost_buf.gds": "old layout",
           "lef/boost_buf.lef": "old abstract", "extracted/boost_buf.spice": "old netlist"}
    for name, text in old.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)

    def fresh(text):
        def write(*arguments):
            path = tmp_path / text
            path.write_text("new")
            return path
        return write

    monkeypatch.setattr(circuits, "write_netlist", fresh("spice/boost_buf.spice"))
    monkeypatch.setattr(layout, "write_gds", fresh("gds/boost_buf.gds"))
    monkeypatch.setattr(lef, "write_site", fresh("lef/site.lef"))
    monkeypatch.setattr(lef, "write_cell", fresh("lef/boost_buf.lef"))

    def broken(name):
        (tmp_path / "extracted" / "boost_buf.spice").unlink()
        raise stop

    monkeypatch.setattr(build, "extract", broken)
    with pytest.raises(type(stop)):
        build.cell("boost_buf")
    assert {name: (tmp_path / name).read_text() for name in old} == old
    assert not (tmp_path / "lef" / "site.lef").exists()
    assert not list(tmp_path.rglob(".*.kept"))


# lock

HOLDER = """import sys
import time
from pathlib import Path
from stave import build, char, cli

build.LOCKS = Path(sys.argv[1])
events = Path(sys.argv[2])


def slow(*arguments, **keywords):
    with events.open("a") as handle:
        handle.write(f"{sys.argv[3]} start\\n")
    time.sleep(1)
    with events.open("a") as handle:
        handle.write(f"{sys.argv[3]} end\\n")


build.cell = char.run = slow
sys.exit(cli.main(sys.argv[3:]))
"""


def test_second_build_of_a_cell_waits_for_the_first(tmp_path):
    (tmp_path / "holder.py").write_text(HOLDER)
    events = tmp_path / "events"
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}

    def start(*words):
        return subprocess.Popen([sys.executable, str(tmp_path / "holder.py"), str(tmp_path / "lock"), str(events), *words],
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    first = start("cell", "boost_buf")
    deadline = time.monotonic() + 5
    while not (events.is_file() and events.read_text()) and first.poll() is None and time.monotonic() < deadline:
        time.sleep(0.05)
    second = start("char", "boost_buf", "--corners", "typ")
    outcomes = [process.communicate(timeout=10) for process in (first, second)]
    assert [first.returncode, second.returncode] == [0, 0]
    assert events.read_text().split("\n") == ["cell start", "cell end", "char start", "char end", ""]
    assert outcomes[0][1] == ""
    assert outcomes[1][1] == f"stave: waiting for stave cell boost_buf (pid {first.pid}) to release boost_buf\n"
