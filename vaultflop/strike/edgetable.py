# ============================================================================
# edgetable.py  Edge table of vf_dicedfs_1 at design time
# ============================================================================

import argparse
import csv
import io
import os
import shlex
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from vaultflop import children, entry
from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import diffusion, edge
from vaultflop.strike.engine import let_charge_fc
from vaultflop.strike.edge import CELL, EDGES, STATES, State, Strike
from vaultflop.strike.environment import BenchError
from vaultflop.strike.progress import Progress
from vaultflop.strike.recovery import rst_table

GENERATOR = "vaultflop.strike.edgetable"
ROOT      = Path(__file__).resolve().parents[2]

FIRST     = -1.6         # ns from the edge
LAST      = 0.4
STEP      = 0.2
HALVINGS  = 2            # 0.2 ns to 0.05 ns


def grid(first=FIRST, last=LAST, step=STEP) -> tuple:
    count = round((last - first) / step)
    return tuple(round(first + index * step, 6) for index in range(count + 1))


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
# A window end is open when nothing passed beyond it: at the end of the grid,
# or next to an offset where the net's level called for the other drain only.

@dataclass
class Window:
    first:      float    # earliest failing offset, ns
    last:       float    # latest failing offset, ns
    early:      float    # passing offset before first, None when open
    late:       float    # passing offset after last, None when open
    early_open: str = ""  # grid or drain
    late_open:  str = ""


def find_windows(offsets, fails: dict) -> list:
    """Runs of failing offsets, from fails (offset to True, False, or None where not struck)."""
    offsets = list(offsets)
    values = [fails.get(offset) for offset in offsets]
    windows = []
    index = 0
    while index < len(offsets):
        if values[index] is not True:
            index += 1
            continue
        start = index
        while index + 1 < len(offsets) and values[index + 1] is True:
            index += 1
        window = Window(offsets[start], offsets[index], None, None)
        if start == 0:
            window.early_open = "grid"
        elif values[start - 1] is None:
            window.early_open = "drain"
        else:
            window.early = offsets[start - 1]
        if index == len(offsets) - 1:
            window.late_open = "grid"
        elif values[index + 1] is None:
            window.late_open = "drain"
        else:
            window.late = offsets[index + 1]
        windows.append(window)
        index += 1
    return windows


def _middle(first: float, second: float) -> float:
    return round((first + second) / 2, 6)


def refine(windows: dict, evaluate, halvings=HALVINGS) -> int:
    """Halve the gap between each closed end and its passing neighbour, and give the strikes asked for."""
    # evaluate takes a list of (key, offset) and maps each to True where the
    # strike fails. One call serves a whole halving, so that a caller can share
    # transients between windows.
    asked = 0
    for _ in range(halvings):
        asks = []
        for key, rows in windows.items():
            for window in rows:
                if window.early is not None:
                    asks.append((key, _middle(window.early, window.first)))
                if window.late is not None:
                    asks.append((key, _middle(window.last, window.late)))
        if not asks:
            break
        answers = evaluate(asks)
        asked += len(asks)
        for key, rows in windows.items():
            for window in rows:
                if window.early is not None:
                    middle = _middle(window.early, window.first)
                    if _answer(answers, key, middle):
                        window.first = middle
                    else:
                        window.early = middle
                if window.late is not None:
                    middle = _middle(window.last, window.late)
                    if _answer(answers, key, middle):
                        window.last = middle
                    else:
                        window.late = middle
    return asked


def _answer(answers: dict, key, offset: float) -> bool:
    if (key, offset) not in answers:
        raise BenchError(f"no refinement result for {key} at {offset:+g} ns")
    return bool(answers[key, offset])


# ----------------------------------------------------------------------------
# Scan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Key:
    condition: str       # label
    edge:      str
    state:     State
    strike:    Strike


class Scan:
    def __init__(self, netlist, conditions, states, edges, nets, runs: Path, pool):
        self.netlist = netlist
        self.conditions = {condition.label: condition for condition in conditions}
        self.states = tuple(states)
        self.edges = tuple(edges)
        self.nets = tuple(nets)
        self.runs = Path(runs)
        self.pool = pool
        self.levels = {}
        self.results = {}    # (key, offset) to Result
        self.transients = 0
        self.retried = 0
        self.copies = 0
        self.strikes = 0
        self.left = []       # (condition label, strike) on a drain type that the net does not have
        self.progress = Progress("edge table", "transients")

    def _gather(self, jobs: list, phase: str) -> list:
        """Results of the jobs, each counted at its condition as it ends."""
        labels = [job[2].label for job in jobs]
        for label in self.conditions:
            self.progress.expect(label, labels.count(label), phase)
        counted = [(self.progress.counted, label, 1, *job) for label, job in zip(labels, jobs)]
        return edge.gather(self.pool, counted)

    def _folder(self, condition, edge_name, state) -> Path:
        return self.runs / condition.folder / f"{edge_name}_{state.name}"

    def run_levels(self, offsets) -> None:
        jobs = [(edge.run_levels, self.netlist, condition, state, edge_name, self.nets,
                 self._folder(condition, edge_name, state) / "levels", min(offsets), max(offsets))
                for condition in self.conditions.values() for edge_name in self.edges for state in self.states]
        for job, levels in zip(jobs, self._gather(jobs, "levels")):
            _, _, condition, state, edge_name, *_ = job
            self.levels[condition.label, edge_name, state] = levels
            self.retried += levels.retried
        self.transients += len(jobs)
        self.copies += len(jobs)

    def run(self, groups: dict, phase: str) -> None:
        """Strikes grouped by (condition, edge, state, offset), each group in transients of its own."""
        jobs, keys = [], []
        for (label, edge_name, state, offset), strikes in groups.items():
            condition = self.conditions[label]
            for number, batch in enumerate(edge.batches(list(strikes))):
                folder = self._folder(condition, edge_name, state) / f"{offset:+.3f}ns_{number}"
                jobs.append((edge.run_strikes, self.netlist, condition, state, edge_name, offset, batch, folder))
                keys.append([(Key(label, edge_name, state, strike), offset) for strike in batch])

        # longest runs first, so that the last ones to finish are short
        def length(job):
            _, _, condition, _, _, offset, batch, _ = job
            return edge.timing(offset, condition.settle_ns).stop * (len(batch) + 1)
        order = sorted(range(len(jobs)), key=lambda index: -length(jobs[index]))
        jobs, keys = [jobs[index] for index in order], [keys[index] for index in order]
        for batch_keys, results in zip(keys, self._gather(jobs, phase)):
            self.retried += results[0].retried
            for point, result in zip(batch_keys, results):
                if point in self.results:
                    raise BenchError(f"{point[0]} at {point[1]:+g} ns was struck twice")
                self.results[point] = result
        self.transients += len(jobs)
        self.copies += sum(len(job[6]) + 1 for job in jobs)
        self.strikes += sum(len(job[6]) for job in jobs)

    def run_grid(self, offsets) -> dict:
        """Windows of every key that was struck at some offset of the grid."""
        groups = {}
        for (label, edge_name, state), levels in self.levels.items():
            for offset in offsets:
                kept, left = levels.strikes(self.nets, offset, self.netlist.types)
                groups[label, edge_name, state, offset] = kept
                self.left += [(label, strike) for strike in left]
        self.run(groups, "grid")

        fails = {}
        for (key, offset), result in self.results.items():
            fails.setdefault(key, {})[offset] = result.verdict != "pass"
        return {key: found for key, points in fails.items() if (found := find_windows(offsets, points))}

    def evaluate(self, asks: list) -> dict:
        groups = {}
        for key, offset in asks:
            group = groups.setdefault((key.condition, key.edge, key.state, offset), [])
            if key.strike not in group:
                group.append(key.strike)
        self.run(groups, "refinement")
        return {(key, offset): self.results[key, offset].verdict != "pass" for key, offset in asks}

    def failing(self, key, window) -> list:
        return [result for (other, offset), result in self.results.items()
                if other == key and window.first - 1e-9 <= offset <= window.last + 1e-9 and result.verdict != "pass"]


def scan(netlist, conditions, states, edges, nets, runs, jobs) -> tuple:
    offsets = grid()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        table = Scan(netlist, conditions, states, edges, nets, runs, pool)
        table.run_levels(offsets)
        windows = table.run_grid(offsets)
        refine(windows, table.evaluate)
    return table, windows


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

NODE_ORDER = ("q", *edge.STORAGE)


def _paragraph(text: str) -> str:
    return textwrap.fill(text, width=78) + "\n\n"


def _nodes(names) -> str:
    return ", ".join("Q" if name == "q" else name for name in NODE_ORDER if name in names)


def _end(offset: float, why: str) -> str:
    return f"{offset:+.2f}" + (f", {'open' if why == 'grid' else 'drain'}" if why else "")


@dataclass(frozen=True)
class Row:
    key:    Key
    window: Window
    wrong:  tuple        # nodes left wrong at some failing offset
    verdict: str         # wrong or unsettled


def window_rows(table: Scan, windows: dict) -> list:
    rows = []
    for key, found in windows.items():
        for window in found:
            results = table.failing(key, window)
            wrong = {node for result in results for node in result.wrong}
            rows.append(Row(key, window, tuple(name for name in NODE_ORDER if name in wrong),
                            "wrong" if wrong else "unsettled"))
    nets = {net: index for index, net in enumerate(table.netlist.nets)}
    labels = {label: index for index, label in enumerate(table.conditions)}
    states = {state: index for index, state in enumerate(STATES)}
    rows.sort(key=lambda row: (nets[row.key.strike.net], row.key.strike.drain, EDGES.index(row.key.edge),
                               states[row.key.state], labels[row.key.condition], row.window.first))
    return rows


def summary(table: Scan) -> list:
    rows = []
    for label, condition in table.conditions.items():
        results = [result for (key, _), result in table.results.items() if key.condition == label]
        crossed = sum(1 for result in results if result.crossed)
        rows.append([label, condition.corner.name, len(results), crossed, len(results) - crossed,
                     sum(1 for result in results if result.verdict == "wrong"),
                     sum(1 for result in results if result.verdict == "unsettled"),
                     sum(1 for other, _ in table.left if other == label)])
    return rows


def left_rows(table: Scan) -> list:
    """Net, drain and count of the grid strikes left out on a drain type that the net does not have."""
    left = [strike for _, strike in table.left]
    return [[net, drain, count] for net, drain, count in diffusion.counts(left, table.netlist.nets)]


def _model(conditions) -> str:
    params = {condition.model for condition in conditions}
    if len(params) != 1:
        raise BenchError("the strike model differs between the conditions of one table")
    values = dict(params.pop())
    qmax = values["strike_qmax_factor"] * let_charge_fc(values)
    return (f"LET {values['strike_let']:g}, a collection depth of {values['strike_depth_um']:g} um, "
            f"tr = {values['strike_tr_ps']:g} ps and tf = {values['strike_tf_ps']:g} ps, at the scan maximum of "
            f"{values['strike_qmax_factor']:g} times the LET charge ({qmax:.1f} fC)")


def shown(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def document(table: Scan, windows: dict, command: str, out: Path, every_net: bool) -> str:
    netlist = table.netlist
    conditions = list(table.conditions.values())
    offsets = grid()
    settles = sorted({condition.settle_ns for condition in conditions})
    settle = " or ".join(f"{value:g}" for value in settles)
    rule = ".. " + "=" * 76 + "\n"
    nets = (f"all {len(table.nets)} internal nets of {CELL}" if every_net
            else f"{', '.join(table.nets)} ({len(table.nets)} of the {len(netlist.nets)} internal nets of {CELL})")
    out_text = [f".. Generated by {GENERATOR}; edit the generator, not this file\n",
                rule, f".. {out.name}  Edge table of {CELL}\n", rule, "\n",
                f":Netlist: ``{shown(netlist.path)}``\n",
                f":Netlist sha256: ``{netlist.sha256}``\n",
                f":Command: ``{command}``\n",
                f":Conditions: {', '.join(table.conditions)}\n",
                f":Edges: {', '.join(table.edges)}\n",
                f":States: {', '.join(state.label for state in table.states)}\n",
                f":Nets: {nets}\n",
                f":Transients: {table.transients}, of which {table.retried} ran again with a "
                f"{edge.RETRY_STEP * 1e12:g} ps step\n",
                f":Copies: {table.copies}, of which {table.strikes} struck\n\n"]

    out_text.append(_paragraph(
        f"Each net named above is struck at times from {offsets[0]:+.1f} ns to {offsets[-1]:+.1f} ns of a "
        f"clock edge, in steps of {STEP:g} ns, in each state and at each condition named above, with SET_B "
        f"high and D held. Each run starts from the stored state, set by initial conditions on the eight "
        f"storage nodes. Before a rising edge the master holds D and the slave holds Q, and the edge must "
        f"leave master, slave and Q at D. Before a falling edge both latches hold Q, and the edge must leave "
        f"the slave and Q at Q and the master at D. CLK ramps between the rails in {edge.RAMP:g} ns centred "
        f"on the edge. The offset is the strike time less the edge time, so a negative offset strikes "
        f"before the edge, and the earlier of the two comes {edge.LEAD:g} ns after the start of the run."))
    out_text.append(_paragraph(
        f"A strike is the double-exponential current of benches/strike.inc with {_model(conditions)}, from "
        f"the net to VSS for an N+ drain and from VDD to the net for a P+ drain, clamped once the struck "
        f"junction is forward biased. A net is struck with each drain that moves it away from its level at "
        f"the strike time in an unstruck run, N+ when it is within {edge.BAND * 100:g} % of VDD of VDD, P+ "
        f"when it is within {edge.BAND * 100:g} % of VDD of 0, and both in between, and only with a drain "
        f"type that it has in the netlist: N+ where the source or drain of an NMOS touches it, P+ where a "
        f"PMOS does. A strike that its level calls for on a drain type that the net does not have cannot "
        f"happen in the cell, and it is left out and counted by net below. Up to {edge.COPIES} "
        f"strikes of one time share a transient with an unstruck copy, which must hold its state up to the "
        f"edge and end in the state that the edge leaves."))
    out_text.append(_paragraph(
        f"The cell is judged {settle} ns (strike_settle_ns) after the edge. A strike passes when Q and the "
        f"eight storage nodes are within {edge.BAND * 100:g} % of VDD of the rail that the edge should leave. "
        f"It leaves them wrong when any of them is on the wrong side of VDD/2, and unsettled otherwise. "
        f"Consecutive offsets of the grid that do not pass form a window. Each end of a window is refined "
        f"by {HALVINGS} halvings between its failing offset and the passing offset next to it, so that the "
        f"window ends within {STEP / 2 ** HALVINGS:g} ns of a passing strike. An end marked open lies at "
        f"the first or last offset of the grid, and nothing was struck beyond it. An end marked drain lies "
        f"next to an offset where the net's level called for the other drain only. A window narrower than "
        f"{STEP:g} ns that falls between two offsets of the grid is not found."))

    out_text.append(_paragraph("The strike conditions are listed below."))
    out_text.append(rst_table(["Condition", "Corner", "VDD (V)", "Temp (C)"],
                              [[condition.label, condition.corner.name, f"{condition.vdd:.2f}",
                                f"{condition.corner.temp:g}"] for condition in conditions]))
    out_text.append("\n")

    out_text.append(_paragraph(
        "The table below gives, for each condition, the strikes of the grid and of the refinement "
        "together, the strikes whose net crossed VDD/2 away from its level at the strike time, the "
        "strikes counted apart because their net never crossed, and the strikes that left Q or a storage "
        "node wrong or unsettled. A strike counted apart is not a pass, and the wrong and unsettled "
        "columns count strikes of both kinds. Left out counts the strikes of the grid on a drain type that "
        "the net does not have, which were not run."))
    out_text.append(rst_table(["Condition", "Corner", "Strikes", "Crossed", "Not crossed", "Wrong", "Unsettled",
                               "Left out"], summary(table)))
    out_text.append("\n")

    left = left_rows(table)
    if left:
        out_text.append(_paragraph(
            "The strikes left out are counted below by net and drain type, over every condition, state, "
            "edge and offset of the grid."))
        out_text.append(rst_table(["Net", "Drain", "Left out"], left))
        out_text.append("\n")
    else:
        out_text.append(_paragraph("No strike of the grid was left out."))

    rows = window_rows(table, windows)
    if rows:
        out_text.append(_paragraph(
            "Every window is listed below, with its ends in ns from the edge and the nodes that a strike "
            "inside it left on the wrong side of VDD/2."))
        out_text.append(rst_table(
            ["Net", "Drain", "Edge", "Q", "D", "Condition", "From (ns)", "To (ns)", "Left wrong"],
            [[row.key.strike.net, row.key.strike.drain, row.key.edge, row.key.state.q, row.key.state.d,
              row.key.condition, _end(row.window.first, row.window.early_open),
              _end(row.window.last, row.window.late_open), _nodes(row.wrong) or "none, unsettled"]
             for row in rows]))
        out_text.append("\n")
    if not any(row.verdict == "wrong" for row in rows):
        out_text.append(_paragraph("No strike left Q or a storage node wrong."))
    return "".join(out_text).rstrip("\n") + "\n"


def windows_csv(table: Scan, windows: dict) -> str:
    buffer = io.StringIO()
    buffer.write(f"# Generated by {GENERATOR} from the netlist with sha256 {table.netlist.sha256}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["net", "drain", "edge", "q", "d", "corner", "temp_c", "from_ns", "to_ns",
                     "from_open", "to_open", "wrong"])
    for row in window_rows(table, windows):
        condition = table.conditions[row.key.condition]
        writer.writerow([row.key.strike.net, row.key.strike.drain, row.key.edge, row.key.state.q,
                         row.key.state.d, condition.corner.name, f"{condition.corner.temp:g}",
                         f"{row.window.first:.3f}", f"{row.window.last:.3f}", row.window.early_open,
                         row.window.late_open, " ".join(row.wrong)])
    return buffer.getvalue()


def strikes_csv(table: Scan) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["condition", "edge", "q", "d", "offset_ns", "net", "drain", "start_v", "lowest_v",
                     "highest_v", "crossed", "result", "wrong", "loose"])
    for (key, offset), result in sorted(table.results.items(), key=lambda item: (
            item[0][0].condition, item[0][0].edge, item[0][0].state.name, item[0][1],
            item[0][0].strike.net, item[0][0].strike.drain)):
        writer.writerow([key.condition, key.edge, key.state.q, key.state.d, f"{offset:+.3f}", key.strike.net,
                         key.strike.drain, f"{result.start:.4f}", f"{result.lowest:.4f}", f"{result.highest:.4f}",
                         "yes" if result.crossed else "no", result.verdict, " ".join(result.wrong),
                         " ".join(result.loose)])
    return buffer.getvalue()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _condition(text: str) -> tuple:
    name, _, temp = text.rpartition(":")
    try:
        return name, float(temp)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER:TEMP") from None


def _state(text: str) -> State:
    found = [state for state in STATES if state.name == text.lower()]
    if not found:
        raise argparse.ArgumentTypeError(f"{text!r} is not one of {', '.join(state.name for state in STATES)}")
    return found[0]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = entry.Parser(prog=f"python -m {GENERATOR}",
                          description=f"Edge table of {CELL}: strikes timed around the clock edges.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / f"{CELL}.spice",
                        help="schematic netlist of the cell")
    parser.add_argument("--out", type=Path, required=True, help="reStructuredText fragment to write")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "vaultflop.limits.toml",
                        help="locked limits file with the corners")
    parser.add_argument("--runs", type=Path, help="folder for run folders, build/edge/NAME by default")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice workers at once")
    parser.add_argument("--conditions", nargs="+", type=_condition, metavar="CORNER:TEMP",
                        default=list(edge.CONDITIONS))
    parser.add_argument("--states", nargs="+", type=_state, metavar="qQdD", default=list(STATES))
    parser.add_argument("--edges", nargs="+", choices=EDGES, default=list(EDGES))
    parser.add_argument("--nets", nargs="+", metavar="NET", help="nets to strike, every internal net by default")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    runs = options.runs or ROOT / "build" / "edge" / options.out.stem

    started = time.monotonic()
    try:
        netlist = edge.read_netlist(options.netlist)
        nets = netlist.nets if options.nets is None else edge.check_nets(netlist, options.nets)
        conditions = edge.read_conditions(options.limits, options.conditions)
        for path in (options.out, options.out.with_suffix(".csv")):
            entry.writable_file(path, "--out")
        entry.writable_folder(runs, "--runs")
        entry.kit()
        states = list(dict.fromkeys(options.states))
        edges = list(dict.fromkeys(options.edges))
        table, windows = scan(netlist, conditions, states, edges, nets, runs, options.jobs)
        command = shlex.join(["python", "-m", GENERATOR, *argv])
        text = document(table, windows, command, options.out, nets == netlist.nets)
    except (BenchError, SimulationError, entry.EntryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started

    options.out.write_text(text, encoding="utf-8")
    options.out.with_suffix(".csv").write_text(windows_csv(table, windows), encoding="utf-8")
    (runs / "strikes.csv").write_text(strikes_csv(table), encoding="utf-8")

    rows = window_rows(table, windows)
    print(f"{table.transients} transients, {table.copies} copies ({table.strikes} struck), "
          f"{elapsed:.0f} s with {options.jobs} workers")
    print(f"{len(table.left)} strikes left out on a drain type that the net does not have: "
          f"{diffusion.summary([strike for _, strike in table.left], netlist.nets)}")
    for row in rows:
        print(f"window: {row.key.strike.net} {row.key.strike.drain} {row.key.edge} {row.key.state.label} "
              f"{row.key.condition}: {_end(row.window.first, row.window.early_open)} to "
              f"{_end(row.window.last, row.window.late_open)} ns, {_nodes(row.wrong) or 'unsettled'}")
    print(f"wrote {options.out} and {options.out.with_suffix('.csv')}")
    return 0


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())
