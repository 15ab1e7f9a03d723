# ============================================================================
# test_benches.py  Strike bench and results table of vf_dicedfs_1
# ============================================================================

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vaultflop.characterize.corners import read_corners
from vaultflop.strike import benchtable, diffusion, dicedfs_strike, engine
from vaultflop.strike.benchtable import TableError
from vaultflop.strike.dicedfs_strike import BenchError, Strike, State

from setup_faults import SET_UP_FAULTS, assert_help_runs_the_bench, assert_stopped_before_ngspice, marking_ngspice, set_up_fault

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vaultflop.limits.toml"
LATCH  = ROOT / "tests" / "cases" / "benches_latch.spice"
TT     = "tt_3p30V_27C"
VDD    = 3.3
END    = dicedfs_strike.STRIKE_AT + 2.5e-9


# ----------------------------------------------------------------------------
# Condition and netlist
# ----------------------------------------------------------------------------

def environment(tmp_path, settle="2.5", **changes):
    """Variables and header as sign-off hands them to the bench at tt 27 C."""
    corner = next(corner for corner in read_corners(LIMITS) if corner.name == TT)
    params = next(entry["params"] for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["name"] == TT)
    params = dict(params, strike_settle_ns=settle)
    header = tmp_path / "header.spice"
    header.write_text(f"* {TT}\n" + corner.header() +
                      "".join(f".param {name}={value}\n" for name, value in params.items()))
    values = {"SIGNOFF_CORNER": TT, "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": f"{corner.vdd:g}",
              "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_RES": corner.res, "SIGNOFF_CAP": corner.cap,
              "SIGNOFF_HBT": corner.hbt, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(LATCH),
              "SIGNOFF_DIR": str(tmp_path / "run")}
    values.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in params.items()})
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_condition_is_read(tmp_path):
    given = dicedfs_strike.read_condition(environment(tmp_path))
    condition = given.condition
    assert condition.vdd == 3.3 and condition.temp == 27
    assert condition.settle_ns == pytest.approx(2.5)
    assert condition.header == (tmp_path / "header.spice").resolve()
    assert given.netlist == LATCH.resolve() and given.folder == (tmp_path / "run").resolve()


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", None, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD", "3.3V", "SIGNOFF_VDD is not a number"),
    ("SIGNOFF_VDD", "3.0", "SIGNOFF_HEADER gives vdd 3.3, SIGNOFF_VDD 3"),
    ("SIGNOFF_HBT", None, "SIGNOFF_HBT is not set"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "SIGNOFF_HEADER names no file"),
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_DIR", "", "SIGNOFF_DIR is not set"),
])
def test_bad_condition_fails(tmp_path, name, value, message):
    with pytest.raises(BenchError, match=message):
        dicedfs_strike.read_condition(environment(tmp_path, **{name: value}))


@pytest.mark.parametrize("settle, message", [("-1", "has strike_settle_ns = -1, not a positive number"),
                                             ("none", "defines no numeric strike_settle_ns")])
def test_bad_settle_time_in_the_header_fails(tmp_path, settle, message):
    with pytest.raises(BenchError, match=message):
        dicedfs_strike.read_condition(environment(tmp_path, settle=settle))


def test_bad_condition_exits_nonzero(tmp_path, capsys):
    assert dicedfs_strike.main([], environment(tmp_path, SIGNOFF_VDD="x")) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def bench(variables, *arguments):
    """The command line run with the given variables, None taking a variable out."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(variables)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "vaultflop.strike.dicedfs_strike", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("fault", SET_UP_FAULTS)
def test_fault_of_the_set_up_stops_the_bench_before_ngspice(tmp_path, fault):
    changes, message = set_up_fault(tmp_path, fault)
    path, mark = marking_ngspice(tmp_path / "stub")
    done = bench(environment(tmp_path) | changes | {"PATH": path}, "--jobs", "1")
    assert_stopped_before_ngspice(done, message, mark)
    assert "strikes = " not in done.stdout


def test_bad_argument_takes_one_error_line():
    done = bench({}, "--jobs", "0")
    assert done.returncode == 2 and done.stderr.splitlines() == ["error: --jobs must be at least 1"]


def test_help_gives_the_sign_off_command_and_the_variables():
    done = bench({}, "--help")
    assert_help_runs_the_bench(done, "signoff/benches.toml", "dicedfs_strike", "-m vaultflop.strike.dicedfs_strike")


def test_nets_are_the_internal_ones():
    assert dicedfs_strike.read_nets(LATCH) == ["mx1", "mx2", "mx3", "mx4", "sx1", "sx2", "sx3", "sx4"]


def test_nets_of_the_flip_flop_schematic(tmp_path):
    from vaultflop.netlist.__main__ import main as netlist_main
    netlist_main(["--fallback", "--out", str(tmp_path), "vf_dicedfs_1"])
    nets = dicedfs_strike.read_nets(tmp_path / "vf_dicedfs_1.spice")
    assert set(dicedfs_strike.STORAGE) <= set(nets)
    assert {"s1", "s2", "ckb1", "ckb4", "d1", "d3", "late", "f1"} <= set(nets)
    assert not {"q", "d", "clk", "set_b", "vdd", "vss"} & set(nets)


def _edited(tmp_path, old, new):
    text = LATCH.read_text()
    assert old in text
    path = tmp_path / "netlist.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("XMN_Q Q sx2 VSS VSS", "XMN_Q Q", "too few terminals"),
    ("XMN_Q Q sx2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1", "L1 Q sx2 1n", "kind that this bench"),
    ("CLK SET_B VDD VSS", "SET_B CLK VDD VSS", "expected Q D CLK SET_B VDD VSS"),
    (".ends", "", "has no .ends"),
    (" sx4", " sy4", "no storage node sx4"),
    ("vf_dicedfs_1 Q", "vf_other_1 Q", "0 definitions"),
    ("XMN_MX1", "+ XMN_MX1", "has ports"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = _edited(tmp_path, old, new)
    with pytest.raises(BenchError, match=message):
        dicedfs_strike.read_nets(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        dicedfs_strike.read_nets(tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Levels and judgement
# ----------------------------------------------------------------------------

def test_stored_levels():
    levels = State(q=1, clk=0).levels()
    assert levels["q"] == 1
    assert [levels[f"sx{index}"] for index in range(1, 5)] == [1, 0, 1, 0]
    assert [levels[f"mx{index}"] for index in range(1, 5)] == [0, 1, 0, 1]
    levels = State(q=0, clk=1).levels()
    assert [levels[f"mx{index}"] for index in range(1, 5)] == [0, 1, 0, 1]


@pytest.mark.parametrize("level, expected", [
    (0.9 * VDD + 0.001, ["N+"]),
    (0.9 * VDD - 0.001, ["N+", "P+"]),
    (0.1 * VDD - 0.001, ["P+"]),
    (0.1 * VDD + 0.001, ["N+", "P+"]),
])
def test_drains_by_level(level, expected):
    assert dicedfs_strike.drains(level, VDD) == expected


def test_node_criteria_just_past_each_limit():
    levels = {"a": 1, "b": 0}
    assert dicedfs_strike.wrong_nodes({"a": VDD / 2 + 0.001, "b": VDD / 2 - 0.001}, levels, VDD) == []
    assert dicedfs_strike.wrong_nodes({"a": VDD / 2 - 0.001, "b": VDD / 2 + 0.001}, levels, VDD) == ["a", "b"]
    assert dicedfs_strike.loose_nodes({"a": 0.9 * VDD + 0.001, "b": 0.1 * VDD - 0.001}, levels, VDD) == []
    assert dicedfs_strike.loose_nodes({"a": 0.9 * VDD - 0.001, "b": 0.1 * VDD + 0.001}, levels, VDD) == ["a", "b"]


def _waves(state, changes=None, stop=END):
    times = np.linspace(0, stop, 201)
    waves = {node: np.full(times.shape, VDD if level else 0.0) for node, level in state.levels().items()}
    for node, (start, value) in (changes or {}).items():
        waves[node] = np.where(times >= start, value, waves[node])
    return times, waves


def _judge(changes=None, stop=END):
    state = State(q=0, clk=1)
    strike = Strike(state, "s1", "P+", 0.0)
    times, waves = _waves(state, changes, stop)
    net = np.where((times > dicedfs_strike.STRIKE_AT) & (times < 1e-9), 1.2, 0.0)
    return dicedfs_strike.judge(strike, times, waves, net, VDD, END)


def test_recovered_strike():
    result = _judge()
    assert (result.upset, result.loose) == ((), ())
    assert (result.lowest, result.highest) == (0.0, 1.2)
    assert dicedfs_strike.verdict(result) == "recovered"


def test_upset_strike():
    result = _judge({"sx2": (1e-9, 0.2), "q": (1e-9, VDD)})
    assert result.upset == ("q", "sx2")
    assert dicedfs_strike.verdict(result) == "upset"


def test_unsettled_strike():
    result = _judge({"mx3": (1e-9, 0.1 * VDD + 0.01)})
    assert (result.upset, result.loose) == ((), ("mx3",))
    assert dicedfs_strike.verdict(result) == "unsettled"


def test_state_lost_before_the_strike_fails():
    with pytest.raises(BenchError, match="did not hold before the strike at mx1"):
        _judge({"mx1": (0.0, 0.5 * VDD)})


def test_short_run_fails():
    with pytest.raises(BenchError, match="stops at"):
        _judge(stop=END * 0.9)


def test_figures_count_each_verdict():
    state = State(q=0, clk=0)
    strike = Strike(state, "db", "P+", 0.0)
    results = [dicedfs_strike.Result(strike, 0, 1, (), ()),
               dicedfs_strike.Result(strike, 0, 1, ("q",), ("mx1",)),
               dicedfs_strike.Result(strike, 0, 1, (), ("mx1",))]
    left = [Strike(state, "wm1_n1", "P+", 0.0), Strike(state, "wm1_p1", "N+", VDD)]
    assert dicedfs_strike.figures(results, left) == {"strikes": 3, "strike_upsets": 1, "strike_unsettled": 1,
                                                      "strikes_left_out": 2}


def test_plan_strikes_only_drain_types_that_each_net_has(tmp_path, monkeypatch):
    # n1 sits between the bands in every state, so its level calls for both types
    condition = dicedfs_strike.read_condition(environment(tmp_path)).condition
    nets = [*dicedfs_strike.STORAGE, "n1"]

    def simulate(folder, stem, deck):
        waves = {}
        for copy, state in enumerate(dicedfs_strike.STATES):
            levels = state.levels()
            for node in ["q", *nets]:
                waves[dicedfs_strike._column(copy, node)] = np.array([VDD / 2 if node == "n1" else
                                                                      VDD * levels[node]])
        return waves
    monkeypatch.setattr(dicedfs_strike.engine, "simulate", simulate)
    types = {**{node: ("N+", "P+") for node in dicedfs_strike.STORAGE}, "n1": ("N+",)}
    strikes, left = dicedfs_strike.plan(condition, LATCH, tmp_path, nets, types, engine.KIT)
    assert len(strikes) == 4 * (8 + 1)
    assert [(strike.net, strike.drain) for strike in strikes if strike.net == "n1"] == [("n1", "N+")] * 4
    assert [(strike.net, strike.drain) for strike in left] == [("n1", "P+")] * 4

    dicedfs_strike.write_left(tmp_path / "left.csv", left)
    assert [(row["net"], row["drain"]) for row in benchtable.read_left(tmp_path / "left.csv")] == [("n1", "P+")] * 4


def test_batches_keep_states_apart():
    strikes = [Strike(state, f"n{index}", "N+", VDD) for state in dicedfs_strike.STATES[:2] for index in range(5)]
    runs = dicedfs_strike.batches(strikes)
    assert [(state.label, number, len(group)) for state, number, group in runs] == [
        ("q0_clk0", 0, 4), ("q0_clk0", 1, 1), ("q0_clk1", 0, 4), ("q0_clk1", 1, 1)]
    assert all(strike.state == state for state, _, group in runs for strike in group)


# ----------------------------------------------------------------------------
# Strikes in ngspice on plain latches
# ----------------------------------------------------------------------------

def test_deck_keeps_the_steps_and_options(tmp_path):
    condition = dicedfs_strike.read_condition(environment(tmp_path)).condition
    strikes = [Strike(State(q=0, clk=1), "mx2", "N+", VDD)]
    deck = dicedfs_strike.strike_deck(condition, LATCH, strikes[0].state, strikes, engine.KIT)
    lines = deck.text.splitlines()
    assert [line for line in lines if line.startswith(("tran", "option", ".option"))] == [
        "option numdgt=9", f"option itl1={dicedfs_strike.OP_ITERATIONS}", "tran 1e-12 2.7e-09 0 1e-11"]
    mark = next(line for line in lines if line.startswith("VMARK"))
    assert mark.startswith("VMARK mark 0 PWL(0 0 2e-10 0 2.02e-10 1 ") and mark.endswith(" 4e-10 0)")
    assert lines.count(f".include {condition.header}") == 1 and ".param strike_at = 2e-10" in lines
    assert deck.files == [("strike.txt", ["v(q0)", *(f"v(x0.{node})" for node in dicedfs_strike.STORAGE)])]


@pytest.mark.parametrize("use", [engine.KIT, engine.PREPARED], ids=lambda use: use.name)
def test_plain_latch_upsets_and_its_copy_node_recovers(tmp_path, use):
    given = dicedfs_strike.read_condition(environment(tmp_path))
    condition, folder = given.condition, given.folder
    types = diffusion.drain_types(LATCH, dicedfs_strike.CELL)
    strikes, left = dicedfs_strike.plan(condition, LATCH, folder, dicedfs_strike.read_nets(LATCH), types, use)
    assert len(strikes) == 4 * 8 and left == []
    chosen = [strike for strike in strikes if strike.state == State(q=0, clk=1) and strike.net in ("mx2", "mx4")]
    assert [(strike.net, strike.drain) for strike in chosen] == [("mx2", "N+"), ("mx4", "N+")]

    results = dicedfs_strike.run_batch(condition, LATCH, folder, chosen[0].state, 0, chosen, use)
    assert [dicedfs_strike.verdict(result) for result in results] == ["upset", "recovered"]
    assert set(results[0].upset) == {"mx1", "mx2", "mx3", "mx4"}
    assert results[0].lowest < -0.4
    assert (folder / "q0_clk1_0" / engine.PREPARED_NAME).exists() == use.prepared


def test_every_copy_starts_from_the_point(tmp_path):
    condition = dicedfs_strike.read_condition(environment(tmp_path)).condition
    state = State(q=0, clk=1)
    strikes = [Strike(state, "mx2", "N+", VDD), Strike(state, "mx4", "N+", VDD)]
    point = {"x0.mx1": 0.0, "x0.mx2": 3.3, "q0": 0.0, "d": 3.3, "clk": 3.3}
    text = dicedfs_strike.strike_deck(condition, LATCH, state, strikes, engine.PREPARED, point).text
    for copy in range(2):
        assert f".nodeset v(x{copy}.mx1)=0 v(x{copy}.mx2)=3.3 v(q{copy})=0" in text
    assert "v(d)=" not in text and "v(clk)=" not in text


@pytest.mark.parametrize("state", [State(q=0, clk=1), State(q=1, clk=0)], ids=lambda state: state.label)
def test_point_of_a_stored_state_holds_it(tmp_path, state):
    condition = dicedfs_strike.read_condition(environment(tmp_path)).condition
    point = dicedfs_strike.operating_point(condition, LATCH, state, tmp_path / state.label, engine.PREPARED)
    for node, level in state.levels().items():
        if node != "q":
            assert abs(point[f"x0.{node}"] - VDD * level) < 0.01 * VDD, node


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

CORNERS = ["tt_3p30V_27C", "ss_3p00V_125C", "ff_3p60V_m40C"]
CAPTURE = benchtable.BENCHES[0]


def _output(lines):
    return "\n".join(lines + ["Not a sign-off. Schematic of vf_dicedfs_1; runs in build/signoff/x/spec"]) + "\n"


def _capture_line(corner, **changes):
    values = {"clk_q_fall": "1.9298e-10", "clk_q_rise": "1.6229e-10", "capture_0_errors": "0",
              "capture_1_errors": "0"}
    values.update(changes)
    return f"dicedfs_capture {corner}: " + ", ".join(f"{key}={value}" for key, value in values.items()
                                                      if value is not None)


def test_output_is_read():
    values = benchtable.parse_output(_output([_capture_line(corner) for corner in CORNERS]), CAPTURE, CORNERS)
    assert values[TT]["clk_q_rise"] == pytest.approx(1.6229e-10)
    assert values["ff_3p60V_m40C"]["capture_1_errors"] == 0


@pytest.mark.parametrize("line, message", [
    (_capture_line(TT, clk_q_rise=None), "no clk_q_rise"),
    (_capture_line(TT, clk_q_rise="none"), "is not a number"),
    (_capture_line(TT, capture_0_errors="0x"), "is not a number"),
    (_capture_line(TT, extra_figure="1"), "printed but not in the table"),
    ("dicedfs_capture tt_3p30V_27C: ngspice: vector q is not available; see run.log", "unreadable line"),
    ("", "no figures for tt_3p30V_27C"),
    (_capture_line("nokit_corner"), "not in the limits"),
])
def test_bad_output_fails(line, message):
    lines = [line] + [_capture_line(corner) for corner in CORNERS[1:]]
    with pytest.raises(TableError, match=message):
        benchtable.parse_output(_output(lines), CAPTURE, CORNERS)


EDGE = next(bench for bench in benchtable.BENCHES if bench.name == "dicedfs_edge")


def test_edge_figures_are_the_ones_its_deck_prints():
    printed = re.findall(r"^print (\w+)$", (ROOT / "benches" / "dicedfs_edge.sp").read_text(), re.M)
    assert printed == [figure.name for figure in EDGE.figures] == ["edge_errors", "edge_errors_d1"]


def test_edge_output_is_read():
    lines = [f"dicedfs_edge {corner}: edge_errors=0, edge_errors_d1={index}"
             for index, corner in enumerate(CORNERS)]
    values = benchtable.parse_output(_output(lines), EDGE, CORNERS)
    assert [values[corner]["edge_errors_d1"] for corner in CORNERS] == [0, 1, 2]


def test_edge_output_without_the_d1_figure_fails():
    lines = [f"dicedfs_edge {corner}: edge_errors=0" for corner in CORNERS]
    with pytest.raises(TableError, match="no edge_errors_d1"):
        benchtable.parse_output(_output(lines), EDGE, CORNERS)


def test_two_lines_for_one_corner_fail():
    lines = [_capture_line(corner) for corner in CORNERS] + [_capture_line(TT)]
    with pytest.raises(TableError, match="two lines"):
        benchtable.parse_output(_output(lines), CAPTURE, CORNERS)


def test_run_folder_is_read():
    assert benchtable.run_folder(_output([])) == Path("build/signoff/x/spec")
    with pytest.raises(TableError, match="no run folder"):
        benchtable.run_folder("dicedfs_capture tt: a=1\n")


STRIKE_HEADER = "state,net,drain,before_v,lowest_v,highest_v,result,nodes\n"


def test_strike_list_is_read(tmp_path):
    path = tmp_path / "strikes.csv"
    path.write_text(STRIKE_HEADER + "q0_clk0,mx1,N+,3.3,-0.59,3.3,recovered,\nq0_clk0,s1,P+,0,0,3.9,upset,sx2 q\n")
    rows = benchtable.read_strikes(path)
    assert [row["result"] for row in rows] == ["recovered", "upset"]


@pytest.mark.parametrize("text, message", [
    (STRIKE_HEADER, "no strikes"),
    ("state,net,result\nq0_clk0,mx1,recovered\n", "not the columns"),
    (STRIKE_HEADER + "q0_clk0,mx1,N+,3.3,-0.59,3.3,flipped,\n", "unknown result"),
])
def test_bad_strike_list_fails(tmp_path, text, message):
    path = tmp_path / "strikes.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        benchtable.read_strikes(path)


def test_missing_strike_list_fails(tmp_path):
    with pytest.raises(TableError, match="no strike list"):
        benchtable.read_strikes(tmp_path / "none.csv")


def _data(changes=None):
    values = {}
    for bench in benchtable.BENCHES:
        values[bench.name] = {corner: {figure.name: (figure.expected if figure.expected is not None else 2e-10)
                                       for figure in bench.figures} for corner in CORNERS}
    for (bench, corner, name), value in (changes or {}).items():
        values[bench][corner][name] = value
    strikes = {corner: [{"state": "q0_clk0", "net": "mx1", "drain": "N+", "result": "recovered", "nodes": ""}]
               for corner in CORNERS}
    left = {corner: [] for corner in CORNERS}
    return {"corners": CORNERS, "netlist": Path("cells/vf_dicedfs_1.spice"), "sha256": "0" * 64,
            "values": values, "strikes": strikes, "left": left}


PARAMS = {"strike_let": 37, "strike_depth_um": 2.0, "strike_tr_ps": 10, "strike_tf_ps": 200,
          "strike_qmax_factor": 2, "strike_settle_ns": 2.5}


def test_document_has_a_row_per_figure_and_names_its_run():
    text = benchtable.document(_data(), "COMMAND", PARAMS, read_corners(LIMITS))
    assert text.startswith(".. generated by vaultflop.strike.benchtable")
    assert "sha256 " + "0" * 64 in " ".join(text.split()) and "\n    COMMAND\n" in text
    for bench in benchtable.BENCHES:
        for figure in bench.figures:
            assert sum(1 for line in text.splitlines() if line.startswith(figure.name + " ")
                       or line.startswith(figure.name + "  ")) == 1, figure.name
    assert "strike_qmax = 1531.8 fC" in " ".join(text.split())
    assert "0.200" in text
    assert "away from their expected value" not in text


def test_document_lists_each_figure_off_its_expected_value():
    changes = {("dicedfs_set", "ss_3p00V_125C", "set_clk0_master_errors"): 4,
               ("dicedfs_set", "ff_3p60V_m40C", "set_clk0_master_errors"): 3,
               ("dicedfs_release", TT, "release_rise_early_q"): 1}
    text = benchtable.document(_data(changes), "COMMAND", PARAMS, read_corners(LIMITS))
    flat = " ".join(text.split())
    assert "set_clk0_master_errors at ss_3p00V_125C, ff_3p60V_m40C." in flat
    assert "release_rise_early_q at tt_3p30V_27C." in flat


@pytest.mark.parametrize("name, other", [("edge_errors", "edge_errors_d1"), ("edge_errors_d1", "edge_errors")])
def test_document_lists_each_edge_figure_apart(name, other):
    text = benchtable.document(_data({("dicedfs_edge", "ss_3p00V_125C", name): 2}), "COMMAND", PARAMS,
                               read_corners(LIMITS))
    flat = " ".join(text.split())
    assert f"{name} at ss_3p00V_125C." in flat
    assert f"{other} at" not in flat


def test_document_lists_strikes_that_did_not_recover():
    data = _data()
    data["strikes"]["ss_3p00V_125C"].append({"state": "q1_clk0", "net": "s2", "drain": "N+",
                                              "result": "upset", "nodes": "sx2 q"})
    text = benchtable.document(data, "COMMAND", PARAMS, read_corners(LIMITS))
    assert "did not recover" in text
    assert any(line.split()[:5] == ["ss_3p00V_125C", "q1_clk0", "s2", "N+", "upset"] for line in text.splitlines())


LEFT_HEADER = "state,net,drain,before_v\n"


def test_list_of_strikes_left_out_is_read(tmp_path):
    path = tmp_path / "left.csv"
    path.write_text(LEFT_HEADER + "q0_clk0,wm1_n1,P+,1.6\nq1_clk0,wm1_p1,N+,1.7\n")
    assert [(row["net"], row["drain"]) for row in benchtable.read_left(path)] == [("wm1_n1", "P+"),
                                                                                 ("wm1_p1", "N+")]
    path.write_text(LEFT_HEADER)
    assert benchtable.read_left(path) == []


@pytest.mark.parametrize("text, message", [
    ("state,net\nq0_clk0,wm1_n1\n", "not the columns"),
    (LEFT_HEADER + "q0_clk0,wm1_n1,P-,1.6\n", "cannot be read"),
    (LEFT_HEADER + "q0_clk0,,P+,1.6\n", "cannot be read"),
    ("", "not the columns"),
])
def test_garbled_list_of_strikes_left_out_fails(tmp_path, text, message):
    path = tmp_path / "left.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        benchtable.read_left(path)


def test_missing_list_of_strikes_left_out_fails(tmp_path):
    with pytest.raises(TableError, match="no list of strikes left out"):
        benchtable.read_left(tmp_path / "none.csv")


def test_document_counts_the_strikes_left_out_by_net_at_each_corner():
    data = _data()
    data["left"]["ss_3p00V_125C"] += [{"state": "q0_clk0", "net": "wm1_n1", "drain": "P+"},
                                      {"state": "q1_clk1", "net": "wm1_n1", "drain": "P+"},
                                      {"state": "q0_clk0", "net": "s2_p", "drain": "N+"}]
    data["left"][TT] += [{"state": "q0_clk0", "net": "wm1_n1", "drain": "P+"}]
    text = benchtable.document(data, "COMMAND", PARAMS, read_corners(LIMITS))
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()
            if line.startswith(("wm1_n1 ", "s2_p "))}
    assert rows == {("s2_p", "N+"): ["0", "1", "0"], ("wm1_n1", "P+"): ["1", "2", "0"]}


def test_document_without_strikes_left_out_says_so():
    text = benchtable.document(_data(), "COMMAND", PARAMS, read_corners(LIMITS))
    assert "No strike was left out" in text


def test_reuse_of_runs_on_another_netlist_fails(tmp_path):
    netlist = tmp_path / "vf_dicedfs_1.spice"
    netlist.write_text(LATCH.read_text())
    outputs = tmp_path / "outputs"
    outputs.mkdir()
    (outputs / "netlist.json").write_text(json.dumps({"sha256": "f" * 64}))
    with pytest.raises(TableError, match="another netlist"):
        benchtable.collect(benchtable.CONFIG, str(tmp_path), LIMITS, outputs, rerun=False)


def test_missing_netlist_for_the_table_fails(tmp_path):
    with pytest.raises(TableError, match="no netlist"):
        benchtable.collect(benchtable.CONFIG, str(tmp_path), LIMITS, tmp_path / "outputs", rerun=False)


def test_strike_parameters_are_read_from_the_limits():
    params = benchtable.corner_params(LIMITS, CORNERS)
    limits = tomllib.loads(LIMITS.read_text())
    assert params == limits["corner"][0]["params"]
