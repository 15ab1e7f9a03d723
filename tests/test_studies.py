# ============================================================================
# test_studies.py  Set-up faults, progress and stopping of the long studies
# ============================================================================

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from vaultflop import entry
from vaultflop.strike import benchtable
from vaultflop.strike.progress import Progress

from setup_faults import PLACES, assert_refused, unwritable, without_kit

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "vaultflop.limits.toml"
SCHEMATIC = ROOT / "cells" / "vf_dicedfs_1.spice"
POLLS     = 600          # rounds of POLL while waiting for a process
POLL      = 0.1          # s


def command(module: str, *arguments, environ=None, **options):
    environment = dict(os.environ if environ is None else environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, **options)


def one_error(result) -> str:
    """The single error line of a command that stopped before its work."""
    return assert_refused(result.returncode, result.stderr, "error: ")


def no_decks(folder: Path) -> bool:
    return not folder.exists() or not any(folder.rglob("*.sp"))


# ----------------------------------------------------------------------------
# Shared checks
# ----------------------------------------------------------------------------

def test_writable_folder_is_made(tmp_path):
    folder = tmp_path / "a" / "b"
    assert entry.writable_folder(folder) == folder
    assert folder.is_dir() and not any(folder.iterdir())


@pytest.mark.parametrize("where", PLACES)
def test_folder_that_cannot_be_written_fails(tmp_path, where):
    with pytest.raises(entry.EntryError, match="cannot be written"):
        entry.writable_folder(unwritable(tmp_path, where), "--runs")


def test_output_file_that_is_a_folder_fails(tmp_path):
    with pytest.raises(entry.EntryError, match="is a folder"):
        entry.writable_file(tmp_path, "--out")


@pytest.mark.parametrize("root, message", [("unset", "PDK_ROOT is not set"), ("blank", "PDK_ROOT is not set"),
                                           ("empty", "does not hold ihp-sg13g2")])
def test_missing_kit_fails(tmp_path, root, message):
    environ = without_kit(tmp_path, root)
    if root == "blank":
        environ["PDK_ROOT"] = " "
    with pytest.raises(entry.EntryError, match=message):
        entry.kit(environ)


def test_kit_without_its_spice_files_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(entry.EntryError, match=r"the kit has no libs.tech/ngspice/.spiceinit"):
        entry.kit(dict(os.environ, PDK_ROOT=str(tmp_path)))


def test_kit_of_this_machine_is_found():
    assert entry.kit().name == "ihp-sg13g2"


@pytest.mark.parametrize("value", [1e-12, "2", 37])
def test_positive_number_passes(value):
    assert entry.positive(value, "strike_let") == float(value)


@pytest.mark.parametrize("value", [0, -1e-12, "abc", None, True, float("nan"), float("inf"), "", [37]])
def test_number_that_is_not_positive_fails(value):
    with pytest.raises(entry.EntryError, match="strike_let is .*, not a positive number"):
        entry.positive(value, "strike_let")


def test_corner_outside_the_specification_fails():
    from vaultflop.characterize.corners import read_corners
    corners = read_corners(LIMITS)
    assert entry.corner("tt_3p30V_27C", corners).process == "tt"
    with pytest.raises(entry.EntryError, match="SIGNOFF_CORNER 'nokit' is not a corner of the specification"):
        entry.corner("nokit", corners, "SIGNOFF_CORNER")


# ----------------------------------------------------------------------------
# Studies stop before their first run
# ----------------------------------------------------------------------------

STUDIES = {
    "recovery":  ("vaultflop.strike.recovery", "--jobs", "1"),
    "edgetable": ("vaultflop.strike.edgetable", "--jobs", "1"),
    "edgecases": ("vaultflop.strike.edgecases", "--netlist", SCHEMATIC, "--case", "r23", "--net", "d1"),
}


def study(name: str, tmp_path, out=None, runs=None, environ=None):
    module, *arguments = STUDIES[name]
    out = out or tmp_path / "out" / "study.rst"
    runs = runs or tmp_path / "runs"
    if name != "edgecases":
        arguments += ["--out", out]
    return command(module, *arguments, "--runs", runs, environ=environ), runs


@pytest.mark.parametrize("name", list(STUDIES))
@pytest.mark.parametrize("where", PLACES)
def test_study_with_runs_folder_that_cannot_be_written_fails(tmp_path, name, where):
    result, _ = study(name, tmp_path, runs=unwritable(tmp_path, where))
    assert "--runs" in one_error(result) and "cannot be written" in result.stderr


@pytest.mark.parametrize("name", ["recovery", "edgetable"])
@pytest.mark.parametrize("where", PLACES)
def test_study_with_document_that_cannot_be_written_fails(tmp_path, name, where):
    result, runs = study(name, tmp_path, out=unwritable(tmp_path, where) / "study.rst")
    assert "cannot be written" in one_error(result)
    assert no_decks(runs)


@pytest.mark.parametrize("name", list(STUDIES))
@pytest.mark.parametrize("root", ["unset", "empty"])
def test_study_without_the_kit_fails(tmp_path, name, root):
    result, runs = study(name, tmp_path, environ=without_kit(tmp_path, root))
    assert "PDK_ROOT" in one_error(result)
    assert no_decks(runs)


def test_recovery_takes_its_workers_from_the_allowed_cores():
    environment = dict(os.environ, PYTHONPATH=str(ROOT), COLUMNS="200")
    first = min(os.sched_getaffinity(0))
    result = subprocess.run([sys.executable, "-m", "vaultflop.strike.recovery", "--help"], cwd=ROOT,
                            env=environment, capture_output=True, text=True,
                            preexec_fn=lambda: os.sched_setaffinity(0, {first}))
    assert result.returncode == 0
    assert re.search(r"--jobs JOBS\s+ngspice workers at once, 1 by default", result.stdout), result.stdout


# ----------------------------------------------------------------------------
# Testbench table
# ----------------------------------------------------------------------------

def limits_with(tmp_path, name: str, value: str) -> Path:
    text = LIMITS.read_text(encoding="utf-8")
    changed, count = re.subn(rf"\b{name} = [^,}}]+", f"{name} = {value}", text)
    assert count == 3
    path = tmp_path / "limits.toml"
    path.write_text(changed, encoding="utf-8")
    return path


@pytest.mark.parametrize("name, value", [("strike_let", '"abc"'), ("strike_let", "0"),
                                         ("strike_depth_um", "-1e-6"), ("strike_settle_ns", '"2.5 ns"')])
def test_benchtable_strike_parameter_that_is_not_positive_fails_before_the_benches(tmp_path, name, value):
    outputs = tmp_path / "outputs"
    result = command("vaultflop.strike.benchtable", "--limits", limits_with(tmp_path, name, value),
                     "--outputs", outputs, "--out", tmp_path / "results.rst")
    assert f"{name} is" in one_error(result) and "not a positive number" in result.stderr
    assert not any(outputs.glob("*.out"))


def test_benchtable_strike_parameter_just_above_zero_passes():
    params = benchtable.corner_params(LIMITS, ["tt_3p30V_27C"])
    assert params["strike_let"] == 37


@pytest.mark.parametrize("where", PLACES)
def test_benchtable_with_outputs_that_cannot_be_written_fails(tmp_path, where):
    result = command("vaultflop.strike.benchtable", "--outputs", unwritable(tmp_path, where),
                     "--out", tmp_path / "results.rst")
    assert "--outputs" in one_error(result)


def test_benchtable_without_the_kit_fails(tmp_path):
    outputs = tmp_path / "outputs"
    result = command("vaultflop.strike.benchtable", "--outputs", outputs, "--out", tmp_path / "results.rst",
                     environ=without_kit(tmp_path, "empty"))
    assert "PDK_ROOT" in one_error(result)
    assert not any(outputs.glob("*.out"))


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def test_progress_counts_by_condition(capsys):
    progress = Progress("recovery", "transients")
    progress.expect("tt 27", 2)
    progress.expect("ss 125", 4)
    assert progress.finish("ss 125", 2) == "recovery: ss 125 2 of 4 transients, 2 of 6 in all"
    assert progress.finish("tt 27") == "recovery: tt 27 1 of 2 transients, 3 of 6 in all"
    assert capsys.readouterr().err.splitlines() == ["recovery: ss 125 2 of 4 transients, 2 of 6 in all",
                                                    "recovery: tt 27 1 of 2 transients, 3 of 6 in all"]


def test_progress_names_its_phase():
    progress = Progress("edge table", "transients")
    progress.expect("tt 27", 1, "levels")
    progress.expect("tt 27", 3, "grid")
    assert progress.counted("tt 27", 1, max, 2, 5) == 5
    assert progress.line("tt 27") == "edge table (grid): tt 27 1 of 4 transients, 1 of 4 in all"


def test_progress_past_its_total_fails():
    progress = Progress("recovery")
    progress.expect("tt 27", 2)
    progress.finish("tt 27", 2)
    with pytest.raises(ValueError, match="more runs done at tt 27"):
        progress.finish("tt 27")


def test_progress_of_an_unknown_condition_fails():
    progress = Progress("recovery")
    progress.expect("tt 27", 1)
    with pytest.raises(KeyError, match="ss 125"):
        progress.finish("ss 125")
    with pytest.raises(ValueError, match="-1 runs"):
        progress.expect("ss 125", -1)


# ----------------------------------------------------------------------------
# Stopping
# ----------------------------------------------------------------------------

def children_of(pid: int) -> list:
    """Live processes whose parent is pid."""
    found = []
    for entry_path in Path("/proc").iterdir():
        if not entry_path.name.isdigit():
            continue
        try:
            fields = (entry_path / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if int(fields[1]) == pid and fields[0] != "Z":
            found.append(int(entry_path.name))
    return found


def alive(pid: int) -> bool:
    try:
        state = (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


def name_of(pid: int) -> str:
    try:
        return (Path("/proc") / str(pid) / "comm").read_text().strip()
    except OSError:
        return ""


def wait_for_children(process, wanted, count: int) -> list:
    """Children of the process named wanted, or of any name for None, once count of them run."""
    for _ in range(POLLS):
        found = [pid for pid in children_of(process.pid) if wanted is None or name_of(pid) == wanted]
        if len(found) >= count:
            return found
        if process.poll() is not None:
            break
        time.sleep(POLL)
    process.kill()
    pytest.fail(f"{count} {wanted} children never ran: {process.communicate()[1][-2000:]}")


def wait_for_end(process) -> tuple:
    for _ in range(POLLS):
        if process.poll() is not None:
            return process.communicate()
        time.sleep(POLL)
    process.kill()
    pytest.fail("the command did not end after the signal")


def test_children_are_ended_with_the_command(tmp_path):
    # Each child leaves a sleep in a process group of its own, as signoff sim
    # does with its ngspice runs.
    child = [sys.executable, "-c", "import subprocess, time; subprocess.Popen(['sleep', '1000'], process_group=0); "
             "time.sleep(1000)"]
    script = ("import threading, time\n"
              "from vaultflop import children\n"
              "children.stop_on_signals()\n"
              "for _ in range(3):\n"
              f"    threading.Thread(target=children.run, args=({child!r},), daemon=True).start()\n"
              "while children.running() < 3:\n"
              "    time.sleep(0.01)\n"
              "time.sleep(1000)\n")
    process = subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    starters = wait_for_children(process, None, 3)
    sleepers = []
    for _ in range(POLLS):
        sleepers = [pid for starter in starters for pid in children_of(starter) if name_of(pid) == "sleep"]
        if len(sleepers) == 3:
            break
        time.sleep(POLL)
    assert len(sleepers) == 3
    process.send_signal(signal.SIGTERM)
    _, error = wait_for_end(process)
    assert process.returncode == 128 + signal.SIGTERM
    assert "stopped by SIGTERM: 3 child processes ended" in error
    assert not any(alive(pid) for pid in starters + sleepers)


def test_no_child_starts_after_a_stop(tmp_path):
    script = ("from vaultflop import children\n"
              "children.stop()\n"
              "try:\n"
              "    children.run(['true'])\n"
              "except children.Stopped as error:\n"
              "    print(error)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.stdout.strip() == "true was not started: the command is stopping"


@pytest.mark.parametrize("name, stop", [("recovery", signal.SIGTERM), ("edgetable", signal.SIGINT)])
def test_study_ended_by_a_signal_leaves_no_ngspice(tmp_path, name, stop):
    module, *arguments = STUDIES[name]
    arguments[-1] = "2"
    process = subprocess.Popen([sys.executable, "-m", module, *map(str, arguments), "--out", tmp_path / "out.rst",
                                "--runs", tmp_path / "runs"], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    runs = wait_for_children(process, "ngspice", 2)
    process.send_signal(stop)
    _, error = wait_for_end(process)
    assert process.returncode == 128 + stop
    assert f"stopped by {signal.Signals(stop).name}" in error
    assert "Traceback" not in error
    assert not any(alive(pid) for pid in runs)
    assert not (tmp_path / "out.rst").exists()


# ----------------------------------------------------------------------------
# Testbench results against the schematic
# ----------------------------------------------------------------------------

RESULTS = ROOT / "doc" / "dicedfs_results.rst"


def test_committed_results_match_committed_schematic():
    benchtable.check_checksum(RESULTS, SCHEMATIC)


def test_results_of_another_netlist_fail(tmp_path):
    copy = tmp_path / "vf_dicedfs_1.spice"
    copy.write_text(SCHEMATIC.read_text(encoding="utf-8") + "* one more line\n", encoding="utf-8")
    with pytest.raises(benchtable.TableError, match="was measured on a netlist with sha256"):
        benchtable.check_checksum(RESULTS, copy)


@pytest.mark.parametrize("count", [0, 2])
def test_results_without_one_checksum_fail(tmp_path, count):
    text = RESULTS.read_text(encoding="utf-8")
    digest = benchtable.read_checksum(RESULTS)
    found = re.search(r"\(sha256\s+[0-9a-f]{64}\)", text).group(0)
    changed = text.replace(found, "(sha256 unknown)" if count == 0 else f"{found} {found}")
    document = tmp_path / "results.rst"
    document.write_text(changed, encoding="utf-8")
    with pytest.raises(benchtable.TableError, match=f"gives {count} netlist checksums"):
        benchtable.read_checksum(document)
    assert len(digest) == 64


def test_missing_results_fail(tmp_path):
    with pytest.raises(benchtable.TableError, match="no such document"):
        benchtable.read_checksum(tmp_path / "none.rst")
    with pytest.raises(benchtable.TableError, match="no netlist"):
        benchtable.check_checksum(RESULTS, tmp_path / "none.spice")


def test_edge_table_prints_its_progress_by_condition(tmp_path):
    result = command("vaultflop.strike.edgetable", "--netlist", SCHEMATIC, "--out", tmp_path / "edge.rst",
                     "--runs", tmp_path / "runs", "--jobs", "2", "--conditions", "tt_3p30V_27C:27",
                     "--states", "q0d1", "--edges", "rise", "--nets", "mx1")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stderr.splitlines() if line.startswith("edge table")]
    transients = int(re.search(r"^(\d+) transients", result.stdout, re.M).group(1))
    assert lines[0] == "edge table (levels): tt 27 1 of 1 transients, 1 of 1 in all"
    assert lines[-1] == f"edge table (grid): tt 27 {transients} of {transients} transients, " \
                        f"{transients} of {transients} in all"
    assert len(lines) == transients
