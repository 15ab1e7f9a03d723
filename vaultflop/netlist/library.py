# ============================================================================
# library.py  Cell lookup and netlisting with hdl21 or plain writer
# ============================================================================

import importlib
import io
import re
import sys
from pathlib import Path

from . import devices, spice
from .spice import NetlistError

CELLS = Path(__file__).resolve().parents[1] / "cells"
NAME  = re.compile(r"[a-z][a-z0-9_]*")


def cell_names() -> list:
    return sorted(path.stem for path in CELLS.glob("*.py") if path.stem != "__init__")


def load_cell(name: str):
    if not NAME.fullmatch(name) or not (CELLS / f"{name}.py").is_file():
        raise NetlistError(f"no cell {name!r}: vaultflop/cells/{name}.py does not exist")
    cell = getattr(importlib.import_module(f"vaultflop.cells.{name}"), name, None)
    if cell is None:
        raise NetlistError(f"vaultflop/cells/{name}.py defines no module {name}")
    return cell


def netlist_cell(name: str, use_hdl21: bool = True) -> str:
    cell = load_cell(name)

    # hdl21 first, plain writer as fallback
    if use_hdl21 and devices.h is not None:
        stream = io.StringIO()
        try:
            devices.h.netlist(cell, stream, fmt="spice")
            return spice.canonical(stream.getvalue(), name)
        except Exception as error:
            print(f"warning: hdl21 could not netlist {name}, using the plain writer: {error}",
                  file=sys.stderr)

    return spice.plain(cell)
