import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def typ_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("static")
    subprocess.run(["make", "-C", str(ROOT / "benches" / "static"), f"OUT={out}",
                    f"{out}/typ_1p20V_25C/fmax.txt"], check=True, capture_output=True, env={
                        "PATH": "/usr/local/bin:/usr/bin:/bin", "TMPDIR": "/tmp", "PDK_ROOT": "/opt/pdk"})
    return (out / "typ_1p20V_25C" / "sta.log").read_text()


def test_fmax_is_the_inverse_of_the_worst_path(typ_run):
    arrival = float(re.search(r"^\s*([\d.]+)\s+data arrival time", typ_run, re.M)[1])
    setup = float(re.search(r"^\s*(-?[\d.]+)\s+[\d.]+\s+library setup time", typ_run, re.M)[1])
    printed = float(re.search(r"^fmax_mhz = ([\d.]+)", typ_run, re.M)[1])
    assert printed == pytest.approx(1000 / (arrival - setup), rel=0.02)
