import os
import re
import subprocess
from pathlib import Path

from .corners import StaveError, osdi_lines

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such command|undefined parameter|could not find", re.I)


def run(folder, deck_name, text, log_name, minutes):
    """Run a deck in ngspice, alone in its folder with one thread; return (log text, exit code)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi_lines(), ""]))
    (folder / deck_name).write_text(text)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise StaveError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise StaveError(f"ngspice ran past {minutes} minutes on {folder / deck_name}") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    return log, done.returncode


def errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]
