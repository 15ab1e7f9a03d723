# ============================================================================
# test_edge.py  Edge strikes, their judgement and the edge table
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import edge, edgetable, engine
from vaultflop.strike.edge import State, Strike
from vaultflop.strike.environment import BenchError
from vaultflop.strike.recovery import read_checksum

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "vaultflop.limits.toml"
KNOWN_BAD = ROOT / "tests" / "cases" / "vf_dicedfs_1_single_copy.spice"
TT        = "tt_3p30V_27C"
VDD       = 3.3
MARGIN    = 1e-3         # V either side of a limit


def typical(temp=27):
    return edge.read_conditions(LIMITS, [(TT, temp)])[0]


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------

def test_rising_edge_loads_d():
    state = State(q=0, d=1)
    assert edge.before(state, "rise") == {"q": 0, "mx1": 1, "mx2": 0, "mx3": 1, "mx4": 0,
                                          "sx1": 0, "sx2": 1, "sx3": 0, "sx4": 1}
    assert edge.after(state, "rise") == {"q": 1, "mx1": 1, "mx2": 0, "mx3": 1, "mx4": 0,
                                         "sx1": 1, "sx2": 0, "sx3": 1, "sx4": 0}


def test_falling_edge_keeps_q():
    state = State(q=1, d=0)
    assert edge.before(state, "fall") == {"q": 1, "mx1": 1, "mx2": 0, "mx3": 1, "mx4": 0,
                                          "sx1": 1, "sx2": 0, "sx3": 1, "sx4": 0}
    assert edge.after(state, "fall") == {"q": 1, "mx1": 0, "mx2": 1, "mx3": 0, "mx4": 1,
                                         "sx1": 1, "sx2": 0, "sx3": 1, "sx4": 0}


def test_unknown_edge_fails():
    with pytest.raises(BenchError, match="up"):
        edge.after(State(0, 0), "up")


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

TIMES = np.linspace(0, 4e-9, 401)
EDGE  = 1e-9
END   = 3.5e-9


def across_edge(state, edge_name):
    """Every node steps from its stored level to the level the edge leaves."""
    first, last = edge.before(state, edge_name), edge.after(state, edge_name)
    return {node: np.where(TIMES < EDGE, VDD * first[node], VDD * last[node]) for node in first}


def value(level, place):
    """A voltage just inside or outside a limit, seen from the rail of level."""
    limits = {"inside band": edge.BAND * VDD - MARGIN, "outside band": edge.BAND * VDD + MARGIN,
              "near side of half": VDD / 2 - MARGIN, "far side of half": VDD / 2 + MARGIN}
    return VDD - limits[place] if level else limits[place]


@pytest.mark.parametrize("edge_name, state", [("rise", State(0, 1)), ("fall", State(1, 0))])
@pytest.mark.parametrize("node", ["q", "mx2", "sx3"])
@pytest.mark.parametrize("place, verdict", [("inside band", "pass"), ("outside band", "unsettled"),
                                            ("near side of half", "unsettled"), ("far side of half", "wrong")])
def test_judgement_at_each_limit(edge_name, state, node, place, verdict):
    expected = edge.after(state, edge_name)
    waves = across_edge(state, edge_name)
    waves[node] = np.where(TIMES < EDGE, waves[node], value(expected[node], place))
    found, wrong, loose = edge.judge(TIMES, waves, expected, VDD, END, "test")
    assert found == verdict
    assert wrong == ((node,) if verdict == "wrong" else ())
    assert loose == ((node,) if verdict == "unsettled" else ())


def test_judgement_after_the_run_fails():
    state = State(0, 1)
    with pytest.raises(BenchError, match="stops"):
        edge.judge(TIMES, across_edge(state, "rise"), edge.after(state, "rise"), VDD, 4.5e-9, "test")


def test_judgement_without_a_node_fails():
    state = State(0, 1)
    waves = across_edge(state, "rise")
    del waves["sx4"]
    with pytest.raises(BenchError, match="sx4"):
        edge.judge(TIMES, waves, edge.after(state, "rise"), VDD, END, "test")


def test_unstruck_copy_that_moves_before_the_edge_fails():
    state = State(1, 1)
    when = edge.Timing(edge=1.0, strike=0.4, stop=3.5)
    waves = across_edge(state, "fall")
    edge.check_unstruck(TIMES, waves, state, "fall", when, VDD, "test")
    waves["mx3"] = np.where((TIMES > 0.5e-9) & (TIMES < 0.6e-9), VDD * 0.8, waves["mx3"])
    with pytest.raises(BenchError, match="mx3"):
        edge.check_unstruck(TIMES, waves, state, "fall", when, VDD, "test")


@pytest.mark.parametrize("order", ["dip first", "peak first"])
def test_travel_in_either_order(order):
    wave = np.full_like(TIMES, VDD)
    dip, peak = (1.2e-9, 2.0e-9) if order == "dip first" else (2.0e-9, 1.2e-9)
    wave[np.searchsorted(TIMES, dip)] = -0.4
    wave[np.searchsorted(TIMES, peak)] = 3.7
    wave[np.searchsorted(TIMES, 0.2e-9)] = -0.9
    start, lowest, highest, crossed = edge.travel(TIMES, wave, 0.5e-9, VDD)
    assert (start, lowest, highest, crossed) == (VDD, -0.4, 3.7, True)


def test_travel_that_stays_on_its_side_did_not_cross():
    wave = np.where(TIMES < 1e-9, 1.0, -0.5)
    assert edge.travel(TIMES, wave, 0.5e-9, VDD)[3] is False
    wave = np.where(TIMES < 1e-9, 2.0, VDD / 2 + MARGIN)
    assert edge.travel(TIMES, wave, 0.5e-9, VDD)[3] is False
    wave = np.where(TIMES < 1e-9, 2.0, VDD / 2 - MARGIN)
    assert edge.travel(TIMES, wave, 0.5e-9, VDD)[3] is True


# ----------------------------------------------------------------------------
# Drains
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level, drains", [
    (VDD, ["N+"]), ((1 - edge.BAND) * VDD, ["N+"]), ((1 - edge.BAND) * VDD - MARGIN, ["N+", "P+"]),
    (0.0, ["P+"]), (edge.BAND * VDD, ["P+"]), (edge.BAND * VDD + MARGIN, ["N+", "P+"]),
])
def test_drain_at_each_band_edge(level, drains):
    times = np.array([-2.0, 0.0, 2.5])
    levels = edge.Levels(times, {"db": np.array([VDD / 2, level, VDD / 2])}, VDD)
    kept, left = levels.strikes(["db"], 0.0, {"db": ("N+", "P+")})
    assert [strike.drain for strike in kept] == drains and left == []
    assert all(strike.net == "db" for strike in kept)


# A stack node between two NMOS has N+ only and one between two PMOS has P+
# only, so between the bands each keeps the one strike it can take.
@pytest.mark.parametrize("types, kept_drains, left_drains", [
    (("N+",), ["N+"], ["P+"]), (("P+",), ["P+"], ["N+"]), ((), [], ["N+", "P+"]),
])
def test_strike_on_a_drain_type_the_net_lacks_is_left_out(types, kept_drains, left_drains):
    levels = edge.Levels(np.array([-2.0, 2.5]), {"n1": np.array([VDD / 2, VDD / 2])}, VDD)
    kept, left = levels.strikes(["n1"], 0.0, {"n1": types})
    assert [strike.drain for strike in kept] == kept_drains
    assert [strike.drain for strike in left] == left_drains


@pytest.mark.parametrize("level, types, kept_drains", [(VDD, ("P+",), []), (0.0, ("N+",), [])])
def test_net_at_a_rail_with_only_the_other_type_is_not_struck(level, types, kept_drains):
    levels = edge.Levels(np.array([-2.0, 2.5]), {"n1": np.array([level, level])}, VDD)
    kept, left = levels.strikes(["n1"], 0.0, {"n1": types})
    assert kept == kept_drains and len(left) == 1


def test_net_missing_from_the_drain_map_fails():
    levels = edge.Levels(np.array([-2.0, 2.5]), {"db": np.array([VDD, VDD])}, VDD)
    with pytest.raises(BenchError, match="db is not a net of the drain map"):
        levels.strikes(["db"], 0.0, {"mx1": ("N+", "P+")})


def test_level_outside_the_run_fails():
    levels = edge.Levels(np.array([-1.8, 2.5]), {"db": np.array([VDD, VDD])}, VDD)
    with pytest.raises(BenchError, match="cover"):
        levels.level("db", -1.9)


# ----------------------------------------------------------------------------
# Strike time against the edge
# ----------------------------------------------------------------------------

def deck_times(text):
    strike = float(re.search(r"^\.param strike_at = (\S+)$", text, re.M).group(1)) * 1e9
    clock = re.search(r"^VC\s+clk\s+0 PWL\(0 (\S+) (\S+)n \S+ (\S+)n (\S+)\)$", text, re.M)
    start, first, last, end = (float(word) for word in clock.groups())
    mark = re.search(r"^VMARK mark 0 PWL\(0 0 (\S+) 0 ", text, re.M)
    stop = float(re.search(r"^tran \S+ (\S+) ", text, re.M).group(1)) * 1e9
    return strike, (first + last) / 2, (start, end), float(mark.group(1)) * 1e9, stop


@pytest.mark.parametrize("edge_name", edge.EDGES)
@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_strike_sits_at_edge_plus_offset(edge_name, offset):
    netlist = edge.read_netlist(KNOWN_BAD)
    condition = typical()
    deck = edge.strike_deck(netlist, condition, State(0, 0), edge_name, offset, [Strike("db", "N+")])
    text, files = deck.text, deck.files
    strike, middle, rails, mark, stop = deck_times(text)
    assert strike - middle == pytest.approx(offset, abs=1e-9)
    assert min(strike, middle) == pytest.approx(edge.LEAD)
    assert rails == ((0, VDD) if edge_name == "rise" else (VDD, 0))
    assert mark == pytest.approx(strike)
    assert stop == pytest.approx(middle + condition.settle_ns)
    assert [name for name, _ in files] == ["copy0.txt", "copy1.txt"]


def test_unknown_drain_fails():
    with pytest.raises(BenchError, match="N-"):
        edge.strike_deck(edge.read_netlist(KNOWN_BAD), typical(), State(0, 0), "rise", -0.6,
                         [Strike("db", "N-")])


# ----------------------------------------------------------------------------
# Windows and refinement
# ----------------------------------------------------------------------------

def failing(*spans):
    return lambda offset: any(low <= offset <= high for low, high in spans)


def windows_of(fails, grid=edgetable.grid()):
    windows = {"net": edgetable.find_windows(grid, {offset: fails(offset) for offset in grid})}
    edgetable.refine(windows, lambda asks: {ask: fails(ask[1]) for ask in asks})
    return [(window.first, window.last, window.early_open, window.late_open) for window in windows["net"]]


@pytest.mark.parametrize("spans, found", [
    ([(-0.97, -0.33)], [(-0.95, -0.35, "", "")]),
    ([(-2.0, -1.13)], [(-1.6, -1.15, "grid", "")]),
    ([(0.27, 1.0)], [(0.3, 0.4, "", "grid")]),
    ([(-1.45, -1.05), (-0.15, 0.05)], [(-1.45, -1.05, "", ""), (-0.15, 0.05, "", "")]),
    ([(-0.62, -0.58)], [(-0.6, -0.6, "", "")]),
], ids=["middle", "first offset", "last offset", "two", "single point"])
def test_windows_refined_to_a_twentieth_of_a_nanosecond(spans, found):
    fails = failing(*spans)
    assert windows_of(fails) == found
    for first, last, early, late in found:
        assert fails(first) and fails(last)
        if not early:
            assert not fails(round(first - 0.05, 6))
        if not late:
            assert not fails(round(last + 0.05, 6))


def test_failing_grid_without_passing_neighbour_stays_open():
    asked = []
    windows = {"net": edgetable.find_windows(edgetable.grid(), {offset: True for offset in edgetable.grid()})}
    assert edgetable.refine(windows, lambda asks: asked.extend(asks) or {}) == 0
    assert asked == []
    window, = windows["net"]
    assert (window.first, window.last, window.early_open, window.late_open) == (-1.6, 0.4, "grid", "grid")


def test_neighbour_struck_with_the_other_drain_only_is_not_refined():
    fails = {-0.6: False, -0.4: True, -0.2: True, 0.0: None, 0.2: False}
    windows = {"net": edgetable.find_windows(sorted(fails), fails)}
    edgetable.refine(windows, lambda asks: {ask: ask[1] > -0.47 for ask in asks})
    window, = windows["net"]
    assert (window.first, window.last, window.early_open, window.late_open) == (-0.45, -0.2, "", "drain")


def test_refinement_without_an_answer_fails():
    windows = {"net": edgetable.find_windows(edgetable.grid(), {-0.6: True, -0.8: False, -0.4: False})}
    with pytest.raises(BenchError, match="refinement"):
        edgetable.refine(windows, lambda asks: {})


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        edge.read_netlist(tmp_path / "vf_dicedfs_1.spice")


@pytest.mark.parametrize("old, new, message", [
    (".subckt vf_dicedfs_1 ", ".subckt vf_dicedfs_2 ", "0 definitions"),
    ("Q D CLK SET_B VDD VSS", "Q D CLK VDD VSS SET_B", "ports"),
], ids=["no subcircuit", "other ports"])
def test_netlist_of_another_cell_fails(old, new, message, tmp_path):
    text = KNOWN_BAD.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "vf_dicedfs_1.spice"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    with pytest.raises(BenchError, match=message):
        edge.read_netlist(path)


def test_unknown_net_fails():
    with pytest.raises(BenchError, match="nonet"):
        edge.check_nets(edge.read_netlist(KNOWN_BAD), ["db", "nonet"])


def test_condition_absent_from_the_limits_fails():
    with pytest.raises(BenchError, match="nokit_3p30V_27C"):
        edge.read_conditions(LIMITS, [("nokit_3p30V_27C", 27)])


def test_limits_without_a_strike_parameter_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(re.sub(r"strike_tf_ps = [0-9.]+, ", "", LIMITS.read_text(encoding="utf-8")), encoding="utf-8")
    with pytest.raises(BenchError, match="strike_tf_ps"):
        edge.read_conditions(path, [(TT, 27)])


def write_wave(path, columns, rows):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{number:.9e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


@pytest.mark.parametrize("garble", ["missing", "text", "short"])
def test_missing_or_garbled_wave_fails(garble, tmp_path):
    netlist, condition, state = edge.read_netlist(KNOWN_BAD), typical(), State(0, 0)
    strikes = [Strike("db", "N+")]
    deck = edge.strike_deck(netlist, condition, state, "rise", -0.6, strikes)
    files, when = deck.files, deck.extra
    expected = edge.after(state, "rise")
    for name, columns in files:
        values = [VDD * expected.get(re.sub(r"v\(x\d+\.|v\(q\d+|\)", "", column) or "q", 1) for column in columns]
        rows = [[time * 1e-9, *values] for time in (0.0, when.strike, when.stop)]
        write_wave(tmp_path / name, columns, rows)
    edge.read_results(tmp_path, files, strikes, condition, state, "rise", when, "test")

    copy = tmp_path / "copy1.txt"
    if garble == "missing":
        copy.unlink()
    elif garble == "text":
        copy.write_text(copy.read_text(encoding="utf-8").replace("e+00", "e+0x", 1), encoding="utf-8")
    else:
        copy.write_text("\n".join(copy.read_text(encoding="utf-8").splitlines()[:2]) + "\n", encoding="utf-8")
    with pytest.raises(SimulationError, match="copy1.txt"):
        edge.read_results(tmp_path, files, strikes, condition, state, "rise", when, "test")


def test_ngspice_run_that_dies_fails(tmp_path):
    # read before the model is broken, which the drain map would refuse
    path = tmp_path / "vf_dicedfs_1.spice"
    path.write_text(KNOWN_BAD.read_text(encoding="utf-8"), encoding="utf-8")
    netlist = edge.read_netlist(path)
    path.write_text(KNOWN_BAD.read_text(encoding="utf-8").replace("sg13_hv_nmos", "nokit_nmos"), encoding="utf-8")
    with pytest.raises(SimulationError):
        edge.run_strikes(netlist, typical(), State(0, 0), "rise", -0.6, [Strike("db", "N+")], tmp_path / "run")


def test_netlist_with_a_device_that_is_not_of_the_kit_fails_on_read(tmp_path):
    path = tmp_path / "vf_dicedfs_1.spice"
    path.write_text(KNOWN_BAD.read_text(encoding="utf-8").replace("sg13_hv_nmos", "nokit_nmos"), encoding="utf-8")
    with pytest.raises(BenchError, match=r"vf_dicedfs_1.spice:\d+: \S+ is a nokit_nmos, not a transistor of the kit"):
        edge.read_netlist(path)


# The engine's own tests cover the retry itself.
def test_simulate_retries_with_the_edge_step(monkeypatch, tmp_path):
    asked = []

    def run(folder, stem, make, retry_step):
        asked.append(retry_step)
        return make(None), folder / f"{stem}_retry.sp", True
    monkeypatch.setattr(engine, "run", run)
    deck = engine.Deck("", [("wave.txt", [])], (), engine.KIT, "when")
    assert edge.simulate(tmp_path, "edge", lambda step: deck) == (deck.files, "when", tmp_path / "edge_retry.sp", True)
    assert asked == [edge.RETRY_STEP]


def test_command_without_netlist_writes_nothing(tmp_path, capsys):
    out = tmp_path / "edge.rst"
    assert edgetable.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(out)]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not out.exists() and not out.with_suffix(".csv").exists()


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def made_up_scan(tmp_path):
    netlist = edge.read_netlist(KNOWN_BAD)
    table = edgetable.Scan(netlist, [typical()], [State(0, 0)], ["rise"], ["db", "mx1"], tmp_path, None)
    strike = Strike("db", "N+")
    key = edgetable.Key("tt 27", "rise", State(0, 0), strike)
    verdicts = {-0.8: "pass", -0.6: "wrong", -0.4: "unsettled", -0.2: "pass"}
    for offset, verdict in verdicts.items():
        wrong = ("q", "mx1") if verdict == "wrong" else ()
        table.results[key, offset] = edge.Result(strike, verdict, wrong, (), VDD, -0.5, VDD, True)
    quiet = edgetable.Key("tt 27", "rise", State(0, 0), Strike("mx1", "P+"))
    table.results[quiet, -0.6] = edge.Result(quiet.strike, "pass", (), (), 0.0, 0.0, 1.2, False)
    windows = {key: edgetable.find_windows(sorted(verdicts), {o: v != "pass" for o, v in verdicts.items()})}
    return table, windows


def test_document_header_and_counts(tmp_path):
    table, windows = made_up_scan(tmp_path)
    out = tmp_path / "edge.rst"
    out.write_text(edgetable.document(table, windows, "python -m vaultflop.strike.edgetable", out, False),
                   encoding="utf-8")
    text = out.read_text(encoding="utf-8")
    assert text.splitlines()[0] == ".. Generated by vaultflop.strike.edgetable; edit the generator, not this file"
    assert read_checksum(out) == table.netlist.sha256
    assert re.search(r"^tt 27 +tt_3p30V_27C +5 +4 +1 +1 +1 +0$", text, re.M)
    assert re.search(r"^db +N\+ +rise +0 +0 +tt 27 +-0.60 +-0.40 +Q, mx1$", text, re.M)
    assert "No strike of the grid was left out." in text

    csv_text = edgetable.windows_csv(table, windows)
    assert csv_text.startswith(f"# Generated by vaultflop.strike.edgetable from the netlist with sha256 "
                               f"{table.netlist.sha256}\n")
    assert csv_text.splitlines()[2] == "db,N+,rise,0,0,tt_3p30V_27C,27,-0.600,-0.400,,,q mx1"


def test_document_counts_strikes_left_out_by_net_and_condition(tmp_path):
    table, windows = made_up_scan(tmp_path)
    table.left += [("tt 27", Strike("db_n", "P+")), ("tt 27", Strike("db_n", "P+")), ("tt 27", Strike("db_p", "N+"))]
    text = edgetable.document(table, windows, "python -m vaultflop.strike.edgetable", tmp_path / "edge.rst", False)
    assert re.search(r"^tt 27 +tt_3p30V_27C +5 +4 +1 +1 +1 +3$", text, re.M)
    assert re.search(r"^db_p +N\+ +1$", text, re.M) and re.search(r"^db_n +P\+ +2$", text, re.M)
    lines = text.splitlines()
    assert lines.index(next(line for line in lines if line.startswith("db_p "))) < \
        lines.index(next(line for line in lines if line.startswith("db_n ")))


def test_document_without_windows_says_so(tmp_path):
    table, _ = made_up_scan(tmp_path)
    text = edgetable.document(table, {}, "python -m vaultflop.strike.edgetable", tmp_path / "edge.rst", False)
    assert "No strike left Q or a storage node wrong." in text


# ----------------------------------------------------------------------------
# Known-bad cell
# ----------------------------------------------------------------------------

def test_known_bad_cell_loads_a_struck_data_copy_before_the_rising_edge(tmp_path):
    netlist, condition, state = edge.read_netlist(KNOWN_BAD), typical(), State(0, 0)
    before, = edge.run_strikes(netlist, condition, state, "rise", -0.6, [Strike("db", "N+")], tmp_path / "before")
    after, = edge.run_strikes(netlist, condition, state, "rise", 0.2, [Strike("db", "N+")], tmp_path / "after")
    assert before.verdict == "wrong" and "q" in before.wrong and before.crossed
    assert after.verdict == "pass" and after.crossed


# ----------------------------------------------------------------------------
# Operating point shared by the copies
# ----------------------------------------------------------------------------

def test_point_names_follow_the_copy():
    point = {"x0.mx1": 3.3, "x0.wm1_n1": 0.1, "q0": 0.0, "vdd": 3.3, "clk": 0.0}
    assert edge.copy_point(point, 3) == {"x3.mx1": 3.3, "x3.wm1_n1": 0.1, "q3": 0.0}


def test_every_copy_starts_from_the_point():
    point = {"x0.mx1": 0.0, "q0": 0.0}
    text = edge.strike_deck(edge.read_netlist(KNOWN_BAD), typical(), State(0, 0), "rise", -0.6,
                            [Strike("db", "N+"), Strike("mx2", "N+")], point=point).text
    for copy in range(3):
        assert f".nodeset v(x{copy}.mx1)=0 v(q{copy})=0" in text


def test_point_of_each_stored_state_holds_it(tmp_path):
    netlist, condition = edge.read_netlist(KNOWN_BAD), typical()
    for state in (State(1, 0), State(0, 1)):
        point = edge.operating_point(netlist, condition, state, "rise", tmp_path / state.name, engine.PREPARED)
        for node, level in edge.before(state, "rise").items():
            value = point["q0" if node == "q" else f"x0.{node}"]
            assert abs(value - VDD * level) < 0.01 * VDD, node
