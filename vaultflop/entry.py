# ============================================================================
# entry.py  What a command line checks before its first simulation
# ============================================================================

"""
Each command of the project calls these before it simulates, so that a fault
of the set-up stops it at once with one line that names the file or variable
and the fault, in place of a traceback after minutes of runs.
"""

import argparse
import os
import shutil
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"


class EntryError(RuntimeError):
    pass


def _write_fault(path: Path):
    """Why no file can be written in the folder, made if missing, or None."""
    try:
        path.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=path, prefix=".vaultflop-write-"):
            pass
    except OSError as error:
        return error.strerror or str(error)
    return None


def writable_folder(path, what: str = "output folder") -> Path:
    """Make the folder if it is missing and prove that a file can be written in it."""
    path = Path(path)
    fault = _write_fault(path)
    if fault:
        raise EntryError(f"{what} {path} cannot be written: {fault}")
    return path


def writable_file(path, what: str = "output file") -> Path:
    """The folder of a file to be written, proved writable, and the file itself if it exists."""
    path = Path(path)
    if path.is_dir():
        raise EntryError(f"{what} {path} is a folder")
    fault = _write_fault(path.parent)
    if fault:
        raise EntryError(f"{what} {path} cannot be written: its folder {path.parent}: {fault}")
    if path.exists() and not os.access(path, os.W_OK):
        raise EntryError(f"{what} {path} cannot be written: permission denied")
    return path


def kit(environ=None) -> Path:
    """The kit under PDK_ROOT with the files that every ngspice run reads, and ngspice on PATH."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "").strip()
    if not root:
        raise EntryError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise EntryError(f"PDK_ROOT {root} does not hold {KIT}")
    ngspice = folder / "libs.tech" / "ngspice"
    for needed in (ngspice / ".spiceinit", ngspice / "models" / "cornerMOShv.lib"):
        if not needed.is_file():
            raise EntryError(f"PDK_ROOT {root}: the kit has no {needed.relative_to(folder)}")
    tool("ngspice", environ)
    return folder


def tool(name: str, environ=None) -> str:
    environ = os.environ if environ is None else environ
    found = shutil.which(name, path=environ.get("PATH"))
    if found is None:
        raise EntryError(f"{name} is not on PATH")
    return found


def positive(value, name: str) -> float:
    """A number greater than zero, from a limits file or a command line."""
    if isinstance(value, bool):
        raise EntryError(f"{name} is {value!r}, not a positive number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise EntryError(f"{name} is {value!r}, not a positive number") from None
    if not (number > 0 and number != float("inf")):
        raise EntryError(f"{name} is {value!r}, not a positive number")
    return number


def corner(name: str, corners, what: str = "corner") -> object:
    """The corner of that name among the specification's, or a fault that lists them."""
    found = [item for item in corners if item.name == name]
    if not found:
        raise EntryError(f"{what} {name!r} is not a corner of the specification "
                         f"({', '.join(item.name for item in corners)})")
    return found[0]


class Parser(argparse.ArgumentParser):
    """Argument parser whose faults take the one error line of every command."""

    def error(self, message):
        self.exit(2, f"error: {message}\n")
