# ============================================================================
# test_edgecases.py  Strikes before a clock edge of vf_dicedfs_1
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from vaultflop.strike import edgecases, engine
from vaultflop.strike.edgecases import CASES
from vaultflop.strike.environment import BenchError

ROOT      = Path(__file__).resolve().parent.parent
KNOWN_BAD = ROOT / "tests" / "cases" / "vf_dicedfs_1_single_copy.spice"
CELL      = ROOT / "cells" / "vf_dicedfs_1.spice"
LIMITS    = ROOT / "signoff" / "vaultflop.limits.toml"
VDD       = 3.3


def _run(tmp_path, *arguments, capsys):
    code = edgecases.main(["--runs", str(tmp_path), *arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = value
    return code, figures, captured.err


def _number(figures, name):
    return float(figures[name])


# ----------------------------------------------------------------------------
# Known-bad cell
# ----------------------------------------------------------------------------

ENGINES = pytest.mark.parametrize("use", list(engine.ENGINES), ids=str)


@ENGINES
def test_r23_upsets_the_known_bad_cell(use, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("VAULTFLOP_ENGINE", use)
    code, figures, _ = _run(tmp_path, "--netlist", str(KNOWN_BAD), "--case", "r23", capsys=capsys)
    assert code == 0
    assert figures["struck_net"] == "db"
    assert figures["struck_crossed"] == "1"
    assert figures["upset"] == "1"
    assert _number(figures, "charge_fc") == pytest.approx(765.9)
    assert _number(figures, "struck_extreme_v") == pytest.approx(-0.57, abs=0.1)
    assert _number(figures, "struck_back_ns") == pytest.approx(3.16, abs=0.1)
    assert _number(figures, "mx1_at_edge_v") == pytest.approx(3.54, abs=0.1)
    assert _number(figures, "mx3_at_edge_v") == pytest.approx(3.54, abs=0.1)
    assert _number(figures, "q_cross_ns") == pytest.approx(3.215, abs=0.1)
    assert _number(figures, "q_end_v") == pytest.approx(3.3, abs=0.1)


@ENGINES
def test_r24_upsets_the_known_bad_cell(use, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("VAULTFLOP_ENGINE", use)
    code, figures, _ = _run(tmp_path, "--netlist", str(KNOWN_BAD), "--case", "r24", capsys=capsys)
    assert code == 0
    assert figures["struck_net"] == "mx1"
    assert figures["struck_crossed"] == "1"
    assert figures["upset"] == "1"
    assert _number(figures, "charge_fc") == pytest.approx(1531.8)
    assert _number(figures, "struck_extreme_v") == pytest.approx(3.58, abs=0.1)
    assert _number(figures, "mx4_farthest_v") == pytest.approx(0.51, abs=0.1)
    assert _number(figures, "sx3_at_edge_v") == pytest.approx(2.46, abs=0.2)
    assert _number(figures, "sx4_at_edge_v") == pytest.approx(0.20, abs=0.1)
    assert _number(figures, "q_cross_ns") == pytest.approx(2.85, abs=0.1)
    assert _number(figures, "q_end_v") == pytest.approx(3.0, abs=0.1)
    assert figures["master_returned"] == "1"


# ----------------------------------------------------------------------------
# Repaired cell
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, net", [("r23", "d1"), ("r24", "mx1")])
def test_repaired_cell_keeps_its_state(case, net, tmp_path, capsys):
    code, figures, error = _run(tmp_path, "--netlist", str(CELL), "--case", case, "--net", net, capsys=capsys)
    assert code == 0, error
    assert figures["struck_crossed"] == "1"
    assert figures["upset"] == "0", figures["wrong_nodes"]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    code, figures, error = _run(tmp_path, "--netlist", str(tmp_path / "none.spice"), "--case", "r23",
                                capsys=capsys)
    assert code == 1 and not figures
    assert "no such netlist" in error


def test_unknown_case_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        edgecases.main(["--runs", str(tmp_path), "--netlist", str(KNOWN_BAD), "--case", "r25"])
    assert stop.value.code != 0


def test_net_outside_the_cell_fails(tmp_path, capsys):
    code, figures, error = _run(tmp_path, "--netlist", str(KNOWN_BAD), "--case", "r23", "--net", "d9",
                                capsys=capsys)
    assert code == 1 and not figures
    assert "d9 is not a net inside vf_dicedfs_1" in error
    assert not list(tmp_path.iterdir())


# The include of a missing file reaches ngspice with the kit's subcircuits,
# which read the netlist as it stands.
def test_ngspice_error_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("VAULTFLOP_ENGINE", engine.KIT.name)
    netlist = tmp_path / "vf_dicedfs_1.spice"
    netlist.write_text(f".include {tmp_path / 'nokit.lib'}\n" + KNOWN_BAD.read_text())
    code, figures, error = _run(tmp_path / "runs", "--netlist", str(netlist), "--case", "r24", capsys=capsys)
    assert code == 1 and not figures
    assert "ngspice" in error


def test_device_outside_the_kit_fails_before_any_run(tmp_path, capsys):
    netlist = tmp_path / "vf_dicedfs_1.spice"
    netlist.write_text(KNOWN_BAD.read_text().replace("XMN_MX1 mx1 mx2 VSS VSS sg13_hv_nmos",
                                                     "XMN_MX1 mx1 mx2 VSS VSS nokit_nmos"))
    code, figures, error = _run(tmp_path / "runs", "--netlist", str(netlist), "--case", "r24", capsys=capsys)
    assert code == 1 and not figures
    assert "XMN_MX1 is a nokit_nmos, not a transistor of the kit" in error
    assert not (tmp_path / "runs").exists()


# db_p lies between PMOS only and db_n between NMOS only
@pytest.mark.parametrize("case, net, drain", [("r23", "db_p", "N+"), ("r24", "db_n", "P+")])
def test_strike_on_a_drain_type_that_the_net_lacks_fails_before_any_run(tmp_path, capsys, case, net, drain):
    assert CASES[case].drain == drain
    code, figures, error = _run(tmp_path, "--netlist", str(KNOWN_BAD), "--case", case, "--net", net,
                                capsys=capsys)
    assert code == 1 and not figures
    assert f"{net} has no {drain} diffusion, so a {drain} strike on it cannot happen" in error
    assert not list(tmp_path.iterdir())


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, figures, error = _run(tmp_path, "--netlist", str(KNOWN_BAD), "--case", "r23", capsys=capsys)
    assert code == 1 and not figures
    assert "ngspice is not on PATH" in error


def test_limits_without_a_strike_parameter_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("strike_tf_ps = 200, ", "", 1))
    with pytest.raises(BenchError, match="tt_3p30V_27C has no usable strike_tf_ps"):
        edgecases.read_condition(CASES["r23"], limits)


def test_limits_without_the_corner_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('"ss_3p00V_125C"', '"ss_nokit"', 1))
    with pytest.raises(BenchError, match="no corner ss_3p00V_125C"):
        edgecases.read_condition(CASES["r24"], limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(BenchError, match="no such limits file"):
        edgecases.read_condition(CASES["r23"], tmp_path / "none.toml")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_clock_of_each_case():
    assert edgecases.clock_source(CASES["r23"]) == "VC clk 0 PWL(0 0 3n 0 3.1n {vdd} 7.5n {vdd} 7.6n 0)"
    assert edgecases.clock_source(CASES["r24"]) == "VC clk 0 PWL(0 {vdd} 2.95n {vdd} 3.05n 0)"


def test_deck_holds_the_state_and_one_strike():
    condition = edgecases.read_condition(CASES["r24"], LIMITS)
    deck = edgecases.deck(CASES["r24"], KNOWN_BAD, "mx1", condition, engine.KIT)
    text = deck.text
    assert text.startswith("* generated by vaultflop.strike.edgecases")
    assert "centred on" in text and ".temp 125" in text and ".param vdd=3" in text
    assert ".param strike_tr_ps = 10" in text and ".param strike_at = 2.5e-09" in text
    assert (".ic v(x1.mx1)=0 v(x1.mx2)={vdd} v(x1.mx3)=0 v(x1.mx4)={vdd} "
            "v(x1.sx1)=0 v(x1.sx2)={vdd} v(x1.sx3)=0 v(x1.sx4)={vdd}") in text
    assert [line for line in text.splitlines() if line.startswith("B")] == [
        "B1 vdd x1.mx1 I = strike_i(time - strike_at, strike_qmax) * strike_clamp(v(x1.mx1) - v(vdd))"]
    assert "set num_threads=1" in text
    assert [line for line in text.splitlines() if line.startswith(("tran", "option"))] == [
        "option numdgt=9", "tran 1e-12 9e-09 0 1e-11"]
    assert deck.files == [("edge.txt", edgecases.columns("mx1"))]


def test_condition_of_each_case():
    condition = edgecases.read_condition(CASES["r23"], LIMITS)
    assert (condition.corner.name, condition.temp, condition.vdd) == ("tt_3p30V_27C", 27, 3.3)
    assert edgecases.charge_fc(CASES["r23"], condition) == pytest.approx(765.9)
    assert edgecases.charge_fc(CASES["r24"], edgecases.read_condition(CASES["r24"], LIMITS)) == pytest.approx(1531.8)


# ----------------------------------------------------------------------------
# Measurement on made-up waveforms
# ----------------------------------------------------------------------------

def _waves(dips=((2.45, 2.6, -0.5),), q_end=0.0, stop=9.0, changes=None):
    """Case r23 with db dipping to each given level between two times, in ns."""
    times = np.linspace(0, stop * 1e-9, 901)
    ns = times * 1e9
    waves = {"time": times, "v(clk)": np.interp(ns, [0, 3.0, 3.1, 7.5, 7.6], [0, 0, VDD, VDD, 0])}
    for node, level in edgecases.levels(0).items():
        waves[edgecases._column(node)] = np.full(times.shape, VDD if level else 0.0)
    waves["v(q)"] = np.where(ns > 5.0, q_end, 0.0)
    db = np.full(times.shape, VDD)
    for start, end, low in dips:
        db = np.where((ns > start) & (ns < end), low, db)
    waves["v(x1.db)"] = db
    for node, (after, value) in (changes or {}).items():
        waves[edgecases._column(node)] = np.where(ns > after, value, waves[edgecases._column(node)])
    return waves


def _measure(**options):
    return edgecases.measure(CASES["r23"], "db", _waves(**options), VDD)


@pytest.mark.parametrize("low, crossed", [(VDD / 2 + 0.001, False), (VDD / 2 - 0.001, True)])
def test_struck_net_crossing_just_past_the_limit(low, crossed):
    figures = _measure(dips=((2.45, 2.6, low),))
    assert figures.crossed is crossed
    assert figures.extreme == pytest.approx(low)
    assert (figures.back_at is not None) is crossed


@pytest.mark.parametrize("first, second", [(-0.5, -0.3), (-0.3, -0.5)])
def test_deepest_dip_is_the_extreme_in_either_order(first, second):
    figures = _measure(dips=((2.45, 2.5, first), (2.6, 2.7, second)))
    assert figures.extreme == -0.5
    assert (figures.extreme_at < 2.55e-9) == (first < second)


@pytest.mark.parametrize("q_end, upset", [(VDD / 2 - 0.001, False), (VDD / 2 + 0.001, True)])
def test_q_at_the_end_just_past_the_limit(q_end, upset):
    figures = _measure(q_end=q_end)
    assert figures.upset is upset
    assert figures.wrong == (("q",) if upset else ())
    assert (figures.q_cross_at is not None) is upset


def test_storage_node_on_the_wrong_side_is_an_upset():
    figures = _measure(changes={"sx2": (5.0, 0.2)})
    assert figures.wrong == ("sx2",)


def test_master_off_its_band_has_not_returned():
    figures = _measure(changes={"mx1": (8.0, 0.1 * VDD + 0.01)})
    assert not figures.master_home and not figures.upset


def test_crossing_either_way_and_none():
    times = np.linspace(0, 1, 11)
    assert edgecases.crossing(times, times, 0.55, 0) == pytest.approx(0.55)
    assert edgecases.crossing(times, 1 - times, 0.55, 0) == pytest.approx(0.45)
    assert edgecases.crossing(times, times, 0.55, 0.6) is None


def test_state_lost_before_the_strike_fails():
    with pytest.raises(BenchError, match="did not hold before the strike at mx2"):
        _measure(changes={"mx2": (1.0, 0.5 * VDD)})


def test_short_waveform_fails():
    with pytest.raises(BenchError, match="not over 0 to"):
        _measure(stop=8.0)


def test_clock_without_an_edge_fails():
    waves = _waves()
    waves["v(clk)"] = np.zeros(waves["time"].shape)
    with pytest.raises(BenchError, match="CLK never crossed"):
        edgecases.measure(CASES["r23"], "db", waves, VDD)
