# ============================================================================
# edgebench.py  Edge-timed strike bench of vf_dicedfs_1 for sign-off
# ============================================================================

import csv
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from vaultflop.characterize import ngspice
from vaultflop.characterize.corners import Corner
from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import edge
from vaultflop.strike.dicedfs_strike import CELL, PORTS, read_elements
from vaultflop.strike.edge import EDGES, STATES, STORAGE
from vaultflop.strike.environment import BenchError, read_condition as read_signoff_condition, variable

ROOT      = Path(__file__).resolve().parents[2]
WINDOWS   = ROOT / "doc" / "edge" / "vf_dicedfs_1_single_copy.csv"
GENERATOR = "vaultflop.strike edge"
TABLE     = "strike_edge.txt"

# The narrowest window of the known-bad cell, a P+ strike on dp before the
# rising edge, runs from -0.65 to -0.50 ns at tt 27 C and ss 27 C, so both
# times sit inside it, each 0.05 ns from an end.
TIMES     = (-0.60, -0.55)   # ns from the CLK midpoint
LEAST     = 2                # times inside every window of the known-bad cell

CLOSING   = {"rise": "mx", "fall": "sx"}   # latch that closes at each edge


# ----------------------------------------------------------------------------
# Nets struck at each edge
# ----------------------------------------------------------------------------
# At each edge the bench strikes the latch that closes there: its storage
# nodes, the stack nodes of every transistor chain that reaches them, the
# internal nets on the gates of those chains (data, clock copies, set lines),
# and the stack nodes of the drivers of those gate nets. The latch that opens
# at the edge is rewritten from its writers and holds no value across it.

@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str


def read_devices(path) -> list:
    """Transistors of the cell with their nets in lower case and ports in upper case."""
    devices = []
    for tokens in read_elements(path):
        plain = [token for token in tokens[1:] if "=" not in token]
        if tokens[0][0].lower() == "c":
            continue
        if tokens[0][0].lower() not in "xm" or len(plain) != 5:
            raise BenchError(f"{path}: {tokens[0]} is not a transistor with drain, gate, source and bulk")
        drain, gate, source = (net.upper() if net.upper() in PORTS else net.lower()
                               for net in plain[:3])
        devices.append(Device(tokens[0], drain, gate, source))
    return devices


def _stack(devices, start: str, internal: set) -> set:
    """Internal nets joined to start through channels, not passing a storage node or port."""
    found, todo = {start}, [start]
    while todo:
        net = todo.pop()
        for device in devices:
            if net not in (device.drain, device.source):
                continue
            other = device.source if device.drain == net else device.drain
            if other in internal and other not in found:
                found.add(other)
                if other not in STORAGE:
                    todo.append(other)
    return found


def edge_nets(devices, nets, edge_name: str) -> tuple:
    """Nets of the latch that closes at the edge, in the order of nets."""
    if edge_name not in CLOSING:
        raise BenchError(f"edge {edge_name!r} is not rise or fall")
    internal = set(nets)
    latch = [f"{CLOSING[edge_name]}{index}" for index in range(1, 5)]
    missing = [node for node in latch if node not in internal]
    if missing:
        raise BenchError(f"{CELL} has no storage node {', '.join(missing)}")

    chains = set()
    for node in latch:
        chains |= _stack(devices, node, internal)
    gates = {device.gate for device in devices
             if (device.drain in chains or device.source in chains) and device.gate in internal}
    chosen = chains | gates
    for gate in gates - set(STORAGE):
        chosen |= _stack(devices, gate, internal)
    return tuple(net for net in nets if net in chosen)


# ----------------------------------------------------------------------------
# Times against the windows of the known-bad cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    net:       str
    drain:     str
    edge:      str
    state:     edge.State
    condition: str       # corner and temperature, as in the edge table
    first:     float     # ns from the edge
    last:      float


def read_windows(path=WINDOWS) -> list:
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise BenchError(f"no edge table {path}") from None
    if not lines or not lines[0].startswith("# Generated by vaultflop.strike.edgetable"):
        raise BenchError(f"{path} is not an edge table of vaultflop.strike.edgetable")
    windows = []
    for number, row in enumerate(csv.DictReader(lines[1:]), start=3):
        try:
            window = Window(row["net"], row["drain"], row["edge"], edge.State(int(row["q"]), int(row["d"])),
                            f"{row['corner']} {float(row['temp_c']):g}", float(row["from_ns"]), float(row["to_ns"]))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}:{number}: a window row that cannot be read") from None
        if window.edge not in EDGES or window.drain not in ("N+", "P+") or not window.first <= window.last:
            raise BenchError(f"{path}:{number}: a window row that cannot be read")
        windows.append(window)
    if not windows:
        raise BenchError(f"{path} holds no window")
    return windows


def inside(window: Window, times) -> list:
    return [offset for offset in times if window.first - 1e-9 <= offset <= window.last + 1e-9]


def check_times(windows, times=TIMES, least=LEAST) -> None:
    short = [window for window in windows if len(inside(window, times)) < least]
    if short:
        listed = "; ".join(f"{window.net} {window.drain} {window.edge} {window.state.label} {window.condition} "
                           f"{window.first:+.2f} to {window.last:+.2f} ns" for window in short[:5])
        raise BenchError(f"{len(short)} windows hold fewer than {least} strike times: {listed}")


# ----------------------------------------------------------------------------
# Condition from the sign-off environment
# ----------------------------------------------------------------------------

def read_condition(environ) -> tuple:
    """The edge condition, its netlist and its run folder."""
    given = read_signoff_condition(environ)
    corner = Corner(given.corner, given.process, given.vdd, given.temp, variable(environ, "SIGNOFF_RES"),
                    variable(environ, "SIGNOFF_CAP"), variable(environ, "SIGNOFF_HBT"))
    model = dict(given.model)
    condition = edge.Condition(corner, tuple((name, model[name]) for name in edge.MODEL), given.settle * 1e9,
                               given.header)
    return condition, edge.read_netlist(given.netlist), given.folder


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Strike:
    edge:   str
    state:  edge.State
    offset: float        # ns from the edge
    result: edge.Result

    @property
    def upset(self) -> bool:
        return self.result.verdict != "pass"


@dataclass
class Runs:
    transients: int = 0
    copies:     int = 0
    copy_ns:    float = 0.0   # simulated ns summed over copies
    seconds:    float = 0.0   # ngspice wall time summed over transients


class Tally:
    """Transients of one call, with their ngspice wall time, kept apart by kind."""

    def __init__(self):
        self.kinds = {"start-up": Runs(), "levels": Runs(), "strikes": Runs()}
        self.retried = 0
        self._lock = threading.Lock()

    def add(self, kind: str, copies: int, stop_ns: float, seconds: float) -> None:
        if kind not in self.kinds:
            raise BenchError(f"no kind of run {kind!r}")
        with self._lock:
            runs = self.kinds[kind]
            runs.transients += 1
            runs.copies += copies
            runs.copy_ns += copies * stop_ns
            runs.seconds += seconds

    def rate(self) -> tuple:
        """Start-up of one transient and s for each simulated ns of one struck copy."""
        startup, strikes = self.kinds["start-up"], self.kinds["strikes"]
        if not startup.transients or not strikes.transients:
            raise BenchError("no start-up run or no struck transient was timed")
        each = startup.seconds / startup.transients
        return each, (strikes.seconds - each * strikes.transients) / strikes.copy_ns


def _timed(tally: Tally, kind: str, copies: int, stop_ns: float, function, *arguments):
    started = time.monotonic()
    value = function(*arguments)
    tally.add(kind, copies, stop_ns, time.monotonic() - started)
    return value


def startup(netlist, condition, folder: Path) -> None:
    text, _, _ = edge.startup_deck(netlist, condition)
    ngspice.run(folder, "startup.sp", text)


def scan(netlist, condition, nets: dict, folder: Path, jobs: int, times=TIMES, states=STATES) -> tuple:
    """Every strike of the nets of each edge at each time, in each state, and the run tally."""
    tally = Tally()
    levels_stop = edge.levels_timing(min(times), max(times), condition.settle_ns).stop
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        keys = [(edge_name, state) for edge_name in nets for state in states]
        _timed(tally, "start-up", 1, edge.STEP * 1e9, startup, netlist, condition, folder / "startup")
        levels = edge.gather(pool, [(_timed, tally, "levels", 1, levels_stop, edge.run_levels, netlist, condition,
                                     state, edge_name, nets[edge_name],
                                     folder / f"{edge_name}_{state.name}" / "levels", min(times), max(times))
                                    for edge_name, state in keys])

        jobs_list, labels = [], []
        for (edge_name, state), found in zip(keys, levels):
            tally.retried += found.retried
            for offset in times:
                stop = edge.timing(offset, condition.settle_ns).stop
                for number, batch in enumerate(edge.batches(found.strikes(nets[edge_name], offset))):
                    run = folder / f"{edge_name}_{state.name}" / f"{offset:+.3f}ns_{number}"
                    jobs_list.append((_timed, tally, "strikes", len(batch) + 1, stop, edge.run_strikes, netlist,
                                      condition, state, edge_name, offset, batch, run))
                    labels.append((edge_name, state, offset))
        strikes = []
        for (edge_name, state, offset), results in zip(labels, edge.gather(pool, jobs_list)):
            tally.retried += results[0].retried
            strikes += [Strike(edge_name, state, offset, result) for result in results]
    if not strikes:
        raise BenchError("no strike was simulated")
    return strikes, tally


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _nodes(names) -> str:
    return " ".join("Q" if name == "q" else name for name in names) or "-"


def describe(strike: Strike) -> str:
    result = strike.result
    return (f"{result.strike.net} {result.strike.drain} at {strike.offset:+.3f} ns from the {strike.edge} edge, "
            f"{strike.state.label}: {result.verdict} ({_nodes(result.wrong + result.loose)})")


def table(netlist, condition, nets: dict, strikes: list, times=TIMES) -> str:
    lines = [f"# {TABLE}  written by {GENERATOR}",
             f"# {CELL} from {netlist.path}, sha256 {netlist.sha256[:8]}",
             f"# {condition.corner.name} at {condition.corner.temp:g} C, VDD {condition.vdd:g} V, "
             f"judged {condition.settle_ns:g} ns after the edge",
             f"# times {', '.join(f'{offset:+.3f}' for offset in times)} ns from the edge"]
    lines += [f"# {edge_name} edge: {' '.join(found)}" for edge_name, found in nets.items()]
    lines += ["",
              f"{'edge':<5}{'Q':>2}{'D':>2}{'time ns':>9}  {'net':<9}{'drain':<6}{'start V':>8}{'lowest V':>9}"
              f"{'highest V':>10}  {'crossed':<8}{'verdict':<10}nodes"]
    for strike in strikes:
        result = strike.result
        lines.append(f"{strike.edge:<5}{strike.state.q:>2}{strike.state.d:>2}{strike.offset:>+9.3f}  "
                     f"{result.strike.net:<9}{result.strike.drain:<6}{result.start:>8.3f}{result.lowest:>9.3f}"
                     f"{result.highest:>10.3f}  {'yes' if result.crossed else 'no':<8}{result.verdict:<10}"
                     f"{_nodes(result.wrong + result.loose)}")
    return "\n".join(lines) + "\n"


def figures(strikes: list) -> dict:
    if not strikes:
        raise BenchError("no strike was simulated")
    crossed = sum(1 for strike in strikes if strike.result.crossed)
    return {"edge_strike_upsets":       sum(1 for strike in strikes if strike.upset),
            "edge_strikes":             len(strikes),
            "edge_strikes_crossed":     crossed,
            "edge_strikes_not_crossed": len(strikes) - crossed,
            "edge_strikes_unsettled":   sum(1 for strike in strikes if strike.result.verdict == "unsettled")}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def plan(netlist, subset=None) -> dict:
    """Nets of each edge, cut to subset where one is given."""
    devices = read_devices(netlist.path)
    nets = {edge_name: edge_nets(devices, netlist.nets, edge_name) for edge_name in EDGES}
    if subset:
        wanted = edge.check_nets(netlist, subset)
        nets = {edge_name: tuple(net for net in found if net in wanted) for edge_name, found in nets.items()}
        unused = [net for net in wanted if not any(net in found for found in nets.values())]
        if unused:
            raise BenchError(f"{', '.join(unused)} is struck at neither edge")
    return nets


def main(environ, jobs: int, subset=None) -> int:
    started = time.monotonic()
    try:
        condition, netlist, folder = read_condition(environ)
        nets = plan(netlist, subset)
        folder.mkdir(parents=True, exist_ok=True)
        strikes, tally = scan(netlist, condition, nets, folder, jobs)
        values = figures(strikes)
        each, rate = tally.rate()
    except (BenchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (folder / TABLE).write_text(table(netlist, condition, nets, strikes), encoding="utf-8")
    for strike in strikes:
        if strike.upset:
            print(f"upset: {describe(strike)}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    for kind, runs in tally.kinds.items():
        print(f"strike_edge: {kind} {runs.transients} transients, {runs.copies} copies, {runs.copy_ns:.1f} copy-ns, "
              f"{runs.seconds:.1f} s of ngspice", file=sys.stderr)
    print(f"strike_edge: start-up {each:.3f} s a transient, {rate:.4f} s a copy-ns after it", file=sys.stderr)
    print(f"strike_edge: {len(strikes)} strikes, {tally.retried} transients retried, {jobs} workers, "
          f"{time.monotonic() - started:.1f} s in all", file=sys.stderr)
    return 0
