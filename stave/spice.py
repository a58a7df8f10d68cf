import concurrent.futures
import contextlib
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

# ngspice processes of this process that have not ended yet
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPING = threading.Event()


def run(folder, deck_name, text, log_name, minutes):
    """Run a deck in ngspice, alone in its folder with one thread; return (log text, exit code).

    The run's user and system time is added to CPU under its folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi_lines(), ""]))
    (folder / deck_name).write_text(text)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with RUNNING_LOCK:
        if STOPPING.is_set():
            raise StaveError("interrupted")
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise StaveError("ngspice is not on the PATH") from None
        RUNNING.add(process)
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
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        timer.cancel()
        with RUNNING_LOCK:
            RUNNING.discard(process)
    process.returncode = os.waitstatus_to_exitcode(status)
    with CPU_LOCK:
        CPU[folder.resolve()] = CPU.get(folder.resolve(), 0.0) + usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise StaveError(f"ngspice ran past {minutes} minutes on {folder / deck_name}")
    (folder / log_name).write_text(log)
    return log, process.returncode


def end_runs():
    """Kill every ngspice run of this process and refuse new ones until the flag is cleared."""
    with RUNNING_LOCK:
        STOPPING.set()
        for process in RUNNING:
            process.kill()


@contextlib.contextmanager
def pool(count):
    """A thread pool for jobs that run ngspice.

    An interrupt cancels the queue and kills the running ngspice processes, because the pool would otherwise run
    every queued job before it let the interrupt through."""
    executor = concurrent.futures.ThreadPoolExecutor(max_workers=count)
    try:
        yield executor
    except KeyboardInterrupt:
        executor.shutdown(wait=False, cancel_futures=True)
        end_runs()
        raise
    finally:
        executor.shutdown(wait=True)
        STOPPING.clear()


def cpu_seconds(folder):
    """CPU seconds of the ngspice runs in a folder and below it."""
    folder = Path(folder).resolve()
    with CPU_LOCK:
        return sum(seconds for path, seconds in CPU.items() if path == folder or path.is_relative_to(folder))


def errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]
