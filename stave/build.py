import shutil
import subprocess

from . import circuits
from .corners import BUILD, ROOT, StaveError

CONFIG = "signoff/stave.toml"


def signoff_command():
    found = shutil.which("signoff")
    if not found:
        raise StaveError("the signoff command is not on PATH")
    return found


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
    written = {"schematic": circuits.write_netlist(name),
               "layout": layout.write_gds(name, BUILD / "gds" / f"{name}.gds"),
               "site": lef.write_site(BUILD / "lef" / "site.lef"),
               "abstract": lef.write_cell(name, BUILD / "lef" / f"{name}.lef")}
    written["extracted"] = extract(name)
    for label, path in written.items():
        print(f"{name:12s} {label:10s} {path.relative_to(ROOT)}")

    if corner and isinstance(spec, circuits.Gate):
        swing(name, corner)


def swing(name, corner):
    """Boost-phase levels of the extracted cell at one corner, from the swing bench."""
    from . import benches

    missing = [other for other in benches.CELLS if not (BUILD / "extracted" / f"{other}.spice").is_file()]
    if missing:
        raise StaveError(f"the swing bench also needs the extracted {', '.join(missing)}; run `stave cell` for it first")
    found, failed = benches.run("swing", corner, extracted=BUILD / "extracted")
    if failed:
        raise StaveError(f"swing bench at {corner.name}: no value for {', '.join(failed)}")
    rows = benches.limits()["swing"]
    for figure in sorted(figure for figure, row in rows.items() if row[2] == name):
        if figure not in found:
            raise StaveError(f"swing bench at {corner.name}: no value for {figure}")
        values = found[figure]
        print(f"{name:12s} {figure:10s} {min(values):.3f} to {max(values):.3f} of Vphi at {corner.name}")
