# ============================================================================
# edge.py  Strikes timed around the clock edges of vf_dicedfs_1
# ============================================================================

import hashlib
import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from vaultflop.characterize import ngspice
from vaultflop.characterize.corners import Corner, CornerError, read_corners
from vaultflop.strike.dicedfs_strike import CELL, STRIKE, drains, read_nets, strike_source
from vaultflop.strike.environment import BenchError
from vaultflop.strike.states import STORAGE, latch_levels

EDGES      = ("rise", "fall")
BAND       = 0.1         # of VDD, about each rail
RAMP       = 0.1         # ns, CLK from rail to rail, centred on the edge
MODEL      = ("strike_let", "strike_depth_um", "strike_tr_ps", "strike_tf_ps", "strike_qmax_factor")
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


def marks(tr: float) -> tuple:
    """Breakpoints in s after the strike, for a rise time tr in s."""
    rising = [index * tr / 20 for index in range(20)]
    falling = [index * tr / 5 for index in range(5, 21)]
    return tuple(rising + falling + [5 * tr, 10 * tr, 20 * tr])


# ----------------------------------------------------------------------------
# Netlist and conditions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    path:   Path
    nets:   tuple        # inside the cell, lower case, in order of first use
    sha256: str


def read_netlist(path) -> Netlist:
    path = Path(path)
    nets = read_nets(path)
    return Netlist(path.resolve(), tuple(nets), hashlib.sha256(path.read_bytes()).hexdigest())


def check_nets(netlist: Netlist, nets) -> tuple:
    nets = tuple(net.lower() for net in nets)
    unknown = [net for net in nets if net not in netlist.nets]
    if unknown:
        raise BenchError(f"{netlist.path}: {', '.join(unknown)} is not a net inside {CELL}")
    if len(set(nets)) != len(nets):
        raise BenchError(f"{netlist.path}: a net is named twice")
    return nets


@dataclass(frozen=True)
class Condition:
    corner:    Corner
    params:    tuple     # strike model, (name, value)
    settle_ns: float
    header:    Path = None   # sign-off header with models and strike model, in place of the corner's

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    @property
    def label(self) -> str:
        return f"{self.corner.process} {self.corner.temp:g}"

    @property
    def folder(self) -> str:
        return f"{self.corner.process}_{self.corner.temp:g}C".replace("-", "m")


def read_conditions(limits, chosen=CONDITIONS) -> list:
    limits = Path(limits)
    try:
        corners = {corner.name: corner for corner in read_corners(limits)}
    except CornerError as error:
        raise BenchError(str(error)) from None
    entries = tomllib.loads(limits.read_text(encoding="utf-8"))["corner"]
    params = {entry.get("name"): entry.get("params") or {} for entry in entries}

    conditions = []
    for name, temp in chosen:
        if name not in corners:
            raise BenchError(f"{limits}: no corner {name}")
        values = {}
        for key in (*MODEL, "strike_settle_ns"):
            try:
                values[key] = float(params[name][key])
            except (KeyError, TypeError, ValueError):
                raise BenchError(f"{limits}: corner {name} has no usable {key}") from None
            if not (math.isfinite(values[key]) and values[key] > 0):
                raise BenchError(f"{limits}: corner {name} has {key} = {values[key]:g}, not a positive number")
        settle = values.pop("strike_settle_ns")
        conditions.append(Condition(replace(corners[name], temp=float(temp)), tuple(values.items()), settle))
    return conditions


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


def travel(times, wave, strike: float, vdd: float) -> tuple:
    """Start, lowest and highest of a struck net from the strike (s) on, and whether it crossed VDD/2."""
    times, wave = np.asarray(times), np.asarray(wave)
    if times[0] > strike or times[-1] <= strike:
        raise BenchError(f"waveform from {times[0]:.4g} s to {times[-1]:.4g} s does not hold the strike "
                         f"at {strike:.4g} s")
    start = float(np.interp(strike, times, wave))
    samples = np.append(wave[times > strike], start)
    lowest, highest = float(samples.min()), float(samples.max())
    crossed = lowest < vdd / 2 if start > vdd / 2 else highest > vdd / 2
    return start, lowest, highest, crossed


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
             when: Timing, strike: bool) -> list:
    vdd = condition.vdd
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    first, last = when.edge - RAMP / 2, when.edge + RAMP / 2
    if condition.header is None:
        lines = [f"* {title}", condition.corner.header().rstrip("\n")]
        if strike:
            lines += [f".param {name} = {value:g}" for name, value in condition.params]
    else:
        lines = [f"* {title}", f".include {condition.header}"]
    if strike:
        lines += [f".param strike_at = {when.strike * 1e-9:.9g}", f".include {STRIKE}"]
    lines += [f".include {netlist.path}", f".option cshunt={CSHUNT:g}", "",
              "VDD vdd  0 {vdd}", "VSS vss  0 0", "VSB setb 0 {vdd}",
              f"VD  d    0 {vdd * state.d:g}",
              f"VC  clk  0 PWL(0 {low:g} {first:.6g}n {low:g} {last:.6g}n {high:g})"]
    if strike:
        tr = dict(condition.params)["strike_tr_ps"] * 1e-12
        corners = " ".join(f"{when.strike * 1e-9 + mark:.9g} {index % 2}" for index, mark in enumerate(marks(tr)))
        lines += [f"VMARK mark 0 PWL(0 0 {corners})", "RMARK mark 0 1k"]
    return lines


def _copy(copy: int, state: State, edge: str, vdd: float) -> list:
    stored = before(state, edge)
    initial = " ".join(f"v(x{copy}.{node})={vdd * stored[node]:g}" for node in STORAGE)
    return [f"X{copy} q{copy} d clk setb vdd vss {CELL}", f".ic {initial}"]


def _closing(when: Timing, files: list, max_step: float) -> list:
    # one thread and KLU in every run
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "option klu", f"option itl1={OP_ITERATIONS}", f"tran {STEP:g} {when.stop * 1e-9:.9g} 0 {max_step:g}"]
    lines += [f"wrdata {name} {' '.join(columns)}" for name, columns in files]
    return lines + [".endc", ".end", ""]


def strike_deck(netlist: Netlist, condition: Condition, state: State, edge: str, offset: float,
                strikes: list, max_step: float = MAX_STEP) -> tuple:
    """Deck of copy 0 unstruck and one copy for each strike, with the files it writes."""
    when = timing(offset, condition.settle_ns)
    vdd = condition.vdd
    lines = _opening(f"{CELL} strikes at {offset:+.6g} ns from the {edge} edge, {state.label}, {condition.label} C",
                     netlist, condition, state, edge, when, strike=True)
    files = []
    for copy, strike in enumerate([None, *strikes]):
        lines += _copy(copy, state, edge, vdd)
        nodes = ["q", *STORAGE]
        if strike is not None:
            node = f"x{copy}.{strike.net}"
            lines.append(strike_source(f"B{copy}", node, strike.drain, "strike_at", "strike_qmax"))
            if strike.net not in STORAGE:
                nodes.append(strike.net)
        files.append((f"copy{copy}.txt", [_column(copy, node) for node in nodes]))
    return "\n".join(lines + _closing(when, files, max_step)), files, when


def startup_deck(netlist: Netlist, condition: Condition) -> tuple:
    """One unstruck copy that stops after its first step: model load and operating point."""
    state, when = STATES[0], Timing(LEAD, LEAD, round(STEP * 1e9, 6))
    lines = _opening(f"{CELL} start-up, {condition.label} C", netlist, condition, state, "rise", when,
                     strike=False)
    lines += _copy(0, state, "rise", condition.vdd)
    files = [("startup.txt", [_column(0, "q")])]
    return "\n".join(lines + _closing(when, files, MAX_STEP)), files, when


def levels_deck(netlist: Netlist, condition: Condition, state: State, edge: str, nets,
                earliest: float, latest: float, max_step: float = MAX_STEP) -> tuple:
    when = levels_timing(earliest, latest, condition.settle_ns)
    lines = _opening(f"{CELL} net levels across the {edge} edge, {state.label}, {condition.label} C",
                     netlist, condition, state, edge, when, strike=False)
    lines += _copy(0, state, edge, condition.vdd)
    nodes = ["q", *STORAGE, *(net for net in nets if net not in STORAGE)]
    files = [("levels.txt", [_column(0, node) for node in nodes])]
    return "\n".join(lines + _closing(when, files, max_step)), files, when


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

    def strikes(self, nets, offset: float) -> list:
        """Strikes whose drain moves each net away from its level at edge + offset."""
        return [Strike(net, drain) for net in nets for drain in drains(self.level(net, offset), self.vdd)]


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
    text, files, when = make(MAX_STEP)
    for name, _ in files:
        (folder / name).unlink(missing_ok=True)
    try:
        ngspice.run(folder, f"{stem}.sp", text)
        return files, when, folder / f"{stem}.sp", False
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    text, files, when = make(RETRY_STEP)
    for name, _ in files:
        (folder / name).unlink(missing_ok=True)
    ngspice.run(folder, f"{stem}_retry.sp", text)
    return files, when, folder / f"{stem}_retry.sp", True


def run_levels(netlist: Netlist, condition: Condition, state: State, edge: str, nets, folder,
               earliest: float, latest: float) -> Levels:
    folder = Path(folder)
    files, when, deck, retried = simulate(folder, "levels", lambda step: levels_deck(
        netlist, condition, state, edge, nets, earliest, latest, step))
    (name, columns), = files
    where = str(deck)
    wave = ngspice.read_columns(folder / name, where, columns)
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
    waves = [ngspice.read_columns(folder / name, where, columns) for name, columns in files]
    check_unstruck(waves[0]["time"], _nodes(waves[0], 0, expected), state, edge, when, vdd, where)

    results = []
    for copy, (strike, wave) in enumerate(zip(strikes, waves[1:]), start=1):
        times = wave["time"]
        verdict, wrong, loose = judge(times, _nodes(wave, copy, expected), expected, vdd, end,
                                      f"{where} copy {copy}")
        start, lowest, highest, crossed = travel(times, wave[_column(copy, strike.net)], when.strike * 1e-9, vdd)
        results.append(Result(strike, verdict, wrong, loose, start, lowest, highest, crossed))
    return results


def run_strikes(netlist: Netlist, condition: Condition, state: State, edge: str, offset: float,
                strikes: list, folder) -> list:
    """Results of strikes that share one transient, in the order given."""
    folder = Path(folder)
    files, when, deck, retried = simulate(folder, "edge", lambda step: strike_deck(
        netlist, condition, state, edge, offset, strikes, step))
    results = read_results(folder, files, strikes, condition, state, edge, when, str(deck))
    return [replace(result, retried=retried) for result in results]
