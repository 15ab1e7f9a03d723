# ============================================================================
# test_recovery.py  Recovery study, critical pairs and table checksum
# ============================================================================

import csv
import functools
import hashlib
import itertools
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vaultflop.strike import engine, recovery
from vaultflop.strike.recovery import Design, Glitch, RecoveryError, State

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "vaultflop.limits.toml"
LATCH     = ROOT / "tests" / "cases" / "recovery_latch.spice"
SCHEMATIC = ROOT / "cells" / "vf_dicedfs_1.spice"
DOCUMENT  = ROOT / "doc" / "recovery.rst"
TT        = "tt_3p30V_27C"
VDD       = 3.3
MARGIN    = 1e-3         # V either side of a band edge

LATCH_DESIGN = Design(("x1", "x2"), (
    State("Q=0", {}, {"x1": 0, "x2": 1, "Q": 0}),
    State("Q=1", {}, {"x1": 1, "x2": 0, "Q": 1}),
))


def latch():
    return recovery.read_netlist(LATCH, "vf_latch_1")


def typical(temp=27):
    return recovery.read_conditions(LIMITS, {(TT, temp): recovery.HOLD_NS[TT, temp]})[0]


# ----------------------------------------------------------------------------
# Hand check on a plain latch
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("use", [engine.KIT, engine.PREPARED], ids=lambda use: use.name)
@pytest.mark.parametrize("state", LATCH_DESIGN.states, ids=lambda state: state.label)
def test_latch_has_no_single_node_that_recovers(state, use, tmp_path):
    netlist = latch()
    recovery.check_design(netlist, LATCH_DESIGN)
    forcings = [{node: 1 - state.levels[node]} for node in LATCH_DESIGN.storage]
    outcomes, _ = recovery.simulate(netlist, LATCH_DESIGN, typical(), state, forcings, tmp_path, use=use)
    assert [outcome.forcing for outcome in outcomes] == forcings
    assert not any(outcome.returned for outcome in outcomes)
    assert all(set(outcome.crossed) == {"x1", "x2"} for outcome in outcomes)
    assert (tmp_path / engine.PREPARED_NAME).exists() == use.prepared


def test_deck_keeps_the_time_base_and_options():
    state = LATCH_DESIGN.states[1]
    deck = recovery.deck(latch(), LATCH_DESIGN, typical(), state, [{"x1": 0}], ["x2"], engine.KIT)
    lines = deck.text.splitlines()
    assert [line for line in lines if line.startswith(("tran", "option", ".option"))] == [
        "option numdgt=9", "option klu", "option rshunt=1e+15", "option itl1=1000", "tran 2e-11 5.1e-09 0 2e-11"]
    assert "VFORCE force 0 PWL(0 0 0.095n 0 0.105n 1 2.595n 1 2.605n 0)" in lines
    assert "BF1_0 x1.x1 vss I = v(force) * (v(x1.x1) - v(vss)) / 10" in lines
    assert not any("strike.inc" in line or line.startswith(".param strike") for line in lines)
    assert [name for name, _ in deck.files] == ["copy0.txt", "copy1.txt", "probes.txt"]


# ----------------------------------------------------------------------------
# Names and inputs
# ----------------------------------------------------------------------------

def test_unknown_subset_node_fails():
    netlist = latch()
    with pytest.raises(RecoveryError, match="x9"):
        recovery.deck(netlist, LATCH_DESIGN, typical(), LATCH_DESIGN.states[0], [{"x1": 1, "x9": 0}])


def test_unknown_probe_net_fails():
    netlist = latch()
    with pytest.raises(RecoveryError, match="ckb1"):
        recovery.deck(netlist, LATCH_DESIGN, typical(), LATCH_DESIGN.states[0], [], probes=["ckb1"])


def test_port_is_not_a_forced_net():
    with pytest.raises(RecoveryError, match="Q"):
        recovery.check_names(latch(), ["Q"], "forced net")


def test_flop_design_on_another_netlist_fails():
    with pytest.raises(RecoveryError, match="mx1"):
        recovery.check_design(latch(), recovery.flop_design())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RecoveryError, match="no such netlist"):
        recovery.read_netlist(tmp_path / "vf_latch_1.spice", "vf_latch_1")


@pytest.mark.parametrize("garble", [
    ("XMN_X2 x2 x1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1", "XMN_X2 x2 x1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1"),
    ("m=1\nXMP_Q", "m=one\nXMP_Q"),
    (".ends", "ends"),
], ids=["terminal", "parameter", "ends"])
def test_garbled_netlist_line_fails(garble, tmp_path):
    old, new = garble
    text = LATCH.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "vf_latch_1.spice"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    with pytest.raises(RecoveryError):
        recovery.read_netlist(path, "vf_latch_1")


def test_conditions_from_the_limits():
    conditions = recovery.read_conditions(LIMITS)
    data = tomllib.loads(LIMITS.read_text(encoding="utf-8"))
    settle = {entry["name"]: entry["params"]["strike_settle_ns"] for entry in data["corner"]}
    assert [condition.label for condition in conditions] == [
        "tt -40", "tt 27", "tt 125", "ss -40", "ss 27", "ss 125"]
    for condition in conditions:
        assert condition.settle_ns == settle[condition.corner.name]
        assert condition.hold_ns == recovery.HOLD_NS[condition.corner.name, condition.corner.temp]
    assert {condition.corner.vdd for condition in conditions} == {3.0, 3.3}


@pytest.mark.parametrize("hold, fails", [(0.0, True), (0.001, False)])
def test_hold_just_past_zero(hold, fails):
    if fails:
        with pytest.raises(RecoveryError, match="positive hold"):
            recovery.read_conditions(LIMITS, {(TT, 27): hold})
    else:
        assert recovery.read_conditions(LIMITS, {(TT, 27): hold})[0].release_ns == pytest.approx(0.101)


def test_limits_without_window_fail(tmp_path):
    text = LIMITS.read_text(encoding="utf-8")
    path = tmp_path / "limits.toml"
    path.write_text(re.sub(r"strike_settle_ns = [0-9.]+, ", "", text), encoding="utf-8")
    with pytest.raises(RecoveryError, match="strike_settle_ns"):
        recovery.read_conditions(path)


def test_unknown_corner_fails():
    with pytest.raises(RecoveryError, match="nokit"):
        recovery.read_conditions(LIMITS, {("nokit_3p30V_27C", 27): 2.5})


def test_main_without_netlist_fails(tmp_path, capsys):
    assert recovery.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.rst")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


# ----------------------------------------------------------------------------
# Stored states
# ----------------------------------------------------------------------------

def test_flop_states():
    levels = {state.label: state.levels for state in recovery.flop_design().states}
    assert levels["Q=1 CLK=1"] == {"mx1": 1, "mx2": 0, "mx3": 1, "mx4": 0,
                                   "sx1": 1, "sx2": 0, "sx3": 1, "sx4": 0, "Q": 1}
    assert levels["Q=1 CLK=0"] == {"mx1": 0, "mx2": 1, "mx3": 0, "mx4": 1,
                                   "sx1": 1, "sx2": 0, "sx3": 1, "sx4": 0, "Q": 1}
    assert levels["Q=0 CLK=0"]["mx1"] == 1 and levels["Q=0 CLK=1"]["mx1"] == 0


def test_subsets_count():
    chosen = recovery.subsets(recovery.STORAGE)
    assert len(chosen) == 36 and len(set(chosen)) == 36


# ----------------------------------------------------------------------------
# Pass criterion
# ----------------------------------------------------------------------------

def rails(levels):
    return {net: VDD * level for net, level in levels.items()}


@pytest.mark.parametrize("q", (0, 1))
@pytest.mark.parametrize("net", ("sx2", "Q"))
def test_band_edges(q, net):
    levels = recovery.flop_design().states[2 * q + 1].levels
    edge = (1 - recovery.BAND) * VDD if levels[net] else recovery.BAND * VDD
    inward = -1 if not levels[net] else 1
    values = rails(levels)

    values[net] = edge + inward * MARGIN
    assert recovery.within(values, levels, VDD)
    values[net] = edge - inward * MARGIN
    assert not recovery.within(values, levels, VDD)


def test_criterion_without_a_voltage_fails():
    levels = recovery.flop_design().states[0].levels
    values = rails(levels)
    del values["Q"]
    with pytest.raises(RecoveryError, match="Q"):
        recovery.within(values, levels, VDD)


def test_criterion_with_nan_fails():
    levels = recovery.flop_design().states[0].levels
    values = rails(levels)
    values["mx3"] = float("nan")
    with pytest.raises(RecoveryError, match="mx3"):
        recovery.within(values, levels, VDD)


# ----------------------------------------------------------------------------
# Forced nodes during a glitch
# ----------------------------------------------------------------------------

def dip(times, at_ns, low):
    wave = np.full_like(times, VDD)
    wave[np.argmin(np.abs(times - at_ns * 1e-9))] = low
    return wave


@pytest.mark.parametrize("order", ("early", "late"))
def test_forced_nodes_either_order(order):
    times = np.linspace(0, 5e-9, 501)
    first, second = (0.3, 2.4) if order == "early" else (2.4, 0.3)
    waves = {"a": dip(times, first, 1.0), "b": dip(times, second, 2.0)}
    crossed = recovery.forced_nodes(times, waves, {"a": 1, "b": 1}, VDD, 0.1, 2.6)
    assert crossed == ("a",)


def test_crossing_outside_glitch_is_not_forced():
    times = np.linspace(0, 5e-9, 501)
    waves = {"a": dip(times, 3.0, 0.0), "b": VDD - dip(times, 0.05, 0.0)}
    assert recovery.forced_nodes(times, waves, {"a": 1, "b": 0}, VDD, 0.1, 2.6) == ()
    waves["b"] = VDD - dip(times, 1.0, 0.0)
    assert recovery.forced_nodes(times, waves, {"a": 1, "b": 0}, VDD, 0.1, 2.6) == ("b",)


def test_short_waveform_fails():
    times = np.linspace(0, 2e-9, 201)
    with pytest.raises(RecoveryError, match="cover"):
        recovery.forced_nodes(times, {"a": np.full_like(times, VDD)}, {"a": 1}, VDD, 0.1, 2.6)


def test_moves():
    assert recovery.moves(VDD, 0, VDD) and not recovery.moves(VDD, 1, VDD)
    assert recovery.moves(0.0, 1, VDD) and not recovery.moves(0.0, 0, VDD)
    assert recovery.moves(VDD / 2, 0, VDD) and recovery.moves(VDD / 2, 1, VDD)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@functools.cache
def conditions():
    return tuple(recovery.read_conditions(LIMITS))


def all_recover(chosen, states):
    return {(subset, state.label, condition.label): True
            for subset in chosen for state in states for condition in conditions()}


@pytest.mark.parametrize("position", (0, -1))
def test_one_failing_condition_fails_the_subset(position):
    design = recovery.flop_design()
    chosen = recovery.subsets(design.storage)
    results = all_recover(chosen, design.states)
    label = conditions()[position].label
    results[("mx1", "mx2"), "Q=0 CLK=1", label] = False
    table = recovery.recovery_table(results, chosen, design.states, conditions())
    assert table[("mx1", "mx2"), "Q=0 CLK=1"] == [label]
    assert sum(1 for failed in table.values() if failed) == 1


def test_missing_recovery_result_fails():
    design = recovery.flop_design()
    chosen = recovery.subsets(design.storage)
    results = all_recover(chosen, design.states)
    del results[("sx3",), "Q=1 CLK=0", "ss 125"]
    with pytest.raises(RecoveryError, match="sx3"):
        recovery.recovery_table(results, chosen, design.states, conditions())


def test_disturbance_rows_follow_the_net_level():
    state = recovery.flop_design().states[0]
    results = {}
    for condition in conditions():
        vdd = condition.corner.vdd
        results["ckb1", 0, state.label, condition.label] = (vdd, ("mx1",), True)
        results["ckb1", 1, state.label, condition.label] = (vdd, ("mx2",), True)
        results["wm1_n", 0, state.label, condition.label] = (vdd / 2, (), True)
        results["wm1_n", 1, state.label, condition.label] = (vdd / 2, ("mx3",), condition.label != "ss 125")
    rows = recovery.disturbance_table(results, ["ckb1", "wm1_n"], [state], conditions())
    assert [(row.net, row.level) for row in rows] == [("ckb1", 0), ("wm1_n", 0), ("wm1_n", 1)]
    assert rows[0].forced == {"mx1": [condition.label for condition in conditions()]}
    assert rows[2].upset == ["ss 125"]


def test_glitch_that_moves_its_net_but_was_not_run_fails():
    state = recovery.flop_design().states[0]
    results = {("s2", level, state.label, condition.label): (0.0, (), True)
               for level in (0, 1) for condition in conditions()}
    assert len(recovery.disturbance_table(results, ["s2"], [state], conditions())) == 1
    results["s2", 1, state.label, "tt 125"] = (0.0, None, None)
    with pytest.raises(RecoveryError, match="not run"):
        recovery.disturbance_table(results, ["s2"], [state], conditions())
    results["s2", 1, state.label, "tt 125"] = (VDD, None, None)
    assert [row.applies for row in recovery.disturbance_table(results, ["s2"], [state], conditions())] == [
        ["tt -40", "tt 27", "ss -40", "ss 27", "ss 125"]]


def test_missing_disturbance_result_fails():
    state = recovery.flop_design().states[0]
    with pytest.raises(RecoveryError, match="s1"):
        recovery.disturbance_table({}, ["s1"], [state], conditions())


def glitch(sets, upset=()):
    return Glitch("s2", 0, "Q=0 CLK=0", dict(sets), list(upset))


def test_critical_glitches():
    storage = recovery.STORAGE
    table = {(subset, "Q=0 CLK=0"): [] for subset in recovery.subsets(storage)}
    table[("mx1", "mx2"), "Q=0 CLK=0"] = ["ss 125"]

    safe = glitch({"tt 27": ("mx2", "sx2"), "ss 125": ("mx2",)})
    table_hit = glitch({"tt 27": ("mx2",), "ss 125": ("mx2", "mx1")})
    wide = glitch({"tt 27": ("mx1", "mx3", "sx1")})
    upset = glitch({"tt 27": ()}, upset=["tt 27"])
    found = recovery.critical_glitches([safe, table_hit, wide, upset], table, storage)

    assert [row for row, _ in found] == [table_hit, wide, upset]
    assert "mx1 mx2" in found[0][1] and "ss 125" in found[0][1]
    assert "mx1 mx3 sx1" in found[1][1] and "returned" in found[1][1]
    assert "did not return" in found[2][1]


# ----------------------------------------------------------------------------
# Critical and edge-critical pairs
# ----------------------------------------------------------------------------
# The master is transparent in Q=1 CLK=0 holding 0, and opaque holding 0 in
# Q=0 CLK=1.

FLOP        = recovery.flop_design()
TRANSPARENT = "Q=1 CLK=0"
OPAQUE      = "Q=0 CLK=1"


def recovering():
    return {(subset, state.label): [] for subset in recovery.subsets(FLOP.storage) for state in FLOP.states}


def pushed(net, level, state, *nodes, upset=()):
    return Glitch(net, level, state, {"tt 27": tuple(nodes)}, list(upset))


def findings(table, rows, first, second=None):
    names = {first} if second is None else {first, second}
    return [item for item in recovery.critical_pairs(table, rows, FLOP)
            if {item.net, item.other} - {None} == names and (second is not None or item.other is None)]


DATA_COPIES = [pushed("c1", 1, TRANSPARENT, "mx1"), pushed("c3", 1, TRANSPARENT, "mx3")]


@pytest.mark.parametrize("fails", (True, False), ids=("fails", "recovers"))
def test_data_copies_of_a_transparent_master(fails):
    table = recovering()
    if fails:
        table[("mx1", "mx3"), OPAQUE] = ["ss 125"]
    found = findings(table, DATA_COPIES, "c1", "c3")
    if not fails:
        assert found == []
        return
    assert [(item.net, item.other, item.state, item.nodes, item.kind) for item in found] == [
        ("c1", "c3", TRANSPARENT, ("mx1", "mx3"), "edge")]
    assert found[0].opaque == (OPAQUE,) and found[0].failing == (("mx1", "mx3"),) and found[0].edge_only


@pytest.mark.parametrize("transparent, opaque", [("Q=1 CLK=0", "Q=1 CLK=1"), ("Q=0 CLK=0", "Q=0 CLK=1")])
def test_opaque_state_of_the_other_value_does_not_count(transparent, opaque):
    table = recovering()
    table[("mx1", "mx3"), opaque] = ["tt 27"]
    rows = [pushed("c1", 1, transparent, "mx1"), pushed("c3", 1, transparent, "mx3")]
    assert findings(table, rows, "c1", "c3") == []


def test_one_node_of_each_latch_is_not_critical():
    table = recovering()
    for state in FLOP.states:
        for latch in recovery.LATCHES:
            for subset in itertools.combinations(latch.nodes, 2):
                table[subset, state.label] = ["tt 27"]
    rows = [pushed(net, level, state.label, node)
            for state in FLOP.states for net, node in (("c1", "mx1"), ("w3", "sx3")) for level in (0, 1)]
    assert findings(table, rows, "c1", "w3") == []


def test_storage_node_with_a_net_that_forces_its_partner():
    table = recovering()
    table[("mx1", "mx3"), OPAQUE] = ["tt 27"]
    found = findings(table, DATA_COPIES[1:], "c3", "mx1")
    assert [(item.net, item.other, item.state, item.nodes, item.kind) for item in found] == [
        ("c3", "mx1", TRANSPARENT, ("mx1", "mx3"), "edge")]
    assert findings(table, DATA_COPIES[1:], "mx1") == []


def test_three_nodes_without_a_failing_subset_are_critical():
    rows = [pushed("c12", 0, TRANSPARENT, "mx1", "mx2"), pushed("c3", 1, TRANSPARENT, "mx3")]
    found = findings(recovering(), rows, "c12", "c3")
    assert [(item.kind, item.nodes, item.failing) for item in found] == [
        ("stored", ("mx1", "mx2", "mx3"), ()), ("edge", ("mx1", "mx2", "mx3"), ())]
    assert found[1].opaque == (OPAQUE,)
    assert findings(recovering(), rows, "c12") == []


def test_directions_of_one_net_never_combine():
    table = recovering()
    table[("mx1", "mx3"), OPAQUE] = ["tt 27"]
    rows = [pushed("a", 0, TRANSPARENT, "mx1"), pushed("a", 1, TRANSPARENT, "mx3"),
            pushed("b", 1, TRANSPARENT, "mx3"), pushed("ck", 1, TRANSPARENT)]
    assert findings(table, rows, "a") == []
    assert [item.nodes for item in findings(table, rows, "a", "b")] == [("mx1", "mx3")]
    assert findings(table, rows, "b", "ck") == []
    assert findings(table, rows, "a", "ck") == []


def test_pair_order_does_not_change_the_result():
    table = recovering()
    table[("mx1", "mx3"), OPAQUE] = ["tt 27"]
    ways = recovery.pushes(DATA_COPIES, FLOP)
    state = FLOP.states[2]
    assert state.label == TRANSPARENT
    forward = recovery.pair_findings("c1", "c3", state, ways, FLOP, table)
    backward = recovery.pair_findings("c3", "c1", state, ways, FLOP, table)
    assert forward == backward and len(forward) == 1
    assert (recovery.critical_pairs(table, DATA_COPIES, FLOP)
            == recovery.critical_pairs(table, DATA_COPIES[::-1], FLOP))


def test_stored_finding_clears_edge_only():
    table = recovering()
    table[("mx1", "mx3"), OPAQUE] = ["tt 27"]
    rows = DATA_COPIES + [pushed("c1", 1, OPAQUE, "mx1"), pushed("c3", 1, OPAQUE, "mx3")]
    found = findings(table, rows, "c1", "c3")
    assert [(item.state, item.kind, item.edge_only) for item in found] == [
        (OPAQUE, "stored", False), (TRANSPARENT, "edge", False)]


def test_upset_glitch_is_critical_alone():
    rows = [pushed("s2", 1, OPAQUE, upset=["ss 125"])]
    found = findings(recovering(), rows, "s2")
    assert [(item.state, item.kind, item.upset) for item in found] == [(OPAQUE, "stored", True)]


def test_missing_state_in_the_table_fails():
    table = {key: failed for key, failed in recovering().items() if key[1] != OPAQUE}
    with pytest.raises(RecoveryError, match=OPAQUE):
        recovery.critical_pairs(table, DATA_COPIES, FLOP)


@pytest.mark.parametrize("rows, match", [
    ([pushed("c1", 1, "Q=2 CLK=0", "mx1")], "no state"),
    ([pushed("c1", 1, TRANSPARENT, "mx9")], "mx9"),
    ([pushed("c1", 1, TRANSPARENT, "mx1"), pushed("c1", 1, TRANSPARENT, "mx1")], "twice"),
    ([pushed("mx1", 1, TRANSPARENT, "mx1")], "storage node"),
], ids=("state", "node", "twice", "storage"))
def test_garbled_disturbance_row_fails(rows, match):
    with pytest.raises(RecoveryError, match=match):
        recovery.critical_pairs(recovering(), rows, FLOP)


def test_design_without_an_opaque_state_fails():
    design = Design(FLOP.storage, tuple(state for state in FLOP.states if state.inputs["CLK"] == 0), FLOP.latches)
    table = {key: failed for key, failed in recovering().items()}
    with pytest.raises(RecoveryError, match="opaque"):
        recovery.critical_pairs(table, DATA_COPIES, design)


def test_design_without_latches_fails():
    with pytest.raises(RecoveryError, match="latches"):
        recovery.critical_pairs(recovering(), DATA_COPIES, Design(FLOP.storage, FLOP.states))


# ----------------------------------------------------------------------------
# Document sections on edges and pairs
# ----------------------------------------------------------------------------

def flop_document(pairs):
    netlist = recovery.read_netlist(LATCH, "vf_latch_1")
    return recovery.document(netlist, "python -m vaultflop.strike.recovery", FLOP, conditions(),
                             recovering(), [], [], 0, pairs)


def test_document_includes_edge_tables_and_lists_edge_pairs():
    table = recovering()
    table[("mx1", "mx3"), OPAQUE] = ["tt 27"]
    rows = DATA_COPIES + [pushed("c12", 0, "Q=0 CLK=0", "mx1", "mx2"), pushed("c4", 0, "Q=0 CLK=0", "mx4")]
    lines = flop_document(recovery.critical_pairs(table, rows, FLOP)).splitlines()

    for fragment in (recovery.EDGE_TABLE, recovery.KNOWN_BAD_EDGE_TABLE):
        assert lines.count(f".. include:: {fragment}") == 1
    assert lines.index("3. Clock edges") > lines.index("2. Disturbance")
    assert lines.index("4. Critical and edge-critical pairs") > lines.index("3. Clock edges")
    assert any(re.fullmatch(rf"c1 +c3 +{TRANSPARENT} +mx1 mx3 +{OPAQUE} +yes", line) for line in lines)
    assert any(re.fullmatch(r"c12 +c4 +Q=0 CLK=0 +mx1 mx2 mx4 +Q=1 CLK=1, more than two nodes +no", line)
               for line in lines)


def test_document_without_edge_pairs_says_so():
    text = flop_document([])
    assert "No single net or pair is edge-critical." in text
    assert "0 pairs and 0 single nets are critical" in text


def write_fragment(folder, name, netlist_path):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256(Path(netlist_path).read_bytes()).hexdigest()
    path.write_text(f".. {'=' * 76}\n.. {Path(name).name}  Edge table\n.. {'=' * 76}\n\n"
                    f":Netlist sha256: ``{digest}``\n", encoding="utf-8")


def test_document_with_unexpanded_edge_tables_has_one_checksum(tmp_path):
    document = tmp_path / "recovery.rst"
    document.write_text(flop_document([]), encoding="utf-8")
    write_fragment(tmp_path, recovery.EDGE_TABLE, SCHEMATIC)
    write_fragment(tmp_path, recovery.KNOWN_BAD_EDGE_TABLE, ROOT / recovery.KNOWN_BAD_NETLIST)
    assert recovery.read_checksum(document) == hashlib.sha256(LATCH.read_bytes()).hexdigest()


def test_edge_table_checksum(tmp_path):
    netlist = tmp_path / "vf_dicedfs_1.spice"
    netlist.write_bytes((ROOT / recovery.KNOWN_BAD_NETLIST).read_bytes())
    document = tmp_path / "recovery.rst"
    document.write_text(flop_document([]), encoding="utf-8")

    with pytest.raises(RecoveryError, match="no such document"):
        recovery.check_edge_table(document, recovery.EDGE_TABLE, netlist)
    write_fragment(tmp_path, recovery.EDGE_TABLE, netlist)
    recovery.check_edge_table(document, recovery.EDGE_TABLE, netlist)

    netlist.write_text(netlist.read_text(encoding="utf-8").replace("w=0.6u", "w=0.7u", 1), encoding="utf-8")
    with pytest.raises(RecoveryError, match="sha256"):
        recovery.check_edge_table(document, recovery.EDGE_TABLE, netlist)

    document.write_text(document.read_text(encoding="utf-8").replace(
        f".. include:: {recovery.EDGE_TABLE}\n", ""), encoding="utf-8")
    with pytest.raises(RecoveryError, match="does not include"):
        recovery.check_edge_table(document, recovery.EDGE_TABLE, netlist)


# ----------------------------------------------------------------------------
# Checksum of the committed tables
# ----------------------------------------------------------------------------

def header(netlist_path):
    netlist = recovery.read_netlist(netlist_path, "vf_latch_1")
    return recovery.document(netlist, "python -m vaultflop.strike.recovery", LATCH_DESIGN,
                             conditions(), {(subset, state.label): [] for subset in
                                            recovery.subsets(LATCH_DESIGN.storage)
                                            for state in LATCH_DESIGN.states},
                             [], [], 0, [])


def test_committed_tables_match_committed_schematic():
    recovery.check_checksum(DOCUMENT, SCHEMATIC)


def test_edge_tables_match_their_netlists():
    recovery.check_edge_table(DOCUMENT, recovery.EDGE_TABLE, SCHEMATIC)
    recovery.check_edge_table(DOCUMENT, recovery.KNOWN_BAD_EDGE_TABLE, ROOT / recovery.KNOWN_BAD_NETLIST)


def edge_windows(fragment) -> list:
    path = (DOCUMENT.parent / fragment).with_suffix(".csv")
    lines = path.read_text(encoding="utf-8").splitlines()
    assert lines[0].startswith("# Generated by vaultflop.strike.edgetable")
    return list(csv.DictReader(lines[1:]))


def edge_conditions(fragment) -> set:
    text = (DOCUMENT.parent / fragment).read_text(encoding="utf-8")
    found = re.findall(r"^:Conditions: (.*)$", text, re.M)
    assert len(found) == 1
    return set(found[0].split(", "))


SIX = {f"{process} {temp}" for process in ("tt", "ss") for temp in (-40, 27, 125)}


def test_edge_table_of_the_schematic_is_empty():
    assert edge_conditions(recovery.EDGE_TABLE) == SIX
    assert edge_windows(recovery.EDGE_TABLE) == []


def test_edge_table_of_the_known_bad_cell_holds_both_cases():
    assert edge_conditions(recovery.KNOWN_BAD_EDGE_TABLE) == SIX
    rows = edge_windows(recovery.KNOWN_BAD_EDGE_TABLE)
    conditions = {(row["corner"], row["temp_c"]) for row in rows}
    data_copy = {(row["corner"], row["temp_c"]) for row in rows
                 if (row["net"], row["drain"], row["edge"], row["q"], row["d"]) == ("db", "N+", "rise", "0", "0")}
    master = {(row["corner"], row["temp_c"]) for row in rows
              if (row["net"], row["drain"], row["edge"], row["q"]) == ("mx1", "P+", "fall", "0")}
    assert len(conditions) == 6
    assert data_copy == conditions
    assert master, "no window of a P+ strike on master X1 before the falling edge"
    for row in rows:
        assert float(row["from_ns"]) <= float(row["to_ns"]) < 0


def test_document_starts_with_its_generator():
    first = DOCUMENT.read_text(encoding="utf-8").splitlines()[0]
    assert first.startswith(".. ") and recovery.GENERATOR in first


def test_changed_netlist_is_detected(tmp_path):
    copy = tmp_path / "vf_latch_1.spice"
    copy.write_bytes(LATCH.read_bytes())
    document = tmp_path / "recovery.rst"
    document.write_text(header(copy), encoding="utf-8")
    recovery.check_checksum(document, copy)
    assert recovery.read_checksum(document) == hashlib.sha256(LATCH.read_bytes()).hexdigest()

    text = copy.read_text(encoding="utf-8")
    copy.write_text(text.replace("w=0.6u", "w=0.7u", 1), encoding="utf-8")
    with pytest.raises(RecoveryError, match="sha256"):
        recovery.check_checksum(document, copy)


@pytest.mark.parametrize("count", (0, 2))
def test_header_without_one_checksum_fails(count, tmp_path):
    text = header(LATCH)
    line = next(line for line in text.splitlines() if line.startswith(":Netlist sha256:"))
    document = tmp_path / "recovery.rst"
    document.write_text(text.replace(line, "\n".join([line] * count)), encoding="utf-8")
    with pytest.raises(RecoveryError, match="checksum"):
        recovery.read_checksum(document)


def test_missing_document_fails(tmp_path):
    with pytest.raises(RecoveryError, match="no such document"):
        recovery.check_checksum(tmp_path / "recovery.rst", LATCH)
