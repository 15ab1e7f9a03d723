# ============================================================================
# environment.py  Bench condition read from the sign-off environment
# ============================================================================

import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from vaultflop import entry
from vaultflop.characterize.corners import PROCESSES, Corner, CornerError, read_corners

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vaultflop.limits.toml"


class BenchError(RuntimeError):
    pass


def variable(environ, name) -> str:
    value = environ.get(name, "").strip()
    if not value and name.startswith("SIGNOFF_"):
        raise BenchError(f"{name} is not set, as sign-off sets it (--help gives the signoff sim command)")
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
# Strike condition
# ----------------------------------------------------------------------------

MODEL = ("strike_let", "strike_depth_um", "strike_tr_ps", "strike_tf_ps", "strike_qmax_factor")


@dataclass(frozen=True)
class Condition:
    corner:    Corner
    model:     tuple      # strike model, (name, value)
    settle_ns: float
    header:    Path = None    # sign-off header with models and strike model, in place of the corner's

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    @property
    def temp(self) -> float:
        return self.corner.temp

    @property
    def label(self) -> str:
        return f"{self.corner.process} {self.corner.temp:g}"

    @property
    def title(self) -> str:
        return f"{self.corner.name} at {self.corner.temp:g} C"

    @property
    def folder(self) -> str:
        return f"{self.corner.process}_{self.corner.temp:g}C".replace("-", "m")


def _model(values: dict, where: str) -> tuple:
    model = []
    for name in (*MODEL, "strike_settle_ns"):
        try:
            value = float(values[name])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{where} has no usable {name}") from None
        if not (np.isfinite(value) and value > 0):
            raise BenchError(f"{where} has {name} = {value:g}, not a positive number")
        model.append((name, value))
    return tuple(model)


def read_limits(limits, chosen) -> list:
    """Conditions of (corner name, temperature) pairs from the corners of a limits file."""
    limits = Path(limits)
    try:
        corners = {corner.name: corner for corner in read_corners(limits)}
    except CornerError as error:
        raise BenchError(str(error)) from None
    entries = tomllib.loads(limits.read_text(encoding="utf-8"))["corner"]
    params = {entry.get("name"): entry.get("params") or {} for entry in entries}

    conditions = []
    for name, temp in chosen:
        if name not in corners:
            raise BenchError(f"{limits}: no corner {name}")
        model = _model(params[name], f"{limits}: corner {name}")
        conditions.append(Condition(replace(corners[name], temp=float(temp)), model[:-1], model[-1][1]))
    return conditions


# ----------------------------------------------------------------------------
# Condition from the sign-off environment
# ----------------------------------------------------------------------------

HEADER_PARAMS = ("vdd", *MODEL, "strike_settle_ns")


@dataclass(frozen=True)
class Signoff:
    condition: Condition
    netlist:   Path
    folder:    Path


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


def read_condition(environ, limits=LIMITS) -> Signoff:
    """The condition that sign-off hands a bench, checked against the corners of the limits file,
    and the bench's run folder, proved writable, before any run."""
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
    sections = [variable(environ, f"SIGNOFF_{name}") for name in ("RES", "CAP", "HBT")]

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
    model = _model(values, f"SIGNOFF_HEADER {header}")

    try:
        known = entry.corner(corner, read_corners(limits), "SIGNOFF_CORNER")
    except (CornerError, entry.EntryError) as error:
        raise BenchError(str(error)) from None
    if known.process != process or abs(known.vdd - vdd) > 1e-9:
        raise BenchError(f"SIGNOFF_CORNER {corner} is process {known.process} at {known.vdd:g} V in {limits}, "
                         f"but SIGNOFF_PROCESS and SIGNOFF_VDD give {process} at {vdd:g} V")
    try:
        entry.writable_folder(folder, "SIGNOFF_DIR")
        entry.kit()
    except entry.EntryError as error:
        raise BenchError(str(error)) from None
    condition = Condition(Corner(corner, process, vdd, temp, *sections), model[:-1], model[-1][1], header)
    return Signoff(condition, netlist, folder)
