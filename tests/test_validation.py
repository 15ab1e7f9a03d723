# ============================================================================
# test_validation.py  Strike engine regression against the kit's subcircuits
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from vaultflop.strike import engine, validation
from vaultflop.strike.environment import BenchError
from vaultflop.strike.validation import Difference, Item, Outcome

from setup_faults import LIMIT_FAULTS, PLACES, assert_refused, bad_limits, unwritable, without_kit

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Set and reference files
# ----------------------------------------------------------------------------

def test_committed_set_is_the_generated_one(tmp_path):
    path = tmp_path / "set.csv"
    validation.write_set(validation.make_set(), path)
    assert path.read_text(encoding="utf-8") == validation.SET.read_text(encoding="utf-8")


def test_set_holds_every_part_of_the_validation():
    items = validation.read_set()
    kinds = {kind: sum(1 for item in items if item.kind == kind) for kind in validation.RUNNERS}
    assert kinds["case"] == 2
    assert kinds["edge"] == 116 + 32
    assert kinds["stored"] == 32 and kinds["setb"] == 18 and kinds["cell"] == 4
    assert kinds["case"] + kinds["edge"] == 150


def test_reference_covers_the_set_on_the_same_netlists():
    items = validation.read_set()
    reference, sums = validation.read_results(validation.REFERENCE)
    assert {item.name for item in items} == set(reference)
    committed = [item for item in items if not item.netlist.startswith("build/")]
    validation.check_sums(committed, sums)


def test_garbled_set_row_fails(tmp_path):
    path = tmp_path / "set.csv"
    lines = validation.SET.read_text(encoding="utf-8").splitlines()
    lines[2] = lines[2].replace(",27,", ",warm,", 1)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    with pytest.raises(BenchError, match=":3: a row"):
        validation.read_set(path)


def test_set_of_another_generator_fails(tmp_path):
    path = tmp_path / "set.csv"
    path.write_text("kind,netlist\n", encoding="utf-8")
    with pytest.raises(BenchError, match="not a validation set"):
        validation.read_set(path)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(BenchError, match="no reference result file"):
        validation.read_results(tmp_path / "none.csv")


def test_changed_netlist_fails_the_checksum(tmp_path):
    item = Item("cell", validation.TWO_FINGER, "tt_3p30V_27C", 27.0)
    with pytest.raises(BenchError, match="has changed"):
        validation.check_sums([item], {validation.TWO_FINGER: "0" * 64})
    with pytest.raises(BenchError, match="no checksum"):
        validation.check_sums([item], {})


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

ITEM = Item("edge", validation.KNOWN_BAD, "tt_3p30V_27C", 27.0, "rise", 0, 0, -0.6, "db", "N+")
CELL = Item("cell", validation.TWO_FINGER, "tt_3p30V_27C", 27.0, net="Y", drain="N+")


def test_equal_results_differ_by_nothing():
    outcome = Outcome("wrong", -0.59, 3.3)
    difference, = validation.compare([ITEM], {ITEM.name: outcome}, {ITEM.name: outcome})
    assert difference == Difference(ITEM.name, False, 0.0, 0.0)


def test_changed_verdict_and_both_extremes_are_seen():
    new = {ITEM.name: Outcome("pass", -0.5890, 3.3012)}
    old = {ITEM.name: Outcome("wrong", -0.5900, 3.3000)}
    difference, = validation.compare([ITEM], new, old)
    assert difference.changed
    assert difference.volts == pytest.approx(0.0012)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_worst_difference_in_either_order(first, second):
    differences = [Difference("a", False, first, 0.0), Difference("b", False, second, 0.0)]
    assert validation.worst(differences, "volts").volts == 2e-3


def test_glitch_width_on_one_side_only_fails():
    with pytest.raises(BenchError, match="one side only"):
        validation.compare([CELL], {CELL.name: Outcome("pass", -0.5, 3.3, 1e-9)},
                           {CELL.name: Outcome("pass", -0.5, 3.3)})


def test_item_without_reference_fails():
    with pytest.raises(BenchError, match="reference holds no result"):
        validation.compare([ITEM], {ITEM.name: Outcome("pass", 0, 0)}, {})


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="nothing"):
        validation.worst([], "volts")


# ----------------------------------------------------------------------------
# Prepared engine against the committed reference
# ----------------------------------------------------------------------------
# The two known-bad cases, a window end of each, one set-input strike at
# tt -40 C and the extracted vf_buf_4, through the engine that the benches use.

def subset() -> list:
    items = validation.read_set()
    chosen = [item for item in items if item.kind == "case"]
    chosen += [item for item in items if item.kind == "edge" and item.netlist == validation.KNOWN_BAD
               and (item.net, item.drain, item.edge, item.q, item.d, item.corner, item.why) in (
                   ("db", "N+", "rise", 0, 0, "tt_3p30V_27C", "window end"),
                   ("mx1", "P+", "fall", 0, 0, "ss_3p00V_125C", "window start"))]
    chosen += [item for item in items if item.kind == "setb" and item.temp == -40 and item.edge == "0"
               and item.net == "vf_buf_4 X"]
    chosen += [item for item in items if item.kind == "cell" and item.netlist == validation.EXTRACTED
               and item.temp == 27]
    return chosen


def test_prepared_engine_gives_the_reference_on_the_subset(tmp_path):
    items = subset()
    assert len(items) == 6
    reference, sums = validation.read_results(validation.REFERENCE)
    validation.check_sums(items, sums)
    results = validation.run_set(items, tmp_path, engine.PREPARED, jobs=2)
    differences = validation.compare(items, results, reference)
    assert not [difference.item for difference in differences if difference.changed]
    assert validation.worst(differences, "volts").volts < validation.VOLTS
    assert validation.worst(differences, "seconds").seconds < validation.SECONDS


def test_committed_report_is_of_this_engine():
    text = validation.REPORT.read_text(encoding="utf-8")
    assert f":Engine sha256: ``{validation.engine_checksum()}``" in text
    assert ":Verdicts changed: 0" in text


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Every refusal comes before the first ngspice run, so the run folder holds
# no deck. No test here writes the committed report.


def validate(tmp_path, runs=None, out=None, environ=None, extra=()):
    runs = tmp_path / "runs" if runs is None else runs
    out = tmp_path / "report.rst" if out is None else out
    command = [sys.executable, "-m", validation.GENERATOR, "--runs", str(runs), "--out", str(out), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=os.environ if environ is None else environ)


@pytest.mark.parametrize("place", PLACES)
def test_command_line_refuses_an_unwritable_run_folder(tmp_path, place):
    runs = unwritable(tmp_path, place)
    result = validate(tmp_path, runs=runs)
    assert_refused(result.returncode, result.stderr, str(runs), tmp_path / "runs")
    assert sorted(path.name for path in tmp_path.rglob("*")) in ([], ["file"])


@pytest.mark.parametrize("place", ["through a file", "under proc", "a folder"])
def test_command_line_refuses_an_unwritable_report(tmp_path, place):
    folder = tmp_path if place == "a folder" else unwritable(tmp_path, place)
    out = folder if place == "a folder" else folder / "report.rst"
    result = validate(tmp_path, out=out)
    assert_refused(result.returncode, result.stderr, str(folder), tmp_path / "runs")


@pytest.mark.parametrize("root", ["empty", "unset"])
def test_command_line_refuses_a_missing_kit(tmp_path, root):
    environ = without_kit(tmp_path, root)
    result = validate(tmp_path, environ=environ)
    assert_refused(result.returncode, result.stderr, "PDK_ROOT", tmp_path / "runs")
    assert not (tmp_path / "report.rst").exists()


def test_command_line_refuses_no_workers(tmp_path):
    result = validate(tmp_path, extra=("--jobs", "0"))
    assert_refused(result.returncode, result.stderr, "--jobs", tmp_path)


@pytest.mark.parametrize("kind", LIMIT_FAULTS)
def test_command_line_refuses_bad_limits(tmp_path, monkeypatch, capsys, kind):
    path = bad_limits(tmp_path, kind)
    monkeypatch.setattr(validation, "LIMITS", path)
    code = validation.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "report.rst")])
    assert_refused(code, capsys.readouterr().err, str(path), tmp_path / "runs")


def test_command_line_refuses_a_missing_extracted_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(validation, "SETB_EXTRACTED", "build/absent")
    code = validation.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "report.rst")])
    assert_refused(code, capsys.readouterr().err, "build/absent", tmp_path / "runs")
