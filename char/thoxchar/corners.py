# ---------------------------------------------------------------------------
# corners.py
# Corners of the specification and their model sections
# ---------------------------------------------------------------------------
import os
import tomllib
from dataclasses import dataclass

from .errors import CharacteriserError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temperature = f"{self.temp:g}".replace("-", "m")
        return f"thoxgrid_{self.name}_{volts}V_{temperature}C"


def read_corners(limits_path):
    try:
        with open(limits_path, "rb") as file:
            limits = tomllib.load(file)
    except OSError as error:
        raise CharacteriserError(f"{limits_path}: cannot read the limits ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CharacteriserError(f"{limits_path}: not TOML ({error})")

    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriserError(f"{limits_path}: corner {entry.get('name', '?')} is incomplete ({error})")
    if not corners:
        raise CharacteriserError(f"{limits_path}: no [[corner]]")
    return corners


def model_lines(corner):
    """Model sections as the sign-off command loads them for thick-oxide devices."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriserError("PDK_ROOT is not set")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    library = os.path.join(models, "cornerMOShv.lib")
    if not os.path.isfile(library):
        raise CharacteriserError(f"{library}: the kit's thick-oxide models are missing")
    return f".lib {library} mos_{corner.process}\n.temp {corner.temp:g}\n"


def spiceinit_text():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriserError("PDK_ROOT is not set")
    osdi = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {os.path.join(osdi, model)}")
    return "\n".join(lines) + "\n"
