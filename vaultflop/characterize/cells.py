# ============================================================================
# cells.py  Functions, pins and grids of the characterised cells
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from .logic import Function

SUPPLIES = ("VDD", "VSS")


class CellError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Functions of the combinational cells
# ----------------------------------------------------------------------------

FUNCTIONS = {
    "vf_inv_1":  {"Y": "!A"},
    "vf_buf_4":  {"X": "A"},
    "vf_tie":    {"HI": "1", "LO": "0"},
    "vf_tap":    {},
    "vf_fill_1": {},
}

# Cells that hold no logic are marked for the placer.
ROLES = {
    "vf_tap":    "tap",
    "vf_fill_1": "filler",
    "vf_tie":    "tie",
}

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------
# Input slew (20% to 80%) in ns, and load in pF for a drive of one. The load
# axis is multiplied by the drive in the cell's name.

SLEWS = (0.02, 0.1, 0.3, 0.8, 2.0)
LOADS = (0.001, 0.01, 0.03, 0.08, 0.2)


@dataclass
class Cell:
    name:      str
    ports:     list
    outputs:   dict
    drive:     int
    role:      str = ""
    slews:     tuple = SLEWS
    loads:     tuple = field(default_factory=tuple)

    @property
    def inputs(self) -> list:
        return [port for port in self.ports if port not in self.outputs and port not in SUPPLIES]


def subckt_ports(netlist_text: str, name: str) -> list:
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", netlist_text, re.M | re.I)
    if not match:
        raise CellError(f"netlist has no .subckt {name}")
    return match.group(1).split()


def drive_of(name: str) -> int:
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else 1


def load_cell(name: str, netlist: Path, functions: dict = None) -> Cell:
    functions = FUNCTIONS if functions is None else functions
    if name not in functions:
        raise CellError(f"{name}: no function is known to the characteriser")
    try:
        ports = subckt_ports(Path(netlist).read_text(encoding="utf-8"), name)
    except FileNotFoundError:
        raise CellError(f"{name}: no extracted netlist {netlist}") from None
    except UnicodeDecodeError:
        raise CellError(f"{name}: netlist {netlist} is not UTF-8 text") from None
    except OSError as error:
        raise CellError(f"{name}: netlist {netlist} cannot be read: {error.strerror}") from None

    outputs = {pin: Function(text) for pin, text in functions[name].items()}
    for pin in SUPPLIES:
        if pin not in ports:
            raise CellError(f"{name}: netlist has no {pin} port")
    for pin, function in outputs.items():
        if pin not in ports:
            raise CellError(f"{name}: output {pin} is not a port of the netlist")
        for used in function.inputs:
            if used not in ports or used in outputs or used in SUPPLIES:
                raise CellError(f"{name}: function of {pin} reads {used}, which is not an input port")

    drive = drive_of(name)
    return Cell(name, ports, outputs, drive, ROLES.get(name, ""),
                loads=tuple(round(load * drive, 6) for load in LOADS))
