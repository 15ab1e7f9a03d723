# ============================================================================
# engine.py  Strike decks: sources, breakpoints, netlists, runs and readers
# ============================================================================

import functools
import os
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vaultflop.characterize import ngspice
from vaultflop.characterize.corners import CornerError, kit_root
from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import prepare
from vaultflop.strike.environment import BenchError, Condition

ROOT   = Path(__file__).resolve().parents[2]
STRIKE = ROOT / "benches" / "strike.inc"

# benches/strike.inc: strike_qlet = strike_let * 10.35e-15 * strike_depth_um
FC_PER_LET_UM = 10.35    # fC for each um of collection depth and each MeV cm2/mg of LET


def let_charge_fc(params: dict) -> float:
    """The LET charge strike_qlet of benches/strike.inc, in fC."""
    return params["strike_let"] * FC_PER_LET_UM * params["strike_depth_um"]


def strike_source(name: str, node: str, drain: str, at: str, charge: str) -> str:
    """Current source of benches/strike.inc on node, starting at time at."""
    pulse = f"strike_i(time - {at}, {charge})"
    if drain == "N+":
        return f"{name} {node} vss I = {pulse} * strike_clamp(v(vss) - v({node}))"
    if drain == "P+":
        return f"{name} vdd {node} I = {pulse} * strike_clamp(v({node}) - v(vdd))"
    raise BenchError(f"drain {drain!r} is not N+ or P+")


# ----------------------------------------------------------------------------
# Breakpoints
# ----------------------------------------------------------------------------
# Without breakpoints ngspice steps over the strike current and stops with
# "timestep too small". The corners of a PWL source on a resistor are the
# breakpoints.

def rise_marks(tr: float) -> tuple:
    """tr/20 marks while the current rises, tr/5 marks up to 4 tr, then 5, 10 and 20 tr (s)."""
    rising = [index * tr / 20 for index in range(20)]
    falling = [index * tr / 5 for index in range(5, 21)]
    return tuple(rising + falling + [5 * tr, 10 * tr, 20 * tr])


def even_marks(step: float, span: float) -> tuple:
    """Marks every step up to span after the strike (s)."""
    return tuple(index * step for index in range(round(span / step) + 1))


def breakpoints(times) -> list:
    corners = " ".join(f"{time:.9g} {index % 2}" for index, time in enumerate(times))
    return [f"VMARK mark 0 PWL(0 0 {corners})", "RMARK mark 0 1k"]


# ----------------------------------------------------------------------------
# Engines
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Engine:
    name:     str
    prepared: bool       # one top-level model card for each device, in place of the kit's subcircuits
    lean:     bool       # save the written vectors only, no initial-value printout, shared operating point


# The kit engine writes the decks as they were before the preparation, and
# the validation set holds the prepared engine to it.
KIT      = Engine("kit", prepared=False, lean=False)
PREPARED = Engine("prepared", prepared=True, lean=True)
ENGINES  = {engine.name: engine for engine in (KIT, PREPARED)}


def default() -> Engine:
    name = os.environ.get("VAULTFLOP_ENGINE", PREPARED.name)
    if name not in ENGINES:
        raise BenchError(f"VAULTFLOP_ENGINE {name!r} is not one of {', '.join(ENGINES)}")
    return ENGINES[name]


@dataclass(frozen=True)
class Options:
    step:     float = 1e-12      # s, first step
    max_step: float = 100e-12    # s
    klu:      bool = True
    itl1:     int = None         # Newton iterations of the operating point
    cshunt:   float = None       # F on every node
    rshunt:   float = None       # ohm on every node
    dot_itl1: bool = False       # itl1 as a netlist option rather than in the control block


@functools.lru_cache(maxsize=4)
def _kit(root: str) -> prepare.Kit:
    return prepare.read_kit(root)


_PREPARED = {}
_LOCK = threading.Lock()


def netlist_text(paths) -> str:
    """Prepared text of the netlists, read once for each set of files in a process."""
    try:
        root = kit_root()
    except CornerError as error:
        raise BenchError(str(error)) from None
    try:
        key = (root, *((str(Path(path).resolve()), Path(path).stat().st_mtime_ns) for path in paths))
    except FileNotFoundError as error:
        raise BenchError(f"no netlist {error.filename}") from None
    with _LOCK:
        if key not in _PREPARED:
            _PREPARED[key] = prepare.prepare(paths, _kit(root)).text
        return _PREPARED[key]


PREPARED_NAME = "prepared.spice"


def includes(netlists, engine: Engine) -> list:
    """Include lines of the netlists. A prepared netlist is written into the run folder by run()."""
    if not engine.prepared:
        return [f".include {Path(path).resolve()}" for path in netlists]
    return [f".include {PREPARED_NAME}"]


@dataclass
class Deck:
    text:     str
    files:    list         # (file name, columns) that the deck writes
    netlists: tuple        # netlists that the deck includes
    engine:   Engine
    extra:    object = None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def opening(title: str, condition: Condition, netlists, engine: Engine, strike_at=None,
            options: Options = Options()) -> list:
    """Title, models and corner, strike model where strike_at (s) is given, and the netlists."""
    if condition.header is None:
        lines = [f"* {title}", condition.corner.header().rstrip("\n")]
        if strike_at is not None:
            lines += [f".param {name} = {value:g}" for name, value in condition.model]
    else:
        lines = [f"* {title}", f".include {condition.header}"]
    if strike_at is not None:
        lines += [f".param strike_at = {strike_at:.9g}", f".include {STRIKE}"]
    lines += includes(netlists, engine)
    if options.cshunt is not None:
        lines.append(f".option cshunt={options.cshunt:g}")
    if options.itl1 is not None and options.dot_itl1:
        lines.append(f".options itl1={options.itl1}")
    return lines


def _solver(options: Options) -> list:
    lines = ["option klu"] if options.klu else []
    if options.rshunt is not None:
        lines.append(f"option rshunt={options.rshunt:g}")
    if options.itl1 is not None and not options.dot_itl1:
        lines.append(f"option itl1={options.itl1}")
    return lines


def closing(stop: float, files: list, engine: Engine, options: Options = Options(), max_step=None) -> list:
    """Control block: one thread, the options, the transient to stop (s) and the files it writes."""
    max_step = options.max_step if max_step is None else max_step
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             *_solver(options)]
    if engine.lean:
        lines.append("option noinit")
        vectors = list(dict.fromkeys(column for _, columns in files for column in columns))
        lines.append(f"save {' '.join(vectors)}")
    lines.append(f"tran {options.step:g} {stop:.9g} 0 {max_step:g}")
    lines += [f"wrdata {name} {' '.join(columns)}" for name, columns in files]
    return lines + [".endc", ".end", ""]


def point_closing(engine: Engine, options: Options = Options()) -> list:
    """Control block of an operating point that prints every node voltage to POINT_FILE."""
    lines = ["", ".control", "set num_threads=1", "option numdgt=9", *_solver(options)]
    return lines + ["op", f"print all > {POINT_FILE}", ".endc", ".end", ""]


def nodesets(values: dict, width: int = 16) -> list:
    """.nodeset lines of the given node voltages."""
    items = [f"v({node})={value:.9g}" for node, value in values.items()]
    return [".nodeset " + " ".join(items[index:index + width]) for index in range(0, len(items), width)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

POINT_FILE = "point.txt"

def _write(folder: Path, stem: str, deck: Deck) -> None:
    for name, _ in deck.files:
        (folder / name).unlink(missing_ok=True)
    if deck.engine.prepared:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / PREPARED_NAME).write_text(netlist_text(deck.netlists), encoding="utf-8")
    ngspice.run(folder, f"{stem}.sp", deck.text)


def run(folder, stem: str, make, retry_step=None) -> tuple:
    """Run the deck that make(max_step) gives, once more with retry_step after a step stop.
    make(None) takes the deck's own step. Returns the deck that ran, its path and whether it was the retry."""
    folder = Path(folder)
    deck = make(None)
    try:
        _write(folder, stem, deck)
        return deck, folder / f"{stem}.sp", False
    except SimulationError as error:
        if retry_step is None or "timestep too small" not in str(error).lower():
            raise
    deck = make(retry_step)
    _write(folder, f"{stem}_retry", deck)
    return deck, folder / f"{stem}_retry.sp", True


def operating_point(folder, stem: str, deck: Deck) -> dict:
    """Node voltages of a deck closed by point_closing, without device-internal nodes and branches."""
    folder = Path(folder)
    (folder / POINT_FILE).unlink(missing_ok=True)
    _write(folder, stem, deck)
    where = folder / f"{stem}.sp"
    try:
        lines = (folder / POINT_FILE).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{where}: ngspice wrote no {POINT_FILE}") from None
    values = {}
    for line in lines:
        name, equals, text = line.partition(" = ")
        name = name.strip().lower()
        if not equals or not name:
            raise SimulationError(f"{where}: {POINT_FILE} holds the line {line!r}")
        if "#" in name:
            continue
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{where}: {POINT_FILE} holds the line {line!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"{where}: {name} has no finite operating point")
        values[name] = value
    if not values:
        raise SimulationError(f"{where}: {POINT_FILE} holds no node voltage")
    return values


def simulate(folder, stem: str, deck: Deck) -> dict:
    """Waveform of a deck that writes one file, run once with its own step."""
    folder = Path(folder)
    _, path, _ = run(folder, stem, lambda max_step: deck)
    waves, = read(folder, deck.files, str(path))
    return waves


def read(folder, files: list, where: str) -> list:
    """Waveforms of each written file, in order."""
    folder = Path(folder)
    return [ngspice.read_columns(folder / name, where, columns) for name, columns in files]


# ----------------------------------------------------------------------------
# Readers of levels and extremes
# ----------------------------------------------------------------------------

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
