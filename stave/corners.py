import dataclasses
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNERS_FILE = ROOT / "signoff" / "corners.toml"


class StaveError(Exception):
    pass


def write_file(path, text):
    """Write beside the old file and rename, so that a reader never sees half a file.

    The partial file carries the process id, because builds of two cells write site.lef at the same time."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.stem}.{os.getpid()}.partial{path.suffix}")
    partial.write_text(text)
    os.replace(partial, path)
    return path


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vphi: float
    temp: float
    kit_liberty: str
    # the phi frequency that every gate of the fast array must hold at this corner (the frequency floor)
    floor: float
    # the stretch goal above the floor, which the sweep measures
    stretch: float

    @property
    def section(self):
        return f"mos_{self.process}"


CORNERS = {
    "typ": Corner("typ", "tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C", 750e6, 1e9),
    "slow": Corner("slow", "ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C", 475e6, 650e6),
}


def corner(name):
    if name not in CORNERS:
        raise StaveError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise StaveError("no corner given")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StaveError(f"corner {', '.join(repeated)} is given more than once in {text!r}")
    return [corner(name) for name in names]


# a plausible threshold of sg13_lv_nmos; a value outside it is a garbled corner file
VTH_RANGE = (0.2, 0.8)


def vdd_prime(vphi, vth):
    return (vphi + vth) / 2


def vss_prime(vphi, vth):
    return (vphi - vth) / 2


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise StaveError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return path


def model_lines(corner_):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models}/cornerMOSlv.lib {corner_.section}"]


def osdi_lines():
    folder = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    return [f"osdi {path}" for path in sorted(folder.glob("psp103*.osdi"))]


def thresholds(path=CORNERS_FILE):
    """Vth of each corner from the generated corner file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StaveError(f"cannot read {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            value = entry["params"]["vth"]
        except (KeyError, TypeError):
            raise StaveError(f"{path}: corner entry without params.vth: {entry}") from None
        name = entry.get("name", "?")
        try:
            found[name] = float(value)
        except (TypeError, ValueError):
            raise StaveError(f"{path}: params.vth of corner {name} is {value!r}, which is no number") from None
        if not VTH_RANGE[0] <= found[name] <= VTH_RANGE[1]:
            raise StaveError(f"{path}: params.vth of corner {name} is {found[name]:g} V, outside "
                             f"{VTH_RANGE[0]:g} to {VTH_RANGE[1]:g} V; run `stave rails` and `make views` again")
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise StaveError(f"{path} has no Vth for {', '.join(missing)}")
    return found


def rails(corner_, path=CORNERS_FILE):
    vth = thresholds(path)[corner_.name]
    return {"vphi": corner_.vphi, "vth": vth,
            "vddp": vdd_prime(corner_.vphi, vth), "vssp": vss_prime(corner_.vphi, vth)}
