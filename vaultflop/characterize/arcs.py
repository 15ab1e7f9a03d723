# ============================================================================
# arcs.py  Delay, slew, energy, capacitance and leakage runs of one cell
# ============================================================================

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .logic import sense, side_states, when
from .measure import MeasureError
from .ngspice import SimulationError

# ----------------------------------------------------------------------------
# Limits of a run
# ----------------------------------------------------------------------------
# A window starts at the input ramp and lasts the ramp plus the settle time
# below. A point whose output has not settled has its window doubled, at most
# SETTLE_DOUBLINGS times.

T_START          = 0.1e-9       # s, first edge after the operating point
SETTLE_BASE      = 1e-9         # s
SETTLE_PER_PF    = 20e-9        # s per pF of load for each unit of drive
SETTLE_DOUBLINGS = 3
STEPS_PER_RAMP   = 40
STEPS_PER_WINDOW = 1000
RAMP_SHARE       = (measure.SLEW_HIGH_PCT - measure.SLEW_LOW_PCT) / 100


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    cell:   str
    pin:    str
    output: str
    state:  tuple          # (name, value) pairs of the other inputs

    @property
    def label(self):
        side = f" when {when(dict(self.state))}" if self.state else ""
        return f"{self.cell} {self.pin} to {self.output}{side}"

    @property
    def folder(self):
        side = "_".join(f"{name}{value}" for name, value in self.state)
        return f"{self.pin}_{self.output}" + (f"_{side}" if side else "")


@dataclass
class Point:
    i:      int
    j:      int
    slew:   float          # ns, 20% to 80%
    load:   float          # pF
    window: float = 0.0    # s

    @property
    def ramp(self):
        return self.slew * 1e-9 / RAMP_SHARE

    @property
    def label(self):
        return f"point ({self.i}, {self.j}) at {self.slew:g} ns and {self.load:g} pF"


@dataclass
class ArcResult:
    arc:    Arc
    sense:  str
    tables: dict = field(default_factory=dict)     # name -> 5 by 5 array
    runs:   int = 0


def arcs_of(cell) -> list:
    arcs = []
    for output, function in cell.outputs.items():
        for pin in function.inputs:
            for state in side_states(function, pin, cell.inputs):
                arcs.append(Arc(cell.name, pin, output, tuple(sorted(state.items()))))
    return arcs


def first_window(cell, point) -> float:
    return point.ramp + SETTLE_BASE + SETTLE_PER_PF * point.load / cell.drive


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _title(cell, corner, what):
    return f"* vaultflop characterisation: {cell.name} {what} at {corner.name}\n"


def _instance(cell):
    return f"XDUT {' '.join(port.lower() for port in cell.ports)} {cell.name}\n"


# Each round writes its own files, so that a point missing from a retry can
# never be read from the round before.
def wave_name(round_, index):
    return f"r{round_}_point{index}.txt"


def arc_deck(cell, corner, arc, points, netlist, round_=0) -> str:
    pin = arc.pin.lower()
    lines = [_title(cell, corner, arc.label.removeprefix(cell.name + " ")), corner.header(),
             f".include {Path(netlist).resolve()}\n",
             f".param tstart={T_START:.6g} tramp=1n tedge=1n cload=1f\n",
             "VDD vdd 0 {vdd}\nVSS vss 0 0\n",
             f"VIN {pin} 0 PWL(0 0 {{tstart}} 0 {{tstart+tramp}} {{vdd}} "
             f"{{tstart+tedge}} {{vdd}} {{tstart+tedge+tramp}} 0)\n"]
    for name, value in arc.state:
        lines.append(f"V{name} {name.lower()} 0 {'{vdd}' if value else '0'}\n")
    lines.append(_instance(cell))
    lines.append(f"CL {arc.output.lower()} 0 {{cload}}\n")

    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n")
    for index, point in enumerate(points):
        stop = T_START + 2 * point.window
        step = min(point.ramp / STEPS_PER_RAMP, point.window / STEPS_PER_WINDOW)
        lines.append(f"alterparam tramp={point.ramp:.12g}\nalterparam tedge={point.window:.12g}\n"
                     f"alterparam cload={point.load * 1e-12:.12g}\nreset\n"
                     f"tran {step:.4g} {stop:.12g} 0 {step:.4g}\n"
                     f"wrdata {wave_name(round_, index)} v({pin}) v({arc.output.lower()}) i(vdd) i(vin)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def leakage_deck(cell, corner, states, netlist) -> str:
    lines = [_title(cell, corner, "leakage"), corner.header(),
             f".include {Path(netlist).resolve()}\n", "VDD vdd 0 {vdd}\nVSS vss 0 0\n"]
    for pin in cell.inputs:
        lines.append(f"V{pin} {pin.lower()} 0 0\n")
    lines.append(_instance(cell))
    # print rather than echo, which keeps only four digits
    lines.append(".control\nset num_threads=1\nset numdgt=9\n")
    for index, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alter V{pin} {corner.vdd * value:g}\n")
        lines.append(f"op\nlet leak{index} = -i(vdd) * {corner.vdd:g}\nprint leak{index}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# ----------------------------------------------------------------------------
# Measurements of one point
# ----------------------------------------------------------------------------

def measure_point(wave, vdd, pin, output, rises_first, window, load):
    """Figures of one run whose input rises at T_START and falls one window later."""
    time, v_in, v_out = wave["time"], wave[f"v({pin})"], wave[f"v({output})"]
    supply = -vdd * wave["i(vdd)"]
    drive = -wave["i(vin)"]
    edges = (("rise", T_START), ("fall", T_START + window))
    first, second = ("rise", "fall") if rises_first else ("fall", "rise")

    # settled before anything is measured, so that a short window is retried
    high_first = vdd if rises_first else 0.0
    for at, target in ((T_START + window, high_first), (T_START + 2 * window, vdd - high_first)):
        if not measure.settled(time, v_out, target, vdd, at):
            return None

    figures = {}
    for (in_dir, start), out_dir in zip(edges, (first, second)):
        stop = start + window
        figures[f"delay_{out_dir}"] = measure.delay(time, v_in, v_out, vdd, in_dir, out_dir, start)
        figures[f"slew_{out_dir}"] = measure.slew(time, v_out, vdd, out_dir, start)
        charge = load * 1e-12 * vdd ** 2 if out_dir == "rise" else 0.0
        figures[f"supply_{out_dir}"] = measure.integral(time, supply, start, stop) - charge
        figures[f"window_{out_dir}"] = window
        sign = 1 if in_dir == "rise" else -1
        figures[f"charge_{in_dir}"] = sign * measure.integral(time, drive, start, stop)
    return figures


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def run_arc(cell, corner, arc, netlist, folder) -> ArcResult:
    function = cell.outputs[arc.output]
    state = dict(arc.state)
    rises_first = bool(function({**state, arc.pin: 1}))
    result = ArcResult(arc, sense(function, arc.pin, [state]))

    pending = [Point(i, j, slew, load) for i, slew in enumerate(cell.slews)
               for j, load in enumerate(cell.loads)]
    for point in pending:
        point.window = first_window(cell, point)
    figures = {}

    for round_ in range(SETTLE_DOUBLINGS + 1):
        deck_name = f"{arc.folder}_r{round_}.sp"
        deck = Path(folder) / deck_name
        ngspice.run(folder, deck_name, arc_deck(cell, corner, arc, pending, netlist, round_))
        result.runs += len(pending)
        retry = []
        for index, point in enumerate(pending):
            columns = [f"v({arc.pin.lower()})", f"v({arc.output.lower()})", "i(vdd)", "i(vin)"]
            wave = ngspice.read_columns(Path(folder) / wave_name(round_, index), deck, columns)
            try:
                found = measure_point(wave, corner.vdd, arc.pin.lower(), arc.output.lower(),
                                      rises_first, point.window, point.load)
            except MeasureError as error:
                raise CharacterisationError(f"{arc.label} at {corner.name}, {point.label}: "
                                            f"{error} ({deck})") from None
            if found is None:
                point.window *= 2
                retry.append(point)
            else:
                figures[(point.i, point.j)] = found
        pending = retry
        if not pending:
            break
    if pending:
        raise CharacterisationError(
            f"{arc.label} at {corner.name}, {pending[0].label}: output not settled after "
            f"{SETTLE_DOUBLINGS} doublings of the window ({deck})")

    shape = (len(cell.slews), len(cell.loads))
    for name in next(iter(figures.values())):
        table = np.zeros(shape)
        for (i, j), found in figures.items():
            table[i, j] = found[name]
        result.tables[name] = table
    return result


def leakage_states(cell) -> list:
    return [dict(zip(cell.inputs, values))
            for values in itertools.product((0, 1), repeat=len(cell.inputs))]


def run_leakage(cell, corner, netlist, folder) -> list:
    states = leakage_states(cell)
    deck_name = "leakage.sp"
    log = ngspice.run(folder, deck_name, leakage_deck(cell, corner, states, netlist))
    values = ngspice.read_values(log, str(Path(folder) / deck_name), "leak", len(states))
    return list(zip(states, values))
