# ============================================================================
# recovery.py  Recovery and disturbance tables of vf_dicedfs_1
# ============================================================================

import hashlib
import itertools
import os
import re
import shlex
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from vaultflop import children, entry
from vaultflop.characterize.ngspice import SimulationError
from vaultflop.netlist.spice import NetlistError, canonical, statements
from vaultflop.strike import engine, environment
from vaultflop.strike.progress import Progress
from vaultflop.strike.environment import BenchError, read_limits
from vaultflop.strike.states import stored_levels

GENERATOR = "vaultflop.strike.recovery"
CELL      = "vf_dicedfs_1"
SUPPLIES  = ("VDD", "VSS")
ROOT      = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Hold times
# ----------------------------------------------------------------------------
# A hold must be no shorter than the widest SET_B glitch of the setb_strike
# bench at its condition, because a tree glitch holds half 1 that long.

HOLD_NS = {
    ("tt_3p30V_27C",  -40): 2.5,
    ("tt_3p30V_27C",   27): 2.5,
    ("tt_3p30V_27C",  125): 2.5,
    ("ss_3p00V_125C", -40): 2.5,
    ("ss_3p00V_125C",  27): 2.5,
    ("ss_3p00V_125C", 125): 2.5,
}
HOLD_SOURCE = ("the same at every condition, and longer than the widest SET_B glitch of the "
               "setb_strike bench at each condition on this netlist, which is 1.29 ns at ss and "
               "125 C")

# ----------------------------------------------------------------------------
# Forcing and time base
# ----------------------------------------------------------------------------

FORCE_OHM   = 10.0       # conductance to the rail when fully on
FORCE_AT_NS = 0.1        # forcing starts
EDGE_NS     = 0.01       # conductance ramp, centred on each switching time
STEP_NS     = 0.02       # longest time step
BAND        = 0.1        # of VDD, about each rail

# A net is forced through a conductance that ramps from zero, not through an
# ngspice switch. The switch's step change stopped the transient with
# "timestep too small" on the cell with C-element slave writers, and its
# open resistance would pull the floating stack nodes of the set filter to
# its rail before the glitch. The operating point of many copies needs more
# Newton steps than the default 100 (158 for 65 copies at tt and 27 C), and
# gmin stepping fails after them.
OP_ITERATIONS = 1000

# KLU, because the factor time of Sparse 1.3 grows faster than the number
# of copies. Both gave final voltages within 0.1 uV on 16 copies. KLU
# found the operating point of the cell with C-element slave writers
# singular until gmin stepping, and a shunt of 1e15 ohm on every node
# avoids that. With it the final voltages of 65 copies were within 1 uV of
# Sparse's, in a sixth of the time.
OPTIONS = engine.Options(step=STEP_NS * 1e-9, max_step=STEP_NS * 1e-9, klu=True, rshunt=1e15,
                         itl1=OP_ITERATIONS)

STORAGE = tuple(f"{latch}{index}" for latch in ("mx", "sx") for index in range(1, 5))
CLOCK   = "CLK"

# ----------------------------------------------------------------------------
# Edge tables
# ----------------------------------------------------------------------------

EDGE_GENERATOR       = "vaultflop.strike.edgetable"
EDGE_TABLE           = f"edge/{CELL}.rst"
KNOWN_BAD_EDGE_TABLE = f"edge/{CELL}_single_copy.rst"
KNOWN_BAD_NETLIST    = f"tests/cases/{CELL}_single_copy.spice"


class RecoveryError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    path:   Path
    cell:   str
    ports:  tuple
    nets:   tuple        # inside the cell, in order of first use
    sha256: str


def read_netlist(path, cell=CELL) -> Netlist:
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RecoveryError(f"{path}: no such netlist") from None
    try:
        text = data.decode("utf-8")
        canonical(text, cell)
    except UnicodeDecodeError:
        raise RecoveryError(f"{path}: not UTF-8 text") from None
    except NetlistError as error:
        raise RecoveryError(f"{path}: {error}") from None

    lines = statements(text)
    ports = tuple(lines[0][2:])
    nets = []
    for tokens in lines[1:-1]:
        for net in [token for token in tokens[1:] if "=" not in token][:-1]:
            if net not in ports and net not in nets:
                nets.append(net)

    # ngspice folds case, so two names that differ only in case are one net
    names = [name.lower() for name in ports + tuple(nets)]
    if len(set(names)) != len(names):
        raise RecoveryError(f"{path}: two nets of {cell} differ only in case")
    for supply in SUPPLIES:
        if supply not in ports:
            raise RecoveryError(f"{path}: {cell} has no {supply} port")
    return Netlist(path, cell, ports, tuple(nets), hashlib.sha256(data).hexdigest())


def check_names(netlist: Netlist, names, what: str) -> None:
    unknown = [name for name in names if name not in netlist.nets]
    if unknown:
        raise RecoveryError(f"{netlist.path}: {what} {', '.join(unknown)} is not a net inside {netlist.cell}")


# ----------------------------------------------------------------------------
# Stored states
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    label:  str
    inputs: dict         # input port to level
    levels: dict         # storage node or output port to stored level


@dataclass(frozen=True)
class Latch:
    name:        str
    nodes:       tuple
    transparent: int         # CLK level


LATCHES = (Latch("master", STORAGE[:4], 0), Latch("slave", STORAGE[4:], 1))


@dataclass(frozen=True)
class Design:
    storage: tuple
    states:  tuple
    latches: tuple = ()


def flop_design() -> Design:
    states = []
    for q in (0, 1):
        for clock in (0, 1):
            levels = stored_levels(q, clock)
            levels["Q"] = levels.pop("q")
            inputs = {"D": 1 - q, "CLK": clock, "SET_B": 1}
            states.append(State(f"Q={q} CLK={clock}", inputs, levels))
    return Design(STORAGE, tuple(states), LATCHES)


def check_design(netlist: Netlist, design: Design) -> None:
    check_names(netlist, design.storage, "storage node")
    for state in design.states:
        unknown = [port for port in state.inputs if port not in netlist.ports or port in SUPPLIES]
        if unknown:
            raise RecoveryError(f"{netlist.path}: state {state.label} drives {', '.join(unknown)}, "
                                f"which is not an input port of {netlist.cell}")
        watched = set(design.storage) | outputs(netlist, state)
        if set(state.levels) != watched:
            raise RecoveryError(f"{netlist.path}: state {state.label} gives levels for "
                                f"{' '.join(sorted(state.levels))}, expected {' '.join(sorted(watched))}")


def outputs(netlist: Netlist, state: State) -> set:
    return {port for port in netlist.ports if port not in SUPPLIES and port not in state.inputs}


def subsets(storage) -> list:
    return [(node,) for node in storage] + list(itertools.combinations(storage, 2))


def driver_nets(netlist: Netlist, design: Design) -> list:
    return [net for net in netlist.nets if net not in design.storage]


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition(environment.Condition):
    hold_ns: float = field(kw_only=True)

    @property
    def release_ns(self) -> float:
        return FORCE_AT_NS + self.hold_ns

    @property
    def stop_ns(self) -> float:
        return self.release_ns + self.settle_ns


def read_conditions(limits, holds=None) -> list:
    holds = HOLD_NS if holds is None else holds
    try:
        found = read_limits(limits, list(holds))
    except BenchError as error:
        raise RecoveryError(str(error)) from None

    conditions = []
    for condition, ((name, temp), hold) in zip(found, holds.items()):
        if not hold > 0:
            raise RecoveryError(f"{limits}: corner {name} at {temp} C needs a positive hold")
        conditions.append(Condition(condition.corner, condition.model, condition.settle_ns, hold_ns=float(hold)))
    return conditions


# ----------------------------------------------------------------------------
# Pass criterion
# ----------------------------------------------------------------------------

def within(values: dict, levels: dict, vdd: float) -> bool:
    """Every net within BAND of VDD of its stored rail."""
    missing = [net for net in levels if net not in values]
    if missing:
        raise RecoveryError(f"no voltage for {', '.join(missing)}")
    for net, level in levels.items():
        value = float(values[net])
        if not np.isfinite(value):
            raise RecoveryError(f"{net} has no finite voltage")
        if (level and value < (1 - BAND) * vdd) or (not level and value > BAND * vdd):
            return False
    return True


def forced_nodes(times, waves: dict, levels: dict, vdd: float, start_ns: float, stop_ns: float) -> tuple:
    """Nodes that crossed VDD/2 away from their stored level between two times."""
    times = np.asarray(times)
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    if times[0] > start or times[-1] < stop:
        raise RecoveryError(f"waveform from {times[0]:.4g} s to {times[-1]:.4g} s does not cover the glitch")
    inside = (times > start) & (times < stop)
    crossed = []
    for node, wave in waves.items():
        wave = np.asarray(wave)
        samples = np.concatenate([wave[inside], np.interp([start, stop], times, wave)])
        if (levels[node] and samples.min() < vdd / 2) or (not levels[node] and samples.max() > vdd / 2):
            crossed.append(node)
    return tuple(crossed)


def moves(initial: float, level: int, vdd: float) -> bool:
    """A pull to level changes a net that starts at initial."""
    return initial < (1 - BAND) * vdd if level else initial > BAND * vdd


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Copy 0 is never forced. Every other copy carries one forcing, a map of net
# to the rail that its switch closes to.

def _column(netlist: Netlist, copy: int, net: str) -> str:
    if net in netlist.ports:
        return f"v({net.lower()}_{copy})"
    return f"v(x{copy}.{net.lower()})"


def _outer(netlist: Netlist, state: State, copy: int, port: str) -> str:
    if port in SUPPLIES or port in state.inputs:
        return port.lower()
    return f"{port.lower()}_{copy}"


def deck(netlist: Netlist, design: Design, condition: Condition, state: State,
         forcings: list, probes=(), use: engine.Engine = None) -> engine.Deck:
    use = use or engine.default()
    check_design(netlist, design)
    for forcing in forcings:
        check_names(netlist, forcing, "forced net")
    check_names(netlist, probes, "probed net")
    copies = [{}, *forcings]
    start, release = FORCE_AT_NS, condition.release_ns
    half = EDGE_NS / 2

    title = f"{GENERATOR}: {netlist.cell} in {state.label} at {condition.label} C"
    lines = engine.opening(title, condition, [netlist.path], use, options=OPTIONS)
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for port, level in state.inputs.items():
        lines.append(f"V{port} {port.lower()} 0 {'{vdd}' if level else '0'}")
    lines.append(f"VFORCE force 0 PWL(0 0 {start - half:.6g}n 0 {start + half:.6g}n 1 "
                 f"{release - half:.6g}n 1 {release + half:.6g}n 0)")

    for copy, forcing in enumerate(copies):
        ports = " ".join(_outer(netlist, state, copy, port) for port in netlist.ports)
        lines.append(f"X{copy} {ports} {netlist.cell}")
        levels = " ".join(f"v(x{copy}.{node.lower()})={'{vdd}' if state.levels[node] else '0'}"
                          for node in design.storage)
        lines.append(f".ic {levels}")
        for index, (net, level) in enumerate(forcing.items()):
            node, rail = f"x{copy}.{net.lower()}", "vdd" if level else "vss"
            lines.append(f"BF{copy}_{index} {node} {rail} I = v(force) * (v({node}) - v({rail})) / {FORCE_OHM:g}")

    files = [(f"copy{copy}.txt", [_column(netlist, copy, net) for net in state.levels])
             for copy in range(len(copies))]
    if probes:
        files.append(("probes.txt", [_column(netlist, 0, net) for net in probes]))
    text = "\n".join(lines + engine.closing(condition.stop_ns * 1e-9, files, use, OPTIONS))
    return engine.Deck(text, files, (netlist.path,), use)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    forcing:  dict
    returned: bool
    crossed:  tuple


def simulate(netlist: Netlist, design: Design, condition: Condition, state: State,
             forcings: list, folder, probes=(), use: engine.Engine = None) -> tuple:
    """Outcomes of the forced copies and the voltage of each probe at t = 0."""
    folder = Path(folder)
    made = deck(netlist, design, condition, state, forcings, probes, use)
    _, path, _ = engine.run(folder, "recovery", lambda max_step: made)
    where = str(path)
    waves = engine.read(folder, made.files, where)
    vdd = condition.vdd
    watched = list(state.levels)
    stop = condition.stop_ns * 1e-9

    outcomes = []
    for copy, forcing in enumerate([{}, *forcings]):
        columns = [_column(netlist, copy, net) for net in watched]
        wave = waves[copy]
        times = wave["time"]
        start = {net: wave[column][0] for net, column in zip(watched, columns)}
        if times[0] != 0 or not within(start, state.levels, vdd):
            shown = ", ".join(f"{net} {value:.3f} V" for net, value in start.items())
            raise RecoveryError(f"{where}: copy {copy} does not start in state {state.label} ({shown})")
        if times[-1] < stop * (1 - 1e-9):
            raise RecoveryError(f"{where}: copy {copy} ends at {times[-1]:.4g} s, before {stop:.4g} s")
        final = {net: np.interp(stop, times, wave[column]) for net, column in zip(watched, columns)}
        storage = {node: wave[_column(netlist, copy, node)] for node in design.storage}
        crossed = forced_nodes(times, storage, state.levels, vdd, FORCE_AT_NS, condition.release_ns)
        outcomes.append(Outcome(dict(forcing), within(final, state.levels, vdd), crossed))

    if not outcomes[0].returned or outcomes[0].crossed:
        raise RecoveryError(f"{where}: the unforced copy did not keep state {state.label}")

    initial = {}
    if probes:
        columns = [_column(netlist, 0, net) for net in probes]
        wave = waves[-1]
        initial = {net: float(wave[column][0]) for net, column in zip(probes, columns)}
    return outcomes[1:], initial


def study_job(netlist, design, condition, state, folder, use: engine.Engine = None) -> tuple:
    """Recovery and disturbance results of one state at one condition."""
    folder = Path(folder)
    nets = driver_nets(netlist, design)
    chosen = subsets(design.storage)
    forcings = [{node: 1 - state.levels[node] for node in subset} for subset in chosen]
    outcomes, initial = simulate(netlist, design, condition, state, forcings, folder / "recovery", nets, use)
    recovered = {(subset, state.label, condition.label): outcome.returned
                 for subset, outcome in zip(chosen, outcomes)}

    # A pull to the rail that a net already sits on is not run, and its entry
    # keeps the start voltage only.
    vdd = condition.corner.vdd
    glitches = [(net, level) for net in nets for level in (0, 1) if moves(initial[net], level, vdd)]
    outcomes, _ = simulate(netlist, design, condition, state, [{net: level} for net, level in glitches],
                           folder / "disturbance", (), use)
    disturbed = {(net, level, state.label, condition.label): (initial[net], None, None)
                 for net in nets for level in (0, 1)}
    for (net, level), outcome in zip(glitches, outcomes):
        disturbed[net, level, state.label, condition.label] = (initial[net], outcome.crossed, outcome.returned)
    return recovered, disturbed


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def recovery_table(results: dict, chosen, states, conditions) -> dict:
    """Conditions at which each subset failed in each state."""
    table = {}
    for subset in chosen:
        for state in states:
            failed = []
            for condition in conditions:
                key = (subset, state.label, condition.label)
                if key not in results:
                    raise RecoveryError(f"no recovery result for {' '.join(subset)} in {state.label} "
                                        f"at {condition.label}")
                if not results[key]:
                    failed.append(condition.label)
            table[subset, state.label] = failed
    return table


@dataclass
class Glitch:
    net:          str
    level:        int
    state:        str
    sets:         dict = field(default_factory=dict)    # condition to forced nodes
    upset:        list = field(default_factory=list)    # conditions where it did not return

    @property
    def applies(self) -> list:
        return list(self.sets)

    @property
    def forced(self) -> dict:
        nodes = {}
        for label, crossed in self.sets.items():
            for node in crossed:
                nodes.setdefault(node, []).append(label)
        return nodes


def disturbance_table(results: dict, nets, states, conditions) -> list:
    rows = []
    for net in nets:
        for level in (0, 1):
            for state in states:
                row = Glitch(net, level, state.label)
                for condition in conditions:
                    key = (net, level, state.label, condition.label)
                    if key not in results:
                        raise RecoveryError(f"no disturbance result for {net} to {level} in {state.label} "
                                            f"at {condition.label}")
                    initial, crossed, returned = results[key]
                    if not moves(initial, level, condition.corner.vdd):
                        continue
                    if crossed is None or returned is None:
                        raise RecoveryError(f"{net} to {level} in {state.label} at {condition.label} "
                                            f"moves its net but was not run")
                    row.sets[condition.label] = tuple(crossed)
                    if not returned:
                        row.upset.append(condition.label)
                if row.applies:
                    rows.append(row)
    return rows


def critical_glitches(rows, table: dict, storage) -> list:
    """Glitches that upset the cell or force a subset that the table does not call safe."""
    critical = []
    for row in rows:
        reasons = []
        if row.upset:
            reasons.append(f"did not return at {', '.join(row.upset)}")
        for forced in dict.fromkeys(tuple(node for node in storage if node in crossed)
                                    for crossed in row.sets.values()):
            if len(forced) > 2:
                reasons.append(f"forces {' '.join(forced)}, more nodes than the recovery table holds"
                               + ("" if row.upset else ", and the cell returned"))
            elif forced and table[forced, row.state]:
                reasons.append(f"forces {' '.join(forced)}, which fails at {', '.join(table[forced, row.state])}")
        if reasons:
            critical.append((row, "; ".join(reasons)))
    return critical


# ----------------------------------------------------------------------------
# Critical pairs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Push:
    nodes: frozenset     # storage nodes forced
    upset: bool          # the glitch alone did not return


@dataclass(frozen=True)
class Critical:
    net:       str
    other:     str | None    # None for a single net
    state:     str
    nodes:     tuple         # forced storage nodes, of the transparent latch only for an edge finding
    kind:      str           # "stored" or "edge"
    failing:   tuple         # failing subsets of nodes, in the opaque states for an edge finding
    opaque:    tuple = ()
    upset:     bool = False
    edge_only: bool = False


def check_table(table: dict, design: Design) -> None:
    for state in design.states:
        missing = [subset for subset in subsets(design.storage) if (subset, state.label) not in table]
        if missing:
            more = f" and {len(missing) - 1} more subsets" if len(missing) > 1 else ""
            raise RecoveryError(f"the recovery table has no entry for {' '.join(missing[0])} in "
                                f"{state.label}{more}")


def pushes(rows, design: Design) -> dict:
    """Each way a net can be glitched in each state, as the storage nodes it forces."""
    labels = [state.label for state in design.states]
    found, seen = {}, set()
    for row in rows:
        where = f"{row.net} to {row.level} in {row.state}"
        if row.state not in labels:
            raise RecoveryError(f"{where}: the design has no state {row.state}")
        if row.net in design.storage:
            raise RecoveryError(f"{where}: {row.net} is a storage node and has no disturbance row")
        if (row.net, row.level, row.state) in seen:
            raise RecoveryError(f"{where}: the disturbance table gives this glitch twice")
        seen.add((row.net, row.level, row.state))
        unknown = [node for node in row.forced if node not in design.storage]
        if unknown:
            raise RecoveryError(f"{where}: forces {', '.join(unknown)}, which is not a storage node")
        found.setdefault((row.net, row.state), []).append(Push(frozenset(row.forced), bool(row.upset)))

    # a struck storage node forces itself
    for state in design.states:
        for node in design.storage:
            found[node, state.label] = [Push(frozenset([node]), False)]
    return found


def ordered(nodes, storage) -> tuple:
    return tuple(node for node in storage if node in nodes)


def opaque_states(design: Design, state: State, latch: Latch) -> list:
    """States in which the latch is opaque and holds what it holds in state."""
    found = [other.label for other in design.states
             if other.inputs.get(CLOCK) == 1 - latch.transparent
             and all(other.levels[node] == state.levels[node] for node in latch.nodes)]
    if not found:
        raise RecoveryError(f"the design has no state in which the {latch.name} is opaque and holds "
                            f"what it holds in {state.label}")
    return found


def judge(nodes: frozenset, upset: bool, state: State, design: Design, table: dict) -> list:
    """Stored and edge findings of one forced set, as (nodes, kind, failing, opaque, upset)."""
    storage = design.storage
    found = []

    # stored state
    failing = [subset for subset in subsets(ordered(nodes, storage)) if table[subset, state.label]]
    crowded = any(len(nodes & set(latch.nodes)) > 2 for latch in design.latches)
    if failing or crowded or upset:
        found.append((ordered(nodes, storage), "stored", tuple(failing), (), upset))

    # A clock edge inside the glitch closes a transparent latch on the nodes
    # forced in it. More than two nodes of one latch count as failing, because
    # the recovery table holds subsets of one and two nodes only.
    if CLOCK not in state.inputs:
        raise RecoveryError(f"state {state.label} gives no {CLOCK} level")
    for latch in design.latches:
        held = ordered(nodes & set(latch.nodes), storage)
        if latch.transparent != state.inputs[CLOCK] or not held:
            continue
        opaque = opaque_states(design, state, latch)
        failing = [subset for subset in subsets(held) if any(table[subset, label] for label in opaque)]
        where = [label for label in opaque if any(table[subset, label] for subset in failing)]
        if failing or len(held) > 2:
            found.append((held, "edge", tuple(failing), tuple(where or opaque), False))
    return found


def pair_findings(first: str, second, state: State, ways: dict, design: Design, table: dict) -> list:
    """Findings of one net, or of two nets struck together, in one state."""
    names = [first] if second is None else [first, second]
    if len(set(names)) != len(names):
        raise RecoveryError(f"{first} is paired with itself")
    net, other = (first, None) if second is None else sorted(names)
    found = {}
    for combination in itertools.product(*(ways.get((name, state.label), []) for name in names)):
        nodes = frozenset().union(*(push.nodes for push in combination))
        upset = any(push.upset for push in combination)
        for finding in judge(nodes, upset, state, design, table):
            found[Critical(net, other, state.label, *finding)] = None
    return list(found)


def critical_pairs(table: dict, rows, design: Design) -> list:
    """Single nets and pairs of nets that are critical in a stored state or at a clock edge."""
    if not design.latches:
        raise RecoveryError("the design names no latches")
    check_table(table, design)
    ways = pushes(rows, design)
    nets = sorted({net for net, _ in ways})

    found = []
    for state in design.states:
        for net in nets:
            found += pair_findings(net, None, state, ways, design, table)
        for first, second in itertools.combinations(nets, 2):
            found += pair_findings(first, second, state, ways, design, table)

    stored = {(item.net, item.other) for item in found if item.kind == "stored"}
    return [replace(item, edge_only=(item.net, item.other) not in stored) for item in found]


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def rst_table(headers, rows) -> str:
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headers), rule, *(line(row) for row in rows), rule]) + "\n"


def _failed(conditions, labels) -> str:
    if not labels:
        return "yes"
    if len(labels) == len(conditions):
        return "no, all"
    return "no, " + ", ".join(labels)


def _forced(row, conditions) -> str:
    if not row.forced:
        return "none"
    words = []
    for node, where in sorted(row.forced.items()):
        words.append(node if where == row.applies else f"{node} ({', '.join(where)})")
    return ", ".join(words)


def _paragraph(text: str) -> str:
    return textwrap.fill(text, width=78) + "\n\n"


def covered(item: Critical, found: list) -> bool:
    """A pair whose finding one of its nets makes alone in the same state."""
    if item.other is None:
        return False
    return any(single.other is None and single.kind == item.kind and single.state == item.state
               and single.net in (item.net, item.other) and set(single.nodes) <= set(item.nodes)
               for single in found)


def counts(found: list, kind: str) -> tuple:
    """Pairs and single nets with a finding of one kind in any state."""
    names = {(item.net, item.other) for item in found if item.kind == kind}
    return (sum(1 for _, other in names if other is not None), sum(1 for _, other in names if other is None))


def _edge_row(item: Critical) -> list:
    fails = ", ".join(item.opaque) if item.failing else f"{', '.join(item.opaque)}, more than two nodes"
    return [item.net, item.other or "alone", item.state, " ".join(item.nodes), fails,
            "yes" if item.edge_only else "no"]


def document(netlist: Netlist, command: str, design: Design, conditions, table: dict,
             rows: list, critical: list, runs: int, pairs: list) -> str:
    title = f"Recovery and disturbance tables of {netlist.cell}"
    states = [state.label for state in design.states]
    chosen = subsets(design.storage)
    count = len(conditions)
    rule = ".. " + "=" * 76 + "\n"
    out = [f".. Generated by {GENERATOR}; edit the generator, not this file\n",
           rule, f".. recovery.rst  {title}\n", rule, "\n",
           "=" * len(title) + "\n" + title + "\n" + "=" * len(title) + "\n\n",
           f":Netlist: ``{netlist.path}``\n",
           f":Netlist sha256: ``{netlist.sha256}``\n",
           f":Command: ``{command}``\n",
           f":Transients: {runs}\n\n"]

    out.append(_paragraph(
        f"{netlist.cell} stores its bit in two DICE latches, the master (mx1 to mx4) and the slave "
        f"(sx1 to sx4). These tables give the subsets of one and two storage nodes that the cell "
        f"recovers from, and the storage nodes that each internal driver net forces when it is "
        f"glitched. Every run starts from a stored state, set by initial conditions on the eight "
        f"storage nodes, with D = !Q and SET_B high. While CLK is low the master is transparent and "
        f"holds D, so its nodes then hold !Q."))
    out.append(_paragraph(
        f"A net is forced to the opposite rail through a conductance that ramps from zero to "
        f"1/({FORCE_OHM:g} ohm) in {EDGE_NS * 1000:g} ps, held for the hold time of the condition, and "
        f"ramped back to zero. The cell "
        f"has returned when, at the end of a window of strike_settle_ns after the release, every "
        f"storage node and Q is within {BAND * 100:g} % of VDD of the rail it stored. A subset "
        f"recovers only when the cell returns at all {count} conditions."))
    out.append(_paragraph(
        f"The hold times are {HOLD_SOURCE}. The conditions, with their hold times and windows, are "
        f"listed below."))
    out.append(rst_table(
        ["Condition", "Corner", "VDD (V)", "Temp (C)", "Hold (ns)", "Window (ns)"],
        [[condition.label, condition.corner.name, f"{condition.corner.vdd:.2f}",
          f"{condition.corner.temp:g}", f"{condition.hold_ns:g}", f"{condition.settle_ns:g}"]
         for condition in conditions]))

    # recovery table
    out.append("\n1. Recovery\n===========\n\n")
    out.append(_paragraph(
        "The table below shows for each subset and state whether the cell returned at every "
        "condition, and otherwise the conditions at which it did not."))
    out.append(rst_table(["Subset", *states],
                         [[" ".join(subset), *(_failed(conditions, table[subset, state]) for state in states)]
                          for subset in chosen]))
    out.append("\n")
    for state in states:
        failing = [" ".join(subset) for subset in chosen if table[subset, state]]
        if failing:
            out.append(_paragraph(f"In {state}, {len(failing)} of {len(chosen)} subsets do not "
                                  f"recover: {', '.join(failing)}."))
        else:
            out.append(_paragraph(f"In {state}, every subset recovers."))

    # disturbance table
    out.append("2. Disturbance\n==============\n\n")
    out.append(_paragraph(
        f"Each internal driver net is pulled to the rail it is not at, or to both rails when it "
        f"starts more than {BAND * 100:g} % of VDD from either. Its start is read from the unforced "
        f"copy at t = 0. The table below gives the storage "
        f"nodes that crossed VDD/2 while the net was held, with the conditions in parentheses where "
        f"a node was forced at some conditions only, and whether the cell returned."))
    out.append(rst_table(["Net", "Pulled to", "State", "Forced nodes", "Returned"],
                         [[row.net, str(row.level), row.state, _forced(row, conditions),
                           _failed(row.applies, row.upset)] for row in rows]))
    out.append("\n")
    partial = [row for row in rows if len(row.applies) < count]
    if partial:
        out.append(_paragraph("The glitches below move their net at some conditions only, and the "
                              "table above counts only those conditions."))
        out.append(rst_table(["Net", "Pulled to", "State", "Conditions"],
                             [[row.net, str(row.level), row.state, ", ".join(row.applies)] for row in partial]))
        out.append("\n")
    if critical:
        out.append(_paragraph("The glitches below upset the cell, force a subset that does not "
                              "recover, or force more nodes than the recovery table holds."))
        out.append(rst_table(["Net", "Pulled to", "State", "Finding"],
                             [[row.net, str(row.level), row.state, reason] for row, reason in critical]))
        out.append("\n")
    else:
        out.append(_paragraph("No single internal net forces a subset that does not recover, or "
                              "more nodes than the recovery table holds."))
    if not any(row.upset for row in rows):
        out.append(_paragraph("No glitch of a single internal net upset the cell, in any state or at "
                              "any condition."))

    # clock edges
    out.append("3. Clock edges\n==============\n\n")
    out.append(_paragraph(
        f"The tables above see no clock edge. The edge tables below are made by "
        f"``python -m {EDGE_GENERATOR}`` for this netlist and for the known-bad cell before the "
        f"edge repair, ``{KNOWN_BAD_NETLIST}``, which writes two master nodes from one data copy and "
        f"slave Xi from master X(i+1) alone. Each edge table carries the checksum of the netlist "
        f"it was measured on. Both tables were made before the strike runs kept to the drain types "
        f"that each net has, so they also struck nets with drain types that they do not have, such as "
        f"a P+ drain on the stack node between two NMOS of a writer, which cannot happen in the cell. "
        f"They are made again with that rule on the folded schematic. Every window of the known-bad "
        f"cell lies on a drain type that its net has."))
    out.append(f".. include:: {EDGE_TABLE}\n\n.. include:: {KNOWN_BAD_EDGE_TABLE}\n\n")

    # critical pairs
    out.append("4. Critical and edge-critical pairs\n===================================\n\n")
    out.append(_paragraph(
        "A driver net can be glitched in each direction that the disturbance table gives it in a "
        "state, and a glitch forces the storage nodes of its row at any condition. A struck storage "
        "node forces itself. Two nets struck together force the nodes of one glitch of each, in "
        "every combination. "
        "A single net or a pair is critical in a stored state when the nodes it forces contain a "
        "subset that does not recover in that state, or when one of its glitches upset the cell "
        "alone. It is edge-critical when the nodes it forces in a transparent latch contain a "
        "subset that does not recover in the same latch when it is opaque and holds the same "
        "value, because a clock edge inside the glitch closes the latch on that subset. More than "
        "two forced nodes of one latch count as critical in both cases, because the recovery table "
        "holds subsets of one and two nodes only. The edge-critical pairs join the critical pairs "
        "of the spacing rule."))
    stored_pairs, stored_singles = counts(pairs, "stored")
    out.append(_paragraph(
        f"{stored_pairs} pairs and {stored_singles} single nets are critical in at least one "
        f"stored state."))
    edge = [item for item in pairs if item.kind == "edge"]
    listed = [item for item in edge if not covered(item, edge)]
    listed.sort(key=lambda item: (item.other is not None, states.index(item.state), item.net,
                                  item.other or ""))
    if listed:
        out.append(_paragraph(
            "The table below lists the single nets and pairs that are edge-critical, with the state "
            "in which the latch is transparent, the nodes forced in that latch and the opaque state "
            "in which a subset of them fails. Edge only marks a net or pair that is critical in no "
            "stored state."))
        out.append(rst_table(["Net", "With", "Transparent in", "Forced nodes", "Fails in", "Edge only"],
                             [_edge_row(item) for item in listed]))
        out.append("\n")
        edge_pairs, _ = counts(edge, "edge")
        only = len({(item.net, item.other) for item in edge if item.edge_only and item.other is not None})
        hidden = len(edge) - len(listed)
        text = f"Of {edge_pairs} edge-critical pairs, {only} are critical only at an edge."
        if hidden:
            text += (f" The table leaves out {hidden} findings of pairs in which one of the two nets "
                     f"forces the same nodes alone in the same state.")
        out.append(_paragraph(text))
    else:
        out.append(_paragraph("No single net or pair is edge-critical."))
    return "".join(out).rstrip("\n") + "\n"


def read_checksum(path) -> str:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RecoveryError(f"{path}: no such document") from None
    # The included edge tables carry checksums of their own, and they stay
    # out of the count because the text is read with its includes unexpanded.
    found = re.findall(r"^:Netlist sha256: ``([0-9a-f]{64})``$", text, re.M)
    if len(found) != 1:
        raise RecoveryError(f"{path}: the header gives {len(found)} netlist checksums instead of one")
    return found[0]


def check_checksum(document_path, netlist_path) -> None:
    path = Path(netlist_path)
    try:
        actual = hashlib.sha256(path.read_bytes()).hexdigest()
    except FileNotFoundError:
        raise RecoveryError(f"{path}: no such netlist") from None
    recorded = read_checksum(document_path)
    if actual != recorded:
        raise RecoveryError(f"{document_path} was measured on a netlist with sha256 {recorded}, "
                            f"and {path} has {actual}")


def check_edge_table(document_path, fragment: str, netlist_path) -> None:
    """The document includes an edge table measured on this netlist."""
    document_path = Path(document_path)
    try:
        lines = document_path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise RecoveryError(f"{document_path}: no such document") from None
    if f".. include:: {fragment}" not in lines:
        raise RecoveryError(f"{document_path} does not include {fragment}")
    check_checksum(document_path.parent / fragment, netlist_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = entry.Parser(prog=f"python -m {GENERATOR}",
                          description=f"Recovery and disturbance tables of {CELL}.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / f"{CELL}.spice",
                        help="schematic netlist of the cell")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "vaultflop.limits.toml",
                        help="locked limits file with the corners")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "recovery", help="folder for run folders")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "recovery.rst", help="document to write")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice workers at once, %(default)s by default (the cores this process may use)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        netlist = read_netlist(options.netlist)
        design = flop_design()
        check_design(netlist, design)
        conditions = read_conditions(options.limits)
        entry.writable_file(options.out, "--out")
        entry.writable_folder(options.runs, "--runs")
        entry.kit()
    except (RecoveryError, entry.EntryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    jobs = [(netlist, design, condition, state, options.runs / condition.folder / f"state{index}")
            for condition in conditions for index, state in enumerate(design.states)]

    # two transients a job, the recovery runs and the disturbance runs
    progress = Progress("recovery", "transients")
    for condition in conditions:
        progress.expect(condition.label, 2 * len(design.states))

    started = time.monotonic()
    recovery, disturbance, failed = {}, {}, False
    with ThreadPoolExecutor(max_workers=min(options.jobs, len(jobs))) as pool:
        futures = [pool.submit(progress.counted, job[2].label, 2, study_job, *job) for job in jobs]
        for future in futures:
            try:
                recovered, disturbed = future.result()
            except (RecoveryError, BenchError, SimulationError) as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
                continue
            recovery.update(recovered)
            disturbance.update(disturbed)
    elapsed = time.monotonic() - started
    if failed:
        return 1

    try:
        table = recovery_table(recovery, subsets(design.storage), design.states, conditions)
        rows = disturbance_table(disturbance, driver_nets(netlist, design), design.states, conditions)
        pairs = critical_pairs(table, rows, design)
    except RecoveryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    critical = critical_glitches(rows, table, design.storage)

    command = shlex.join(["python", "-m", GENERATOR, *argv])
    options.out.write_text(document(netlist, command, design, conditions, table, rows, critical,
                                    2 * len(jobs), pairs), encoding="utf-8")

    print(f"{2 * len(jobs)} transients in {elapsed:.0f} s with {options.jobs} workers")
    for state in design.states:
        failing = [" ".join(subset) for subset in subsets(design.storage) if table[subset, state.label]]
        print(f"{state.label}: {len(failing)} subsets do not recover: {', '.join(failing) or 'none'}")
    for row, reason in critical:
        print(f"critical: {row.net} to {row.level} in {row.state}: {reason}")
    if not critical:
        print("no internal net upsets the cell or forces a subset that does not recover")
    for kind in ("stored", "edge"):
        count, alone = counts(pairs, kind)
        print(f"{kind}: {count} critical pairs and {alone} critical single nets")
    for item in pairs:
        if item.edge_only:
            print(f"edge only: {item.net} {item.other or 'alone'} in {item.state}, forces {' '.join(item.nodes)}")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())
