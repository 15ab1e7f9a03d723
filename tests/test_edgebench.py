# ============================================================================
# test_edgebench.py  Edge-timed strike bench: nets, times and the known-bad cell
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from vaultflop.characterize.corners import read_corners
from vaultflop.strike import edge, edgebench
from vaultflop.strike.edge import Result, State, Strike
from vaultflop.strike.edgebench import Window
from vaultflop.strike.environment import BenchError

from setup_faults import SET_UP_FAULTS, assert_help_runs_the_bench, assert_stopped_before_ngspice, marking_ngspice, set_up_fault

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "vaultflop.limits.toml"
SCHEMATIC = ROOT / "cells" / "vf_dicedfs_1.spice"
KNOWN_BAD = ROOT / "tests" / "cases" / "vf_dicedfs_1_single_copy.spice"
PATCHES   = ROOT / "tests" / "cases"
TT        = "tt_3p30V_27C"
VDD       = 3.3

# nets of the known-bad cell with windows in its edge table
WINDOW_NETS = ("db", "db_p", "dp", "mx1", "mx2", "mx3", "mx4")


# ----------------------------------------------------------------------------
# Condition as sign-off hands it over
# ----------------------------------------------------------------------------

def write_condition(folder: Path, netlist=SCHEMATIC, temp=27.0) -> dict:
    corner = replace(next(corner for corner in read_corners(LIMITS) if corner.name == TT), temp=temp)
    params = next(entry for entry in tomllib.loads(LIMITS.read_text(encoding="utf-8"))["corner"]
                  if entry["name"] == TT)["params"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {TT}\n" + corner.header() +
                      "".join(f".param {name}={value}\n" for name, value in params.items()), encoding="utf-8")
    return {"SIGNOFF_CORNER": TT, "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": f"{corner.vdd:g}",
            "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_RES": corner.res, "SIGNOFF_CAP": corner.cap,
            "SIGNOFF_HBT": corner.hbt, "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}


def bench(variables, *arguments):
    """The command line run with the given variables, None taking a variable out."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(variables)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "vaultflop.strike", "edge", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_condition_reads_the_header(tmp_path):
    condition, netlist, folder = edgebench.read_condition(write_condition(tmp_path))
    assert condition.header == (tmp_path / "header.spice").resolve()
    assert condition.vdd == VDD and condition.corner.temp == 27 and condition.settle_ns == pytest.approx(2.5)
    assert dict(condition.model)["strike_qmax_factor"] == 2
    assert netlist.path == SCHEMATIC.resolve() and folder == (tmp_path / "run").resolve()


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_TEMP": ""}, "SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_VDD": "3.3V"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_RES": ""}, "SIGNOFF_RES is not set"),
    ({"SIGNOFF_PROCESS": "nokit"}, "SIGNOFF_PROCESS"),
    ({"SIGNOFF_VDD": "3.0"}, "gives vdd 3.3, SIGNOFF_VDD 3"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "SIGNOFF_NETLIST names no file"),
])
def test_bad_condition_fails(tmp_path, change, message):
    variables = write_condition(tmp_path) | change
    with pytest.raises(BenchError, match=message):
        edgebench.read_condition(variables)
    done = bench(variables)
    assert done.returncode == 1 and message in done.stderr


@pytest.mark.parametrize("fault", SET_UP_FAULTS)
def test_fault_of_the_set_up_stops_the_bench_before_ngspice(tmp_path, fault):
    changes, message = set_up_fault(tmp_path, fault)
    path, mark = marking_ngspice(tmp_path / "stub")
    done = bench(write_condition(tmp_path) | changes | {"PATH": path}, "--jobs", "1", "--nets", "mx1")
    assert_stopped_before_ngspice(done, message, mark)
    assert "edge_strike_upsets" not in done.stdout


def test_help_gives_the_sign_off_command_and_the_variables():
    done = bench({}, "--help")
    assert_help_runs_the_bench(done, "signoff/vaultflop.toml", "strike_edge", "-m vaultflop.strike edge")


def test_header_without_strike_model_fails(tmp_path):
    variables = write_condition(tmp_path)
    header = Path(variables["SIGNOFF_HEADER"])
    header.write_text(re.sub(r"(?m)^\.param strike_tf_ps=.*\n", "", header.read_text(encoding="utf-8")),
                      encoding="utf-8")
    with pytest.raises(BenchError, match="strike_tf_ps"):
        edgebench.read_condition(variables)


def test_deck_includes_the_header_once(tmp_path):
    condition, netlist, _ = edgebench.read_condition(write_condition(tmp_path))
    text = edge.strike_deck(netlist, condition, State(0, 0), "rise", -0.6, [Strike("d1", "N+")]).text
    assert text.count(f".include {condition.header}") == 1
    assert ".lib" not in text and ".param strike_let" not in text
    assert re.search(r"(?m)^\.param strike_at = 2e-10$", text)


# ----------------------------------------------------------------------------
# Nets of each edge
# ----------------------------------------------------------------------------

def plan(path):
    return edgebench.plan(edge.read_netlist(path))


def test_schematic_strikes_the_latch_that_closes():
    nets = plan(SCHEMATIC)
    rise, fall = set(nets["rise"]), set(nets["fall"])
    assert {"mx1", "mx2", "mx3", "mx4", "d1", "d3", "ckb1", "ckb4", "s1", "s2", "wm1_n2", "wm4_p2"} <= rise
    assert not {net for net in rise if net.startswith(("sx", "ws"))}
    assert {"sx1", "sx2", "sx3", "sx4", "mx1", "mx4", "ckb2", "s1", "s2", "ws1_n1", "ws4_p2"} <= fall
    assert not {net for net in fall if net.startswith(("d", "wm"))}


def test_known_bad_windows_lie_on_nets_of_their_edge():
    nets = plan(KNOWN_BAD)
    for window in edgebench.read_windows():
        assert window.net in nets[window.edge], window


# Hand count of edge_strikes_left_out on the schematic. A node between NMOS
# only cannot rise to within 10 % of VDD of VDD, so its level always calls for
# a P+ drain, and one between PMOS only always for an N+ drain. Each net of one
# diffusion type thus leaves one strike out in every state at both times: 16
# such nets at the rising edge and 17 at the falling edge, 264 strikes in all,
# which each of the six calls of the bench printed in the CI run at commit
# 98668ce.
def test_schematic_leaves_one_strike_out_for_each_net_of_one_type_state_and_time():
    netlist = edge.read_netlist(SCHEMATIC)
    nets = edgebench.plan(netlist)
    single = {edge_name: [net for net in found if len(netlist.types[net]) == 1] for edge_name, found in nets.items()}
    assert (len(single["rise"]), len(single["fall"])) == (16, 17)
    assert sum(map(len, single.values())) * len(edge.STATES) * len(edgebench.TIMES) == 264
    assert not [net for found in nets.values() for net in found if not netlist.types[net]]


def test_known_bad_windows_are_on_drain_types_their_nets_have():
    types = edge.read_netlist(KNOWN_BAD).types
    windows = edgebench.read_windows()
    assert all(window.drain in types[window.net] for window in windows)
    assert {(window.net, window.drain) for window in windows} == {
        ("db", "N+"), ("db", "P+"), ("db_p", "P+"), ("dp", "P+"),
        ("mx1", "P+"), ("mx2", "P+"), ("mx3", "P+"), ("mx4", "P+")}


def test_subset_keeps_the_order_of_each_edge():
    nets = edgebench.plan(edge.read_netlist(KNOWN_BAD), ["mx4", "db", "mx1"])
    assert nets == {"rise": ("mx1", "mx4", "db"), "fall": ("mx1", "mx4")}


def test_subset_outside_both_edges_fails():
    with pytest.raises(BenchError, match="f1_p1 is struck at neither edge"):
        edgebench.plan(edge.read_netlist(SCHEMATIC), ["mx1", "f1_p1"])


def test_unknown_subset_net_fails():
    with pytest.raises(BenchError, match="nokit_net"):
        edgebench.plan(edge.read_netlist(SCHEMATIC), ["nokit_net"])


LATCH = """\
.subckt vf_dicedfs_1 Q D CLK SET_B VDD VSS
{body}
.ends
"""
STORAGE_ROWS = "\n".join(f"M{node} {node} {partner} VSS VSS sg13_hv_nmos" for node, partner in
                         (("mx1", "mx2"), ("mx2", "mx3"), ("mx3", "mx4"), ("mx4", "mx1"),
                          ("sx1", "sx2"), ("sx2", "sx3"), ("sx3", "sx4"), ("sx4", "sx1")))


def test_stack_behind_a_gate_is_followed_one_driver_deep(tmp_path):
    body = STORAGE_ROWS + "\n" + "\n".join([
        "MW1 mx1 dd w1 VSS sg13_hv_nmos",        # writer with a data copy on its gate
        "MW2 w1 CLK VSS VSS sg13_hv_nmos",
        "MD1 dd D dn VSS sg13_hv_nmos",          # driver of the data copy, with a stack node
        "MD2 dn SET_B VSS VSS sg13_hv_nmos",
        "MX1 dx dn VSS VSS sg13_hv_nmos",        # gate of the stack node only, one stage too far
        "MQ Q sx4 VSS VSS sg13_hv_nmos"])
    path = tmp_path / "latch.spice"
    path.write_text(LATCH.format(body=body), encoding="utf-8")
    nets = plan(path)
    assert set(nets["rise"]) == {"mx1", "mx2", "mx3", "mx4", "w1", "dd", "dn"}
    assert set(nets["fall"]) == {"sx1", "sx2", "sx3", "sx4"}


def test_element_that_is_not_a_transistor_fails(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(LATCH.format(body=STORAGE_ROWS + "\nRW mx1 w1 1k"), encoding="utf-8")
    with pytest.raises(BenchError, match="RW is not a transistor"):
        plan(path)


def test_capacitor_joins_no_chain(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(LATCH.format(body=STORAGE_ROWS + "\nCW mx1 sx1 1f"), encoding="utf-8")
    assert set(plan(path)["rise"]) == {"mx1", "mx2", "mx3", "mx4"}


def test_latch_without_a_storage_node_fails(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text(LATCH.format(body=STORAGE_ROWS.replace("sx3", "sxx")), encoding="utf-8")
    with pytest.raises(BenchError, match="sx3"):
        plan(path)


# ----------------------------------------------------------------------------
# Times against the known-bad windows
# ----------------------------------------------------------------------------

def window(first, last):
    return Window("db", "N+", "rise", State(0, 0), "tt_3p30V_27C 27", first, last)


def test_times_lie_twice_in_every_known_bad_window():
    windows = edgebench.read_windows()
    assert len({window.condition for window in windows}) == 6
    edgebench.check_times(windows)
    assert all(offset < 0 for offset in edgebench.TIMES)


@pytest.mark.parametrize("times", [(-0.60, -0.55), (-0.55, -0.60)])
def test_window_ending_on_both_times_holds_them(times):
    edgebench.check_times([window(-0.60, -0.55)], times)


@pytest.mark.parametrize("times", [(-0.60, -0.55), (-0.55, -0.60)])
@pytest.mark.parametrize("first, last", [(-0.599, -0.50), (-0.65, -0.551)])
def test_window_just_short_of_a_time_fails(times, first, last):
    with pytest.raises(BenchError, match="1 windows hold fewer than 2"):
        edgebench.check_times([window(-0.65, -0.50), window(first, last)], times)


def known_bad_csv(tmp_path, rows):
    path = tmp_path / "windows.csv"
    path.write_text("# Generated by vaultflop.strike.edgetable from a netlist\n"
                    "net,drain,edge,q,d,corner,temp_c,from_ns,to_ns,from_open,to_open,wrong\n" + rows,
                    encoding="utf-8")
    return path


def test_window_rows_read(tmp_path):
    path = known_bad_csv(tmp_path, "db,N+,rise,1,0,ss_3p00V_125C,-40,-1.250,-0.300,,,q\n")
    found, = edgebench.read_windows(path)
    assert found == Window("db", "N+", "rise", State(1, 0), "ss_3p00V_125C -40", -1.25, -0.3)


@pytest.mark.parametrize("row", [
    "db,N+,rise,1,0,ss_3p00V_125C,-40,-1.250\n",
    "db,N+,rise,1,0,ss_3p00V_125C,-40,-0.300,-1.250,,,q\n",
    "db,N-,rise,1,0,ss_3p00V_125C,-40,-1.250,-0.300,,,q\n",
    "db,N+,up,1,0,ss_3p00V_125C,-40,-1.250,-0.300,,,q\n",
    "db,N+,rise,x,0,ss_3p00V_125C,-40,-1.250,-0.300,,,q\n",
])
def test_garbled_window_row_fails(tmp_path, row):
    with pytest.raises(BenchError, match="cannot be read"):
        edgebench.read_windows(known_bad_csv(tmp_path, row))


def test_missing_or_foreign_window_table_fails(tmp_path):
    with pytest.raises(BenchError, match="no edge table"):
        edgebench.read_windows(tmp_path / "none.csv")
    path = tmp_path / "other.csv"
    path.write_text("net,drain\n", encoding="utf-8")
    with pytest.raises(BenchError, match="not an edge table"):
        edgebench.read_windows(path)
    with pytest.raises(BenchError, match="holds no window"):
        edgebench.read_windows(known_bad_csv(tmp_path, ""))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def strike(verdict, crossed, net="d1"):
    result = Result(Strike(net, "N+"), verdict, ("q",) if verdict == "wrong" else (), (), 3.3, 0.1, 3.3, crossed)
    return edgebench.Strike("rise", State(0, 0), -0.6, result)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_count_wrong_and_unsettled_as_upsets(order):
    strikes = [strike("pass", True), strike("wrong", True), strike("unsettled", False), strike("pass", False)]
    left = [Strike("wm1_n1", "P+"), Strike("s2_p", "N+"), Strike("wm1_n1", "P+")]
    assert edgebench.figures(strikes[::order], left) == {
        "edge_strike_upsets": 2, "edge_strikes": 4, "edge_strikes_crossed": 2,
        "edge_strikes_not_crossed": 2, "edge_strikes_unsettled": 1, "edge_strikes_left_out": 3}


def test_figures_of_no_strike_fail():
    with pytest.raises(BenchError, match="no strike"):
        edgebench.figures([], [Strike("wm1_n1", "P+")])


def test_table_counts_strikes_left_out_by_net():
    netlist = edge.read_netlist(SCHEMATIC)
    condition = edge.read_conditions(LIMITS, [(TT, 27)])[0]
    left = [Strike("s2_p", "N+"), Strike("wm1_n1", "P+"), Strike("wm1_n1", "P+")]
    text = edgebench.table(netlist, condition, {"rise": ("wm1_n1", "s2_p")}, [strike("pass", True)], left)
    assert "# left out, 3 strikes with a drain type that the net does not have: wm1_n1 P+ 2, s2_p N+ 1" in text
    text = edgebench.table(netlist, condition, {"rise": ("wm1_n1",)}, [strike("pass", True)], [])
    assert "# left out, 0 strikes with a drain type that the net does not have: none" in text


def test_netlist_with_a_device_outside_the_kit_fails_before_any_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.read_text(encoding="utf-8").replace("sg13_hv_nmos", "nokit_nmos"), encoding="utf-8")
    done = bench(write_condition(tmp_path, netlist), "--jobs", "1", "--nets", "mx1")
    assert done.returncode == 1 and "not a transistor of the kit" in done.stderr
    assert "edge_strike_upsets" not in done.stdout
    assert not (tmp_path / "run" / "startup").exists()


def test_run_that_dies_fails(tmp_path):
    variables = write_condition(tmp_path)
    header = Path(variables["SIGNOFF_HEADER"])
    header.write_text(header.read_text(encoding="utf-8") + f".include {tmp_path / 'nokit.lib'}\n", encoding="utf-8")
    done = bench(variables, "--jobs", "1", "--nets", "mx1")
    assert done.returncode == 1 and "ngspice" in done.stderr
    assert "edge_strike_upsets" not in done.stdout


# ----------------------------------------------------------------------------
# Known-bad cell
# ----------------------------------------------------------------------------

def expected_upsets(windows, condition: str, nets: dict, times=edgebench.TIMES) -> set:
    """Strikes that the edge table of the known-bad cell says must upset it at the bench's times."""
    return {(item.net, item.drain, item.edge, item.state, offset)
            for item in windows if item.condition == condition and item.net in nets.get(item.edge, ())
            for offset in edgebench.inside(item, times)}


TABLE_ROW = re.compile(r"^(rise|fall) +([01]) +([01]) +([-+]\d\.\d{3}) +(\S+) +([NP]\+) +(\S+) +(\S+) +(\S+) +"
                       r"(yes|no) +(pass|wrong|unsettled) +(.*)$")


def read_table(path: Path) -> list:
    """(net, drain, edge, state, time, crossed, verdict) of every row of the bench's table."""
    rows = []
    for line in path.read_text(encoding="utf-8").splitlines():
        if line.startswith("#") or not line.strip() or line.startswith("edge "):
            continue
        match = TABLE_ROW.match(line)
        assert match, f"unread row {line!r}"
        edge_name, q, d, offset, net, drain, *_, crossed, verdict, _ = match.groups()
        rows.append((net, drain, edge_name, State(int(q), int(d)), float(offset), crossed == "yes", verdict))
    return rows


def test_known_bad_cell_upsets_in_every_window_at_the_bench_times(tmp_path):
    variables = write_condition(tmp_path, KNOWN_BAD)
    done = bench(variables, "--nets", *WINDOW_NETS)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    rows = read_table(Path(variables["SIGNOFF_DIR"]) / edgebench.TABLE)
    assert int(figures["edge_strikes"]) == len(rows)

    nets = edgebench.plan(edge.read_netlist(KNOWN_BAD), WINDOW_NETS)
    expected = expected_upsets(edgebench.read_windows(), "tt_3p30V_27C 27", nets)
    upsets = {row[:5] for row in rows if row[6] != "pass"}
    assert len(expected) == 30
    assert expected <= upsets, sorted(expected - upsets, key=str)
    assert upsets <= expected, sorted(upsets - expected, key=str)
    assert int(figures["edge_strike_upsets"]) == len(upsets)
    assert all(row[5] for row in rows if row[:5] in expected)


def test_expected_upsets_miss_a_bench_that_struck_after_the_edge_or_at_the_other():
    windows = [Window("db", "N+", "rise", State(0, 0), "tt_3p30V_27C 27", -1.15, -0.30),
               Window("mx1", "P+", "fall", State(0, 1), "tt_3p30V_27C 27", -0.95, -0.30),
               Window("mx1", "P+", "fall", State(0, 1), "ss_3p00V_125C 27", -1.10, -0.35)]
    nets = {"rise": ("db",), "fall": ("mx1",)}
    expected = expected_upsets(windows, "tt_3p30V_27C 27", nets)
    assert len(expected) == 4
    after = {(net, drain, edge_name, state, -offset) for net, drain, edge_name, state, offset in expected}
    other = {(net, drain, {"rise": "fall", "fall": "rise"}[edge_name], state, offset)
             for net, drain, edge_name, state, offset in expected}
    assert not expected & after and not expected & other


SCAN = """\
import sys
from pathlib import Path
from vaultflop.strike import edge, edgebench
netlist = edge.read_netlist(sys.argv[1])
condition, = edge.read_conditions(sys.argv[2], [("tt_3p30V_27C", 27)])
strikes, _ = edgebench.scan(netlist, condition, {"rise": ("db",), "fall": ("mx1",)}, Path(sys.argv[3]), 2,
                            times=(-0.6,), states=(edge.State(0, 0),))
for strike in strikes:
    print(strike.edge, strike.result.strike.net, strike.result.strike.drain, strike.offset, strike.result.verdict)
"""

SELECT = """\
import sys
from vaultflop.strike import edge, edgebench
nets = edgebench.plan(edge.read_netlist(sys.argv[1]))
for window in edgebench.read_windows(sys.argv[2]):
    if window.net not in nets[window.edge]:
        print(window.net, window.edge)
"""


def run_copy(tmp_path, script, arguments, patch=None):
    """A script run on a copy of the package, with patch applied to the copy."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "vaultflop", copy / "vaultflop", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches", copy / "benches")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(PATCHES / patch)], cwd=copy, check=True, capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-c", script, *map(str, arguments)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def scan_copy(tmp_path, patch=None):
    """db N+ before the rising edge and mx1 P+ before the falling edge, Q = 0 and D = 0, 0.6 ns early."""
    return run_copy(tmp_path, SCAN, [KNOWN_BAD, LIMITS, tmp_path / "run"], patch)


def test_unpatched_copy_finds_both_upsets(tmp_path):
    done = scan_copy(tmp_path)
    assert done.returncode == 0, done.stderr
    assert sorted(done.stdout.splitlines()) == ["fall mx1 P+ -0.6 wrong", "rise db N+ -0.6 wrong"]


# With Q = D both edges leave every node at D, so the unstruck copy passes
# under either planted bug and only the missing upsets show it.
@pytest.mark.parametrize("patch", ["edge_strike_after_the_edge.patch", "edge_strike_other_edge.patch"])
def test_planted_timing_bug_misses_both_upsets(tmp_path, patch):
    assert (PATCHES / patch).read_text(encoding="utf-8").startswith("Deliberate test bug")
    done = scan_copy(tmp_path, patch)
    assert done.returncode == 0, done.stderr
    assert sorted(done.stdout.splitlines()) == ["fall mx1 P+ -0.6 pass", "rise db N+ -0.6 pass"]


@pytest.mark.parametrize("patch", [None, "edge_strike_opening_latch.patch"])
def test_planted_selector_bug_leaves_known_bad_windows_out(tmp_path, patch):
    done = run_copy(tmp_path, SELECT, [KNOWN_BAD, edgebench.WINDOWS], patch)
    assert done.returncode == 0, done.stderr
    left_out = set(done.stdout.splitlines())
    if patch is None:
        assert left_out == set()
    else:
        assert (PATCHES / patch).read_text(encoding="utf-8").startswith("Deliberate test bug")
        assert {"db rise", "db_p rise", "dp rise"} <= left_out


# ----------------------------------------------------------------------------
# Strike rate
# ----------------------------------------------------------------------------

def test_rate_takes_the_start_up_off_each_struck_transient():
    tally = edgebench.Tally()
    tally.add("start-up", 1, 0.001, 0.5)
    tally.add("levels", 1, 3.35, 0.9)
    tally.add("strikes", 5, 3.4, 4.0)
    tally.add("strikes", 3, 3.4, 2.8)
    each, rate = tally.rate()
    assert each == 0.5
    assert rate == pytest.approx((4.0 + 2.8 - 2 * 0.5) / (8 * 3.4))


def test_cost_of_a_strike_holds_every_run_of_the_call():
    tally = edgebench.Tally()
    tally.add("start-up", 1, 0.001, 0.5)
    tally.add("levels", 1, 3.35, 0.9)
    tally.add("strikes", 5, 3.4, 4.0)
    assert tally.per_strike(4) == pytest.approx((0.5 + 0.9 + 4.0) / 4)
    with pytest.raises(BenchError, match="no strike"):
        tally.per_strike(0)


@pytest.mark.parametrize("kind", ["start-up", "strikes"])
def test_rate_without_a_timed_run_fails(kind):
    tally = edgebench.Tally()
    tally.add({"start-up": "strikes", "strikes": "start-up"}[kind], 1, 1.0, 1.0)
    with pytest.raises(BenchError, match="no start-up run or no struck transient"):
        tally.rate()


def test_unknown_kind_of_run_fails():
    with pytest.raises(BenchError, match="pairs"):
        edgebench.Tally().add("pairs", 1, 1.0, 1.0)
