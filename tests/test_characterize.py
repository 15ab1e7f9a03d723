# ============================================================================
# test_characterize.py  Characteriser against hand figures of a switch cell
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from vaultflop.characterize import arcs, cells, corners, liberty, ngspice
from vaultflop.characterize.cells import CellError
from vaultflop.characterize.corners import CornerError
from vaultflop.characterize.logic import Function, LogicError, sense, side_states
from vaultflop.characterize.ngspice import SimulationError

from setup_faults import LIMIT_FAULTS, PLACES, assert_refused, bad_limits, unwritable, without_kit

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vaultflop.limits.toml"
HAND   = ROOT / "tests" / "cases" / "char_switch_inverter.spice"
TT     = "tt_3p30V_27C"

HAND_NAME      = "vf_hand_1"
HAND_FUNCTIONS = {HAND_NAME: {"Y": "!A"}}
HAND_SLEWS     = (0.002,)          # ns
HAND_LOADS     = (0.01, 0.02)      # pF

# Liberty units as the header declares them
NS = 1e-9
PF = 1e-12
PJ = 1e-12
PW = 1e-12

# The switches flip exactly at the input's 50% point, so the ramp adds nothing
# to the figures, and 2% still catches a factor of two or a swapped edge.
TOL = 0.02

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_values(path):
    """Resistor and capacitor values of a netlist, by element name."""
    values = {}
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if words and words[0][0] in "RC":
            match = re.fullmatch(r"([0-9.]+)(meg|[fpnumk]?)", words[-1].lower())
            values[words[0]] = float(match[1]) * SUFFIX[match[2]]
    return values


PARTS = spice_values(HAND)
R_UP  = PARTS["RUP"]
R_DN  = PARTS["RDN"]
R_LK  = PARTS["RLK1"] + PARTS["RLK2"]
C_INT = PARTS["CINT"]
C_IN  = PARTS["CIN"]


def corner_named(name):
    return next(corner for corner in corners.read_corners(LIMITS) if corner.name == name)


def hand_cell(slews, loads):
    cell = cells.load_cell(HAND_NAME, HAND, HAND_FUNCTIONS)
    cell.slews, cell.loads = slews, loads
    return cell


@pytest.fixture(scope="module")
def tt():
    return corner_named(TT)


# ----------------------------------------------------------------------------
# Hand cell through the characteriser
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand(tmp_path_factory, tt):
    folder = tmp_path_factory.mktemp("hand")
    cell = hand_cell(HAND_SLEWS, HAND_LOADS)
    arc, = arcs.arcs_of(cell)
    leakage = arcs.run_leakage(cell, tt, HAND, folder / "leakage")
    result = liberty.CellResult(cell, 1.0, leakage, [arcs.run_arc(cell, tt, arc, HAND, folder / arc.folder)])
    library = parse_liberty(liberty.library(tt, [result], "test_characterize"))
    return library.get_group("cell", HAND_NAME)


def output_table(cell, kind):
    pin = cell.get_group("pin", "Y")
    group = "internal_power" if kind.endswith("_power") else "timing"
    return pin.get_group(group).get_group(kind).get_array("values")


def test_liberty_units(tt):
    library = parse_liberty(liberty.header(tt, "test_characterize") + "}\n")
    assert library["time_unit"] == "1ns" and library["leakage_power_unit"] == "1pW"
    assert library["voltage_unit"] == "1V"
    assert [str(unit) for unit in library.get_attributes("capacitive_load_unit")[0]] == ["1", "pf"]


def test_hand_liberty_keeps_the_grid(hand):
    timing = hand.get_group("pin", "Y").get_group("timing")
    table = timing.get_group("cell_rise")
    assert timing["timing_sense"] == "negative_unate"
    np.testing.assert_allclose(table.get_array("index_1"), [HAND_SLEWS])
    np.testing.assert_allclose(table.get_array("index_2"), [HAND_LOADS])


def test_hand_delays(hand):
    load = np.array([HAND_LOADS]) * PF
    np.testing.assert_allclose(output_table(hand, "cell_fall") * NS, np.log(2) * R_DN * load, rtol=TOL)
    np.testing.assert_allclose(output_table(hand, "cell_rise") * NS, np.log(2) * R_UP * load, rtol=TOL)


def test_hand_slews(hand):
    load = np.array([HAND_LOADS]) * PF
    np.testing.assert_allclose(output_table(hand, "fall_transition") * NS, np.log(4) * R_DN * load, rtol=TOL)
    np.testing.assert_allclose(output_table(hand, "rise_transition") * NS, np.log(4) * R_UP * load, rtol=TOL)


def test_hand_internal_energy(hand, tt):
    energy = (output_table(hand, "rise_power") + output_table(hand, "fall_power")) * PJ
    np.testing.assert_allclose(energy, C_INT * tt.vdd ** 2, rtol=TOL)


def test_hand_leakage(hand, tt):
    expected = tt.vdd ** 2 / R_LK / PW
    states = hand.get_groups("leakage_power")
    assert len(states) == 2
    for state in states:
        assert state["value"] == pytest.approx(expected, rel=TOL)
    assert hand["cell_leakage_power"] == pytest.approx(expected, rel=TOL)


def test_hand_capacitance(hand):
    pin = hand.get_group("pin", "A")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert pin[name] * PF == pytest.approx(C_IN, rel=TOL), name


# ----------------------------------------------------------------------------
# Settle limit
# ----------------------------------------------------------------------------
# With no load term, a window starts as the ramp plus SETTLE_BASE. The base
# is set so that the window after `doublings` doublings is 1.3 times the
# rise's settle time, and the one before it 0.65 times.

SETTLE_SLEW = 0.1       # ns
SETTLE_LOAD = 0.05      # pF


def settle_base(doublings):
    point = arcs.Point(0, 0, SETTLE_SLEW, SETTLE_LOAD)
    settle = np.log(100) * R_UP * SETTLE_LOAD * PF + point.ramp / 2
    return 1.3 * settle / 2 ** doublings - point.ramp


def settle_arc(monkeypatch, doublings):
    monkeypatch.setattr(arcs, "SETTLE_PER_PF", 0.0)
    monkeypatch.setattr(arcs, "SETTLE_BASE", settle_base(doublings))
    cell = hand_cell((SETTLE_SLEW,), (SETTLE_LOAD,))
    arc, = arcs.arcs_of(cell)
    return cell, arc


def test_settles_at_the_last_doubling(monkeypatch, tmp_path, tt):
    cell, arc = settle_arc(monkeypatch, arcs.SETTLE_DOUBLINGS)
    result = arcs.run_arc(cell, tt, arc, HAND, tmp_path)
    point = arcs.Point(0, 0, SETTLE_SLEW, SETTLE_LOAD)
    assert result.runs == arcs.SETTLE_DOUBLINGS + 1
    assert result.tables["window_rise"][0, 0] == pytest.approx(
        (point.ramp + arcs.SETTLE_BASE) * 2 ** arcs.SETTLE_DOUBLINGS)
    assert result.tables["delay_rise"][0, 0] == pytest.approx(np.log(2) * R_UP * SETTLE_LOAD * PF, rel=TOL)


def test_one_doubling_past_the_limit_fails(monkeypatch, tmp_path, tt):
    cell, arc = settle_arc(monkeypatch, arcs.SETTLE_DOUBLINGS + 1)
    with pytest.raises(arcs.CharacterisationError) as error:
        arcs.run_arc(cell, tt, arc, HAND, tmp_path)
    message = str(error.value)
    assert arc.label in message and TT in message
    assert arcs.Point(0, 0, SETTLE_SLEW, SETTLE_LOAD).label in message


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

DECK = "probe_r0.sp"


@pytest.mark.parametrize("text", [None, "", "time v(a)\n0 1\n1e-9 ***\n", "time v(b)\n0 1\n1 2\n"],
                         ids=["missing", "empty", "not numbers", "wrong header"])
def test_garbled_columns(tmp_path, text):
    path = tmp_path / "point0.txt"
    if text is not None:
        path.write_text(text, encoding="utf-8")
    with pytest.raises(SimulationError, match=re.escape(DECK)):
        ngspice.read_columns(path, DECK, ["v(a)"])


def test_good_columns(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n", encoding="utf-8")
    columns = ngspice.read_columns(path, DECK, ["v(a)"])
    np.testing.assert_allclose(columns["v(a)"], [1.0, 2.0])


@pytest.mark.parametrize("log", ["leak0 = 1.0e-6\n", "leak0 = 1.0e-6\nleak1 = plenty\n"],
                         ids=["missing index", "unreadable"])
def test_garbled_values(log):
    with pytest.raises(SimulationError, match=re.escape(DECK)):
        ngspice.read_values(log, DECK, "leak", 2)


def test_good_values():
    assert ngspice.read_values("leak1 = 2.5e-6\nleak0 = 1.0e-6\n", DECK, "leak", 2) == [1.0e-6, 2.5e-6]


@pytest.mark.parametrize("line", [".lib {models}/cornerMOShv.lib mos_nokit", "M1 a a 0 0 nokit"],
                         ids=["section", "device"])
def test_unknown_model_fails_the_run(tmp_path, line):
    models = Path(corners.kit_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = f"* nokit probe\n{line.format(models=models)}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError) as error:
        ngspice.run(tmp_path, DECK, deck)
    assert str(tmp_path / DECK) in str(error.value) and "nokit" in str(error.value)


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [([1.0, 2.0], 1), ([2.0, 1.0], 0)])
def test_slowest(values, index):
    assert liberty.slowest(values) == index


def test_slowest_of_nothing():
    with pytest.raises(ValueError):
        liberty.slowest([])


def test_merge_picks_per_point():
    def fake(delay, slew):
        tables = {"delay_rise": np.array([delay]), "slew_rise": np.array([slew]),
                  "supply_rise": np.array([slew]) * 2, "window_rise": np.ones((1, 2))}
        return SimpleNamespace(tables=tables)

    merged = liberty.merge_states([fake([1.0, 3.0], [10.0, 30.0]), fake([2.0, 1.0], [20.0, 40.0])], "rise")
    np.testing.assert_array_equal(merged["state"], [[1, 0]])
    np.testing.assert_allclose(merged["delay_rise"], [[2.0, 3.0]])
    np.testing.assert_allclose(merged["slew_rise"], [[20.0, 30.0]])
    np.testing.assert_allclose(merged["supply_rise"], [[40.0, 60.0]])


def states_of(*states):
    return [SimpleNamespace(arc=SimpleNamespace(state=tuple(state.items()))) for state in states]


def test_sense_over_every_side_state():
    majority = Function("A&B | B&C | C&A")
    assert liberty.timing_sense(majority, "A", states_of({"B": 0, "C": 1}, {"B": 1, "C": 0})) == "positive_unate"


def test_non_unate_arc_is_refused():
    with pytest.raises(ValueError, match="non-unate"):
        liberty.timing_sense(Function("A^B"), "A", states_of({"B": 0}, {"B": 1}))


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

TRUTH = {
    "!A":              lambda a, b, c: 1 - a,
    "A&B | B&C | C&A": lambda a, b, c: int(a + b + c >= 2),
    "A B + !C":        lambda a, b, c: int(a and b or not c),
    "1":               lambda a, b, c: 1,
    "0":               lambda a, b, c: 0,
}


@pytest.mark.parametrize("text", TRUTH)
def test_function_truth(text):
    function = Function(text)
    for a, b, c in np.ndindex(2, 2, 2):
        values = {"A": a, "B": b, "C": c}
        assert function({name: values[name] for name in function.inputs}) == TRUTH[text](a, b, c), values


@pytest.mark.parametrize("text, inputs, states, unate", [
    ("!A",              ["A"],           [{}],                                   "negative_unate"),
    ("A",               ["A"],           [{}],                                   "positive_unate"),
    ("A&B | B&C | C&A", ["A", "B", "C"], [{"B": 0, "C": 1}, {"B": 1, "C": 0}],   "positive_unate"),
])
def test_side_states_and_sense(text, inputs, states, unate):
    function = Function(text)
    assert side_states(function, "A", inputs) == states
    assert sense(function, "A", states) == unate


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", ""])
def test_garbled_function(text):
    with pytest.raises(LogicError):
        Function(text)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_as_written():
    entries = tomllib.loads(LIMITS.read_text(encoding="utf-8"))["corner"]
    found = corners.read_corners(LIMITS)
    assert len(found) == 3
    assert [(c.name, c.process, c.vdd, c.temp) for c in found] == \
           [(e["name"], e["process"], float(e["vdd"]), float(e["temp"])) for e in entries]
    assert [(c.res, c.cap, c.hbt) for c in found] == \
           [(e.get("res", "typ"), e.get("cap", "typ"), e.get("hbt", "typ")) for e in entries]


@pytest.mark.parametrize("pattern, replacement", [
    (r"^kit\s*=.*$",     'kit = "nokit"'),
    (r"^vdd\s*=.*\n",    ""),
    (r'^process\s*=.*$', 'process = "sf"'),
], ids=["nokit", "no vdd", "skewed process"])
def test_bad_limits(tmp_path, pattern, replacement):
    path = tmp_path / "probe.limits.toml"
    path.write_text(re.sub(pattern, replacement, LIMITS.read_text(encoding="utf-8"), count=1, flags=re.M),
                    encoding="utf-8")
    with pytest.raises(CornerError):
        corners.read_corners(path)


@pytest.mark.parametrize("value", ["3", '"tt"', "[3]"])
def test_corner_that_is_not_a_table_fails(tmp_path, value):
    path = tmp_path / "probe.limits.toml"
    path.write_text(f'kit = "ihp-sg13g2"\ncorner = {value}\n', encoding="utf-8")
    with pytest.raises(CornerError, match="corner is not a list of"):
        corners.read_corners(path)


def test_missing_limits(tmp_path):
    with pytest.raises(CornerError):
        corners.read_corners(tmp_path / "absent.limits.toml")


def test_header_of_tt(tt):
    entry = next(e for e in tomllib.loads(LIMITS.read_text(encoding="utf-8"))["corner"] if e["name"] == TT)
    assert "res" not in entry
    header = tt.header()
    assert re.search(r"^\.lib \S*/cornerMOShv\.lib mos_tt$", header, re.M)
    assert re.search(r"^\.lib \S*/cornerRES\.lib res_typ$", header, re.M)


def missing_sections(corner):
    missing = []
    for path, section in re.findall(r"^\.lib (\S+) (\S+)$", corner.header(), re.M):
        text = Path(path).read_text(encoding="utf-8", errors="replace")
        if section.lower() not in {name.lower() for name in re.findall(r"^\.lib\s+(\S+)", text, re.M | re.I)}:
            missing.append(f"{Path(path).name} {section}")
    return missing


@pytest.mark.parametrize("name", [corner.name for corner in corners.read_corners(LIMITS)])
def test_header_sections_of_limits_exist_in_kit(name):
    assert missing_sections(corner_named(name)) == []


@pytest.mark.parametrize("process", corners.PROCESSES)
def test_header_sections_of_every_process_exist_in_kit(process):
    corner = corners.Corner("probe", process, 3.3, 27.0, "typ", "typ", "typ")
    assert missing_sections(corner) == []


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_hand_cell_loads():
    cell = cells.load_cell(HAND_NAME, HAND, HAND_FUNCTIONS)
    assert cell.inputs == ["A"] and list(cell.outputs) == ["Y"] and cell.drive == 1


@pytest.mark.parametrize("outputs", [{"Z": "!A"}, {"Y": "!B"}, {"Y": "A & VDD"}, {"Y": "!Y"}],
                         ids=["output not a port", "reads no port", "reads a supply", "reads the output"])
def test_bad_function_of_cell(outputs):
    with pytest.raises(CellError):
        cells.load_cell(HAND_NAME, HAND, {HAND_NAME: outputs})


def test_missing_netlist(tmp_path):
    with pytest.raises(CellError):
        cells.load_cell(HAND_NAME, tmp_path / f"{HAND_NAME}.spice", HAND_FUNCTIONS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Every refusal comes before the first ngspice run, so the run folder holds
# no deck and the Liberty folder no library.


def characterise(tmp_path, limits=LIMITS, netlists=ROOT / "cells", lef=ROOT / "lef", runs=None, out=None,
                 environ=None, extra=()):
    runs = tmp_path / "runs" if runs is None else runs
    out = tmp_path / "lib" if out is None else out
    command = [sys.executable, "-m", "vaultflop.characterize", "--limits", str(limits),
               "--netlists", str(netlists), "--lef", str(lef),
               "--runs", str(runs), "--out", str(out), *extra, "vf_inv_1"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=os.environ if environ is None else environ)


@pytest.mark.parametrize("option", ["runs", "out"])
@pytest.mark.parametrize("place", PLACES)
def test_command_line_refuses_an_unwritable_folder(tmp_path, option, place):
    folder = unwritable(tmp_path, place)
    result = characterise(tmp_path, **{option: folder})
    assert_refused(result.returncode, result.stderr, str(folder), tmp_path / "runs", tmp_path / "lib")


@pytest.mark.parametrize("root", ["empty", "unset"])
def test_command_line_refuses_a_missing_kit(tmp_path, root):
    environ = without_kit(tmp_path, root)
    result = characterise(tmp_path, environ=environ)
    assert_refused(result.returncode, result.stderr, "PDK_ROOT", tmp_path / "runs", tmp_path / "lib")


@pytest.mark.parametrize("kind", LIMIT_FAULTS)
def test_command_line_refuses_bad_limits(tmp_path, kind):
    path = bad_limits(tmp_path, kind)
    result = characterise(tmp_path, limits=path)
    assert_refused(result.returncode, result.stderr, str(path), tmp_path / "runs", tmp_path / "lib")


def test_command_line_refuses_no_workers(tmp_path):
    result = characterise(tmp_path, extra=("--jobs", "0"))
    assert_refused(result.returncode, result.stderr, "--jobs", tmp_path / "runs", tmp_path / "lib")



@pytest.mark.parametrize("kind", ["LEF a folder", "netlist not UTF-8"])
def test_command_line_refuses_an_unreadable_netlist_or_lef(tmp_path, kind):
    netlists, lef = tmp_path / "netlists", tmp_path / "lef"
    netlists.mkdir()
    lef.mkdir()
    if kind == "LEF a folder":
        shutil.copy(ROOT / "cells" / "vf_inv_1.spice", netlists)
        spoilt = lef / "vf_inv_1.lef"
        spoilt.mkdir()
    else:
        shutil.copy(ROOT / "lef" / "vf_inv_1.lef", lef)
        spoilt = netlists / "vf_inv_1.spice"
        spoilt.write_bytes(b".subckt vf_inv_1 Y A VDD VSS \xff\n")
    result = characterise(tmp_path, netlists=netlists, lef=lef)
    assert_refused(result.returncode, result.stderr, str(spoilt), tmp_path / "runs", tmp_path / "lib")
