# ============================================================================
# test_setb.py  Set-input strike bench: inputs, widths and bisection
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vaultflop.characterize.corners import read_corners
from vaultflop.netlist.library import netlist_cell
from vaultflop.strike import engine, setb
from vaultflop.strike.setb import BenchError

from setup_faults import SET_UP_FAULTS, assert_help_runs_the_bench, assert_stopped_before_ngspice, marking_ngspice, set_up_fault

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vaultflop.limits.toml"
TT     = "tt_3p30V_27C"
VDD    = 3.3
LEVEL  = VDD / 2
NS     = 1e-9


# ----------------------------------------------------------------------------
# Condition as sign-off hands it over
# ----------------------------------------------------------------------------

def write_condition(folder: Path) -> dict:
    corner = next(corner for corner in read_corners(LIMITS) if corner.name == TT)
    params = next(entry for entry in tomllib.loads(LIMITS.read_text(encoding="utf-8"))["corner"]
                  if entry["name"] == TT)["params"]
    header = folder / "header.spice"
    header.write_text(f"* {TT}\n" + corner.header() +
                      "".join(f".param {name}={value}\n" for name, value in params.items()), encoding="utf-8")
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_cell(setb.CELL, use_hdl21=False), encoding="utf-8")
    extracted = folder / "extracted"
    extracted.mkdir()
    for cell in ("vf_inv_1", "vf_buf_4"):
        shutil.copy(ROOT / "cells" / f"{cell}.spice", extracted)
    return {"SIGNOFF_CORNER": TT, "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": f"{corner.vdd:g}",
            "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_RES": corner.res,
            "SIGNOFF_CAP": corner.cap, "SIGNOFF_HBT": corner.hbt, "extracted": str(extracted)}


@pytest.fixture
def condition(tmp_path):
    return write_condition(tmp_path)


def bench(variables, *arguments):
    """The command line run with the given variables, None taking a variable out."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update({name: value for name, value in variables.items()
                        if name.startswith(("SIGNOFF_", "VAULTFLOP_")) or name in ("PATH", "PDK_ROOT")})
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "vaultflop.strike", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_condition_reads(condition):
    read = setb.read_condition(condition)
    corner = read.condition.corner
    assert (corner.name, corner.process, read.condition.vdd, read.condition.temp) == (TT, "tt", VDD, 27.0)
    assert (corner.res, corner.cap, corner.hbt) == ("typ", "typ", "typ")
    assert read.condition.settle_ns == pytest.approx(2.5)
    assert read.condition.title == f"{TT} at 27 C"
    assert read.folder == Path(condition["SIGNOFF_DIR"])
    netlists = setb.Netlists.find(read, Path(condition["extracted"]))
    assert netlists.flop == Path(condition["SIGNOFF_NETLIST"])
    assert netlists.ports[setb.CELL] == ["Q", "D", "CLK", "SET_B", "VDD", "VSS"]


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_TEMP": None}, "SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_VDD": "3.3V"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "SIGNOFF_HEADER names no file"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "SIGNOFF_NETLIST names no file"),
    ({"SIGNOFF_PROCESS": "nokit"}, "SIGNOFF_PROCESS 'nokit'"),
    ({"SIGNOFF_VDD": "3.0"}, "SIGNOFF_HEADER gives vdd 3.3, SIGNOFF_VDD 3"),
    ({"SIGNOFF_HBT": None}, "SIGNOFF_HBT is not set"),
    ({"VAULTFLOP_ENGINE": "noengine"}, "VAULTFLOP_ENGINE 'noengine' is not one of kit, prepared"),
])
def test_bad_condition_fails(condition, change, message):
    for name, value in change.items():
        if value is None:
            del condition[name]
        else:
            condition[name] = value
    result = bench(condition, "setb", "--jobs", "1", "--extracted", condition["extracted"])
    assert result.returncode != 0
    assert message in result.stderr
    assert not re.search(r"^\w+ = ", result.stdout, re.M)


def test_missing_extracted_inverter_fails(condition):
    os.remove(Path(condition["extracted"]) / "vf_inv_1.spice")
    result = bench(condition, "setb", "--jobs", "1", "--extracted", condition["extracted"])
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr and "vf_inv_1.spice" in result.stderr


def test_header_without_strike_model_fails(condition):
    header = Path(condition["SIGNOFF_HEADER"])
    header.write_text(re.sub(r"^\.param strike_settle_ns=.*$", "", header.read_text(), flags=re.M))
    with pytest.raises(BenchError, match="strike_settle_ns"):
        setb.read_condition(condition)


def test_netlist_without_storage_node_fails(condition):
    netlist = Path(condition["SIGNOFF_NETLIST"])
    netlist.write_text(re.sub(r"\bsx3\b", "sx9", netlist.read_text()))
    with pytest.raises(BenchError, match="no net sx3"):
        setb.Netlists.find(setb.read_condition(condition), Path(condition["extracted"]))


def test_ports_follow_the_netlist_order(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text("* extracted\n.subckt vf_inv_1 VDD VSS\n+ A Y\nX0 Y A VSS VSS sg13_hv_nmos\n.ends\n")
    ports = setb.subckt_ports(netlist, "vf_inv_1")
    line = setb.instance("x1", "vf_inv_1", ports, {"Y": "out", "A": "in", "VDD": "vdd", "VSS": "vss"})
    assert line == "x1 vdd vss in out vf_inv_1"


def test_unknown_bench_fails():
    result = bench({}, "nosuchbench")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


# ----------------------------------------------------------------------------
# Garbled netlists, read as the edge bench reads them
# ----------------------------------------------------------------------------

RANDOM_BYTES = ROOT / "tests" / "cases" / "bench_random_bytes.spice"


def garbled(path: Path, cell: str, garble: str) -> str:
    """The netlist at path garbled in place, and the fault that the shared reader names."""
    lines = path.read_text(encoding="utf-8").splitlines()
    if garble == "cut":
        ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
        path.write_text("\n".join(lines[:ends // 2]) + "\n", encoding="utf-8")
        return f"{cell} has no .ends"
    if garble == "random":
        shutil.copy(RANDOM_BYTES, path)
        return "not UTF-8 text"
    device = next(index for index, line in enumerate(lines) if line[:1].lower() == "x")
    words = lines[device].split()
    lines[device] = " ".join(words[:3])
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return f"element {words[0]} has too few terminals"


@pytest.mark.parametrize("garble", ["cut", "random", "short"])
def test_garbled_flop_netlist_gets_the_message_of_the_edge_bench(condition, garble):
    netlist = Path(condition["SIGNOFF_NETLIST"])
    fault = garbled(netlist, setb.CELL, garble)
    setb_run = bench(condition, "setb", "--jobs", "1", "--extracted", condition["extracted"])
    edge_run = bench(condition, "edge", "--jobs", "1")
    assert setb_run.returncode == edge_run.returncode == 1
    assert setb_run.stderr.splitlines() == [f"error: {netlist.resolve()}: {fault}"]
    assert edge_run.stderr == setb_run.stderr


@pytest.mark.parametrize("cell", ["vf_inv_1", "vf_buf_4"])
@pytest.mark.parametrize("garble", ["cut", "random", "short"])
def test_garbled_extracted_netlist_fails_as_the_flop_netlist_does(condition, cell, garble):
    netlist = Path(condition["extracted"]) / f"{cell}.spice"
    fault = garbled(netlist, cell, garble)
    with pytest.raises(BenchError) as caught:
        setb.Netlists.find(setb.read_condition(condition), Path(condition["extracted"]))
    assert str(caught.value) == f"{netlist}: {fault}"


# ----------------------------------------------------------------------------
# Low pulse width
# ----------------------------------------------------------------------------
# Straight edges of 100 ps from VDD to a bottom and back, so the crossings of
# VDD/2 are known by hand.

EDGE = 100e-12


def dip(time, start, flat, bottom):
    """VDD falling to bottom over EDGE from start, flat, and rising over EDGE."""
    fall = np.clip((time - start) / EDGE, 0, 1)
    rise = np.clip((time - start - EDGE - flat) / EDGE, 0, 1)
    return VDD - (VDD - bottom) * (fall - rise)


def hand_width(flat, bottom):
    depth = (VDD - LEVEL) / (VDD - bottom)
    return flat + 2 * EDGE * (1 - depth)


TIME = np.linspace(0, 5 * NS, 50001)


def test_dip_just_below_half_has_its_width():
    bottom = LEVEL - 0.01
    width = setb.low_width(TIME, dip(TIME, 1 * NS, 0.4 * NS, bottom), LEVEL)
    assert width == pytest.approx(hand_width(0.4 * NS, bottom), rel=1e-3)
    assert width > 0.4 * NS


def test_dip_just_above_half_has_none():
    assert setb.low_width(TIME, dip(TIME, 1 * NS, 0.4 * NS, LEVEL + 0.01), LEVEL) == 0.0


def test_full_dip_is_measured_at_half():
    width = setb.low_width(TIME, dip(TIME, 1 * NS, 0.7 * NS, 0.0), LEVEL)
    assert width == pytest.approx(0.7 * NS + EDGE, rel=1e-4)


def test_flat_waveform_has_no_width():
    assert setb.low_width(TIME, np.full_like(TIME, VDD), LEVEL) == 0.0


def test_dip_that_never_returns_fails():
    values = dip(TIME, 4 * NS, 2 * NS, 0.0)
    with pytest.raises(BenchError, match="still below"):
        setb.low_width(TIME, values, LEVEL)


def test_waveform_starting_low_fails():
    with pytest.raises(BenchError, match="starts below"):
        setb.low_width(TIME, VDD - dip(TIME, 1 * NS, 1 * NS, 0.0), LEVEL)


@pytest.mark.parametrize("widths", [(0.3 * NS, 0.8 * NS), (0.8 * NS, 0.3 * NS)])
def test_widest_of_two_dips_in_either_order(widths):
    values = np.minimum(dip(TIME, 0.5 * NS, widths[0] - EDGE, 0.0), dip(TIME, 2.5 * NS, widths[1] - EDGE, 0.0))
    assert setb.low_width(TIME, values, LEVEL) == pytest.approx(0.8 * NS, rel=1e-4)


@pytest.mark.parametrize("garble", ["nan", "time", "short"])
def test_garbled_waveform_fails(garble):
    time, values = TIME.copy(), dip(TIME, 1 * NS, 0.4 * NS, 0.0)
    if garble == "nan":
        values[100] = np.nan
    elif garble == "time":
        time[200] = time[199]
    else:
        time, values = time[:1], values[:1]
    with pytest.raises(BenchError):
        setb.low_width(time, values, LEVEL)


# ----------------------------------------------------------------------------
# Applied SET_B pulses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.0, 0.5 * setb.EDGE, setb.EDGE, 1.01 * setb.EDGE, 2 * NS])
def test_applied_pulse_crosses_half_at_its_width(width):
    time, values = zip(*setb.pulse_points(VDD, 1 * NS, width))
    fine = np.linspace(0, 5 * NS, 500001)
    wave = np.interp(fine, time, values)
    assert setb.low_width(fine, wave - 1e-9, LEVEL) == pytest.approx(width, abs=2e-14)
    assert min(values) == pytest.approx(max(0.0, LEVEL - VDD * width / (2 * setb.EDGE)))


# ----------------------------------------------------------------------------
# Upset check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("clock", [0, 1])
def test_stored_state_has_no_wrong_node(clock):
    assert setb.wrong_nodes(setb.stored_levels(VDD, clock), VDD, clock) == []


@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("node", ["q", "mx1", "mx2", "sx3", "sx4"])
def test_node_just_past_half_is_wrong(clock, node):
    final = setb.stored_levels(VDD, clock)
    high = final[node] > LEVEL
    final[node] = LEVEL - 0.01 if high else LEVEL + 0.01
    assert setb.wrong_nodes(final, VDD, clock) == [node]
    final[node] = LEVEL + 0.01 if high else LEVEL - 0.01
    assert setb.wrong_nodes(final, VDD, clock) == []


def test_master_follows_d_only_while_clock_is_low():
    assert setb.stored_levels(VDD, 0)["mx1"] == VDD
    assert setb.stored_levels(VDD, 1)["mx1"] == 0.0
    for clock in (0, 1):
        assert setb.stored_levels(VDD, clock)["sx1"] == 0.0


def strike(glitch, upset=()):
    return setb.StrikeResult(setb.DRAINS[0], 0, glitch, list(upset), 0.0, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_upsets_and_takes_widest_glitch(order):
    strikes = [strike(0.6 * NS), strike(1.2 * NS, ["q", "sx2"]), strike(0.9 * NS)][::order]
    assert setb.summary(strikes) == (1, 1.2 * NS)


def test_summary_of_no_strikes_fails():
    with pytest.raises(BenchError):
        setb.summary([])


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

BOUNDARY = 2.345 * NS


def counting(boundary):
    calls = []

    def sets(width):
        calls.append(width)
        return width > boundary
    return sets, calls


def test_bisection_finds_boundary_within_resolution():
    sets, calls = counting(BOUNDARY)
    found = setb.bisect(sets, 0.0, 8 * NS, 8)
    assert found <= BOUNDARY < found + 8 * NS / 2 ** 8
    assert len(calls) == 8 + 2


def test_bisection_upper_bound_that_does_not_set_fails():
    sets, _ = counting(9 * NS)
    with pytest.raises(BenchError, match="does not set"):
        setb.bisect(sets, 0.0, 8 * NS, 8)


def test_bisection_lower_bound_that_sets_fails():
    sets, _ = counting(-1.0)
    with pytest.raises(BenchError, match="already sets"):
        setb.bisect(sets, 0.0, 8 * NS, 8)


# ----------------------------------------------------------------------------
# Drains that can happen
# ----------------------------------------------------------------------------

BOTH = {"vf_inv_1": {"y": ("N+", "P+")}, "vf_buf_4": {"n1": ("N+", "P+"), "x": ("N+", "P+")}}


def test_every_drain_of_the_path_is_on_a_diffusion_of_its_type(condition):
    netlists = setb.Netlists.find(setb.read_condition(condition), Path(condition["extracted"]))
    assert netlists.drains == setb.DRAINS and netlists.left == ()


@pytest.mark.parametrize("order", [1, -1])
def test_drain_on_a_net_without_its_type_is_left_out(order):
    types = {**BOTH, "vf_buf_4": {"n1": ("N+",), "x": ("N+", "P+")}}
    drains = setb.DRAINS[::order]
    kept, left = setb.struck(types, drains)
    assert [drain.name for drain in left] == ["vf_buf_4 n1, P+"]
    assert [drain.name for drain in kept] == [drain.name for drain in drains if drain.name != "vf_buf_4 n1, P+"]


def test_path_with_no_drain_of_its_type_fails():
    types = {"vf_inv_1": {"y": ("P+",)}, "vf_buf_4": {"n1": ("N+",), "x": ("P+",)}}
    with pytest.raises(BenchError, match="no drain of the path"):
        setb.struck(types)


def test_drain_of_a_cell_without_a_map_fails():
    with pytest.raises(BenchError, match="no drain map of vf_buf_4"):
        setb.struck({"vf_inv_1": BOTH["vf_inv_1"]})


def test_drain_on_a_net_missing_from_its_cell_fails():
    with pytest.raises(BenchError, match="n1 is not a net of the drain map"):
        setb.struck({**BOTH, "vf_buf_4": {"x": ("N+", "P+")}})


# ----------------------------------------------------------------------------
# Decks of each engine
# ----------------------------------------------------------------------------

def decks(condition, use):
    read = setb.read_condition(condition)
    netlists = setb.Netlists.find(read, Path(condition["extracted"]))
    return (setb.strike_deck(read.condition, netlists, 0, 2e-15, use),
            setb.pulse_deck(read.condition, netlists, 1 * NS, "pulse00.txt", use),
            setb.pin_deck(read.condition, netlists, use))


def test_kit_decks_keep_the_bench_options(condition):
    strike, pulse, pin = decks(condition, engine.KIT)
    for deck in (strike, pulse, pin):
        assert deck.text.count(f".options itl1={setb.OP_ITERATIONS}") == 1
        assert "option klu" not in deck.text and "save " not in deck.text
    assert "tran 1e-12 2.7e-09 0 1e-11" in strike.text
    assert "tran 1e-12 3.75e-09 0 1e-11" in pulse.text
    assert "tran 1e-12 1.725e-09 0 1e-11" in pin.text
    assert strike.text.count("strike_i(time - 2e-10, strike_qmax)") == len(setb.DRAINS)
    assert "VMARK mark 0 PWL(0 0 2e-10 0 2.02e-10 1 " in strike.text and " 3e-10 0)" in strike.text
    assert "strike_i(" not in pulse.text + pin.text


def test_prepared_decks_save_what_they_write(condition):
    strike, pulse, pin = decks(condition, engine.PREPARED)
    assert "save v(setb) i(vsetb)\n" in pin.text
    assert "wrdata pin.txt v(setb) i(vsetb)\n" in pin.text
    assert len(strike.netlists) == 3 and len(pulse.netlists) == len(pin.netlists) == 1


def test_pin_capacitance_is_the_same_on_both_engines(condition, tmp_path):
    # The prepared engine saves only the written vectors, here a source current.
    read = setb.read_condition(condition)
    netlists = setb.Netlists.find(read, Path(condition["extracted"]))
    kit = setb.pin_capacitance(read.condition, netlists, tmp_path / "kit", engine.KIT)
    prepared = setb.pin_capacitance(read.condition, netlists, tmp_path / "prepared", engine.PREPARED)
    assert (tmp_path / "prepared" / "pin" / engine.PREPARED_NAME).is_file()
    assert 5e-15 < kit < 50e-15
    assert prepared == pytest.approx(kit, rel=1e-4)


# ----------------------------------------------------------------------------
# Glitch width against ngspice's own measurement
# ----------------------------------------------------------------------------
# A vf_buf_4 holding its output high on a leaf load is struck at its output
# drain, and the width that the bench reads from the waveform is compared with
# a trig/targ measurement of the same run.

@pytest.mark.parametrize("use", [engine.KIT, engine.PREPARED], ids=lambda use: use.name)
def test_glitch_width_matches_ngspice_measure(condition, tmp_path, use):
    read = setb.read_condition(condition)
    buffer = Path(condition["extracted"]) / "vf_buf_4.spice"
    options = engine.Options(step=1e-12, max_step=5e-12, klu=False)
    files = [("wave.txt", ["v(x)"])]
    lines = engine.opening("glitch width of a struck vf_buf_4", read.condition, [buffer], use, 0.1 * NS, options)
    lines += ["Vvdd vdd 0 {vdd}", "Vvss vss 0 0", "Va a vss {vdd}",
              "xbuf x a vdd vss vf_buf_4", "Cload x vss 150f",
              engine.strike_source("Bstrike", "x", "N+", "strike_at", "strike_qmax")]
    closing = engine.closing(2.5 * NS, files, use, options)
    end = closing.index(".endc")
    closing[end:end] = [f"meas tran glitch trig v(x) val={LEVEL:g} fall=1 targ v(x) val={LEVEL:g} rise=1",
                        "print glitch"]
    deck = engine.Deck("\n".join(lines + closing), files, (buffer,), use)

    folder = tmp_path / "glitch"
    _, path, _ = engine.run(folder, "glitch", lambda max_step: deck)
    log = (folder / "glitch.out").read_text(encoding="utf-8")
    measured = float(re.search(r"^glitch\s*=\s*(\S+)", log, re.M).group(1))
    wave = engine.read(folder, files, str(path))[0]
    width = setb.low_width(wave["time"], wave["v(x)"], LEVEL)
    assert 0.2 * NS < measured < 2 * NS
    assert width == pytest.approx(measured, rel=0.002)


# ----------------------------------------------------------------------------
# Operating point shared by the copies
# ----------------------------------------------------------------------------

def test_point_names_follow_the_copy():
    point = {"root0": 3.3, "leaf0": 3.0, "q0": 0.0, "other0_1": 3.2, "xff0.mx1": 0.1, "xinv0.y": 3.3,
             "xbuf0_1.n1": 0.2, "flt0": 0.0, "vdd": 3.3, "clk": 0.0, "root10": 1.0}
    assert setb._point_of(point, 2) == {"root2": 3.3, "leaf2": 3.0, "q2": 0.0, "other2_1": 3.2, "xff2.mx1": 0.1,
                                        "xinv2.y": 3.3, "xbuf2_1.n1": 0.2}


# ----------------------------------------------------------------------------
# Faults of the set-up and the help text
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fault", SET_UP_FAULTS)
def test_fault_of_the_set_up_stops_the_bench_before_ngspice(condition, tmp_path, fault):
    changes, message = set_up_fault(tmp_path, fault)
    path, mark = marking_ngspice(tmp_path / "stub")
    done = bench({**condition, **changes, "PATH": path}, "setb", "--jobs", "1", "--extracted", condition["extracted"])
    assert_stopped_before_ngspice(done, message, mark)
    assert not re.search(r"^\w+ = ", done.stdout, re.M)


@pytest.mark.parametrize("arguments, message", [
    (["setb", "--jobs", "0"], "error: --jobs must be at least 1"),
    (["edge", "--jobs", "x"], "error: argument --jobs: invalid int value: 'x'"),
    (["setb", "--nosuchoption"], "error: unrecognized arguments: --nosuchoption"),
])
def test_bad_argument_takes_one_error_line(arguments, message):
    done = bench({}, *arguments)
    assert done.returncode == 2 and done.stderr.splitlines() == [message]


def test_help_gives_the_sign_off_command_and_the_variables():
    done = bench({}, "setb", "--help")
    assert_help_runs_the_bench(done, "signoff/vaultflop.toml", "setb_strike", "-m vaultflop.strike setb")
