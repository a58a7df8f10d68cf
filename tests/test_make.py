import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(folder, *words, environment=None):
    return subprocess.run(["make", "-C", str(folder), *words], capture_output=True, text=True, timeout=60,
                          env={**os.environ, **(environment or {})})


def cells():
    return re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M)[1].split()


def views(cell):
    return [f"spice/{cell}.spice", f"lef/{cell}.lef", f"lib/typ/{cell}.lib", f"lib/slow/{cell}.lib", f"verilog/{cell}.v"]


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for name in ["signoff/corners.toml", "lef/site.lef", *(view for cell in cells() for view in views(cell))]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("committed\n")
    return tmp_path


def build(project, names):
    for name in names:
        path = project / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("built\n")


@pytest.mark.parametrize("jobs", ["abc", "0", "-2", "1.5"])
def test_bad_jobs_is_refused(project, jobs):
    result = make(project, "-n", "char", f"JOBS={jobs}")
    assert result.returncode != 0 and "JOBS must be a whole number above zero" in result.stderr


def test_jobs_on_the_command_line_wins_over_the_environment(project):
    result = make(project, "-pn", "char", "JOBS=2", environment={"STAVE_JOBS": "5"})
    assert re.search(r"^STAVE_JOBS := 2$", result.stdout, re.M)
    result = make(project, "-pn", "char", environment={"STAVE_JOBS": "5"})
    assert re.search(r"^STAVE_JOBS = 5$", result.stdout, re.M)


def test_views_copy_nothing_from_a_partial_build(project):
    build(project, ["rails/corners.toml", "lef/site.lef", *views(cells()[0])])
    result = make(project, "views")
    assert result.returncode != 0 and "nothing was copied" in result.stderr
    assert f"build/lib/slow/{cells()[1]}.lib" in result.stderr
    assert (project / "signoff" / "corners.toml").read_text() == "committed\n"
    assert (project / views(cells()[0])[0]).read_text() == "committed\n"


def test_views_copy_a_whole_build(project):
    build(project, ["rails/corners.toml", "lef/site.lef", *(view for cell in cells() for view in views(cell))])
    result = make(project, "views")
    assert result.returncode == 0, result.stderr
    assert all((project / view).read_text() == "built\n" for cell in cells() for view in views(cell))
    assert (project / "signoff" / "corners.toml").read_text() == "built\n"
