# ============================================================================
# edgecases.py  Strikes before a clock edge of vf_dicedfs_1
# ============================================================================

import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vaultflop import children, entry
from vaultflop.characterize.measure import MeasureError, crossing as directed_crossing
from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import diffusion, engine
from vaultflop.strike.dicedfs_strike import (CELL, FINE_SPAN, FINE_STEP, OPTIONS, STORAGE, loose_nodes,
                                             read_nets, wrong_nodes)
from vaultflop.strike.engine import let_charge_fc, strike_source
from vaultflop.strike.environment import BenchError, Condition, read_limits
from vaultflop.strike.states import stored_levels

GENERATOR = "vaultflop.strike.edgecases"
ROOT      = Path(__file__).resolve().parents[2]
LIMITS    = ROOT / "signoff" / "vaultflop.limits.toml"
RUNS      = ROOT / "build" / "edgecases"
WAVES     = "edge.txt"

EDGE_NS   = 0.1
MASTER    = STORAGE[:4]
COLUMNS   = ("q", "clk", *STORAGE)


@dataclass(frozen=True)
class Case:
    name:    str
    corner:  str
    temp:    float
    value:   int         # Q and D before the strike, and what the edges leave
    clock:   int         # CLK before the first edge
    edges:   tuple       # ns
    net:     str         # struck unless another is named
    drain:   str
    charge:  str
    strike:  float       # ns
    stop:    float       # ns
    centred: bool        # each CLK ramp centred on its edge time, or starting there
    reading: str         # why, for the deck


# The two cases were recorded with different edge timings, and each case keeps
# the one that reproduces its figures.
CASES = {
    "r23": Case(name="r23", corner="tt_3p30V_27C", temp=27, value=0, clock=0, edges=(3.0, 7.5),
                net="db", drain="N+", charge="strike_qlet", strike=2.4, stop=9.0, centred=False,
                reading="A ramp centred on 3 ns puts the Q crossing at 3.166 ns, 50 ps before the "
                        "recorded 3.215 ns, and this one puts it at 3.215 ns."),
    "r24": Case(name="r24", corner="ss_3p00V_125C", temp=125, value=0, clock=1, edges=(3.0,),
                net="mx1", drain="P+", charge="strike_qmax", strike=2.5, stop=9.0, centred=True,
                reading="This ramp gives sx3 = 2.46 V and sx4 = 0.19 V at mid-edge against the "
                        "recorded 2.46 V and 0.20 V, and one that starts at 3 ns gives 2.65 V and 0.03 V."),
}


@dataclass(frozen=True)
class Figures:
    extreme:     float   # struck net, V
    extreme_at:  float   # s
    crossed:     bool    # struck net went across vdd/2
    back_at:     float   # s, None if it never came back
    edge_at:     float   # s, first CLK crossing of vdd/2
    at_edge:     dict    # storage node to V
    farthest:    dict    # master node to (V, s) between strike and edge
    q_cross_at:  float   # s, None if Q never crossed
    q_end:       float   # V
    master_home: bool    # master within the band of its level at the end
    wrong:       tuple   # nodes on the wrong side of vdd/2 at the end

    @property
    def upset(self) -> bool:
        return bool(self.wrong)


def levels(value: int) -> dict:
    """Q and the storage nodes with both latches holding value."""
    return stored_levels(value, 1)


# ----------------------------------------------------------------------------
# Condition
# ----------------------------------------------------------------------------

def read_condition(case: Case, limits=LIMITS) -> Condition:
    """Corner of the case at its temperature, with the corner's strike model."""
    condition, = read_limits(limits, [(case.corner, case.temp)])
    return condition


def charge_fc(case: Case, condition: Condition) -> float:
    params = dict(condition.model)
    return let_charge_fc(params) * (params["strike_qmax_factor"] if case.charge == "strike_qmax" else 1)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def edge_span(case: Case, at: float) -> tuple:
    start = at - EDGE_NS / 2 if case.centred else at
    return start, start + EDGE_NS


def clock_source(case: Case) -> str:
    level = case.clock
    corners = [f"0 {'{vdd}' if level else '0'}"]
    for at in case.edges:
        start, end = edge_span(case, at)
        corners.append(f"{start:.6g}n {'{vdd}' if level else '0'}")
        level = 1 - level
        corners.append(f"{end:.6g}n {'{vdd}' if level else '0'}")
    return f"VC clk 0 PWL({' '.join(corners)})"


def _column(node: str) -> str:
    return f"v({node})" if node in ("q", "clk") else f"v(x1.{node})"


def columns(net: str) -> list:
    names = [_column(node) for node in COLUMNS]
    return names if net in STORAGE else [*names, _column(net)]


def deck(case: Case, netlist: Path, net: str, condition: Condition, use: engine.Engine = None) -> engine.Deck:
    use = use or engine.default()
    netlist = Path(netlist)
    first, last = edge_span(case, case.edges[0])
    timing = "centred on" if case.centred else "starting at"
    state = levels(case.value)
    rail = lambda level: "{vdd}" if level else "0"
    strike_at = case.strike * 1e-9

    title = f"generated by {GENERATOR}: case {case.name}, {case.drain} strike on {net} of {netlist.name}"
    lines = engine.opening(title, condition, [netlist], use, strike_at, OPTIONS)
    lines += [
        "",
        "VDD vdd  0 {vdd}",
        "VSS vss  0 0",
        "VSB setb 0 {vdd}",
        f"VD  d    0 {rail(case.value)}",
        *textwrap.wrap(f"Each CLK edge is a ramp of {EDGE_NS:g} ns {timing} its stated time, so the "
                       f"first one runs from {first:.6g} ns to {last:.6g} ns. {case.reading}",
                       width=78, initial_indent="* ", subsequent_indent="* "),
        clock_source(case),
        "",
        f"X1 q d clk setb vdd vss {CELL}",
        ".ic " + " ".join(f"v(x1.{name})={rail(state[name])}" for name in STORAGE),
        strike_source("B1", f"x1.{net}", case.drain, "strike_at", case.charge),
    ]

    # fine steps while the strike current is fast
    lines += engine.breakpoints(strike_at + mark for mark in engine.even_marks(FINE_STEP, FINE_SPAN))
    files = [(WAVES, columns(net))]
    text = "\n".join(lines + engine.closing(case.stop * 1e-9, files, use, OPTIONS))
    return engine.Deck(text, files, (netlist,), use)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def crossing(times, wave, level: float, after: float):
    """First time after a given time at which wave crosses level, either way, or None."""
    direction = "fall" if np.interp(after, times, wave) >= level else "rise"
    try:
        return directed_crossing(times, wave, level, direction, after)
    except MeasureError:
        return None


def measure(case: Case, net: str, waves: dict, vdd: float) -> Figures:
    times = waves["time"]
    strike, stop = case.strike * 1e-9, case.stop * 1e-9
    where = f"case {case.name} on {net}"
    if times[0] > 0 or times[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{where}: the waveform runs from {times[0]:.4g} s to {times[-1]:.4g} s, "
                         f"not over 0 to {stop:.4g} s")
    nodes = {node: waves[_column(node)] for node in ("q", *STORAGE)}
    at = lambda wave, time: float(np.interp(time, times, wave))

    state = levels(case.value)
    before = {node: at(wave, strike) for node, wave in nodes.items()}
    moved = loose_nodes(before, state, vdd)
    if moved:
        raise BenchError(f"{where}: the stored state did not hold before the strike at {', '.join(moved)}")

    # struck net
    struck = waves[_column(net)]
    start = at(struck, strike)
    after = times >= strike
    pick = np.argmin if case.drain == "N+" else np.argmax
    index = pick(struck[after])
    extreme, extreme_at = float(struck[after][index]), float(times[after][index])
    crossed = bool((start > vdd / 2) != (extreme > vdd / 2))
    back_at = crossing(times, struck, vdd / 2, extreme_at) if crossed else None

    # master before the edge
    edge_at = crossing(times, waves["v(clk)"], vdd / 2, 0.0)
    if edge_at is None:
        raise BenchError(f"{where}: CLK never crossed VDD/2")
    farthest = {}
    window = (times >= strike) & (times <= edge_at)
    for node in MASTER:
        wave = nodes[node][window]
        index = np.argmin(wave) if state[node] else np.argmax(wave)
        farthest[node] = (float(wave[index]), float(times[window][index]))

    end = {node: at(wave, stop) for node, wave in nodes.items()}
    return Figures(
        extreme=extreme, extreme_at=extreme_at, crossed=crossed, back_at=back_at, edge_at=edge_at,
        at_edge={node: at(nodes[node], edge_at) for node in STORAGE},
        farthest=farthest,
        q_cross_at=crossing(times, nodes["q"], vdd / 2, strike),
        q_end=end["q"],
        master_home=not loose_nodes({node: end[node] for node in MASTER},
                                    {node: state[node] for node in MASTER}, vdd),
        wrong=tuple(wrong_nodes(end, state, vdd)))


def report(case: Case, net: str, charge: float, figures: Figures) -> list:
    ns = lambda time: "none" if time is None else f"{time * 1e9:.4f}"
    lines = [("case", case.name), ("struck_net", net), ("drain", case.drain), ("charge_fc", f"{charge:.1f}"),
             ("strike_ns", f"{case.strike:g}"),
             ("struck_extreme_v", f"{figures.extreme:.3f}"), ("struck_extreme_ns", ns(figures.extreme_at)),
             ("struck_crossed", int(figures.crossed)), ("struck_back_ns", ns(figures.back_at)),
             ("edge_ns", ns(figures.edge_at))]
    for node in MASTER:
        value, time = figures.farthest[node]
        lines += [(f"{node}_farthest_v", f"{value:.3f}"), (f"{node}_farthest_ns", ns(time))]
    lines += [(f"{node}_at_edge_v", f"{figures.at_edge[node]:.3f}") for node in STORAGE]
    lines += [("q_cross_ns", ns(figures.q_cross_at)), ("end_ns", f"{case.stop:g}"), ("q_end_v", f"{figures.q_end:.3f}"),
              ("master_returned", int(figures.master_home)),
              ("wrong_nodes", " ".join(figures.wrong) or "none"), ("upset", int(figures.upset))]
    return [f"{name} = {value}" for name, value in lines]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_case(case: Case, netlist, net=None, limits=LIMITS, runs=RUNS, use: engine.Engine = None) -> tuple:
    """Figures of one case and the lines that report them."""
    netlist = Path(netlist)
    net = (net or case.net).lower()
    if net not in read_nets(netlist):
        raise BenchError(f"{netlist}: {net} is not a net inside {CELL}")
    if not diffusion.has(diffusion.drain_types(netlist, CELL), net, case.drain):
        raise BenchError(f"{netlist}: {net} has no {case.drain} diffusion, so a {case.drain} strike on it "
                         "cannot happen")
    condition = read_condition(case, limits)

    folder = Path(runs) / f"{case.name}_{netlist.stem}_{net}"
    try:
        entry.writable_folder(folder, "--runs")
        entry.kit()
    except entry.EntryError as error:
        raise BenchError(str(error)) from None
    made = deck(case, netlist, net, condition, use)
    waves = engine.simulate(folder, case.name, made)
    figures = measure(case, net, waves, condition.vdd)
    return figures, report(case, net, charge_fc(case, condition), figures)


def main(argv=None) -> int:
    parser = entry.Parser(prog=f"python -m {GENERATOR}",
                          description=f"One strike before a clock edge of {CELL}.")
    parser.add_argument("--netlist", type=Path, required=True, help=f"netlist that defines {CELL}")
    parser.add_argument("--case", required=True, choices=sorted(CASES))
    parser.add_argument("--net", help="struck net, db for r23 and mx1 for r24 unless given")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the corners")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the run folder")
    options = parser.parse_args(argv)

    case = CASES[options.case]
    try:
        figures, lines = run_case(case, options.netlist, options.net, options.limits, options.runs)
    except (BenchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not figures.crossed:
        print(f"warning: the strike on {options.net or case.net} never crossed VDD/2, so upset = 0 "
              "shows nothing", file=sys.stderr)
    return 0


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())
