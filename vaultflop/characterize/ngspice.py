# ============================================================================
# ngspice.py  Batch runs of ngspice in their own folders
# ============================================================================

import os
import re
import shutil
from pathlib import Path

import numpy as np

from vaultflop import children

from .corners import CornerError, kit_root


class SimulationError(RuntimeError):
    pass


# ngspice goes on after a failed analysis inside a control block, so its log
# is searched as well as its exit status.
TROUBLE = re.compile(r"error|abort|timestep too small|singular matrix|failed", re.I)


def run(folder: Path, deck_name: str, deck_text: str) -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_name
    deck.write_text(deck_text, encoding="utf-8")

    # The kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK, and PDK
    # may name another kit in the caller's environment.
    try:
        init = Path(kit_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    except CornerError as error:
        raise SimulationError(f"{deck}: {error}") from None
    if not init.is_file():
        raise SimulationError(f"{deck}: the kit has no {init}")
    shutil.copy(init, folder / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise SimulationError(f"{deck}: ngspice is not on PATH")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = children.run(["ngspice", "-b", deck_name], cwd=folder, env=environment)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".out")).write_text(log, encoding="utf-8")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with status {result.returncode}\n{_tail(log)}")
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SimulationError(f"{deck}: ngspice reported a problem\n" + "\n".join(trouble[:10]))
    return log


def read_columns(path: Path, deck: str, names: list) -> dict:
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{deck}: ngspice wrote no {path.name}") from None
    if len(lines) < 3:
        raise SimulationError(f"{deck}: {path.name} holds no waveform")
    header = lines[0].split()
    if header != ["time", *names]:
        raise SimulationError(f"{deck}: {path.name} has columns {header}, expected time {' '.join(names)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{deck}: {path.name} holds a line that is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{deck}: {path.name} has rows of unequal length")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{deck}: {path.name} holds a non-finite value or a time that does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_values(log: str, deck: str, key: str, count: int) -> list:
    """Lines 'keyINDEX = VALUE' that a deck prints, one per index."""
    found = {}
    pattern = re.compile(rf"^{re.escape(key)}(\d+)\s*=\s*(\S+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{deck}: unreadable line {line!r}") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise SimulationError(f"{deck}: no {key} value for {', '.join(map(str, missing))}")
    return [found[index] for index in range(count)]


def _tail(text, count=20):
    return "\n".join(text.splitlines()[-count:])
