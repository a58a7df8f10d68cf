import contextlib
import fcntl
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import circuits
from .corners import BUILD, ROOT, StaveError, pdk_root

CONFIG = "signoff/stave.toml"
TOOLS = ("signoff", "magic", "netgen")
LOCKS = BUILD / "lock"


def preflight():
    """The tools and the kit that a cell build needs, before anything is written."""
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise StaveError(f"{', '.join(missing)} not on the PATH")
    pdk_root()
    if not (ROOT / CONFIG).is_file():
        raise StaveError(f"{CONFIG} is missing")


def signoff_command():
    found = shutil.which("signoff")
    if not found:
        raise StaveError("the signoff command is not on PATH")
    return found


@contextlib.contextmanager
def locked(name, command, folder=None):
    """Hold the lock of a cell while a command builds or characterises it, after waiting for any other holder."""
    path = Path(folder or LOCKS) / f"{name}.lock"
    path.parent.mkdir(parents=True, exist_ok=True)
    # the file is never removed, because a waiting build holds it open and would lock a file nobody else sees
    with open(path, "a+") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another build"
            print(f"stave: waiting for {holder} to release {name}", file=sys.stderr, flush=True)
            fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        handle.truncate()
        handle.write(f"{command} (pid {os.getpid()})\n")
        handle.flush()
        yield


@contextlib.contextmanager
def kept(paths):
    """Put every file back as it was when the block fails, so that a failed build leaves the last good one."""
    saved = {}
    # builds of other cells also write site.lef, so each process keeps its own copy
    for path in paths:
        if path.is_file():
            saved[path] = path.with_name(f".{path.name}.{os.getpid()}.kept")
            shutil.copy2(path, saved[path])
    try:
        yield
    except BaseException:
        for path in paths:
            if path in saved:
                os.replace(saved[path], path)
            else:
                path.unlink(missing_ok=True)
        raise
    for backup in saved.values():
        backup.unlink()


def extract(name):
    """Run signoff's extraction, which writes the netlist that characterisation and the benches simulate."""
    result = subprocess.run([signoff_command(), "extract", CONFIG, name], cwd=ROOT,
                            capture_output=True, text=True)
    netlist = BUILD / "extracted" / f"{name}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise StaveError(f"signoff extract {name} failed:\n{result.stdout}{result.stderr}")
    return netlist


def cell(name, corner=None):
    from . import layout, lef

    spec = circuits.cell(name)
    preflight()
    bench = swing_bench(name) if corner else None
    targets = {"schematic": BUILD / "spice" / f"{name}.spice",
               "layout": BUILD / "gds" / f"{name}.gds",
               "site": BUILD / "lef" / "site.lef",
               "abstract": BUILD / "lef" / f"{name}.lef",
               "extracted": BUILD / "extracted" / f"{name}.spice"}
    with kept(list(targets.values())):
        circuits.write_netlist(name, targets["schematic"].parent)
        layout.write_gds(name, targets["layout"])
        lef.write_site(targets["site"])
        lef.write_cell(name, targets["abstract"])
        extract(name)
    for label, path in targets.items():
        print(f"{name:12s} {label:10s} {path.relative_to(ROOT)}")

    if bench:
        swing(name, corner, bench)


def swing_bench(name):
    """The swing deck that holds the cell's rows; refused before anything is built when it cannot run."""
    from . import benches

    rows = benches.limits()
    found = [bench for bench in ("swing", "swing_adder") if any(row[2] == name for row in rows.get(bench, {}).values())]
    if not found:
        raise StaveError(f"{name} has no swing row, so --corner has nothing to print; it prints the swing levels of "
                         f"the cells with rows in the swing decks")
    missing = [other for other in benches.CELLS if other != name and not (BUILD / "extracted" / f"{other}.spice").is_file()]
    if missing:
        raise StaveError(f"the swing bench includes every extracted gate, and {', '.join(missing)} "
                         f"{'is' if len(missing) == 1 else 'are'} not built; run `stave cell` for "
                         f"{'it' if len(missing) == 1 else 'each'} first (nothing was built)")
    return found[0]


def swing(name, corner, bench="swing"):
    """Boost-phase levels of the extracted cell at one corner, from the swing bench."""
    from . import benches

    started = time.monotonic()
    print(f"{name}: running the {bench} bench at {corner.name} on the extracted gates (about a minute on one core)", flush=True)
    found, failed = benches.run(bench, corner, extracted=BUILD / "extracted")
    if failed:
        raise StaveError(f"{bench} bench at {corner.name}: no value for {', '.join(failed)}")
    rows = benches.limits()[bench]
    for figure in sorted(figure for figure, row in rows.items() if row[2] == name):
        if figure not in found:
            raise StaveError(f"{bench} bench at {corner.name}: no value for {figure}")
        values = found[figure]
        print(f"{name:12s} {figure:10s} {min(values):.3f} to {max(values):.3f} of Vphi at {corner.name}")
    print(f"{name}: {bench} bench done in {time.monotonic() - started:.0f} s", flush=True)
