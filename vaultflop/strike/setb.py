# ============================================================================
# setb.py  Strikes on the SET_B tree of vf_dicedfs_1
# ============================================================================

"""
The path of the vf_csr16 set tree from the root filter to one flip-flop is
built from the extracted vf_inv_1 and vf_buf_4 and the vf_dicedfs_1 netlist
that sign-off hands over. An ideal source at 0 V stands for the output of
vf_setflt_1, which is not built yet, so the output drain of the root filter
is not struck here. The lumped pins on each leaf are a capacitor equal to the
SET_B pin capacitance that the bench measures at the same condition.

A strike upsets the cell when Q or any of the eight storage nodes ends the
run on the wrong side of VDD/2.
"""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import diffusion, engine
from vaultflop.strike.dicedfs_strike import element_nets, read_subckt
from vaultflop.strike.engine import strike_source
from vaultflop.strike.environment import BenchError, Condition, Signoff, read_condition
from vaultflop.strike.states import stored_levels as logic_levels

ROOT      = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
GENERATOR = "vaultflop.strike setb"
CELL      = "vf_dicedfs_1"

# ----------------------------------------------------------------------------
# Set tree of vf_csr16
# ----------------------------------------------------------------------------

BUFFERS      = 2          # vf_buf_4 inputs on the vf_inv_1 output
PINS         = 8          # SET_B pins on each vf_buf_4 output
ROOT_WIRE_FF = 20         # wire on the vf_inv_1 output
LEAF_WIRE_FF = 40         # wire on each vf_buf_4 output

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

T_STRIKE      = 0.2e-9    # strike or SET_B edge after the stored state is released
EDGE          = 50e-12    # full-swing edge of an applied SET_B pulse
STEP          = 1e-12
MAX_STEP      = 10e-12
FINE_STEP     = 2e-12     # forced steps while the strike current is fast
FINE_SPAN     = 100e-12
PIN_HOLD      = 0.5e-9    # SET_B low while its pin charge is measured
PIN_SETTLE    = 1.0e-9
REJECTION_MAX = 8e-9      # applied pulse that must set the cell
BISECTIONS    = 8

# The off stacks of the set filter leave nodes held by leakage alone. The
# operating point gets more iterations and a start on the set lines (see
# _initial), because otherwise it needs gmin stepping, which fails at ss 27 C
# and which the runner counts as a failure. With a card for each device, 300
# iterations were too few for one copy of the path at ss 27 C.
OP_ITERATIONS = 1000

OPTIONS = engine.Options(step=STEP, max_step=MAX_STEP, klu=False, itl1=OP_ITERATIONS, dot_itl1=True)

PORTS = {
    CELL:       ("Q", "D", "CLK", "SET_B", "VDD", "VSS"),
    "vf_inv_1": ("Y", "A", "VDD", "VSS"),
    "vf_buf_4": ("X", "A", "VDD", "VSS"),
}
NETS = {
    CELL:       ("mx1", "mx2", "mx3", "mx4", "sx1", "sx2", "sx3", "sx4", "s1", "s2", "f1", "late"),
    "vf_inv_1": (),
    "vf_buf_4": ("n1",),
}
STORAGE = ("mx1", "mx2", "mx3", "mx4", "sx1", "sx2", "sx3", "sx4")


@dataclass(frozen=True)
class Drain:
    name:  str
    node:  str            # net of copy 0, {k} stands for the copy
    kind:  str            # N+ or P+
    cell:  str            # cell whose net is struck
    net:   str            # that net inside the cell


# Drains on the path that can pull SET_B low while the filter output is low.
# Each is struck only where its net has a diffusion of its type in the
# netlist of its cell.
DRAINS = (
    Drain("vf_inv_1 Y, N+", "root{k}", "N+", "vf_inv_1", "Y"),
    Drain("vf_buf_4 n1, P+", "xbuf{k}_0.n1", "P+", "vf_buf_4", "n1"),
    Drain("vf_buf_4 X, N+", "leaf{k}", "N+", "vf_buf_4", "X"),
)


def struck(types: dict, drains=DRAINS) -> tuple:
    """Drains whose net has a diffusion of their type in their cell, and those left out."""
    kept, left = [], []
    for drain in drains:
        if drain.cell not in types:
            raise BenchError(f"no drain map of {drain.cell} for the strike on {drain.name}")
        (kept if diffusion.has(types[drain.cell], drain.net, drain.kind) else left).append(drain)
    if not kept:
        raise BenchError("no drain of the path has a diffusion of its type")
    return tuple(kept), tuple(left)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subckt_ports(path: Path, cell: str) -> list:
    """Port order of one subckt, with the nets that the bench reaches checked."""
    ports, elements = read_subckt(path, cell)
    ports = [port for port in ports if "=" not in port]
    if sorted(port.upper() for port in ports) != sorted(PORTS[cell]):
        raise BenchError(f"{path}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS[cell])}")

    nets = element_nets(path, elements)
    absent = [name for name in NETS[cell] if name not in nets]
    if absent:
        raise BenchError(f"{path}: {cell} has no net {', '.join(absent)}")
    return [port.upper() for port in ports]


def instance(name, cell, ports, connections) -> str:
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


@dataclass(frozen=True)
class Netlists:
    flop:     Path
    inverter: Path
    buffer:   Path
    ports:    dict
    drains:   tuple       # struck, one copy of the path each
    left:     tuple       # left out, their net has no diffusion of their type

    @classmethod
    def find(cls, signoff: Signoff, extracted: Path):
        inverter = Path(extracted) / "vf_inv_1.spice"
        buffer = Path(extracted) / "vf_buf_4.spice"
        for path in (inverter, buffer):
            if not path.is_file():
                raise BenchError(f"no extracted netlist {path}")
        if not engine.STRIKE.is_file():
            raise BenchError(f"no strike model {engine.STRIKE}")
        ports = {CELL: subckt_ports(signoff.netlist, CELL),
                 "vf_inv_1": subckt_ports(inverter, "vf_inv_1"),
                 "vf_buf_4": subckt_ports(buffer, "vf_buf_4")}
        types = {"vf_inv_1": diffusion.drain_types(inverter, "vf_inv_1"),
                 "vf_buf_4": diffusion.drain_types(buffer, "vf_buf_4")}
        drains, left = struck(types)
        return cls(signoff.netlist, inverter.resolve(), buffer.resolve(), ports, drains, left)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def stored_levels(vdd, clock) -> dict:
    """Storage nodes and Q with Q = 0 and D = 1."""
    return {node: vdd * level for node, level in logic_levels(0, clock).items()}


def _opening(condition: Condition, paths: tuple, title: str, use: engine.Engine, strike_at=None) -> list:
    lines = engine.opening(title, condition, paths, use, strike_at, OPTIONS)
    return lines + ["Vvdd vdd 0 {vdd}", "Vvss vss 0 0", "Vd d vss {vdd}"]


def _flop(netlists, name, q, clock, setb) -> str:
    connections = {"Q": q, "D": "d", "CLK": clock, "SET_B": setb, "VDD": "vdd", "VSS": "vss"}
    return instance(name, CELL, netlists.ports[CELL], connections)


def _initial(condition: Condition, flop, clock) -> list:
    levels = stored_levels(condition.vdd, clock)
    lines = [f".ic v({flop}.{node})={levels[node]:g}" for node in STORAGE]

    # set lines at rest
    rest = {"s1": 0.0, "s2": 0.0, "f1": 0.0, "late": condition.vdd}
    lines.append(".nodeset " + " ".join(f"v({flop}.{node})={level:g}" for node, level in rest.items()))
    return lines


def _deck(lines: list, stop: float, files: list, paths: tuple, use: engine.Engine) -> engine.Deck:
    text = "\n".join(lines + engine.closing(stop, files, use, OPTIONS))
    return engine.Deck(text, files, paths, use)


def _path(condition: Condition, netlists, k: int, clock, pin_farad) -> list:
    """Copy k of the tree path from the root filter's output to one flip-flop."""
    inverter, buffer = netlists.ports["vf_inv_1"], netlists.ports["vf_buf_4"]
    leaf_load = LEAF_WIRE_FF * 1e-15 + (PINS - 1) * pin_farad
    other_load = LEAF_WIRE_FF * 1e-15 + PINS * pin_farad
    lines = [f"Vflt{k} flt{k} vss 0",
             instance(f"xinv{k}", "vf_inv_1", inverter, {"Y": f"root{k}", "A": f"flt{k}", "VDD": "vdd", "VSS": "vss"}),
             f"Croot{k} root{k} vss {ROOT_WIRE_FF}f",
             instance(f"xbuf{k}_0", "vf_buf_4", buffer, {"X": f"leaf{k}", "A": f"root{k}", "VDD": "vdd", "VSS": "vss"}),
             f"Cleaf{k} leaf{k} vss {leaf_load:.6g}"]
    for index in range(1, BUFFERS):
        lines.append(instance(f"xbuf{k}_{index}", "vf_buf_4", buffer,
                              {"X": f"other{k}_{index}", "A": f"root{k}", "VDD": "vdd", "VSS": "vss"}))
        lines.append(f"Cother{k}_{index} other{k}_{index} vss {other_load:.6g}")
    lines.append(_flop(netlists, f"xff{k}", f"q{k}", "clk", f"leaf{k}"))
    lines += _initial(condition, f"xff{k}", clock)
    lines.append(f".nodeset v(root{k})={condition.vdd:g} v(xbuf{k}_0.n1)=0 v(leaf{k})={condition.vdd:g}")
    return lines


COPY_NAMES = re.compile(r"^(root|leaf|q)0$|^other0(_\d+)$|^(xff|xinv)0(\..+)$|^xbuf0(_\d+\..+)$")


def _point_of(point: dict, k: int) -> dict:
    """Node voltages of copy 0 renamed for copy k, without the shared nets."""
    found = {}
    for node, value in point.items():
        match = COPY_NAMES.match(node)
        if match:
            word, other, instance_, inner, buffer = match.groups()
            name = (f"{word}{k}" if word else f"other{k}{other}" if other else
                    f"{instance_}{k}{inner}" if instance_ else f"xbuf{k}{buffer}")
            found[name] = value
    return found


def point_deck(condition: Condition, netlists, clock, pin_farad, use: engine.Engine = None) -> engine.Deck:
    """Operating point of one unstruck copy of the path, which every copy of the strike deck shares."""
    use = use or engine.default()
    paths = (netlists.flop, netlists.inverter, netlists.buffer)
    lines = _opening(condition, paths, f"setb_strike: {CELL} operating point with CLK = {clock}, {condition.title}",
                     use)
    lines.append(f"Vclk clk vss {'{vdd}' if clock else 0}")
    lines += _path(condition, netlists, 0, clock, pin_farad)

    # An operating point ignores .ic, so the stored state is a nodeset too.
    lines += engine.nodesets({f"xff0.{node}": level for node, level in stored_levels(condition.vdd, clock).items()
                              if node != "q"})
    text = "\n".join(lines + engine.point_closing(use, OPTIONS))
    return engine.Deck(text, [], paths, use)


def strike_deck(condition: Condition, netlists, clock, pin_farad, use: engine.Engine = None,
                point: dict = None) -> engine.Deck:
    """One copy of the path for each drain, all struck at the same time. A point from point_deck
    starts every copy's operating point from that of one unstruck copy."""
    use = use or engine.default()
    paths = (netlists.flop, netlists.inverter, netlists.buffer)
    lines = _opening(condition, paths, f"setb_strike: {CELL} with CLK = {clock}, {condition.title}", use, T_STRIKE)
    lines.append(f"Vclk clk vss {'{vdd}' if clock else 0}")
    stop = T_STRIKE + condition.settle_ns * 1e-9
    vectors = []

    # Breakpoints every FINE_STEP over the fast part of the strike hold the
    # clamp to small steps, while the rest of the run takes MAX_STEP.
    lines += engine.breakpoints(T_STRIKE + mark for mark in engine.even_marks(FINE_STEP, FINE_SPAN))

    for k, drain in enumerate(netlists.drains):
        lines.append(f"* copy {k}: {drain.name}")
        lines += _path(condition, netlists, k, clock, pin_farad)
        if point:
            lines += engine.nodesets(_point_of(point, k))

        node = drain.node.format(k=k)
        lines.append(strike_source(f"Bstrike{k}", node, drain.kind, f"{T_STRIKE:g}", "strike_qmax"))
        vectors += [f"v(leaf{k})", f"v({node})", f"v(q{k})", *(f"v(xff{k}.{n})" for n in STORAGE)]

    return _deck(lines, stop, [("strike.txt", vectors)], paths, use)


def pulse_points(vdd, start, width, edge=EDGE) -> list:
    """SET_B falling through VDD/2 at start and rising through it at start + width."""
    if width >= edge:
        shape = [(start - edge / 2, vdd), (start + edge / 2, 0.0),
                 (start + width - edge / 2, 0.0), (start + width + edge / 2, vdd)]
    else:
        bottom = vdd / 2 - vdd * width / (2 * edge)
        shape = [(start - edge / 2, vdd), (start + width / 2, bottom), (start + width + edge / 2, vdd)]
    return [(0.0, vdd), *shape]


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pulse_deck(condition: Condition, netlists, width, wave, use: engine.Engine = None) -> engine.Deck:
    """SET_B pulse of the given width straight at the pin, CLK low."""
    use = use or engine.default()
    lines = _opening(condition, (netlists.flop,), f"setb_strike: {CELL} SET_B pulse of {width * 1e9:.4f} ns, "
                                                  f"{condition.title}", use)
    lines.append("Vclk clk vss 0")
    lines.append(f"Vsetb setb vss {_pwl(pulse_points(condition.vdd, T_STRIKE, width))}")
    lines.append(_flop(netlists, "xff0", "q0", "clk", "setb"))
    lines += _initial(condition, "xff0", 0)
    vectors = ["v(setb)", "v(xff0.s2)", "v(q0)", *(f"v(xff0.{n})" for n in STORAGE)]
    stop = T_STRIKE + width + EDGE + condition.settle_ns * 1e-9
    return _deck(lines, stop, [(wave, vectors)], (netlists.flop,), use)


def pin_deck(condition: Condition, netlists, use: engine.Engine = None) -> engine.Deck:
    use = use or engine.default()
    lines = _opening(condition, (netlists.flop,), f"setb_strike: {CELL} SET_B pin charge, {condition.title}", use)
    lines.append("Vclk clk vss 0")
    lines.append(f"Vsetb setb vss {_pwl(pulse_points(condition.vdd, T_STRIKE, PIN_HOLD))}")
    lines.append(_flop(netlists, "xff0", "q0", "clk", "setb"))
    lines += _initial(condition, "xff0", 0)
    stop = T_STRIKE + PIN_HOLD + EDGE / 2 + PIN_SETTLE
    return _deck(lines, stop, [("pin.txt", ["v(setb)", "i(vsetb)"])], (netlists.flop,), use)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def low_width(time, values, level) -> float:
    """Widest interval below level, 0 if there is none.

    A waveform that starts or ends below the level has no width that can be
    trusted, so it fails rather than report the window.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise BenchError("waveform has no samples or unequal columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise BenchError("waveform holds a non-finite value or a time that does not rise")
    below = values < level
    if below[0]:
        raise BenchError(f"waveform starts below {level:.4g} V")
    if below[-1]:
        raise BenchError(f"waveform is still below {level:.4g} V at the end of the run")

    def crossing(index):
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    falls = np.nonzero(~below[:-1] & below[1:])[0]
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    widths = [crossing(rise) - crossing(fall) for fall, rise in zip(falls, rises)]
    return float(max(widths, default=0.0))


def rising_crossing(time, values, level, after) -> float:
    time, values = np.asarray(time, float), np.asarray(values, float)
    for index in np.nonzero((time[1:] > after) & (values[:-1] < level) & (values[1:] >= level))[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise BenchError(f"no rise through {level:.4g} V after {after * 1e9:.4g} ns")


def falling_crossing(time, values, level, after=0.0) -> float:
    return rising_crossing(time, -np.asarray(values, float), -level, after)


def wrong_nodes(final: dict, vdd, clock) -> list:
    """Nodes on the wrong side of VDD/2 against the stored state."""
    levels = stored_levels(vdd, clock)
    return [node for node in ("q", *STORAGE) if (final[node] > vdd / 2) != (levels[node] > vdd / 2)]


def bisect(sets, low, high, steps) -> float:
    """Longest value that does not set, to (high - low) / 2**steps."""
    if not sets(high):
        raise BenchError(f"a SET_B pulse of {high * 1e9:.4g} ns does not set the cell")
    if sets(low):
        raise BenchError(f"a SET_B pulse of {low * 1e9:.4g} ns already sets the cell")
    for _ in range(steps):
        middle = (low + high) / 2
        if sets(middle):
            high = middle
        else:
            low = middle
    return low


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class StrikeResult:
    drain:   Drain
    clock:   int
    glitch:  float
    upset:   list
    lowest:  float
    highest: float


def pin_capacitance(condition: Condition, netlists, folder: Path, use: engine.Engine = None) -> float:
    """Charge into the SET_B pin over its swing, averaged over both edges."""
    folder = Path(folder) / "pin"
    wave = engine.simulate(folder, "pin", pin_deck(condition, netlists, use))
    current = -wave["i(vsetb)"]
    rise_start = T_STRIKE + PIN_HOLD - EDGE / 2

    def charge(start, stop):
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        return float(np.trapezoid(current[inside], wave["time"][inside]))

    fall = -charge(0.0, rise_start)
    rise = charge(rise_start, wave["time"][-1])
    if fall <= 0 or rise <= 0:
        raise BenchError(f"SET_B pin charge of {fall:.4g} C falling and {rise:.4g} C rising "
                         f"is not a capacitance ({folder})")
    return (fall + rise) / (2 * condition.vdd)


def strike_state(condition: Condition, netlists, folder: Path, clock, pin_farad, use: engine.Engine = None) -> list:
    folder = Path(folder) / f"strike_clk{clock}"
    use = use or engine.default()

    # The copies start from the operating point of one copy, as in the edge
    # bench, because the prepared engine sums the matrix in another order and
    # took three copies through failed dynamic gmin stepping at ss 27 C.
    point = None
    if use.lean:
        point = engine.operating_point(folder / "point", "point", point_deck(condition, netlists, clock, pin_farad, use))
    wave = engine.simulate(folder, "strike", strike_deck(condition, netlists, clock, pin_farad, use, point))
    results = []
    for k, drain in enumerate(netlists.drains):
        node = drain.node.format(k=k)
        final = {"q": wave[f"v(q{k})"][-1], **{n: wave[f"v(xff{k}.{n})"][-1] for n in STORAGE}}
        try:
            glitch = low_width(wave["time"], wave[f"v(leaf{k})"], condition.vdd / 2)
        except BenchError as error:
            raise BenchError(f"SET_B after a strike on {drain.name} with CLK = {clock}: "
                             f"{error} ({folder})") from None
        struck = wave[f"v({node})"]
        results.append(StrikeResult(drain, clock, glitch, wrong_nodes(final, condition.vdd, clock),
                                    float(struck.min()), float(struck.max())))
    return results


def pulse_sets(condition: Condition, netlists, folder: Path, width, runs, use: engine.Engine = None) -> tuple:
    """Whether a SET_B pulse sets the cell, with its waveform."""
    name = f"pulse{len(runs):02d}"
    wave = engine.simulate(Path(folder) / "pulse", name, pulse_deck(condition, netlists, width, f"{name}.txt", use))
    final = {"q": wave["v(q0)"][-1], **{n: wave[f"v(xff0.{n})"][-1] for n in STORAGE}}
    sets = bool(wrong_nodes(final, condition.vdd, 0))
    runs.append((width, sets))
    return sets, wave


def rejection(condition: Condition, netlists, folder: Path, use: engine.Engine = None) -> tuple:
    """Rejection width by bisection, and the S2 delay of a held SET_B."""
    runs, delays = [], []

    def sets(width):
        outcome, wave = pulse_sets(condition, netlists, folder, width, runs, use)
        if width == REJECTION_MAX:
            level = condition.vdd / 2
            fall = falling_crossing(wave["time"], wave["v(setb)"], level)
            delays.append(rising_crossing(wave["time"], wave["v(xff0.s2)"], level, fall) - fall)
        return outcome

    width = bisect(sets, 0.0, REJECTION_MAX, BISECTIONS)
    return width, delays[0], runs


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def summary(strikes) -> tuple:
    """Strikes that upset the cell, and the widest SET_B glitch."""
    if not strikes:
        raise BenchError("no strike was simulated")
    return sum(1 for result in strikes if result.upset), max(result.glitch for result in strikes)


def table(condition: Condition, netlists, strikes, pin_farad, rejection_width, s2_delay) -> str:
    lines = [f"# setb_strike.txt  written by {GENERATOR}",
             f"# {CELL} from {netlists.flop}, {condition.title}, VDD {condition.vdd:g} V",
             f"# tree: {BUFFERS} vf_buf_4 on the vf_inv_1 output with {ROOT_WIRE_FF} fF, "
             f"{PINS} SET_B pins and {LEAF_WIRE_FF} fF on each vf_buf_4",
             f"# SET_B pin {pin_farad * 1e15:.2f} fF, rejection {rejection_width * 1e9:.3f} ns, "
             f"S2 delay {s2_delay * 1e9:.3f} ns",
             f"# left out, {len(netlists.left)} drains whose net has no diffusion of their type: "
             f"{', '.join(drain.name for drain in netlists.left) or 'none'}",
             "",
             f"{'drain':<18}{'CLK':>4}{'glitch ns':>11}{'lowest V':>10}{'highest V':>11}  upset"]
    for result in strikes:
        upset = " ".join(result.upset) if result.upset else "no"
        lines.append(f"{result.drain.name:<18}{result.clock:>4}{result.glitch * 1e9:>11.3f}"
                     f"{result.lowest:>10.3f}{result.highest:>11.3f}  {upset}")
    return "\n".join(lines) + "\n"


def main(environ, jobs, extracted=EXTRACTED, use: engine.Engine = None) -> int:
    started = time.monotonic()
    try:
        signoff = read_condition(environ)
        netlists = Netlists.find(signoff, extracted)
        use = use or engine.default()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    condition, folder = signoff.condition, signoff.folder
    folder.mkdir(parents=True, exist_ok=True)

    # The bisection runs in one worker while the pin charge and then the
    # strikes, which need it, take the others.
    futures = []
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            try:
                pin_future = pool.submit(pin_capacitance, condition, netlists, folder, use)
                chain = pool.submit(rejection, condition, netlists, folder, use)
                futures += [pin_future, chain]
                pin_farad = pin_future.result()
                states = [pool.submit(strike_state, condition, netlists, folder, clock, pin_farad, use)
                          for clock in (0, 1)]
                futures += states
                strikes = [result for state in states for result in state.result()]
                rejection_width, s2_delay, runs = chain.result()
            finally:
                for future in futures:
                    future.cancel()
    except (BenchError, SimulationError) as error:
        print(f"error: {condition.title}: {error}", file=sys.stderr)
        return 1

    (folder / "setb_strike.txt").write_text(
        table(condition, netlists, strikes, pin_farad, rejection_width, s2_delay), encoding="utf-8")

    upsets, glitch = summary(strikes)
    print(f"upsets = {upsets}")
    print(f"glitch_ns = {glitch * 1e9:.4f}")
    print(f"rejection_ns = {rejection_width * 1e9:.4f}")
    print(f"margin_ns = {(rejection_width - glitch) * 1e9:.4f}")
    print(f"s2_delay_ns = {s2_delay * 1e9:.4f}")
    print(f"setb_pin_ff = {pin_farad * 1e15:.3f}")
    print(f"left_out = {len(netlists.left)}")
    print(f"setb_strike: {len(netlists.left)} strikes left out on a drain type that the net does not have: "
          f"{', '.join(drain.name for drain in netlists.left) or 'none'}", file=sys.stderr)
    print(f"setb_strike: {len(strikes)} strikes, {2 + len(runs)} runs on {jobs} workers with the {use.name} "
          f"engine in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0
