# ============================================================================
# validation.py  Prepared strike engine against the kit's subcircuits
# ============================================================================

import csv
import hashlib
import io
import os
import shlex
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from vaultflop import children, entry
from vaultflop.characterize.ngspice import SimulationError
from vaultflop.strike import edge, engine
from vaultflop.strike.environment import BenchError, Condition, Signoff, read_limits
from vaultflop.strike.states import STORAGE, stored_levels

GENERATOR = "vaultflop.strike.validation"
ROOT      = Path(__file__).resolve().parents[2]
LIMITS    = ROOT / "signoff" / "vaultflop.limits.toml"
CASES     = ROOT / "tests" / "cases"
SET       = CASES / "engine_set.csv"
REFERENCE = CASES / "engine_reference.csv"
REPORT    = ROOT / "doc" / "engine_validation.rst"
WINDOWS   = ROOT / "doc" / "edge" / "vf_dicedfs_1_single_copy.csv"

KNOWN_BAD  = "tests/cases/vf_dicedfs_1_single_copy.spice"
SCHEMATIC  = "cells/vf_dicedfs_1.spice"
EXTRACTED  = "build/extracted/vf_buf_4.spice"
TWO_FINGER = "tests/cases/engine_two_fingers.spice"
SETB_EXTRACTED = "build/extracted"

CONDITIONS = (("tt_3p30V_27C", 27.0), ("ss_3p00V_125C", 125.0))
OUTSIDE    = 0.05        # ns, passing offset beyond each window end
STORED_AT  = -0.6        # ns, storage-node strikes before each edge

# Tolerances of the engine's regression in CI
VOLTS     = 1e-3
SECONDS   = 1e-12

# Struck cells of the extracted and two-finger kinds
CELL_LOAD   = 150e-15    # F on the struck output
CELL_STRIKE = 0.2e-9     # s
CELL_OPTIONS = engine.Options(step=1e-12, max_step=10e-12, klu=False)
CELL_MARKS  = engine.even_marks(2e-12, 100e-12)


# ----------------------------------------------------------------------------
# Items of the set
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Item:
    kind:    str         # edge, case, stored, setb or cell
    netlist: str         # from the project root
    corner:  str
    temp:    float
    edge:    str = ""    # rise or fall; for stored, CLK as 0 or 1
    q:       int = 0
    d:       int = 0
    offset:  float = 0.0 # ns from the edge
    net:     str = ""
    drain:   str = ""
    why:     str = ""

    @property
    def name(self) -> str:
        parts = [self.kind, Path(self.netlist).stem, f"{self.corner}:{self.temp:g}", self.edge,
                 f"q{self.q}d{self.d}", f"{self.offset:+.3f}", self.net, self.drain]
        return "/".join(parts)


FIELDS = ("kind", "netlist", "corner", "temp", "edge", "q", "d", "offset", "net", "drain", "why")


def _windows(path=WINDOWS) -> list:
    lines = Path(path).read_text(encoding="utf-8").splitlines()
    return list(csv.DictReader(lines[1:]))


def make_set() -> list:
    """The fixed set: known-bad cases and windows, storage nodes at both edges, stored states,
    setb strikes, an extracted cell and a device of two fingers."""
    items = [Item("case", KNOWN_BAD, "tt_3p30V_27C", 27.0, "rise", 0, 0, -0.6, "db", "N+", "r23"),
             Item("case", KNOWN_BAD, "ss_3p00V_125C", 125.0, "fall", 0, 0, -0.5, "mx1", "P+", "r24")]

    # both ends of each known-bad window, and the passing offset beyond each
    chosen = {f"{corner} {temp:g}" for corner, temp in CONDITIONS}
    for row in _windows():
        if f"{row['corner']} {float(row['temp_c']):g}" not in chosen:
            continue
        first, last = float(row["from_ns"]), float(row["to_ns"])
        for offset, why in ((first, "window start"), (last, "window end"),
                            (round(first - OUTSIDE, 6), "before window"), (round(last + OUTSIDE, 6), "after window")):
            items.append(Item("edge", KNOWN_BAD, row["corner"], float(row["temp_c"]), row["edge"], int(row["q"]),
                              int(row["d"]), offset, row["net"], row["drain"], why))

    # storage nodes of the cell before each edge, Q = 0 and D = 0
    for corner, temp in CONDITIONS:
        for edge_name in edge.EDGES:
            levels = edge.before(edge.State(0, 0), edge_name)
            for node in STORAGE:
                items.append(Item("edge", SCHEMATIC, corner, temp, edge_name, 0, 0, STORED_AT, node,
                                  "N+" if levels[node] else "P+", "storage node"))

    # stored states at tt -40 C, no clock edge
    for q in (0, 1):
        for clock in (0, 1):
            levels = stored_levels(q, clock)
            for node in STORAGE:
                items.append(Item("stored", SCHEMATIC, "tt_3p30V_27C", -40.0, str(clock), q, 1 - q, 0.0, node,
                                  "N+" if levels[node] else "P+", "stored state"))

    # set-input strikes at tt -40 C, ss 27 C and ss 125 C
    for corner, temp in (("tt_3p30V_27C", -40.0), ("ss_3p00V_125C", 27.0), ("ss_3p00V_125C", 125.0)):
        for clock in (0, 1):
            for drain in ("vf_inv_1 Y, N+", "vf_buf_4 n1, P+", "vf_buf_4 X, N+"):
                items.append(Item("setb", SCHEMATIC, corner, temp, str(clock), 0, 1, 0.0, drain.split(",")[0],
                                  drain.split(", ")[1], "set tree"))

    for corner, temp in CONDITIONS:
        items.append(Item("cell", EXTRACTED, corner, temp, net="X", drain="N+", why="extracted output"))
        items.append(Item("cell", TWO_FINGER, corner, temp, net="Y", drain="N+", why="two fingers"))
    return items


def write_set(items, path=SET) -> None:
    buffer = io.StringIO()
    buffer.write(f"# Generated by {GENERATOR} --make-set from {WINDOWS.relative_to(ROOT)}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(FIELDS)
    for item in items:
        writer.writerow([getattr(item, field) if field not in ("temp", "offset") else f"{getattr(item, field):g}"
                         for field in FIELDS])
    Path(path).write_text(buffer.getvalue(), encoding="utf-8")


def _generated(path: Path, what: str) -> list:
    """Lines of a file that this module generated."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise BenchError(f"no {what} {path}") from None
    if not lines or not lines[0].startswith(f"# Generated by {GENERATOR}"):
        raise BenchError(f"{path} is not a {what} of {GENERATOR}")
    return lines


def read_set(path=SET) -> list:
    path = Path(path)
    lines = _generated(path, "validation set")
    items = []
    for number, row in enumerate(csv.DictReader(lines[1:]), start=3):
        try:
            item = Item(row["kind"], row["netlist"], row["corner"], float(row["temp"]), row["edge"], int(row["q"]),
                        int(row["d"]), float(row["offset"]), row["net"], row["drain"], row["why"])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}:{number}: a row that cannot be read") from None
        if item.kind not in RUNNERS:
            raise BenchError(f"{path}:{number}: unknown kind {item.kind!r}")
        items.append(item)
    if not items:
        raise BenchError(f"{path} holds no item")
    if len({item.name for item in items}) != len(items):
        raise BenchError(f"{path}: an item is listed twice")
    return items


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    verdict: str         # pass, wrong, unsettled or upset
    lowest:  float       # struck net, V
    highest: float
    glitch:  float = None    # s below VDD/2, where the item measures one


def conditions_of(items, limits=LIMITS) -> dict:
    pairs = sorted({(item.corner, item.temp) for item in items})
    return dict(zip(pairs, read_limits(limits, pairs)))


def _path(item: Item) -> Path:
    path = ROOT / item.netlist
    if not path.is_file():
        raise BenchError(f"no netlist {path} for {item.name}")
    return path


def run_edge(items, conditions, folder: Path, use, pool) -> dict:
    groups = {}
    for item in items:
        groups.setdefault((item.netlist, item.corner, item.temp, item.edge, item.q, item.d, item.offset), []).append(item)
    jobs, keys = [], []
    for (netlist, corner, temp, edge_name, q, d, offset), members in groups.items():
        for number, batch in enumerate(edge.batches(members)):
            strikes = [edge.Strike(item.net, item.drain) for item in batch]
            run = folder / "edge" / Path(netlist).stem / f"{corner}_{temp:g}" / f"{edge_name}_q{q}d{d}_{offset:+.3f}_{number}"
            jobs.append((edge.run_strikes, edge.read_netlist(_path(batch[0])), conditions[corner, temp],
                         edge.State(q, d), edge_name, offset, strikes, run, use))
            keys.append(batch)
    results = {}
    for batch, found in zip(keys, edge.gather(pool, jobs)):
        for item, result in zip(batch, found):
            results[item.name] = Outcome(result.verdict, result.lowest, result.highest)
    return results


def _ports(path: Path) -> tuple:
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise BenchError(f"{path} holds no .subckt")


def cell_deck(path: Path, condition: Condition, item: Item, use, max_step=None) -> engine.Deck:
    """One cell holding its output high on a load, struck at the output with an N+ drain."""
    cell, ports = _ports(path)
    output, = [port for port in ports if port.upper() in ("X", "Y")]
    driven = "{vdd}" if output.upper() == "X" else "0"
    connections = {"VDD": "vdd", "VSS": "vss", output.upper(): "out", "A": "in"}
    lines = engine.opening(f"{cell} output struck, {condition.title}", condition, [path], use, CELL_STRIKE,
                           CELL_OPTIONS)
    lines += ["", "VDD vdd 0 {vdd}", "VSS vss 0 0", f"VA in vss {driven}",
              f"X1 {' '.join(connections[port.upper()] for port in ports)} {cell}",
              f"CLOAD out vss {CELL_LOAD:g}",
              engine.strike_source("B1", "out", item.drain, "strike_at", "strike_qmax")]
    lines += engine.breakpoints(CELL_STRIKE + mark for mark in CELL_MARKS)
    stop = CELL_STRIKE + condition.settle_ns * 1e-9
    files = [("cell.txt", ["v(out)"])]
    return engine.Deck("\n".join(lines + engine.closing(stop, files, use, CELL_OPTIONS, max_step)), files, (path,), use)


def run_cell(item: Item, condition: Condition, folder: Path, use) -> Outcome:
    from vaultflop.strike.setb import low_width
    path = _path(item)
    wave = engine.simulate(folder, "cell", cell_deck(path, condition, item, use))
    start, lowest, highest, crossed = engine.travel(wave["time"], wave["v(out)"], CELL_STRIKE, condition.vdd)
    glitch = low_width(wave["time"], wave["v(out)"], condition.vdd / 2)
    return Outcome("pass" if wave["v(out)"][-1] > condition.vdd / 2 else "wrong", lowest, highest, glitch)


def run_cells(items, conditions, folder: Path, use, pool) -> dict:
    jobs = [(run_cell, item, conditions[item.corner, item.temp],
             folder / "cell" / Path(item.netlist).stem / f"{item.corner}_{item.temp:g}", use) for item in items]
    return {item.name: outcome for item, outcome in zip(items, edge.gather(pool, jobs))}


def run_setb(items, conditions, folder: Path, use, pool) -> dict:
    from vaultflop.strike import setb
    pairs = sorted({(item.corner, item.temp) for item in items})
    netlists, runs = {}, {}
    for corner, temp in pairs:
        flop = {item.netlist for item in items if (item.corner, item.temp) == (corner, temp)}
        if len(flop) != 1:
            raise BenchError(f"set-input items at {corner} {temp:g} C name {len(flop)} netlists")
        path = _path(Item("setb", flop.pop(), corner, temp))
        runs[corner, temp] = folder / "setb" / f"{corner}_{temp:g}"
        netlists[corner, temp] = setb.Netlists.find(Signoff(conditions[corner, temp], path, runs[corner, temp]),
                                                    ROOT / SETB_EXTRACTED)
    pins = edge.gather(pool, [(setb.pin_capacitance, conditions[pair], netlists[pair], runs[pair], use)
                              for pair in pairs])

    jobs, keys = [], []
    for pair, pin in zip(pairs, pins):
        for clock in sorted({int(item.edge) for item in items if (item.corner, item.temp) == pair}):
            jobs.append((setb.strike_state, conditions[pair], netlists[pair], runs[pair], clock, pin, use))
            keys.append((pair, clock))
    found = {}
    for (pair, clock), results in zip(keys, edge.gather(pool, jobs)):
        for result in results:
            found[pair, clock, result.drain.name] = result
    outcomes = {}
    for item in items:
        key = ((item.corner, item.temp), int(item.edge), f"{item.net}, {item.drain}")
        if key not in found:
            raise BenchError(f"the set-input bench struck no {item.net} with {item.drain}")
        result = found[key]
        outcomes[item.name] = Outcome("upset" if result.upset else "pass", result.lowest, result.highest,
                                      result.glitch)
    return outcomes


def run_case(item: Item, folder: Path, use) -> Outcome:
    from vaultflop.strike import edgecases
    if item.why not in edgecases.CASES:
        raise BenchError(f"{item.name}: no edge case {item.why!r}")
    figures, _ = edgecases.run_case(edgecases.CASES[item.why], _path(item), item.net, LIMITS, folder, use)

    # A case reports the struck net's extreme in the direction of its drain only.
    return Outcome("wrong" if figures.upset else "pass", figures.extreme, figures.extreme)


def run_cases(items, conditions, folder: Path, use, pool) -> dict:
    jobs = [(run_case, item, folder / "case", use) for item in items]
    return {item.name: outcome for item, outcome in zip(items, edge.gather(pool, jobs))}


def run_stored(items, conditions, folder: Path, use, pool) -> dict:
    from vaultflop.strike import dicedfs_strike
    groups = {}
    for item in items:
        groups.setdefault((item.netlist, item.corner, item.temp, item.q, int(item.edge)), []).append(item)
    jobs, keys = [], []
    for (netlist, corner, temp, q, clock), members in groups.items():
        condition = conditions[corner, temp]
        state = dicedfs_strike.State(q, clock)
        levels = state.levels()
        for number, start in enumerate(range(0, len(members), dicedfs_strike.COPIES)):
            batch = members[start:start + dicedfs_strike.COPIES]
            strikes = [dicedfs_strike.Strike(state, item.net, item.drain, condition.vdd * levels[item.net])
                       for item in batch]
            run = folder / "stored" / f"{corner}_{temp:g}"
            jobs.append((dicedfs_strike.run_batch, condition, _path(batch[0]), run, state, number, strikes, use))
            keys.append(batch)
    outcomes = {}
    for batch, results in zip(keys, edge.gather(pool, jobs)):
        for item, result in zip(batch, results):
            outcomes[item.name] = Outcome(dicedfs_strike.verdict(result), result.lowest, result.highest)
    return outcomes


RUNNERS = {"edge": run_edge, "case": run_cases, "stored": run_stored, "setb": run_setb, "cell": run_cells}


def run_set(items, folder: Path, use, jobs: int, limits=LIMITS) -> dict:
    conditions = conditions_of(items, limits)
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for kind, runner in RUNNERS.items():
            chosen = [item for item in items if item.kind == kind]
            if chosen:
                results.update(runner(chosen, conditions, Path(folder) / use.name, use, pool))
    missing = [item.name for item in items if item.name not in results]
    if missing:
        raise BenchError(f"no result for {len(missing)} items, the first {missing[0]}")
    return results


# ----------------------------------------------------------------------------
# Reference and comparison
# ----------------------------------------------------------------------------

def checksum(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def engine_checksum() -> str:
    digest = hashlib.sha256()
    for name in ("engine.py", "prepare.py"):
        digest.update((Path(__file__).parent / name).read_bytes())
    return digest.hexdigest()


def netlists_of(items) -> list:
    """Every netlist that the items read, the extracted set tree cells with the set-input items."""
    found = {item.netlist for item in items}
    if any(item.kind == "setb" for item in items):
        found |= {f"{SETB_EXTRACTED}/vf_inv_1.spice", f"{SETB_EXTRACTED}/vf_buf_4.spice"}
    return sorted(found)


def _number(value) -> str:
    return "" if value is None else f"{value:.9g}"


def write_results(items, results: dict, use, path: Path) -> None:
    buffer = io.StringIO()
    netlists = netlists_of(items)
    buffer.write(f"# Generated by {GENERATOR} with the {use.name} engine; "
                 + "; ".join(f"{netlist} sha256 {checksum(ROOT / netlist)}" for netlist in netlists) + "\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["item", "verdict", "lowest_v", "highest_v", "glitch_s"])
    for item in items:
        outcome = results[item.name]
        writer.writerow([item.name, outcome.verdict, _number(outcome.lowest), _number(outcome.highest),
                         _number(outcome.glitch)])
    Path(path).write_text(buffer.getvalue(), encoding="utf-8")


def read_results(path: Path) -> tuple:
    """Results by item name, and the netlist checksums that the header names."""
    path = Path(path)
    lines = _generated(path, "reference result file")
    sums = {}
    for part in lines[0].split("; ")[1:]:
        netlist, _, digest = part.partition(" sha256 ")
        sums[netlist] = digest
    results = {}
    for number, row in enumerate(csv.DictReader(lines[1:]), start=3):
        try:
            glitch = float(row["glitch_s"]) if row["glitch_s"] else None
            results[row["item"]] = Outcome(row["verdict"], float(row["lowest_v"]), float(row["highest_v"]), glitch)
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}:{number}: a row that cannot be read") from None
    return results, sums


@dataclass(frozen=True)
class Difference:
    item:    str
    changed: bool        # verdict
    volts:   float       # largest of the lowest and highest differences
    seconds: float       # glitch width difference, 0 where none is measured


def compare(items, results: dict, reference: dict) -> list:
    differences = []
    for item in items:
        if item.name not in reference:
            raise BenchError(f"the reference holds no result for {item.name}")
        if item.name not in results:
            raise BenchError(f"no result for {item.name}")
        new, old = results[item.name], reference[item.name]
        if (new.glitch is None) != (old.glitch is None):
            raise BenchError(f"{item.name}: a glitch width on one side only")
        seconds = 0.0 if new.glitch is None else abs(new.glitch - old.glitch)
        differences.append(Difference(item.name, new.verdict != old.verdict,
                                      max(abs(new.lowest - old.lowest), abs(new.highest - old.highest)), seconds))
    return differences


def worst(differences, field: str) -> Difference:
    if not differences:
        raise BenchError("nothing was compared")
    return max(differences, key=lambda difference: getattr(difference, field))


def check_sums(items, sums: dict) -> None:
    """The netlists are the ones that the reference was made on."""
    for netlist in netlists_of(items):
        if netlist not in sums:
            raise BenchError(f"the reference names no checksum for {netlist}")
        if checksum(ROOT / netlist) != sums[netlist]:
            raise BenchError(f"{netlist} has changed since the reference was made; run "
                             f"python -m {GENERATOR} --reference again")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

KINDS = {"case":   "known-bad edge cases R23 and R24",
         "edge":   "known-bad window ends and storage nodes at the edges",
         "stored": "stored-state strikes on every storage node",
         "setb":   "set-input strikes on the extracted set tree",
         "cell":   "extracted vf_buf_4 and a two-finger inverter"}


def report(items, differences: list, command: str) -> str:
    from vaultflop.strike.recovery import rst_table
    rule = ".. " + "=" * 76 + "\n"
    by_name = {difference.item: difference for difference in differences}
    changed = [difference for difference in differences if difference.changed]
    volts, width = worst(differences, "volts"), worst(differences, "seconds")
    rows = []
    for kind, title in KINDS.items():
        found = [by_name[item.name] for item in items if item.kind == kind]
        if found:
            rows.append([kind, title, len(found), sum(1 for difference in found if difference.changed),
                         f"{worst(found, 'volts').volts * 1e6:.2f}", f"{worst(found, 'seconds').seconds * 1e15:.1f}"])
    text = [f".. Generated by {GENERATOR}; edit the generator, not this file\n", rule,
            f".. {REPORT.name}  Prepared strike engine against the kit's subcircuits\n", rule, "\n",
            ":Engine sha256: ``" + engine_checksum() + "``\n",
            f":Command: ``{command}``\n",
            f":Items: {len(items)}\n",
            f":Verdicts changed: {len(changed)}\n",
            f":Worst voltage difference: {volts.volts * 1e6:.2f} uV ({volts.item})\n",
            f":Worst glitch width difference: {width.seconds * 1e15:.1f} fs ({width.item})\n\n",
            textwrap.fill(
                f"Every item of {SET.relative_to(ROOT)} was run with the prepared engine and compared with the "
                f"kit engine's results in {REFERENCE.relative_to(ROOT)}, which were made on the same netlists. "
                "A verdict is pass, wrong, unsettled, upset or recovered, as the bench of each kind judges it. "
                "The voltage difference is the larger of the differences of the struck net's lowest and highest "
                "voltage, and the glitch width is the time that SET_B or the struck output spends below VDD/2. "
                "The table below gives each kind of item.", width=78) + "\n\n",
            rst_table(["Kind", "Items", "Count", "Verdicts changed", "Worst (uV)", "Worst width (fs)"], rows)]
    if changed:
        text.append("\nThe verdicts below changed.\n\n")
        text += [f"- {difference.item}\n" for difference in changed]
    return "".join(text)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def netlists_present(items) -> None:
    """Every netlist that the items and the reference checksums read is there."""
    for netlist in netlists_of(items):
        if not (ROOT / netlist).is_file():
            raise BenchError(f"no netlist {ROOT / netlist}, which the validation set reads")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = entry.Parser(prog=f"python -m {GENERATOR}",
                          description="Run the strike engine's validation set and compare engines.")
    parser.add_argument("--make-set", action="store_true", help=f"write {SET.relative_to(ROOT)} and stop")
    parser.add_argument("--reference", action="store_true",
                        help=f"run the kit engine and write {REFERENCE.relative_to(ROOT)}")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "validation", help="folder for run folders")
    parser.add_argument("--out", type=Path, default=REPORT, help="report to write")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice workers at once")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    if options.make_set:
        try:
            entry.writable_file(SET, "validation set")
            if not WINDOWS.is_file():
                raise BenchError(f"no window table {WINDOWS}")
        except (BenchError, entry.EntryError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        write_set(make_set())
        print(f"wrote {SET}")
        return 0

    # Outputs, kit and inputs
    try:
        entry.writable_folder(options.runs, "run folder --runs")
        if options.reference:
            entry.writable_file(REFERENCE, "reference result file")
        else:
            entry.writable_file(options.out, "report --out")
        entry.kit()
        items = read_set()
        netlists_present(items)
        conditions_of(items, LIMITS)
        if not options.reference:
            reference, sums = read_results(REFERENCE)
            check_sums(items, sums)
    except (BenchError, entry.EntryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        if options.reference:
            started = time.monotonic()
            results = run_set(items, options.runs, engine.KIT, options.jobs, LIMITS)
            write_results(items, results, engine.KIT, REFERENCE)
            print(f"{len(items)} items with the kit engine in {time.monotonic() - started:.0f} s; wrote {REFERENCE}")
            return 0
        started = time.monotonic()
        results = run_set(items, options.runs, engine.PREPARED, options.jobs, LIMITS)
        elapsed = time.monotonic() - started
        differences = compare(items, results, reference)
    except (BenchError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python", "-m", GENERATOR, *argv])
    options.out.write_text(report(items, differences, command), encoding="utf-8")
    changed = sum(1 for difference in differences if difference.changed)
    print(f"{len(items)} items in {elapsed:.0f} s on {options.jobs} workers, {changed} verdicts changed, worst "
          f"{worst(differences, 'volts').volts * 1e6:.2f} uV and {worst(differences, 'seconds').seconds * 1e15:.1f} fs; "
          f"wrote {options.out}")
    return 1 if changed else 0


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())
