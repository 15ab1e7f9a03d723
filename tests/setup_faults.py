# ============================================================================
# setup_faults.py  Set-up faults shared by the command-line tests
# ============================================================================

import os
import tomllib
from pathlib import Path

from vaultflop.characterize.corners import read_corners

ROOT           = Path(__file__).resolve().parents[1]
GARBLED_LIMITS = ROOT / "tests" / "cases" / "tools_garbled.limits.toml"
PLACES         = ("through a file", "under proc")
CORNER         = "tt_3p30V_27C"
LIMIT_FAULTS   = ("missing", "not TOML", "folder", "not UTF-8")

SET_UP_FAULTS = ("nokit corner", "folder through a file", "folder under /proc", "empty PDK_ROOT", "no PDK_ROOT")


def set_up_fault(folder: Path, fault: str) -> tuple:
    """Changes that break the set-up one way, and the start of the one line that must name it."""
    (folder / "file").write_text("", encoding="utf-8")
    (folder / "pdk").mkdir()
    through_file = folder / "file" / "run"
    return {"nokit corner":          ({"SIGNOFF_CORNER": "nokit"},
                                      "error: SIGNOFF_CORNER 'nokit' is not a corner of the specification"),
            "folder through a file": ({"SIGNOFF_DIR": str(through_file)},
                                      f"error: SIGNOFF_DIR {through_file} cannot be written"),
            "folder under /proc":    ({"SIGNOFF_DIR": "/proc/vaultflop-run"},
                                      "error: SIGNOFF_DIR /proc/vaultflop-run cannot be written"),
            "empty PDK_ROOT":        ({"PDK_ROOT": str(folder / "pdk")},
                                      f"error: PDK_ROOT {folder / 'pdk'} does not hold ihp-sg13g2"),
            "no PDK_ROOT":           ({"PDK_ROOT": None}, "error: PDK_ROOT is not set")}[fault]


def marking_ngspice(folder: Path) -> tuple:
    """PATH with an ngspice first on it that leaves a mark and fails, and the mark."""
    folder.mkdir()
    mark = folder / "ran"
    stub = folder / "ngspice"
    stub.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n", encoding="utf-8")
    stub.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}", mark


def assert_stopped_before_ngspice(done, message: str, mark: Path) -> None:
    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith(message), done.stderr
    assert not mark.exists()


def assert_help_runs_the_bench(done, config: str, bench: str, command: str) -> None:
    """The help names the signoff sim line of the bench, which sign-off's configuration runs."""
    assert done.returncode == 0
    line = f"signoff sim {config} {bench} --corner {CORNER} --schematic"
    assert f"\n  {line}\n" in done.stdout
    assert "SIGNOFF_* variables that sign-off sets" in done.stdout and "SIGNOFF_DIR" in done.stdout

    benches = tomllib.loads((ROOT / config).read_text(encoding="utf-8"))["bench"]
    assert any(item["name"] == bench and command in item["command"] for item in benches)
    assert CORNER in [corner.name for corner in read_corners(ROOT / "signoff" / "vaultflop.limits.toml")]


# ----------------------------------------------------------------------------
# Command lines
# ----------------------------------------------------------------------------

def regular_file(tmp_path: Path) -> Path:
    path = tmp_path / "file"
    path.write_text("a file, not a folder\n", encoding="utf-8")
    return path


def unwritable(tmp_path: Path, place: str) -> Path:
    """A folder that root cannot write, because chmod does not stop root."""
    if place == "under proc":
        return Path("/proc/vaultflop-out")
    return regular_file(tmp_path) / "out"


def without_kit(tmp_path: Path, root: str) -> dict:
    """The environment with PDK_ROOT unset or naming an empty folder."""
    environ = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if root == "empty":
        (tmp_path / "pdk").mkdir()
        environ["PDK_ROOT"] = str(tmp_path / "pdk")
    return environ


def bad_limits(tmp_path: Path, kind: str) -> Path:
    path = tmp_path / "probe.limits.toml"
    if kind == "not TOML":
        return GARBLED_LIMITS
    if kind == "folder":
        path.mkdir()
    elif kind == "not UTF-8":
        path.write_bytes(b'kit = "\xff\xfe"\n')
    return path


def assert_refused(code: int, stderr: str, named: str, *untouched) -> str:
    """One error line naming the fault, a non-zero exit, and no file in the untouched folders."""
    lines = stderr.splitlines()
    assert code != 0
    assert "Traceback" not in stderr
    assert len(lines) == 1 and lines[0].startswith("error: "), stderr
    assert named in lines[0], lines[0]
    for folder in untouched:
        assert not [path for path in Path(folder).rglob("*") if path.is_file()], f"{folder} received a file"
    return lines[0]
