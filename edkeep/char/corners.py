import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import CharError

KIT = "ihp-sg13g2"
SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def label(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m")
        return f"{self.name}_{volts}V_{degrees}C"

    def models(self):
        """The kit's model sections, as the sign-off tool loads them for this corner."""
        folder = kit_root() / "libs.tech/ngspice/models"
        sections = {"MOSlv": f"mos_{self.process}", "MOShv": f"mos_{self.process}", "RES": f"res_{self.res}",
                    "CAP": f"cap_{self.cap}", "HBT": f"hbt_{self.hbt}",
                    "DIO": f"dio_{self.process if self.process in ('ss', 'ff') else 'tt'}"}
        lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
        return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def kit_root():
    if "PDK_ROOT" not in os.environ:
        raise CharError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(os.environ["PDK_ROOT"], KIT)
    if not (root / "libs.tech/ngspice/.spiceinit").is_file():
        raise CharError(f"{root}/libs.tech/ngspice/.spiceinit is missing")
    return root


def read_config(path):
    """The configuration with its included files merged in, as plain tables."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    merged = {}
    includes = data.pop("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(other).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = merged[key] | value
        else:
            merged[key] = value
    if merged.get("kit", KIT) != KIT:
        raise CharError(f"{path}: kit {merged['kit']!r} is not {KIT}, the only kit this characteriser knows")
    return merged


def corners(config, path="configuration"):
    found = {}
    for entry in config.get("corner", []):
        if not {"name", "vdd", "temp"} <= entry.keys():
            continue
        try:
            found[entry["name"]] = Corner(entry["name"], entry.get("process", entry["name"]), float(entry["vdd"]),
                                          float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"),
                                          entry.get("hbt", "typ"))
        except (TypeError, ValueError):
            raise CharError(f"{path}: corner {entry['name']} has a vdd or temp that is no number") from None
    return found
