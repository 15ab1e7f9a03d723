# ============================================================================
# environment.py  Bench condition read from the sign-off environment
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vaultflop.characterize.corners import PROCESSES


class BenchError(RuntimeError):
    pass


def variable(environ, name) -> str:
    value = environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(environ, name) -> float:
    text = variable(environ, name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a finite number: {text!r}")
    return value


def positive(environ, name) -> float:
    value = number(environ, name)
    if value <= 0:
        raise BenchError(f"{name} is not a positive number: {environ[name].strip()!r}")
    return value


def file(environ, name) -> Path:
    path = Path(variable(environ, name))
    if not path.is_file():
        raise BenchError(f"{name} names no file: {path}")
    return path.resolve()


# ----------------------------------------------------------------------------
# Condition from the environment
# ----------------------------------------------------------------------------

HEADER_PARAMS = ("vdd", "strike_let", "strike_depth_um", "strike_tr_ps", "strike_tf_ps",
                 "strike_qmax_factor", "strike_settle_ns")


@dataclass(frozen=True)
class Condition:
    corner:  str
    process: str
    vdd:     float
    temp:    float
    folder:  Path
    header:  Path
    netlist: Path
    settle:  float        # s after the strike
    model:   tuple        # strike model of the header, (name, value)

    @property
    def label(self) -> str:
        return f"{self.corner} at {self.temp:g} C"


def header_values(path: Path) -> dict:
    """Numeric .param and .temp values of a sign-off header."""
    values = {}
    for line in path.read_text(encoding="utf-8").lower().splitlines():
        words = line.split()
        if words[:1] == [".temp"] and len(words) == 2:
            pairs = [("temp", words[1])]
        elif words[:1] == [".param"]:
            pairs = re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[len(".param"):])
        else:
            continue
        for name, text in pairs:
            try:
                values[name] = float(text)
            except ValueError:
                pass
    return values


def read_condition(environ) -> Condition:
    corner = variable(environ, "SIGNOFF_CORNER")
    process = variable(environ, "SIGNOFF_PROCESS")
    if process not in PROCESSES:
        raise BenchError(f"SIGNOFF_PROCESS {process!r} is not one of {', '.join(PROCESSES)}")
    vdd = number(environ, "SIGNOFF_VDD")
    if vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD {vdd:g} is not a supply")
    temp = number(environ, "SIGNOFF_TEMP")
    folder = Path(variable(environ, "SIGNOFF_DIR")).resolve()
    header = file(environ, "SIGNOFF_HEADER")
    netlist = file(environ, "SIGNOFF_NETLIST")

    # The decks take vdd and the strike model from the header, and the
    # thresholds here come from the environment, so the two must agree.
    values = header_values(header)
    missing = [name for name in HEADER_PARAMS if name not in values]
    if "temp" not in values:
        missing.append(".temp")
    if missing:
        raise BenchError(f"SIGNOFF_HEADER {header} defines no numeric {', '.join(missing)}")
    if abs(values["vdd"] - vdd) > 1e-9:
        raise BenchError(f"SIGNOFF_HEADER gives vdd {values['vdd']:g}, SIGNOFF_VDD {vdd:g}")
    if abs(values["temp"] - temp) > 1e-9:
        raise BenchError(f"SIGNOFF_HEADER gives .temp {values['temp']:g}, SIGNOFF_TEMP {temp:g}")
    settle = values["strike_settle_ns"] * 1e-9
    if settle <= 0:
        raise BenchError(f"SIGNOFF_HEADER gives strike_settle_ns {values['strike_settle_ns']:g}")
    model = tuple((name, values[name]) for name in HEADER_PARAMS if name.startswith("strike_"))
    return Condition(corner, process, vdd, temp, folder, header, netlist, settle, model)
