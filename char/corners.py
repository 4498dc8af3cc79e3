import dataclasses
import os
import re
import tomllib
from pathlib import Path

from .cells import CharError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "elvimo.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        """elvimo_tt_1p20V_25C: process, supply and temperature, as the kit names its own."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "n")
        return f"elvimo_{self.process}_{volts}V_{degrees}C"


def corners(path=LIMITS):
    try:
        spec = tomllib.loads(Path(path).read_text())
        found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in spec["corner"]]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read the corners of {path}: {error}")
    if not found:
        raise CharError(f"{path} names no corner")
    return {corner.name: corner for corner in found}


def header(corner):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise CharError("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f".lib {models} mos_{corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + models)


# NETLISTS

def subcircuit_ports(path, name):
    """The port order of .subckt NAME in a SPICE file, with continuation lines joined."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CharError(f"cannot read the netlist {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise CharError(f"{path} has no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]
