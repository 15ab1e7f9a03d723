# ============================================================================
# edge.py  Strikes timed around the clock edges of vf_dicedfs_1
# ============================================================================

import hashlib
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from vaultflop.strike import diffusion, engine
from vaultflop.strike.dicedfs_strike import CELL, copy_point, drains, read_nets, shared_point
from vaultflop.strike.engine import strike_source, travel
from vaultflop.strike.environment import MODEL, BenchError, Condition, read_limits
from vaultflop.strike.states import STORAGE, latch_levels

EDGES      = ("rise", "fall")
BAND       = 0.1         # of VDD, about each rail
RAMP       = 0.1         # ns, CLK from rail to rail, centred on the edge
CONDITIONS = tuple((corner, temp) for corner in ("tt_3p30V_27C", "ss_3p00V_125C") for temp in (-40, 27, 125))

# The initial conditions give a DC solution, and no net of the levels runs
# moved by more than 1 uV between t = 0 and the edge (ss 125 C, tt -40 C),
# so the lead is margin only.
LEAD       = 0.2         # ns from t = 0 to the earlier of strike and edge

# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------
# Breakpoints hold the run to tr/20 marks while the strike current rises and
# tr/5 marks up to 4 tr, then allow 100 ps steps. Without them ngspice steps
# over the strike and stops with "timestep too small". With tr/5 marks alone
# it stopped where a P+ strike slews the 0.4 fF stack node f1_p3 by 2 V/ps
# into the clamp (tt, -40 C), and CSHUNT (1 aF on every node) ended another
# stop 160 ps after a strike, out of reach of the marks. This gave the
# verdicts of 10 ps steps with 2 ps marks over 200 ps on both netlists at
# ss 125 C and tt -40 C, in under half the time.

STEP       = 1e-12       # s, first step
MAX_STEP   = 100e-12     # s
RETRY_STEP = 20e-12      # s, for a run that stopped at MAX_STEP
CSHUNT     = 1e-18       # F

# A stop with "timestep too small" still came from step history in about one
# transient of a thousand on the cell with C-element slave writers (ss, 125 C,
# 0.3 ns after a strike, in the unstruck copy). Such a run is repeated once
# with RETRY_STEP, which passed it, and the count of repeats is reported.
# ngspice needed more Newton steps than its default 100 for some operating
# points, where gmin stepping stopped partway.
OP_ITERATIONS = 1000

# Copies share every step and Newton iteration of their transient, so 47
# strikes in one transient ran three times as long as the same strikes four
# to a transient (ss 125 C). Two to four ran fastest of one to eight.
COPIES   = 4             # strikes in one transient

OPTIONS  = engine.Options(step=STEP, max_step=MAX_STEP, klu=True, itl1=OP_ITERATIONS, cshunt=CSHUNT)


# ----------------------------------------------------------------------------
# Netlist and conditions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    path:   Path
    nets:   tuple        # inside the cell, lower case, in order of first use
    sha256: str
    types:  dict = field(hash=False, compare=False)   # net to its drain types


def read_netlist(path) -> Netlist:
    path = Path(path)
    nets = read_nets(path)
    return Netlist(path.resolve(), tuple(nets), hashlib.sha256(path.read_bytes()).hexdigest(),
                   diffusion.drain_types(path, CELL))


def check_nets(netlist: Netlist, nets) -> tuple:
    nets = tuple(net.lower() for net in nets)
    unknown = [net for net in nets if net not in netlist.nets]
    if unknown:
        raise BenchError(f"{netlist.path}: {', '.join(unknown)} is not a net inside {CELL}")
    if len(set(nets)) != len(nets):
        raise BenchError(f"{netlist.path}: a net is named twice")
    return nets


def read_conditions(limits, chosen=CONDITIONS) -> list:
    return read_limits(limits, chosen)


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    q: int
    d: int

    @property
    def label(self) -> str:
        return f"Q={self.q} D={self.d}"

    @property
    def name(self) -> str:
        return f"q{self.q}d{self.d}"


STATES = tuple(State(q, d) for q in (0, 1) for d in (0, 1))


def before(state: State, edge: str) -> dict:
    # The master is transparent while CLK is low and follows D.
    if edge == "rise":
        return latch_levels(state.d, state.q)
    if edge == "fall":
        return latch_levels(state.q, state.q)
    raise BenchError(f"edge {edge!r} is not rise or fall")


def after(state: State, edge: str) -> dict:
    if edge == "rise":
        return latch_levels(state.d, state.d)
    if edge == "fall":
        return latch_levels(state.d, state.q)
    raise BenchError(f"edge {edge!r} is not rise or fall")


# ----------------------------------------------------------------------------
# Times
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    edge:   float        # ns, CLK midpoint
    strike: float        # ns
    stop:   float        # ns


def timing(offset: float, settle_ns: float) -> Timing:
    """Strike at edge + offset, the earlier of the two at LEAD."""
    edge = round(LEAD - min(offset, 0.0), 6)
    return Timing(edge, round(edge + offset, 6), round(edge + settle_ns, 6))


def levels_timing(earliest: float, latest: float, settle_ns: float) -> Timing:
    """One unstruck run that covers every strike time from earliest to latest offset."""
    if latest >= settle_ns:
        raise BenchError(f"a strike {latest:g} ns after the edge is not before the judgement at {settle_ns:g} ns")
    edge = round(LEAD - min(earliest, 0.0), 6)
    return Timing(edge, round(edge + earliest, 6), round(edge + settle_ns, 6))


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Strike:
    net:   str
    drain: str           # N+ pulls the net down, P+ pulls it up


@dataclass(frozen=True)
class Result:
    strike:  Strike
    verdict: str         # pass, wrong or unsettled
    wrong:   tuple       # nodes on the wrong side of VDD/2 at the judgement
    loose:   tuple       # nodes on the right side but outside the band
    start:   float       # struck net at the strike time, V
    lowest:  float       # struck net from the strike to the judgement, V
    highest: float
    crossed: bool        # struck net crossed VDD/2 away from its start
    retried: bool = False    # its transient ran again with RETRY_STEP


def judge(times, waves: dict, expected: dict, vdd: float, end: float, where: str) -> tuple:
    """Verdict, wrong nodes and loose nodes of Q and the storage nodes at end (s)."""
    times = np.asarray(times)
    if times[-1] < end * (1 - 1e-9):
        raise BenchError(f"{where}: the run stops at {times[-1]:.4g} s, before the judgement at {end:.4g} s")
    missing = [node for node in expected if node not in waves]
    if missing:
        raise BenchError(f"{where}: no voltage for {', '.join(missing)}")
    wrong, loose = [], []
    for node, level in expected.items():
        value = float(np.interp(end, times, waves[node]))
        if not math.isfinite(value):
            raise BenchError(f"{where}: {node} has no finite voltage")
        if (value > vdd / 2) != bool(level):
            wrong.append(node)
        elif (value < (1 - BAND) * vdd) if level else (value > BAND * vdd):
            loose.append(node)
    verdict = "wrong" if wrong else "unsettled" if loose else "pass"
    return verdict, tuple(wrong), tuple(loose)


def check_unstruck(times, waves: dict, state: State, edge: str, when: Timing, vdd: float, where: str) -> None:
    """The copy holds its stored state up to the edge and ends in the state that the edge leaves."""
    times = np.asarray(times)
    held = times <= (when.edge - RAMP / 2) * 1e-9
    if times[0] != 0 or not held.any():
        raise BenchError(f"{where}: the unstruck copy has no samples before the edge")
    for node, level in before(state, edge).items():
        wave = np.asarray(waves[node])[held]
        low, high = float(wave.min()), float(wave.max())
        if (low < (1 - BAND) * vdd) if level else (high > BAND * vdd):
            raise BenchError(f"{where}: the unstruck copy did not hold {node} at {level} up to the {edge} edge "
                             f"in {state.label} ({low:.3f} V to {high:.3f} V)")
    verdict, wrong, loose = judge(times, waves, after(state, edge), vdd, when.stop * 1e-9, where)
    if verdict != "pass":
        raise BenchError(f"{where}: the unstruck copy ended {verdict} after the {edge} edge in {state.label} "
                         f"at {', '.join(wrong + loose)}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _column(copy: int, node: str) -> str:
    return f"v(q{copy})" if node == "q" else f"v(x{copy}.{node})"


def _opening(title: str, netlist: Netlist, condition: Condition, state: State, edge: str,
             when: Timing, strike: bool, use: engine.Engine) -> list:
    vdd = condition.vdd
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    first, last = when.edge - RAMP / 2, when.edge + RAMP / 2
    lines = engine.opening(title, condition, [netlist.path], use, when.strike * 1e-9 if strike else None, OPTIONS)
    lines += ["", "VDD vdd  0 {vdd}", "VSS vss  0 0", "VSB setb 0 {vdd}",
              f"VD  d    0 {vdd * state.d:g}",
              f"VC  clk  0 PWL(0 {low:g} {first:.6g}n {low:g} {last:.6g}n {high:g})"]
    if strike:
        tr = dict(condition.model)["strike_tr_ps"] * 1e-12
        lines += engine.breakpoints(when.strike * 1e-9 + mark for mark in engine.rise_marks(tr))
    return lines


def _copy(copy: int, state: State, edge: str, vdd: float) -> list:
    stored = before(state, edge)
    initial = " ".join(f"v(x{copy}.{node})={vdd * stored[node]:g}" for node in STORAGE)
    return [f"X{copy} q{copy} d clk setb vdd vss {CELL}", f".ic {initial}"]


def _deck(lines: list, netlist: Netlist, when: Timing, files: list, use: engine.Engine, max_step) -> engine.Deck:
    text = "\n".join(lines + engine.closing(when.stop * 1e-9, files, use, OPTIONS, max_step))
    return engine.Deck(text, files, (netlist.path,), use, when)


def strike_deck(netlist: Netlist, condition: Condition, state: State, edge: str, offset: float,
                strikes: list, max_step=None, use: engine.Engine = None, point: dict = None) -> engine.Deck:
    """Deck of copy 0 unstruck and one copy for each strike, with the files it writes. A point
    from point_deck starts every copy's operating point from that of one unstruck copy."""
    use = use or engine.default()
    when = timing(offset, condition.settle_ns)
    vdd = condition.vdd
    lines = _opening(f"{CELL} strikes at {offset:+.6g} ns from the {edge} edge, {state.label}, {condition.label} C",
                     netlist, condition, state, edge, when, True, use)
    files = []
    for copy, strike in enumerate([None, *strikes]):
        lines += _copy(copy, state, edge, vdd)
        if point:
            lines += engine.nodesets(copy_point(point, copy))
        nodes = ["q", *STORAGE]
        if strike is not None:
            node = f"x{copy}.{strike.net}"
            lines.append(strike_source(f"B{copy}", node, strike.drain, "strike_at", "strike_qmax"))
            if strike.net not in STORAGE:
                nodes.append(strike.net)
        files.append((f"copy{copy}.txt", [_column(copy, node) for node in nodes]))
    return _deck(lines, netlist, when, files, use, max_step)


def startup_deck(netlist: Netlist, condition: Condition, use: engine.Engine = None) -> engine.Deck:
    """One unstruck copy that stops after its first step: model load and operating point."""
    use = use or engine.default()
    state, when = STATES[0], Timing(LEAD, LEAD, round(STEP * 1e9, 6))
    lines = _opening(f"{CELL} start-up, {condition.label} C", netlist, condition, state, "rise", when, False, use)
    lines += _copy(0, state, "rise", condition.vdd)
    files = [("startup.txt", [_column(0, "q")])]
    return _deck(lines, netlist, when, files, use, None)


def point_deck(netlist: Netlist, condition: Condition, state: State, edge: str,
               use: engine.Engine = None) -> engine.Deck:
    """Operating point of one unstruck copy, which every copy of a struck transient shares at t = 0."""
    use = use or engine.default()
    when = Timing(LEAD, LEAD, LEAD)
    lines = _opening(f"{CELL} operating point before the {edge} edge, {state.label}, {condition.label} C",
                     netlist, condition, state, edge, when, False, use)
    lines += _copy(0, state, edge, condition.vdd)

    # An operating point ignores .ic, so the stored state is a nodeset too.
    stored = before(state, edge)
    lines += engine.nodesets({f"x0.{node}": condition.vdd * stored[node] for node in STORAGE})
    text = "\n".join(lines + engine.point_closing(use, OPTIONS))
    return engine.Deck(text, [], (netlist.path,), use)


def levels_deck(netlist: Netlist, condition: Condition, state: State, edge: str, nets,
                earliest: float, latest: float, max_step=None, use: engine.Engine = None) -> engine.Deck:
    use = use or engine.default()
    when = levels_timing(earliest, latest, condition.settle_ns)
    lines = _opening(f"{CELL} net levels across the {edge} edge, {state.label}, {condition.label} C",
                     netlist, condition, state, edge, when, False, use)
    lines += _copy(0, state, edge, condition.vdd)
    nodes = ["q", *STORAGE, *(net for net in nets if net not in STORAGE)]
    files = [("levels.txt", [_column(0, node) for node in nodes])]
    return _deck(lines, netlist, when, files, use, max_step)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Levels:
    times:   np.ndarray  # ns from the edge
    waves:   dict        # net to its voltage
    vdd:     float
    retried: bool = False

    def level(self, net: str, offset: float) -> float:
        if not self.times[0] <= offset <= self.times[-1]:
            raise BenchError(f"the levels run does not cover {offset:+g} ns from the edge")
        return float(np.interp(offset, self.times, self.waves[net]))

    def strikes(self, nets, offset: float, types: dict) -> tuple:
        """Strikes whose drain moves each net away from its level at edge + offset, kept where the
        net has a diffusion of that type and left out where it has none."""
        wanted = [Strike(net, drain) for net in nets for drain in drains(self.level(net, offset), self.vdd)]
        return diffusion.split(wanted, types)


def gather(pool, jobs: list) -> list:
    """Results of (function, *arguments) jobs run in pool, in order, the rest cancelled on a failure."""
    futures = [pool.submit(*job) for job in jobs]
    try:
        return [future.result() for future in futures]
    except BaseException:
        for future in futures:
            future.cancel()
        raise


def batches(strikes: list, size=COPIES) -> list:
    return [strikes[index:index + size] for index in range(0, len(strikes), size)]


def _nodes(wave: dict, copy: int, nodes) -> dict:
    return {node: wave[_column(copy, node)] for node in nodes}


def simulate(folder: Path, stem: str, make) -> tuple:
    """Run the deck that make(max_step) writes, once more with RETRY_STEP after a step stop."""
    deck, path, retried = engine.run(folder, stem, make, RETRY_STEP)
    return deck.files, deck.extra, path, retried


def run_levels(netlist: Netlist, condition: Condition, state: State, edge: str, nets, folder,
               earliest: float, latest: float, use: engine.Engine = None) -> Levels:
    folder = Path(folder)
    files, when, deck, retried = simulate(folder, "levels", lambda step: levels_deck(
        netlist, condition, state, edge, nets, earliest, latest, step, use))
    where = str(deck)
    wave, = engine.read(folder, files, where)
    check_unstruck(wave["time"], _nodes(wave, 0, ["q", *STORAGE]), state, edge, when, condition.vdd, where)
    return Levels(wave["time"] * 1e9 - when.edge, _nodes(wave, 0, nets), condition.vdd, retried)


def read_results(folder, files: list, strikes: list, condition: Condition, state: State, edge: str,
                 when: Timing, where: str) -> list:
    """Results of the struck copies, after the unstruck copy 0 is checked."""
    folder = Path(folder)
    if len(files) != len(strikes) + 1:
        raise BenchError(f"{where}: {len(files)} files for {len(strikes)} strikes and copy 0")
    vdd = condition.vdd
    expected = after(state, edge)
    end = when.stop * 1e-9
    waves = engine.read(folder, files, where)
    check_unstruck(waves[0]["time"], _nodes(waves[0], 0, expected), state, edge, when, vdd, where)

    results = []
    for copy, (strike, wave) in enumerate(zip(strikes, waves[1:]), start=1):
        times = wave["time"]
        verdict, wrong, loose = judge(times, _nodes(wave, copy, expected), expected, vdd, end,
                                      f"{where} copy {copy}")
        start, lowest, highest, crossed = travel(times, wave[_column(copy, strike.net)], when.strike * 1e-9, vdd)
        results.append(Result(strike, verdict, wrong, loose, start, lowest, highest, crossed))
    return results


def operating_point(netlist: Netlist, condition: Condition, state: State, edge: str, folder,
                    use: engine.Engine) -> dict:
    """Operating point of one unstruck copy, run once for each netlist, condition, state and edge."""
    key = ("edge", netlist.path, netlist.sha256, condition, state, edge, use)
    return shared_point(key, folder, lambda: point_deck(netlist, condition, state, edge, use))


def run_strikes(netlist: Netlist, condition: Condition, state: State, edge: str, offset: float,
                strikes: list, folder, use: engine.Engine = None) -> list:
    """Results of strikes that share one transient, in the order given."""
    folder = Path(folder)
    use = use or engine.default()

    # The prepared engine starts the operating point from that of one copy,
    # which cut it from about 128 Newton iterations to 10 at tt and 27 C.
    point = None
    if use.lean:
        point = operating_point(netlist, condition, state, edge, folder.parent / f"point_{edge}_{state.name}", use)
    files, when, deck, retried = simulate(folder, "edge", lambda step: strike_deck(
        netlist, condition, state, edge, offset, strikes, step, use, point))
    results = read_results(folder, files, strikes, condition, state, edge, when, str(deck))
    return [replace(result, retried=retried) for result in results]
