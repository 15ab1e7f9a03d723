# ============================================================================
# dicedfs_strike.py  Strikes on every internal net of vf_dicedfs_1
# ============================================================================

import argparse
import csv
import hashlib
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from vaultflop import children, entry
from vaultflop.characterize.ngspice import SimulationError
from vaultflop.netlist.spice import NetlistError, statements
from vaultflop.strike import diffusion, engine
from vaultflop.strike.engine import strike_source
from vaultflop.strike.environment import BenchError, Condition, read_condition
from vaultflop.strike.states import stored_levels

CELL    = "vf_dicedfs_1"
PORTS   = ("Q", "D", "CLK", "SET_B", "VDD", "VSS")
STORAGE = tuple(f"{latch}{index}" for latch in ("mx", "sx") for index in range(1, 5))
DETAIL  = "dicedfs_strike.csv"
LEFT    = "dicedfs_strike_left_out.csv"

STRIKE_AT = 0.2e-9       # strike after the stored state is released
STEP      = 1e-12
MAX_STEP  = 10e-12
FINE_STEP = 2e-12        # a fifth of the strike's rise
FINE_SPAN = 200e-12
BAND      = 0.1          # of vdd, about each rail
COPIES    = 4            # strikes in one transient

OPTIONS   = engine.Options(step=STEP, max_step=MAX_STEP, klu=False)

# The prepared engine sums the matrix in another order than the kit's
# subcircuits, and the operating point of four struck copies at ff and -40 C
# (Q = 0, CLK = 1) went through failed dynamic gmin stepping, which the runner
# counts as a failure. As in the edge bench, every copy starts from the
# operating point of one unstruck copy, with more Newton iterations. The edge
# cases strike one copy and keep OPTIONS.
OP_ITERATIONS = 1000
COPY_OPTIONS  = replace(OPTIONS, itl1=OP_ITERATIONS)


@dataclass(frozen=True)
class State:
    q:   int
    clk: int

    @property
    def label(self) -> str:
        return f"q{self.q}_clk{self.clk}"

    @property
    def d(self) -> int:
        return 1 - self.q

    def levels(self) -> dict:
        return stored_levels(self.q, self.clk)


STATES = tuple(State(q, clk) for q in (0, 1) for clk in (0, 1))


@dataclass(frozen=True)
class Strike:
    state: State
    net:   str
    drain: str           # N+ pulls the net down, P+ pulls it up
    start: float         # net level before the strike, V


@dataclass(frozen=True)
class Result:
    strike:  Strike
    lowest:  float       # struck net after the strike, V
    highest: float
    upset:   tuple       # nodes on the wrong side of vdd/2 at the end
    loose:   tuple       # nodes on the right side but outside the band


# ----------------------------------------------------------------------------
# Nets of the cell
# ----------------------------------------------------------------------------

def _element_nets(tokens) -> list:
    kind = tokens[0][0].lower()
    plain = [token for token in tokens[1:] if "=" not in token]
    if kind in "xm":
        # terminals, then the model or subcircuit
        if len(plain) < 3:
            raise BenchError(f"element {tokens[0]} has too few terminals")
        return plain[:-1]
    if kind in "cr":
        if len(plain) != 3:
            raise BenchError(f"element {tokens[0]} is not NAME NET NET VALUE")
        return plain[:2]
    raise BenchError(f"element {tokens[0]} is of a kind that this bench does not read")


def read_subckt(path, cell=CELL) -> tuple:
    """Port tokens and element lines of one subckt, as tokens."""
    path = Path(path)
    try:
        lines = statements(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise BenchError(f"{path}: no such netlist") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: not UTF-8 text") from None
    except NetlistError as error:
        raise BenchError(f"{path}: {error}") from None

    starts = [index for index, tokens in enumerate(lines)
              if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell]
    if len(starts) != 1:
        raise BenchError(f"{path}: {len(starts)} definitions of {cell}, expected one")
    start = starts[0]

    elements = []
    for tokens in lines[start + 1:]:
        keyword = tokens[0].lower()
        if keyword == ".ends":
            return tuple(lines[start][2:]), elements
        if keyword.startswith("."):
            raise BenchError(f"{path}: {' '.join(tokens)} inside {cell}")
        elements.append(tokens)
    raise BenchError(f"{path}: {cell} has no .ends")


def read_elements(path, cell=CELL) -> list:
    """Element lines of the cell, as tokens, after its ports are checked."""
    ports, elements = read_subckt(path, cell)
    ports = tuple(token.upper() for token in ports)
    if ports != PORTS:
        raise BenchError(f"{path}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return elements


def element_nets(path, elements) -> list:
    """Nets of the element lines, lower case, in order of first use."""
    nets = []
    for tokens in elements:
        try:
            found = _element_nets(tokens)
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None
        for net in found:
            if net.lower() not in nets:
                nets.append(net.lower())
    return nets


def read_nets(path, cell=CELL) -> list:
    """Internal nets of the cell, lower case, in order of first use."""
    nets = [net for net in element_nets(path, read_elements(path, cell)) if net.upper() not in PORTS]
    missing = [node for node in STORAGE if node not in nets]
    if missing:
        raise BenchError(f"{path}: {cell} has no storage node {', '.join(missing)}")
    return nets


# ----------------------------------------------------------------------------
# Levels and judgement
# ----------------------------------------------------------------------------

def drains(level: float, vdd: float) -> list:
    """Drains whose strike moves a net away from its level."""
    if level >= (1 - BAND) * vdd:
        return ["N+"]
    if level <= BAND * vdd:
        return ["P+"]
    return ["N+", "P+"]


def loose_nodes(values: dict, levels: dict, vdd: float) -> list:
    """Nodes outside the band about the rail of their level."""
    return [node for node, level in levels.items()
            if (values[node] < (1 - BAND) * vdd if level else values[node] > BAND * vdd)]


def wrong_nodes(values: dict, levels: dict, vdd: float) -> list:
    """Nodes on the wrong side of vdd/2."""
    return [node for node, level in levels.items() if (values[node] > vdd / 2) != bool(level)]


def judge(strike: Strike, times, waves: dict, net_wave, vdd: float, end: float) -> Result:
    levels = strike.state.levels()
    where = f"{strike.state.label} {strike.net} {strike.drain}"
    if times[-1] < end * (1 - 1e-6):
        raise BenchError(f"{where}: the run stops at {times[-1]:.4g} s, before {end:.4g} s")

    before = {node: float(np.interp(STRIKE_AT, times, wave)) for node, wave in waves.items()}
    moved = loose_nodes(before, levels, vdd)
    if moved:
        raise BenchError(f"{where}: the stored state did not hold before the strike at "
                         f"{', '.join(moved)}")

    after = {node: float(wave[-1]) for node, wave in waves.items()}
    upset = wrong_nodes(after, levels, vdd)
    loose = [node for node in loose_nodes(after, levels, vdd) if node not in upset]
    struck = net_wave[times >= STRIKE_AT]
    return Result(strike, float(struck.min()), float(struck.max()), tuple(upset), tuple(loose))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _level(value: int) -> str:
    return "{vdd}" if value else "0"


def _column(copy: int, node: str) -> str:
    return f"v(q{copy})" if node == "q" else f"v(x{copy}.{node})"


def copy_point(point: dict, copy: int) -> dict:
    """Node voltages of copy 0 renamed for another copy, without the shared nets."""
    found = {}
    for node, value in point.items():
        if node.startswith("x0."):
            found[f"x{copy}.{node[3:]}"] = value
        elif node == "q0":
            found[f"q{copy}"] = value
    return found


def _copy(copy: int, d: str, clk: str, state: State) -> list:
    levels = state.levels()
    initial = " ".join(f"v(x{copy}.{node})={_level(levels[node])}" for node in STORAGE)
    return [f"X{copy} q{copy} {d} {clk} setb vdd vss {CELL}", f".ic {initial}"]


def _opening(title: str, condition: Condition, netlist: Path, strike_at, use: engine.Engine) -> list:
    lines = engine.opening(title, condition, [netlist], use, strike_at, COPY_OPTIONS)
    return lines + ["", "VDD vdd  0 {vdd}", "VSS vss  0 0", "VSB setb 0 {vdd}"]


def _deck(lines: list, stop: float, files: list, netlist: Path, use: engine.Engine) -> engine.Deck:
    text = "\n".join(lines + engine.closing(stop, files, use, COPY_OPTIONS))
    return engine.Deck(text, files, (netlist,), use)


def levels_deck(condition: Condition, netlist: Path, nets: list, use: engine.Engine = None) -> engine.Deck:
    use = use or engine.default()
    lines = _opening(f"{CELL} net levels in the four stored states", condition, netlist, None, use)
    columns = []
    for copy, state in enumerate(STATES):
        lines += [f"VD{copy} d{copy} 0 {_level(state.d)}", f"VC{copy} clk{copy} 0 {_level(state.clk)}"]
        lines += _copy(copy, f"d{copy}", f"clk{copy}", state)
        columns += [_column(copy, node) for node in ["q", *nets]]
    return _deck(lines, STRIKE_AT, [("levels.txt", columns)], netlist, use)


def point_deck(condition: Condition, netlist: Path, state: State, use: engine.Engine = None) -> engine.Deck:
    """Operating point of one unstruck copy, which every copy of a strike deck shares at t = 0."""
    use = use or engine.default()
    lines = _opening(f"{CELL} operating point in state {state.label}", condition, netlist, None, use)
    lines += [f"VD d 0 {_level(state.d)}", f"VC clk 0 {_level(state.clk)}"]
    lines += _copy(0, "d", "clk", state)

    # An operating point ignores .ic, so the stored state is a nodeset too.
    levels = state.levels()
    lines += engine.nodesets({f"x0.{node}": condition.vdd * levels[node] for node in STORAGE})
    text = "\n".join(lines + engine.point_closing(use, COPY_OPTIONS))
    return engine.Deck(text, [], (netlist,), use)


def strike_deck(condition: Condition, netlist: Path, state: State, strikes: list,
                use: engine.Engine = None, point: dict = None) -> engine.Deck:
    """One copy for each strike. A point from point_deck starts every copy's operating point from
    that of one unstruck copy."""
    use = use or engine.default()
    lines = _opening(f"{CELL} strikes in state {state.label}", condition, netlist, STRIKE_AT, use)
    lines += [f"VD d 0 {_level(state.d)}", f"VC clk 0 {_level(state.clk)}"]

    # fine steps while the strike current is fast, MAX_STEP after
    lines += engine.breakpoints(STRIKE_AT + mark for mark in engine.even_marks(FINE_STEP, FINE_SPAN))
    columns = []
    for copy, strike in enumerate(strikes):
        node = f"x{copy}.{strike.net}"
        lines += _copy(copy, "d", "clk", state)
        if point:
            lines += engine.nodesets(copy_point(point, copy))
        lines.append(strike_source(f"B{copy}", node, strike.drain, "strike_at", "strike_qmax"))
        columns += [_column(copy, name) for name in ["q", *STORAGE]]
        if strike.net not in STORAGE:
            columns.append(_column(copy, strike.net))
    stop = STRIKE_AT + condition.settle_ns * 1e-9
    return _deck(lines, stop, [("strike.txt", columns)], netlist, use)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def plan(condition: Condition, netlist: Path, folder: Path, nets: list, types: dict,
         use: engine.Engine = None) -> tuple:
    """Strikes on a drain type that each net has, and those left out because it has none."""
    waves = engine.simulate(Path(folder) / "levels", "levels", levels_deck(condition, netlist, nets, use))

    strikes = []
    for copy, state in enumerate(STATES):
        values = {node: float(waves[_column(copy, node)][-1]) for node in ["q", *nets]}
        moved = loose_nodes(values, state.levels(), condition.vdd)
        if moved:
            raise BenchError(f"{state.label}: the stored state did not hold at {', '.join(moved)}")
        for net in nets:
            strikes += [Strike(state, net, drain, values[net]) for drain in drains(values[net], condition.vdd)]
    return diffusion.split(strikes, types)


def batches(strikes: list) -> list:
    """Strikes of one state, at most COPIES to a run."""
    result = []
    for state in STATES:
        own = [strike for strike in strikes if strike.state == state]
        result += [(state, index // COPIES, own[index:index + COPIES]) for index in range(0, len(own), COPIES)]
    return result


_POINTS = {}
_POINTS_LOCK = threading.Lock()


def shared_point(key: tuple, folder: Path, make) -> dict:
    """Operating point of the deck that make() gives, run once for each key in a process, the
    callers of one key waiting for the first."""
    with _POINTS_LOCK:
        entry = _POINTS.setdefault(key, [threading.Lock(), None])
    with entry[0]:
        if entry[1] is None:
            entry[1] = engine.operating_point(folder, "point", make())
        return entry[1]


def operating_point(condition: Condition, netlist: Path, state: State, folder: Path, use: engine.Engine) -> dict:
    """Operating point of one unstruck copy, run once for each netlist, condition and state."""
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    key = ("stored", Path(netlist).resolve(), digest, condition, state, use)
    return shared_point(key, folder, lambda: point_deck(condition, netlist, state, use))


def run_batch(condition: Condition, netlist: Path, folder: Path, state: State, number: int, strikes: list,
              use: engine.Engine = None) -> list:
    use = use or engine.default()
    point = None
    if use.lean:
        point = operating_point(condition, netlist, state, Path(folder) / f"point_{state.label}", use)
    deck = strike_deck(condition, netlist, state, strikes, use, point)
    waves = engine.simulate(Path(folder) / f"{state.label}_{number}", "strike", deck)
    times = waves["time"]
    end = STRIKE_AT + condition.settle_ns * 1e-9

    results = []
    for copy, strike in enumerate(strikes):
        nodes = {name: waves[_column(copy, name)] for name in ["q", *STORAGE]}
        net_wave = waves[_column(copy, strike.net)]
        results.append(judge(strike, times, nodes, net_wave, condition.vdd, end))
    return results


def verdict(result: Result) -> str:
    if result.upset:
        return "upset"
    return "unsettled" if result.loose else "recovered"


def write_left(path: Path, left: list) -> None:
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "net", "drain", "before_v"])
        for strike in left:
            writer.writerow([strike.state.label, strike.net, strike.drain, f"{strike.start:.4f}"])


def write_detail(path: Path, results: list) -> None:
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "net", "drain", "before_v", "lowest_v", "highest_v", "result", "nodes"])
        for result in results:
            strike = result.strike
            writer.writerow([strike.state.label, strike.net, strike.drain, f"{strike.start:.4f}",
                             f"{result.lowest:.4f}", f"{result.highest:.4f}", verdict(result),
                             " ".join(result.upset or result.loose)])


def figures(results: list, left: list) -> dict:
    verdicts = [verdict(result) for result in results]
    return {
        "strikes":          len(results),
        "strike_upsets":    verdicts.count("upset"),
        "strike_unsettled": verdicts.count("unsettled"),
        "strikes_left_out": len(left),
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def by_hand(config: str, bench: str) -> str:
    """Help text on running a strike bench by hand, through sign-off or bare."""
    return "\n".join([
        "Sign-off runs this bench at each of its corners. To run it by hand at one corner,",
        "from the root of the project:",
        "",
        f"  signoff sim {config} {bench} --corner tt_3p30V_27C --schematic",
        "",
        "Called bare, the module needs the SIGNOFF_* variables that sign-off sets for it,",
        "which are SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES,",
        "SIGNOFF_CAP, SIGNOFF_HBT, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and it",
        "stops before any run when one of them is missing or wrong."])


def main(argv=None, environ=None) -> int:
    parser = entry.Parser(prog="python -m vaultflop.strike.dicedfs_strike",
                          description=f"Strike every internal net of {CELL} at one condition.",
                          epilog=by_hand("signoff/benches.toml", "dicedfs_strike"),
                          formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice workers at once")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    environ = os.environ if environ is None else environ

    started = time.monotonic()
    try:
        given = read_condition(environ)
        condition, netlist, folder = given.condition, given.netlist, given.folder
        nets = read_nets(netlist)
        types = diffusion.drain_types(netlist, CELL)
        strikes, left = plan(condition, netlist, folder, nets, types)
        runs = batches(strikes)
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            jobs = [pool.submit(run_batch, condition, netlist, folder, *run) for run in runs]
            try:
                results = [result for job in jobs for result in job.result()]
            except BaseException:
                for job in jobs:
                    job.cancel()
                raise
    except (BenchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_detail(folder / DETAIL, results)
    write_left(folder / LEFT, left)
    print(f"{len(results)} strikes in {len(runs) + 1} ngspice runs, {time.monotonic() - started:.0f} s",
          file=sys.stderr)
    print(f"{len(left)} strikes left out on a drain type that the net does not have: "
          f"{diffusion.summary(left, nets)}", file=sys.stderr)
    for name, value in figures(results, left).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())
