# ============================================================================
# corners.py  Corners of the specification and their model sections
# ============================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path


class CornerError(ValueError):
    pass


# A corner without res, cap or hbt takes the kit's typical sections, as the
# sign-off header does.
TYPICAL = "typ"
# The kit's diode models have no skewed sections, so sf and fs are refused.
PROCESSES = ("tt", "ss", "ff")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str
    hbt:     str

    def header(self, pdk_root=None) -> str:
        models = Path(pdk_root or kit_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        lines = [
            f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
            f".lib {models / 'cornerMOShv.lib'} mos_{self.process}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
            f".lib {models / 'cornerHBT.lib'} hbt_{self.hbt}",
            f".lib {models / 'cornerDIO.lib'} dio_{self.process}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]
        return "\n".join(lines) + "\n"


def kit_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise CornerError("PDK_ROOT does not hold ihp-sg13g2")
    return root


def read_corners(path) -> list:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except IsADirectoryError:
        raise CornerError(f"{path}: a folder, not a limits file") from None
    except UnicodeDecodeError:
        raise CornerError(f"{path}: the limits file is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    if data.get("kit") != "ihp-sg13g2":
        raise CornerError(f"{path}: kit {data.get('kit')!r} is not ihp-sg13g2")
    entries = data.get("corner") or []
    if not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")

    corners = []
    for entry in entries:
        name = entry.get("name", "?")
        try:
            process = entry["process"]
            vdd = float(entry["vdd"])
            temp = float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {name} lacks a usable {error}") from None
        if process not in PROCESSES:
            raise CornerError(f"{path}: corner {name} has unknown process {process!r}")
        corners.append(Corner(name, process, vdd, temp,
                              entry.get("res", TYPICAL), entry.get("cap", TYPICAL),
                              entry.get("hbt", TYPICAL)))
    return corners
