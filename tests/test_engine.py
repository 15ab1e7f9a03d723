# ============================================================================
# test_engine.py  Control blocks, breakpoints, runs and readers of the engine
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import engine, prepare
from vaultflop.strike.environment import BenchError

ROOT        = Path(__file__).resolve().parents[1]
TWO_DEVICES = ROOT / "tests" / "cases" / "prepare_two_devices.spice"
TR          = 10e-12     # s, strike rise time
VDD         = 3.3
STEP_STOP   = "doAnalyses: TRAN:  Timestep too small; time = 6.9e-10"
FILES       = [("copy0.txt", ["v(x0.q)", "v(x0.mx1)"]), ("copy1.txt", ["v(x1.q)", "v(x0.mx1)"])]


# ----------------------------------------------------------------------------
# Control block
# ----------------------------------------------------------------------------

def test_prepared_engine_saves_the_written_vectors_only():
    lines = engine.closing(2.5e-9, FILES, engine.PREPARED, engine.Options(), 20e-12)
    assert "option noinit" in lines
    assert "save v(x0.q) v(x0.mx1) v(x1.q)" in lines
    assert lines.index("save v(x0.q) v(x0.mx1) v(x1.q)") < lines.index("tran 1e-12 2.5e-09 0 2e-11")


def test_kit_engine_saves_everything():
    lines = engine.closing(2.5e-9, FILES, engine.KIT, engine.Options(), 20e-12)
    assert "option noinit" not in lines
    assert not any(line.startswith("save") for line in lines)
    assert "tran 1e-12 2.5e-09 0 2e-11" in lines


def test_tran_line_takes_the_options_step_without_a_max_step():
    lines = engine.closing(3e-9, FILES, engine.KIT, engine.Options(step=2e-12, max_step=50e-12))
    assert "tran 2e-12 3e-09 0 5e-11" in lines
    assert lines[-4:] == ["wrdata copy1.txt v(x1.q) v(x0.mx1)", ".endc", ".end", ""]


# ----------------------------------------------------------------------------
# Breakpoints
# ----------------------------------------------------------------------------

def test_rise_marks():
    marks = engine.rise_marks(TR)
    assert len(marks) == 39
    assert marks[0] == 0 and marks[-1] == pytest.approx(20 * TR)
    assert marks[1] == pytest.approx(TR / 20) and marks[19] == pytest.approx(19 * TR / 20)
    assert marks[20] == pytest.approx(TR) and marks[35] == pytest.approx(4 * TR)
    assert np.all(np.diff(marks) > 0)


def test_even_marks():
    marks = engine.even_marks(2e-12, 200e-12)
    assert len(marks) == 101
    assert marks[0] == 0 and marks[-1] == pytest.approx(200e-12)


def test_breakpoints_alternate_between_zero_and_one():
    assert engine.breakpoints([1e-9, 1.5e-9, 2e-9]) == ["VMARK mark 0 PWL(0 0 1e-09 0 1.5e-09 1 2e-09 0)",
                                                         "RMARK mark 0 1k"]


# ----------------------------------------------------------------------------
# Engines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, chosen", [(None, engine.PREPARED), ("prepared", engine.PREPARED),
                                          ("kit", engine.KIT)])
def test_default_engine(monkeypatch, name, chosen):
    if name is None:
        monkeypatch.delenv("VAULTFLOP_ENGINE", raising=False)
    else:
        monkeypatch.setenv("VAULTFLOP_ENGINE", name)
    assert engine.default() is chosen


def test_unknown_engine_fails(monkeypatch):
    monkeypatch.setenv("VAULTFLOP_ENGINE", "nokit")
    with pytest.raises(BenchError, match="nokit"):
        engine.default()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fake_ngspice(monkeypatch, failures):
    """ngspice.run that raises the next of failures, or writes nothing and passes."""
    decks = []

    def run(folder, name, text):
        decks.append((name, text))
        if failures:
            raise SimulationError(f"{name}: {failures.pop(0)}")
        return ""
    monkeypatch.setattr(engine.ngspice, "run", run)
    return decks


def maker(use, netlists=()):
    def make(max_step):
        text = "\n".join(engine.closing(1e-9, [("wave.txt", ["v(q)"])], use, engine.Options(), max_step))
        return engine.Deck(text, [("wave.txt", ["v(q)"])], tuple(netlists), use)
    return make


def test_step_stop_runs_once_more_with_the_retry_step(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [STEP_STOP])
    deck, path, retried = engine.run(tmp_path, "edge", maker(engine.KIT), 20e-12)
    assert retried and path == tmp_path / "edge_retry.sp"
    assert [name for name, _ in decks] == ["edge.sp", "edge_retry.sp"]
    assert "tran 1e-12 1e-09 0 1e-10" in decks[0][1] and "tran 1e-12 1e-09 0 2e-11" in decks[1][1]
    assert "tran 1e-12 1e-09 0 2e-11" in deck.text


def test_clean_run_is_not_repeated(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [])
    assert engine.run(tmp_path, "edge", maker(engine.KIT), 20e-12)[1:] == (tmp_path / "edge.sp", False)
    assert len(decks) == 1


@pytest.mark.parametrize("failures, retry_step", [
    (["Warning: Dynamic gmin stepping failed"], 20e-12),
    ([STEP_STOP, STEP_STOP], 20e-12),
    ([STEP_STOP], None),
])
def test_other_stops_and_a_second_step_stop_fail(monkeypatch, tmp_path, failures, retry_step):
    fake_ngspice(monkeypatch, failures)
    with pytest.raises(SimulationError):
        engine.run(tmp_path, "edge", maker(engine.KIT), retry_step)


def test_run_removes_the_files_of_an_earlier_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [])
    (tmp_path / "wave.txt").write_text("time v(q)\n", encoding="utf-8")
    engine.run(tmp_path, "edge", maker(engine.KIT))
    assert not (tmp_path / "wave.txt").exists()


def test_prepared_run_writes_the_prepared_netlist(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [])
    engine.run(tmp_path / "run", "edge", maker(engine.PREPARED, [TWO_DEVICES]))
    written = (tmp_path / "run" / engine.PREPARED_NAME).read_text(encoding="utf-8")
    assert written == prepare.prepare([TWO_DEVICES]).text
    assert "option noinit" in decks[0][1]


def test_kit_run_writes_no_prepared_netlist(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [])
    engine.run(tmp_path, "edge", maker(engine.KIT, [TWO_DEVICES]))
    assert not (tmp_path / engine.PREPARED_NAME).exists()


def test_prepared_run_without_netlist_fails(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [])
    with pytest.raises(BenchError, match="none.spice"):
        engine.run(tmp_path, "edge", maker(engine.PREPARED, [tmp_path / "none.spice"]))
    assert decks == []


def test_includes_of_each_engine():
    assert engine.includes([TWO_DEVICES], engine.KIT) == [f".include {TWO_DEVICES}"]
    assert engine.includes([TWO_DEVICES], engine.PREPARED) == [f".include {engine.PREPARED_NAME}"]


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="wave.txt"):
        engine.read(tmp_path, [("wave.txt", ["v(q)"])], "test")


# ----------------------------------------------------------------------------
# Strike source and travel
# ----------------------------------------------------------------------------

def test_let_charge_by_hand():
    assert engine.let_charge_fc({"strike_let": 37, "strike_depth_um": 2.0}) == pytest.approx(765.9)


def test_strike_source_of_each_drain():
    assert engine.strike_source("B1", "x1.mx1", "N+", "strike_at", "strike_qmax") == \
        "B1 x1.mx1 vss I = strike_i(time - strike_at, strike_qmax) * strike_clamp(v(vss) - v(x1.mx1))"
    assert engine.strike_source("B1", "x1.mx1", "P+", "strike_at", "strike_qmax") == \
        "B1 vdd x1.mx1 I = strike_i(time - strike_at, strike_qmax) * strike_clamp(v(x1.mx1) - v(vdd))"
    with pytest.raises(BenchError, match="N-"):
        engine.strike_source("B1", "x1.mx1", "N-", "strike_at", "strike_qmax")


TIMES = np.linspace(0, 4e-9, 401)


def test_travel_that_stays_on_its_side_did_not_cross():
    wave = np.where(TIMES < 1e-9, VDD, VDD / 2 + 1e-3)
    assert engine.travel(TIMES, wave, 0.5e-9, VDD) == (VDD, VDD / 2 + 1e-3, VDD, False)


def test_travel_past_half_crossed():
    wave = np.where(TIMES < 1e-9, VDD, VDD / 2 - 1e-3)
    assert engine.travel(TIMES, wave, 0.5e-9, VDD) == (VDD, VDD / 2 - 1e-3, VDD, True)


def test_travel_from_the_low_rail_crossed():
    wave = np.where((TIMES > 1e-9) & (TIMES < 2e-9), VDD / 2 + 1e-3, 0.0)
    assert engine.travel(TIMES, wave, 0.5e-9, VDD)[3] is True


def test_travel_ignores_a_dip_before_the_strike():
    wave = np.where(TIMES < 0.3e-9, 0.0, VDD)
    assert engine.travel(TIMES, wave, 0.5e-9, VDD) == (VDD, VDD, VDD, False)


@pytest.mark.parametrize("strike", [-1e-12, 4e-9])
def test_strike_outside_the_wave_fails(strike):
    with pytest.raises(BenchError, match="does not hold the strike"):
        engine.travel(TIMES, np.full_like(TIMES, VDD), strike, VDD)


@pytest.mark.parametrize("strike", [0.0, 4e-9 - 1e-12])
def test_strike_at_the_ends_of_the_wave(strike):
    assert engine.travel(TIMES, np.full_like(TIMES, VDD), strike, VDD) == (VDD, VDD, VDD, False)


# ----------------------------------------------------------------------------
# Operating point shared by the copies
# ----------------------------------------------------------------------------

def point_ngspice(monkeypatch, text):
    """ngspice.run that writes text as the operating point file, or nothing where text is None."""
    def run(folder, name, deck):
        if text is not None:
            (Path(folder) / engine.POINT_FILE).write_text(text, encoding="utf-8")
        return ""
    monkeypatch.setattr(engine.ngspice, "run", run)


def point_deck():
    return engine.Deck("\n".join(engine.point_closing(engine.PREPARED)), [], (), engine.KIT)


def test_point_keeps_node_voltages_only(monkeypatch, tmp_path):
    point_ngspice(monkeypatch, "Q0 = 8.9e-10\nx0.mx2 = 3.3e+00\nn.x0.nmn_mx1#bi = 3.3e+00\nvdd#branch = -1e-11\n")
    assert engine.operating_point(tmp_path, "point", point_deck()) == {"q0": 8.9e-10, "x0.mx2": 3.3}


@pytest.mark.parametrize("text, message", [
    (None, "wrote no point.txt"),
    ("x0.mx2 = high\n", "holds the line"),
    ("x0.mx2 3.3\n", "holds the line"),
    ("x0.mx2 = nan\n", "no finite"),
    ("vdd#branch = 0\n", "no node voltage"),
])
def test_missing_or_garbled_point_fails(monkeypatch, tmp_path, text, message):
    point_ngspice(monkeypatch, text)
    with pytest.raises(SimulationError, match=message):
        engine.operating_point(tmp_path, "point", point_deck())


def test_point_closing_prints_an_operating_point():
    lines = engine.point_closing(engine.PREPARED, engine.Options(itl1=1000))
    assert "op" in lines and f"print all > {engine.POINT_FILE}" in lines
    assert "option itl1=1000" in lines and not any(line.startswith("tran") for line in lines)


def test_nodesets_split_into_lines():
    values = {f"x1.n{index}": index / 10 for index in range(5)}
    assert engine.nodesets(values, width=2) == [".nodeset v(x1.n0)=0 v(x1.n1)=0.1",
                                                ".nodeset v(x1.n2)=0.2 v(x1.n3)=0.3",
                                                ".nodeset v(x1.n4)=0.4"]
    assert engine.nodesets({}) == []
