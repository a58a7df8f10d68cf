import os
import re
import subprocess
import threading
from pathlib import Path

from .corners import StaveError, osdi_lines

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such command|undefined parameter|could not find", re.I)

# CPU seconds of every finished ngspice run, by run folder; characterisation sums them by cell and kind
CPU = {}
CPU_LOCK = threading.Lock()


def run(folder, deck_name, text, log_name, minutes):
    """Run a deck in ngspice, alone in its folder with one thread; return (log text, exit code).

    The run's user and system time is added to CPU under its folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi_lines(), ""]))
    (folder / deck_name).write_text(text)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise StaveError("ngspice is not on the PATH") from None
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(minutes * 60, stop)
    timer.start()
    try:
        log = process.stdout.read()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    with CPU_LOCK:
        CPU[folder.resolve()] = CPU.get(folder.resolve(), 0.0) + usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise StaveError(f"ngspice ran past {minutes} minutes on {folder / deck_name}")
    (folder / log_name).write_text(log)
    return log, process.returncode


def cpu_seconds(folder):
    """CPU seconds of the ngspice runs in a folder and below it."""
    folder = Path(folder).resolve()
    with CPU_LOCK:
        return sum(seconds for path, seconds in CPU.items() if path == folder or path.is_relative_to(folder))


def errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]
