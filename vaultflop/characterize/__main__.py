# ============================================================================
# __main__.py  Characterise cells and write Liberty for every corner
# ============================================================================

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vaultflop import children, entry

from . import arcs, liberty
from .cells import CellError, load_cell
from .corners import CornerError, read_corners
from .logic import LogicError
from .ngspice import SimulationError

GENERATOR = "vaultflop.characterize"


def lef_area(path: Path, name: str) -> float:
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CellError(f"{name}: no LEF {path}") from None
    except UnicodeDecodeError:
        raise CellError(f"{name}: LEF {path} is not UTF-8 text") from None
    except OSError as error:
        raise CellError(f"{name}: LEF {path} cannot be read: {error.strerror}") from None
    match = re.search(rf"MACRO\s+{re.escape(name)}\b.*?\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.S)
    if not match:
        raise CellError(f"{name}: {path} gives no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _timed(job, *args):
    start = time.monotonic()
    value = job(*args)
    return value, time.monotonic() - start


def main(argv=None) -> int:
    parser = entry.Parser(prog=f"python -m {GENERATOR}",
                          description="Characterise extracted cells in ngspice and write Liberty.")
    parser.add_argument("--limits", required=True, type=Path, help="locked limits file with the corners")
    parser.add_argument("--netlists", required=True, type=Path, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", required=True, type=Path, help="folder of CELL.lef")
    parser.add_argument("--runs", required=True, type=Path, help="folder for the run folders")
    parser.add_argument("--out", required=True, type=Path, help="folder for vaultflop_CORNER.lib")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice workers at once")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Inputs, kit and outputs
    try:
        corners = read_corners(options.limits)
        cells = [load_cell(name, options.netlists / f"{name}.spice") for name in options.cells]
        areas = {cell.name: lef_area(options.lef / f"{cell.name}.lef", cell.name) for cell in cells}
        entry.kit()
        entry.writable_folder(options.runs, "run folder --runs")
        entry.writable_folder(options.out, "Liberty folder --out")
    except (CornerError, CellError, LogicError, entry.EntryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # One run folder for each job, so that workers never share one.
    jobs = []
    for corner in corners:
        for cell in cells:
            netlist = options.netlists / f"{cell.name}.spice"
            base = options.runs / corner.name / cell.name
            jobs.append((corner, cell, "leakage", arcs.run_leakage, (cell, corner, netlist, base / "leakage")))
            for arc in arcs.arcs_of(cell):
                jobs.append((corner, cell, arc, arcs.run_arc, (cell, corner, arc, netlist, base / arc.folder)))

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(options.jobs, len(jobs))) as pool:
        futures = [pool.submit(_timed, job[3], *job[4]) for job in jobs]
        outcomes, failed = [], False
        for job, future in zip(jobs, futures):
            try:
                outcomes.append((job, *future.result()))
            except (SimulationError, arcs.CharacterisationError) as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
                for other in futures:
                    other.cancel()
    if failed:
        return 1
    wall = time.monotonic() - started

    for corner in corners:
        results = {cell.name: liberty.CellResult(cell, areas[cell.name]) for cell in cells}
        runs = seconds = 0
        for (job_corner, cell, kind, _, _), value, spent in outcomes:
            if job_corner is not corner:
                continue
            seconds += spent
            if kind == "leakage":
                results[cell.name].leakage = value
                runs += len(value)
            else:
                results[cell.name].arcs.append(value)
                runs += value.runs
        path = options.out / f"vaultflop_{corner.name}.lib"
        try:
            text = liberty.library(corner, list(results.values()),
                                   f"{GENERATOR} from {options.netlists.as_posix()}")
        except (KeyError, ValueError) as error:
            print(f"error: {corner.name}: {error}", file=sys.stderr)
            return 1
        path.write_text(text, encoding="utf-8")
        print(f"{corner.name}: {runs} runs in {seconds:.1f} s of ngspice, wrote {path}")
    print(f"characterisation: {len(jobs)} jobs on {min(options.jobs, len(jobs))} workers, {wall:.1f} s")
    return 0


if __name__ == "__main__":
    children.stop_on_signals()
    sys.exit(main())
